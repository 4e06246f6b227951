# CI times

The times below were measured on this machine with `.ci/run` pinned to two cores (`taskset -c 6,7`, so `nproc` reads 2), on a clean clone with an empty HOME, at commit 2878f72, while nothing else ran on the machine. `make test` prints no time for each step, so the steps are taken from the times at which each step's last file was written, the unit tests from pytest's own total, and the sign-off steps from the seconds that `signoff run` printed.

| CI step | time on 2 cores |
|---|---|
| virtual environments `.venv` and `.venv-hdl21` | 64 s |
| gm/ID tables of both devices at tt, ss, ff, sf and fs, and the mismatch fit (`make lut`) | 130 s |
| `suwid size ctcomp` with its level conditions and confirming runs, and `suwid layout` with its checks | 60 s |
| `suwid size gmin` with its confirming runs at 7 corners and both supply ends | 34 s |
| unit tests (313 tests) | 437 s |
| tool proof of both blocks, 1000 offset samples each and signoff's 40 (`make proof`) | 252 s |
| slicer sign-off: lock, DRC, LVS, extraction | 22 s |
| slicer sign-off: benches at 7 corners and at both range ends, 40 offset samples at tt, ss_cold, ff_hot and at vcm = 0.7 V | 1844 s |
| slicer sign-off: 7 faults, two of them sizing the slicer again | 420 s |
| transconductor sign-off on the schematic: benches at 7 corners and 3 supplies, 40 offset samples | 38 s |
| `make test` in all | 3282 s |

The whole run took 55 minutes against the 60-minute limit. The slicer's benches on the extracted netlist are the largest part, 3658 s of one core: the cmr bench 974 s (62 common-mode steps a corner, up to 176 s at ss_cold), the 200 offset samples 923 s, the delay transients 798 s and the gain runs 584 s. The same benches took 1135 s of two cores at commit 1ad4d0d. They are unchanged since, so the extracted netlist of the present layout runs them slower; which of its parts costs the time was not traced. The slowest unit tests are the two whole sizings of the test specs (129 s and 41 s), the short verify run of every bench (81 s) and the mismatch fit's checks (50 s).

Running the unit tests and the proof at once (`make -j2 -k unit proof`) was tried at commit 9b66347: the two together took 700 s, against 437 s and 252 s one after the other, because the sizing and verify tests keep both cores busy for much of their time. `make test` runs them one after the other.

`make crossings`, `make rf_gm_crossings` and `make rf_gm_loops` are not part of CI. The first sizes and lays out the slicer again, extracts it and runs 40 offset samples at tt three times. The transconductor's crossings (8 cases of two benches) and its loop runs (28 ngspice runs) took under two minutes each on two cores. `suwid verify build/slicer --corners typ,slow,fast --mc 40` took 50 s on the schematic and 4 min 35 s on the extracted netlist with six cores at commit 1ad4d0d.
