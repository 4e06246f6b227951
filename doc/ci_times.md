# CI times

The times below were measured on this machine with `.ci/run` pinned to two cores (`taskset -c 6,7`, so `nproc` reads 2), on a clean clone with an empty HOME, at commit 1ad4d0d. `make test` prints no time for each step, so the steps are taken from the times at which each step's last file was written, the unit tests from pytest's own total, and the sign-off steps from the seconds that `signoff run` printed.

| CI step | time on 2 cores |
|---|---|
| virtual environments `.venv` and `.venv-hdl21` | 50 s |
| gm/ID tables of both devices at tt, ss, ff, sf and fs, and the mismatch fit (`make lut`) | 83 s |
| `suwid size ctcomp` with its 56 level conditions and 12 confirming runs, and `suwid layout` | 26 s |
| unit tests (165 tests: two variants sized whole with their ngspice runs, and short verify runs of every bench at tt and ss_hot) | 313 s |
| signoff run: lock, DRC, LVS, extraction | 20 s |
| signoff run: benches at 7 corners and at both range ends, 40 offset samples at tt, ss_cold and ff_hot, and 80 for the offset at vcm = 0.7 V | 1135 s |
| signoff run: 5 faults, two of them sizing the slicer again | 162 s |
| `make test` in all | 1761 s |

The whole CI run takes about 29 minutes against the 60-minute limit. The benches are the largest part, and the cmr bench is the slowest of them: its common-mode search runs 62 steps, each with its own trip point, gain and levels, for 70 s to 92 s of one core a corner on the extracted netlist. A `signoff run signoff/slicer.toml --only faults` alone runs the whole spec again on a clean copy with one job, which took 30 minutes on a busy machine. In the full run of the CI the faults folder holds no such clean run.

`make crossings` is not part of CI. It sizes and lays out the slicer again, extracts it and runs 40 offset samples at tt three times. `suwid verify build/slicer --corners typ,slow,fast --mc 40` took 50 s on the schematic and 4 min 35 s on the extracted netlist with six cores.
