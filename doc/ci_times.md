# CI times

The times below were measured on this machine with `.ci/run` pinned to two cores (`taskset -c 0,1`, so `nproc` reads 2), on a clean clone with an empty HOME, at commit "Crossing runs: figures in the datasheet, two misses in the pending list; design review updated". The sign-off steps are the seconds that `signoff run` wrote into its report.json. The virtual environment was timed apart, with the same two cores and an empty HOME, because `make test` does not print it.

| CI step | time on 2 cores |
|---|---|
| virtual environment (`python3.11 -m venv`, pip install of suwid, numpy, klayout, pytest) | 28 s |
| unit tests (40 tests, most of them layout builds) | 94 s |
| netlist and layout from source | under 5 s |
| signoff run: lock, DRC, LVS, extraction | 33 s |
| signoff run: benches at 7 corners, 40 offset samples at tt, ss_cold and ff_hot | 596 s |
| signoff run: 3 faults | 42 s |
| `make test` in all | 773 s |

The whole CI run takes about 13 minutes against the 60-minute limit. The benches are the largest part. Each offset sample brackets the trip points in 0.5 mV steps and then sweeps through them in 20 uV steps, and the delay bench runs a 61 ns transient, so that the 120 mismatch samples and the 21 delay runs fit in that time.

The crossing runs (`make crossings`) are not part of CI. On 8 cores they took 4 minutes. The target fails while a crossing misses a row.
