# CI times

The times below were measured on this machine with `.ci/run` pinned to two cores (`taskset -c 6,7`, so `nproc` reads 2), on a clean clone with an empty HOME, at commit 70a6dc2. `make test` prints no time for each step, so the steps are taken from the times at which each step's last file was written, the unit tests from pytest's own total, and the sign-off steps from the seconds that `signoff run` printed.

| CI step | time on 2 cores |
|---|---|
| virtual environments `.venv` and `.venv-hdl21` | 49 s |
| gm/ID tables of both devices at tt, ss, ff, sf and fs, and the mismatch fit (`make lut`) | 102 s |
| unit tests (127 tests, two variants sized whole with their ngspice runs among them) | 263 s |
| `suwid size ctcomp` with its 56 level conditions and 12 confirming runs, and `suwid layout` | 39 s |
| signoff run: lock, DRC, LVS, extraction | 20 s |
| signoff run: benches at 7 corners and at both range ends, 40 offset samples at tt, ss_cold and ff_hot, and 80 for the offset at vcm = 0.7 V | 889 s |
| signoff run: 5 faults, two of them sizing the slicer again | 243 s |
| `make test` in all | 1588 s |

The whole CI run takes about 27 minutes against the 60-minute limit. The benches are the largest part. A `signoff run signoff/slicer.toml --only faults` alone runs the whole spec again on a clean copy with one job, which took 30 minutes on a busy machine. In the full run of the CI the faults folder holds no such clean run, and the step took 243 s.

`make crossings` is not part of CI. It sizes and lays out the slicer again, extracts it and runs 40 offset samples at tt three times.
