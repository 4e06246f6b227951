# CI times

The times below were measured with `.ci/run` pinned to two cores (`taskset -c 6,7`, so `nproc` reads 2), on a clean clone beside a copy of shared/, with an empty HOME. `make test` prints no time for each step, so the steps are taken from the times at which each step's last file was written, the unit tests from pytest's own total, and the sign-off steps from the seconds that `signoff run` printed. The column for 2878f72 is the run that an earlier version of this page recorded, on the same machine on another day. The runs of 2878f72 and 95a7e2b had the machine to themselves. During the run of beabb16, other work ran on the machine's other six cores (two sizing helpers, layout runs and short ngspice runs, at most six processes), so that run is, if anything, slower than the machine allowed that day.

| CI step | 2878f72 | 95a7e2b | beabb16 |
|---|---|---|---|
| virtual environments `.venv` and `.venv-hdl21` | 64 s | 102 s | 50 s |
| gm/ID tables of both devices at tt, ss, ff, sf and fs, and the mismatch fit (`make lut`) | 130 s | 200 s | 119 s |
| `suwid size ctcomp` with its level conditions and confirming runs, and `suwid layout` with its checks | 60 s | 68 s | 28 s |
| `suwid size gmin` with its confirming runs at 7 corners and both supply ends | 34 s | 49 s | 28 s |
| unit tests (313 tests, then 340, then 343) | 437 s | 523 s | 292 s |
| tool proof of both blocks, 1000 offset samples each and signoff's 40 (`make proof`) | 252 s | 444 s | 264 s |
| slicer sign-off: lock, DRC, LVS, extraction | 22 s | 35 s | 18 s |
| slicer sign-off: benches at 7 corners and at both range ends, 40 offset samples at tt, ss_cold, ff_hot and at vcm = 0.7 V | 1844 s | 999 s | 576 s |
| slicer sign-off: 7 faults, two of them sizing the slicer again | 420 s | 396 s | 231 s |
| transconductor sign-off on the schematic: benches at 7 corners and 3 supplies, 40 offset samples | 38 s | 41 s | 26 s |
| `make test` in all | 3282 s | 2827 s | 1617 s |

The run of beabb16 took 27 minutes, within the 35 minutes that the benches' issue asks for. The run of 95a7e2b took 47 minutes. The two runs differ by the machine as much as by the code: the tables, whose code did not change, took 200 s in the run of 95a7e2b and 119 s in that of beabb16, and the machine's speed moves by tens of percent between days (the tables took 83 s in the run of 1ad4d0d). Between 95a7e2b and beabb16, `suwid layout` caches each device's terminals and halves its time, and `suwid size ctcomp` locates each table point once for the three grids of a current and takes a quarter less, with the same sizes and layout; neither shows apart from the machine's speed in the table above.

## The runs of 8defbbb and 23c9a40

The margins change added the wake-up bench's glitch run and the chatter bench to the slicer's sign-off and gave the slicer its banded layout. `.ci/run` ran on clean clones of two commits with the same code (23c9a40 adds only documents), pinned to `taskset -c 6,7` with an empty HOME; both ended with SIGNOFF PASS for the slicer (21 of 21 rows, 7 of 7 faults). During the run of 8defbbb, short runs of other work shared the machine's other cores for its first ten minutes; during that of 23c9a40, a second CI run shared the machine for its last ten minutes.

| CI step | 8defbbb | 23c9a40 |
|---|---|---|
| virtual environments | 63 s | 63 s |
| tables and mismatch fit | 135 s | 136 s |
| `suwid size ctcomp` and `suwid layout` | 28 s | 26 s |
| `suwid size gmin` | 31 s | 29 s |
| unit tests (406) | 289 s | 291 s |
| tool proof | 290 s | 245 s |
| slicer: lock, DRC, LVS, extraction | 26 s | 15 s |
| slicer: benches | 750 s | 496 s |
| slicer: 7 faults | 187 s | 113 s |
| transconductor | 28 s | 17 s |
| `make test` | 1804 s | 1416 s |

Core-seconds of the slicer's benches, from the run folders' file times, 8defbbb then 23c9a40: cmr 165 and 101, offset 660 and 450, delay 275 and 177, gain 160 and 108, supply 57 and 37, noise 22 and 14, wakeup 69 and 46, chatter 59 and 36, in all 1468 and 967 over 368 runs. The slicer's checks and benches took 776 s and 511 s against the 12 minutes that the architecture's CI budget gives them with the next release, and its faults 187 s and 113 s against their 6 minutes. The two runs of the same code differ by half on the sign-off steps while the tables took the same time, so the first run's sign-off was slowed by the other work: the slicer's benches met their budget in the second run and missed it by 56 s in the first.

## The run of 8fa7554: the offset row at every corner

The locked table now holds offset_sigma at the seven corners and at vcm = 0.5, 0.6 and 0.7 V, 40 samples each: 840 runs of the offset bench, where the runs above had 200. `.ci/run` ran on a clean clone of 8fa7554 beside a copy of shared/, pinned to `taskset -c 6,7` with an empty HOME, and ended with exit 0: SIGNOFF OPEN for the slicer (20 of 21 rows, offset_sigma in signoff/pending, 7 of 7 faults) and for the transconductor on its pending rows. For its first minute a 50 s scratch run shared the machine's cores 0 to 3; after that the machine had no other work.

| CI step | 8fa7554 |
|---|---|
| virtual environments | 80 s |
| tables and mismatch fit | 157 s |
| `suwid size ctcomp` and `suwid layout` | 39 s |
| `suwid size gmin` | 32 s |
| unit tests (406) | 417 s |
| tool proof | 363 s |
| slicer: lock, DRC, LVS, extraction | 24 s |
| slicer: benches | 2000 s |
| slicer: 7 faults | 252 s |
| transconductor | 32 s |
| `make test` | 3374 s |

Core-seconds of the slicer's benches, from the run folders' file times: offset 2853 over 840 runs (3.40 s a run), delay 398, cmr 201, gain 202, wakeup 103, chatter 79, supply 75, noise 31, in all 3942 over 1008 runs. `make test` took 56 minutes, 4 minutes under the 60-minute limit, and the slicer's checks and benches took 2024 s against the 12 minutes that the architecture's CI budget gives them: the offset row alone is over that budget. The machine was slow that day: the delay bench's 42 runs, the same deck on the same extraction, took 398 core-seconds against 275 and 177 in the runs of 8defbbb and 23c9a40, so the machine's speed on the day of 23c9a40 would have given about 40 minutes: an estimate scaled by the delay bench's times, not a run.

The offset deck now skips ngspice's direct Newton iteration (`.option noopiter`). In `signoff run signoff/slicer.toml --only spec` with eight runs at once on the same extraction, the 840 offset runs took 2897 core-seconds with the option and 3978 without it (4.74 s a run), and the 21 sigmas agreed within 0.0002 mV. Over 40 samples each at ff_hot (vcm = 0.7 V), ss_cold (0.5 V) and tt (0.6 V), six at once, the deck with the option took 443 core-seconds, without it 570, and with the option set for the closed-loop operating point alone 512. Two other changes were tried and not kept: one sweep up and back down in place of two, where without the option some samples at ss_cold and ff_cold fell into ngspice's transient fallback and did not end, and with it five samples took 11% less (not run further); and a `.nodeset` of every stage at mid-rail, where one sample at ss_cold did not end.

## The run of 24c1c0e: over the limit, and the unit tests on two workers

`.ci/run` on a clean clone of 24c1c0e (documents and the margins target only, after b9002c7), pinned to `taskset -c 6,7` with an empty HOME and no other work on the machine, ended with exit 0 but `make test` took 3623 s, 23 s over the 60-minute limit: the unit tests 448 s, the slicer's sign-off from its lock to its end 2354 s with its faults 240 s. The steps were as in the run of 8fa7554; the machine was slower.

The unit tests ran on one core while the other waited. In the same clone, with the same pin, pytest with pytest-xdist on two workers, each test file whole on one worker (`-n 2 --dist loadfile`), ran the 406 tests in 310 s (553 s of user time) against 448 s on one. `make unit` now runs them so (`-n auto`, one worker a core). That takes about 2.3 minutes off `make test`, which leaves it about 2 minutes under the limit on a day like this one: the margin stays thin, and the offset row's 840 runs stay its largest part.

## Slicer benches on the extracted netlist

Core-seconds of each bench in the slicer's sign-off, summed over its runs from each run folder's file times (from the writing of run.sp to the last write of run.log). The runs are on different days, so the paired times after the table compare the two versions of each deck on the same day.

| bench | runs | 2878f72 | 95a7e2b | beabb16 |
|---|---|---|---|---|
| cmr | 7 | 974 | 235 | 133 |
| offset | 200 | 923 | 1001 | 588 |
| delay | 42 | 798 | 325 | 173 |
| gain | 63 | 584 | 245 | 144 |
| supply | 35 | 379 for the three | 64 | 35 |
| noise | 7 | | 31 | 19 |
| wakeup | 7 | | 62 | 36 |
| all | 361 | 3658 | 1963 | 1128 |

Each deck before and after the change, run one after the other on one core of the same extracted netlist (seconds of one run, tt and ss_hot):

| bench | before, tt | after, tt | before, ss_hot | after, ss_hot |
|---|---|---|---|---|
| cmr | 200.4 | 36.6 | 241.4 | 25.5 |
| delay | 21.5 | 7.1 | 20.8 | 6.1 |
| wakeup | 32.1 | 8.4 | 33.3 | 7.6 |
| gain | 9.4 | 3.0 | 9.2 | 3.5 |
| noise | 10.1 | 3.7 | 9.3 | 4.7 |
| supply | 2.9 | 1.6 | 2.9 | 1.2 |
| offset | 6.6 | 5.0 | 3.8 | 4.4 |

The cmr bench ran 62 common-mode steps a corner, each with three nested sweeps, and now runs at most 17, each with one operating point of the bounded loop. The delay and wake-up transients take a largest step of 100 ps in place of 20 ps. Against a run with 5 ps steps, 100 ps moved the delays by 4 ps or less (at tt and ss_hot, and at ss_hot and ff_hot with 8 uA and 1.14 V), where 20 ps moved them by 0.3 ps or less and 200 ps by up to 23 ps. The supply bench runs one copy of the slicer in three operating points in place of three copies in one. With three copies, ss_cold at 12 uA and 1.26 V needed ngspice's transient fallback and took 57 s, and its power-down current read -0.24 nA; one copy converges directly and reads 0.02 nA.

The offset bench did not get cheaper. Its closed-loop operating point takes about 870 Newton iterations through dynamic gmin stepping, against about 170 for an operating point with the loop open, and each iteration of the extracted netlist costs about 2 ms against 0.3 ms on the schematic. Of one sample's 3.5 s in ngspice, the parse takes 0.5 s, the loop's operating point 1.9 s and the two sweeps about the trip point 1.1 s. KLU (`.options klu`) halved the iterations of that operating point but made the sweeps and transients many times slower (a delay run took 515 s). `noopiter` saved 12% of the iterations, and `rshunt` and fixed gmin steps saved none. A tanh slope of 10 in place of 100 saved 30%, but it leaves the output up to 55 mV from mid-rail, outside the window that the tool proof checked, so the loop was kept as the proof has it.

## Wake-up glitch, input step and chatter benches

The rows wakeup_glitch, pd_input_step and chatter add two benches, chatter and pd_step, and a second transient to the wakeup bench. Their cost was measured on the extracted netlist of commit dbe0076 at the seven corners. Each run folder of `signoff sim signoff/slicer.toml wakeup pd_step chatter -j 1` was run again alone with ngspice, one after the other on two cores (`taskset -c 2,3`) while other work ran on the machine's other cores, and the user and system CPU seconds of the runs were summed. The wakeup deck of commit beabb16, before the glitch run, was run again the same way on the same day.

| bench | runs | core-seconds | one run |
|---|---|---|---|
| chatter | 7 | 48.1 | 5.9 to 7.8 |
| pd_step | 7 | 18.4 | 2.3 to 3.4 |
| wakeup with the glitch run | 7 | 48.5 | 6.2 to 7.6 |
| wakeup of beabb16 | 7 | 37.3 | 4.6 to 6.6 |

An earlier measurement of the same kind, on decks that differed only in the chatter bench's end checks and one measure of pd_step, read 51.4, 21.5, 48.7 and 39.9 core-seconds. The three rows therefore cost about 78 core-seconds (48.1 + 18.4 + 11.2), about 40 s of a sign-off that keeps both cores busy. The table of the slicer benches above takes file times, which include waiting, and its CI run read 62 s for the wakeup bench where this measurement reads 37.3 s. Scaled by that ratio, the three rows would add about 130 core-seconds to its 1963, or about 65 s on two cores. That is an estimate, not a measurement. At 95a7e2b the slicer's sign-off took 1034 s up to its faults (35 s and 999 s in the first table), against the 12 minutes that the section Build and CI of the suwid architecture gives it. On the day of the measurement above, `signoff run signoff/slicer.toml --only spec` at commit e62c5a2, every row with the three new ones, took 623 s on two cores (`taskset -c 2,3`, with other work on the other cores). With lock to extraction at the 35 s of 95a7e2b (not timed that day), that is about 660 s, inside the budget, while on a day like that of 95a7e2b the new rows add to an overrun. Since commit b3d827e the pd_step and chatter benches stand in signoff/slicer_margins.toml, which `make margins` runs outside CI, so CI carries only the wake-up bench's glitch run, about 11 core-seconds.

The chatter bench is the dearest of the three, because its 1 us ramp runs with a largest step of 1 ns. A ramp of 0.25 mV either side of the trip point in place of 0.5 mV saved a quarter of a run (4.6 s against 6.1 s at tt, one run each, the same 10 crossings). The extracted slicer toggles within about 45 uV of the trip point at tt, and the wider ramp keeps the end checks ten times that far away, so it was kept. The falling run of pd_step takes a largest step of 10 ns over its 1 us. In a scratch copy on the schematic at tt, that read within 0.02 mV of a run with 100 ps steps at six times from 10 ns to 3 us after the edge.

## The extracted netlist's slow-down

The benches took 1135 s of two cores at commit 1ad4d0d and 1844 s at 2878f72. Both commits were built again on this machine on one day. Their sizes, schematics and layouts are the same (a KLayout XOR of the two GDS files is empty), and `signoff extract` wrote the same extracted netlist to the byte: 74 devices, 591 resistors, 623 capacitors and 288 nodes. `signoff sim signoff/slicer.toml gain --corner tt` and `delay --corner ss_hot` ran as fast on either netlist (median ratios 1.04 and 0.98 over three paired runs on one core). The slow-down was therefore the machine's, as the tables' step of the same two runs shows (83 s and 130 s).

The extracted netlist is slow to solve because of its supply network: 330 of its resistors are pieces of `vss` and 68 of `vdd`. Each NMOS device has a bulk node of its own, and Magic's output files suggest that it chains them to their neighbours through the p-well (Magic's source was not read). Collapsing `vss` into one node in a scratch copy cut the factorisation time of one operating point from 1.1 s to 0.39 s. Fewer contacts on the tie rings and strips took the `vss` resistors from 330 to 225 and stayed clean in DRC and LVS, but the factorisation time over nine operating points did not change (10.34 s and 10.50 s) and the delay at ss_hot with 8 uA and 1.14 V grew by 38 ps to 47 ps, so the layout was left as it is.

## Outside CI

`make crossings`, `make trip_check`, `make margins`, `make rf_gm_crossings` and `make rf_gm_loops` are not part of CI. `make margins` runs the input-step bench at 7 corners and 960 offset runs at ff_hot and ss_hot (200 samples at vcm = 0.7 V with 1.2 V and 10 uA, whose first 40 are the binding row's, 200 with 1.14 V and 8 uA, and the binding row's 40 at vcm = 0.5 V and 0.6 V); its offset part took about 7 minutes with eight runs at once at commit c35b0ed. The first sizes and lays out the slicer again, extracts it and runs 40 offset samples at tt three times. `make trip_check` runs the trip-point check at 7 corners and on 20 samples at tt, 27 runs. The transconductor's crossings (8 cases of two benches) and its loop runs (28 ngspice runs) took under two minutes each on two cores at commit 2878f72.
