# CI times

The times below were measured on this machine with `.ci/run` pinned to two cores (`taskset -c 0,1`, so `nproc` reads 2), on a clean clone with an empty HOME, at commit d846de0. The sign-off steps are the seconds that `signoff run` wrote into its report.json.

| CI step | time on 2 cores |
|---|---|
| virtual environment, unit tests (48 tests, most of them layout builds), netlist and layout | 144 s |
| signoff run: lock, DRC, LVS, extraction | 17 s |
| signoff run: benches at 7 corners and at both range ends, 40 offset samples at tt, ss_cold and ff_hot, and 80 for the offset at vcm = 0.7 V | 1118 s |
| signoff run: 3 faults | 41 s |
| `make test` in all | 1262 s |

The whole CI run takes about 21 minutes against the 60-minute limit. The benches are the largest part, and the range-end rows and the stretch row at vcm = 0.7 V nearly doubled them against the first cut's 596 s. Each offset sample brackets the trip points in 0.5 mV steps and then sweeps through them in 20 uV steps, and the delay bench runs a 61 ns transient, so that the 200 mismatch samples and the 42 delay runs fit in that time.

`make crossings` is not part of CI. On 8 cores its three offset runs of 40 samples took about a minute. The target fails while a crossing misses a row, as the run at 1.14 V with 12 uA and vcm = 0.7 V does.
