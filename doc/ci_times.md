# CI times

The times below were measured on this machine with `.ci/run` pinned to two cores (`taskset -c 0,1`, so `nproc` reads 2), on a clean clone with an empty HOME, at commit aab20c5. The sign-off steps are the seconds that `signoff run` wrote into its report.json. The tables were timed apart, as `make lut` with the same two cores, because `make test` does not print the time of each step.

| CI step | time on 2 cores |
|---|---|
| unit tests (81 tests: layout builds, a table of one device and corner, the mismatch fit of both devices) | 169 s |
| gm/ID tables of both devices at tt, ss and ff, and the mismatch fit (`make lut`) | 105 s |
| signoff run: lock, DRC, LVS, extraction | 24 s |
| signoff run: benches at 7 corners and at both range ends, 40 offset samples at tt, ss_cold and ff_hot, and 80 for the offset at vcm = 0.7 V | 1026 s |
| signoff run: 3 faults | 46 s |
| `make test` in all, with the virtual environment, netlist and layout | 1402 s |

The whole CI run takes about 24 minutes against the 60-minute limit. The benches are the largest part, and the range-end rows and the stretch row at vcm = 0.7 V nearly doubled them against the first cut's 596 s. Each offset sample brackets the trip points in 0.5 mV steps and then sweeps through them in 20 uV steps, and the delay bench runs a 61 ns transient, so that the 200 mismatch samples and the 42 delay runs fit in that time.

`make crossings` is not part of CI. On 8 cores its two runs of 40 samples at the range ends took 58 s. The third run, at 1.14 V with 12 uA and vcm = 0.7 V, was added later and was not timed apart. The target fails while a crossing misses a row, as that third run does.
