# suwid

suwid sizes, verifies and lays out the slicers of a duty-cycled OOK impulse receiver on IHP SG13G2. The first block is the S2 slicer of the receiver's demodulator: a clockless comparator that slices the integrator output at half of a recovered threshold, so it is sized for offset. The slicer is a cascade of gain stages with no clock: an NMOS input pair with PMOS diode loads, a second pair with diode, cross-coupled and keep-alive loads, a differential to single-ended stage, a PMOS common-source stage, then an inverter and a NOR gate with the enable. Its datasheet, the S2 slicer datasheet in doc/, gives the sizing and the hand check behind every size.

The second block is one unit of the receiver's RF transconductor: a pseudo-differential cascoded common-source stage with current reuse, whose inputs reach the NMOS and PMOS gates through MIM capacitors, with a PMOS header that a scaled replica half holds at the edge of saturation. In this release it is a sized schematic that `signoff` holds against its own table; its layout comes in the next release. The RF transconductor datasheet in doc/ describes it.

## Quick start

You need the machine's EDA tools on PATH (ngspice, KLayout, Magic, Netgen and `signoff`) and the IHP SG13G2 kit under `$PDK_ROOT`. Two commands do the work:

| command | does |
|---|---|
| `make` | creates `.venv` and `.venv-hdl21`, builds the gm/ID tables and the mismatch fit under build/lut, sizes the slicer from specs/slicer.toml and lays it out under build/slicer, sizes the transconductor from specs/rf_gm.toml under build/rf_gm, and runs `signoff run` on both |
| `make test` | builds the tables, the fit, the sized slicer with its layout and the sized transconductor from source, runs the unit tests and the tool proof of both blocks (`make proof`), then runs `signoff run signoff/slicer.toml` and `signoff run signoff/rf_gm.toml` whole |

CI runs `.ci/run`, which installs what it uses, runs `make test` and prints signoff/pending.

The tool's own flow from a fresh clone to the verdict is:

```console
$ make
$ . .venv/bin/activate
$ suwid layout build/slicer && suwid signoff build/slicer
```

The first command draws the layout and checks its guard ring and dummies; the second extracts it, runs `suwid verify` on the extracted netlist, and ends with the last line and exit status of `signoff run signoff/slicer.toml`. The guide Laying out and signing off the slicer describes both.

## Sign-off

The project signs off with the command `signoff`, which is installed on the machine and is a tool the project needs. It runs the kit's KLayout DRC, a Magic and Netgen LVS, an RC extraction, and the benches of benches/slicer on the extracted netlist over the corners and mismatch samples of the specification table. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, the one list of what is not met or not built yet.

The specifications are signoff/slicer.limits.toml and signoff/rf_gm.limits.toml, copies of locked files that the project never edits. signoff/slicer.toml includes the first and names the cell, the benches and the planted faults; signoff/rf_gm.toml includes the second and names the transconductor's schematic and benches (benches/rf_gm). Until the transconductor is laid out, its binding rows are met on the schematic only and stand in signoff/pending.

## Using suwid

| command | does |
|---|---|
| `suwid lut --device all --corners typ,slow,fast,sf,fs` | sweeps both devices at every process corner into gm/ID tables under build/lut, with a plot beside each tt table; the guide gm/ID tables and mismatch coefficients describes the format and the look-ups |
| `suwid lut --mismatch` | fits the pair coefficients A_VT and A_beta and the length and width errors from the kit's Monte Carlo into build/lut/mismatch.toml |
| `suwid lut --fit-check` | holds that fit against 2000 diode pairs at each of three geometries that it does not use, each at two currents, writes build/lut/fit_check.md, and fails when a run fails or a gap is over 3%; `make fit_check` runs it outside CI |
| `suwid size ctcomp --spec specs/slicer.toml --out build/slicer` | sizes the slicer from its spec file and the limits table that it names, checks its levels and gain from the tables, confirms its delay and current in ngspice, and writes sizes.toml, slicer.spice, slicer_hdl21.py, prediction.toml and sizing.md; the guide Sizing the slicer describes the steps |
| `suwid size gmin --spec specs/rf_gm.toml --out build/rf_gm` | sizes the transconductor: the cascode lengths from the output resistance, the stack current from the transconductance at the worst corner, both sides of the stack checked from the tables at ss, -40 C, 1.14 V and ff, 125 C, 1.26 V, then the gm, supply and headroom benches confirm it in ngspice at every corner and both supply ends; writes sizes.toml, rf_gm.spice, rf_gm_hdl21.py, prediction.toml and sizing.md |
| `suwid proof build/slicer` (or build/rf_gm) | holds the block's prediction.toml against ngspice on the sized schematic: gm and current from one operating point each, the offset sigma from 1000 Monte Carlo samples, with the method checks, and writes proof.md; the guide Proving the sizing describes it |
| `suwid size --audit build/slicer` | recomputes the offset sigma from the A1 pair drawn in build/slicer/slicer.spice and fails when it is over the limit |
| `suwid verify build/slicer --corners typ,slow,fast --mc 40 --seed 11` | runs every bench row of signoff/slicer.toml at the chosen corners with seeded mismatch samples, on build/slicer/slicer.spice or on another netlist given with `--netlist`, measures the delay and offset runs again with the crossing finder, and writes build/slicer/verify/table.md, values.csv and two plots; the guide Verifying the slicer describes it |
| `suwid netlist SIZES --out FOLDER` | writes FOLDER/slicer.spice (subcircuit `slicer`, flat `sg13_lv_nmos` and `sg13_lv_pmos` devices, dummies included) from a sizes file |
| `suwid layout build/slicer` | writes build/slicer/slicer.gds with klayout.db and the kit's SG13_dev PCells, with a row for each stage and the devices of each row placed for the least delay-weighted routing, then checks the written file for a closed guard ring round the input pair and a dummy finger at each end of its rows, and fails when either is wrong |
| `suwid layout --check build/slicer` | runs the guard-ring and dummy checks on the existing build/slicer/slicer.gds |
| `suwid signoff build/slicer` | runs `signoff extract`, then `suwid verify` on build/extracted/slicer.spice at typ, slow and fast, then `signoff run signoff/slicer.toml`, whose verdict is its last line |

To try a bench while you design, run the sign-off command on the schematic, for example `signoff sim signoff/slicer.toml delay --corner ss_hot --schematic --at vdd=1.14 --at iref=8e-6`. The ends of the specification's supply and reference ranges (8 uA with 1.14 V for the delay, levels and gain, 12 uA with 1.26 V for the current and gain) are rows of signoff/slicer.toml, so CI holds them. `make crossings` runs what CI does not: the offset bench at both ends, 40 samples at tt on the extracted netlist, and writes build/crossings.txt. `make trip_check` holds the benches' trip point, found by one operating point of a bounded loop, against the nested DC sweeps of the same sample, on the extracted netlist at every corner and over 20 samples at tt, and writes build/trip_check.txt. `make margins` runs the rows of signoff/slicer_margins.toml that the slicer does not meet yet on the extracted netlist, and writes build/margins.txt: the input step on a 2 pF capacitor at each edge of `en` at every corner, and the offset at vcm = 0.7 V over 200 samples at ff_hot and ss_hot, at 1.2 V with 10 uA and at 1.14 V with 8 uA. For the transconductor, `make rf_gm_crossings` runs the gm and supply benches with the passives set against the transistors (ss with bcs, ff with wcs) at both supply ends into build/rf_gm/crossings.txt, and `make rf_gm_loops` runs the replica loop's loop gain and its start-up from zero at every corner into build/rf_gm/loops.md.

The slicer's design inputs live in specs/slicer.toml: the margins below each limit, the bias split in unit mirror fingers, the inversion level and length of each device and the wiring that the extraction shows. Every limit is read from signoff/slicer.limits.toml, which the spec file names. specs/rf_gm.toml does the same for the transconductor: its margins, the stack's gm/ID and planned drops, the branch currents and the coupling.

## Layout of the repository

| path | holds |
|---|---|
| src/suwid/slicer.py, src/suwid/rf_gm.py | each block's topology, sizes reader and netlist writer |
| src/suwid/sizing/ | the spec reader, the ctcomp and gmin sizings from the tables, their confirming ngspice runs, their outputs and the audit |
| src/suwid/emit.py | the Hdl21 generator and the device-by-device comparison of two netlists |
| src/suwid/verify.py, src/suwid/measure.py | the bench runs over corners and samples with their result table, and the crossing finder |
| src/suwid/proof.py | the tool proof: the predictions against operating points, the supply bench and 1000 offset samples |
| src/suwid/layout/ | PCell access, rows, the common-centroid pair, the floorplan and the guard-ring and dummy checks |
| src/suwid/kit.py | the kit's folder under `$PDK_ROOT`, its model files, corner words, devices and PCell library paths |
| src/suwid/spice.py | ngspice batch runs in their own folders and the binary raw-file reader |
| src/suwid/lut.py, src/suwid/plots.py | the gm/ID sweeps, the table format, the look-ups and the table plots |
| src/suwid/mismatch.py, src/suwid/fitcheck.py | the pair Monte Carlo and the fit of the mismatch coefficients, and the fit's check on diode pairs of other geometries |
| benches/slicer/, benches/rf_gm/ | the ngspice testbenches that `signoff` runs, and the transconductor's headroom, loop-gain and start-up decks |
| specs/slicer.toml, specs/rf_gm.toml | each block's design inputs |
| signoff/ | the sign-off configuration, the specification and the pending list |
| tests/ | pytest tests, `cases/` (own inputs), `fixtures/` (files from elsewhere), `faults/` (planted faults) |
| doc/ | the slicer and transconductor datasheets, the sizing, verification, proof and layout guides, the gm/ID tables and mismatch coefficients, the design review table and the CI times |

## Packages

The project imports numpy, scipy (the mismatch fit and the chi-square spread of a sampled sigma), matplotlib (the plots of the tables and of verify) and klayout from PyPI, and pytest with pytest-xdist for the tests, which run one worker a core, each test file on one worker. The generated slicer_hdl21.py and rf_gm_hdl21.py import hdl21 7.0.0 and ihp-hdl21 7.0.0, which `make` installs into their own environment `.venv-hdl21`. ngspice's binary raw files of the benches are read with spicelib's RawRead (its ngspice dialect), a maintained reader from PyPI. It gave the same vectors, bit for bit, as suwid's own reader on 166 raw files of the delay and offset benches, and the crossing finder refuses a file that it reads as cut short, garbled, complex or of more than one plot. suwid's own reader in src/suwid/spice.py still reads the large sweep files of the tables. KLayout's Python module from PyPI loads the kit's PCell library once the kit's `libs.tech/klayout/python` folders are on `sys.path`.
