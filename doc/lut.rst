gm/ID tables and mismatch coefficients
======================================

``suwid lut`` sweeps the kit's ``sg13_lv_nmos`` and ``sg13_lv_pmos`` devices in ngspice and stores what the sizing needs to know about them: one table for each device and process corner, and one file of mismatch coefficients fitted from the kit's own Monte Carlo.

Building the tables
-------------------

.. code-block:: console

   $ suwid lut --device all --corners typ,slow,fast,sf,fs
   $ suwid lut --mismatch

``make lut`` runs both, with the mixed corners sf and fs as well because the sizing checks its levels at every corner of the specification, and ``make test`` runs them from source in CI. The corner words typ, slow and fast stand for the process sections tt, ss and ff of cornerMOSlv.lib, and a section name (tt, ss, ff, sf, fs) is accepted too. ``--device`` may be given more than once, and ``--jobs`` sets how many ngspice runs go at once (the default is the number of cores).

Each corner of each device is one ngspice process in its own run folder under build/lut/runs, with one thread. It loads the models once, places one instance of W = 5 um and two fingers for each channel length and source-bulk voltage, and sweeps them all over VGS and VDS in one nested DC sweep, once at each temperature. For a PMOS device the deck applies the same magnitudes with the signs of a PMOS device.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - L
     - 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 5, 10 um
   * - VGS
     - 0 to 1.2 V in 25 mV steps
   * - VDS
     - 0 to 1.2 V in 50 mV steps
   * - VSB
     - 0 to 0.9 V in 0.1 V steps
   * - temperature
     - -40, 27 and 125 C

The values are read from the PSP instance inside the kit's subcircuit: ids, gm, gds, gmb, cgg, cgs, cgd, cdd and vth, and the overlap and junction capacitances cgsol, cgdol, cjd and cjs. The instance's own cgg, cgs, cgd and cdd are intrinsic only. At L = 0.13 um, W = 5 um, two fingers, VGS = VDS = 0.6 V and tt, cgg is 1.86 fF while an AC run of the device measures 7.05 fF, which the table's total (cgg + cgsol + cgdol) matches (the unit test of the total capacitances, printed with ``pytest -s``, at commit 9763953). PSP gives a PMOS device's current, threshold and transconductances as magnitudes, so both devices' tables read the same way.

Table format
------------

Each table is build/lut/DEVICE/CORNER.npz, a compressed NumPy file. It holds the axes (``axis_temp``, ``axis_l``, ``axis_vsb``, ``axis_vds``, ``axis_vgs``), one array for each value over (temp, l, vsb, vds, vgs) in SI units for the swept width, and ``meta``, a JSON string with the device, the corner, the swept width and finger count, the units, the ngspice version and a checksum of the kit's model files and compiled PSP model. A table is written under a temporary name and renamed only when every step has passed, so a failed run leaves no file that looks valid. A plot of gm/ID against ID/W, and of gm/gds and fT against gm/ID, for four lengths at tt, 27 C and VDS = 0.6 V, is written beside each tt table as tt.png.

Look-ups
--------

.. code-block:: python

   from suwid import lut

   table = lut.Table("build/lut/sg13_lv_nmos/tt.npz")
   point = table.at_gm_id(15, length=1.0, vds=0.6, vsb=0.0, temp=27)
   point = table.at_vgs(1.0, vgs=0.45, vds=0.6, fingers=4)

A look-up gives a ``Point`` with VGS, ID/W, gm/ID, gm/gds, fT and the gate, drain and gate-drain capacitances per um of width. The capacitances are totals: Cgg = cgg + cgsol + cgdol, Cdd = cdd + cgdol + cjd and Cgd = cgd + cgdol. fT is gm / (2 pi Cgg). The junction capacitance follows the drain area that the kit's subcircuit gives a device of the finger count asked for, against the swept device's two fingers. Values are interpolated linearly in log(L) and in the three voltages, at a temperature of the grid, by suwid's own multilinear interpolation, which gives what scipy's RegularGridInterpolator gives with its linear method and is many times faster for the single points that the sizing asks for. Currents and conductances interpolate in their logarithm wherever the grid points around are above zero, because in weak inversion a straight line between two VGS points read them 5% to 7% high. Between grid points they then land within about 1.2% of a fresh operating point (scratch comparisons at L = 1 um, VDS = 0.625 V and VGS = 0.1625 V to 0.3125 V on the tables of ``make lut``, and the unit test between grid points). A look-up at a gm/ID searches the branch above the peak of gm/ID and fails with the reachable range where the value cannot be reached. A look-up outside the grid raises an error that names the axis and the value, and it never clamps or extrapolates.

Mismatch coefficients
---------------------

``suwid lut --mismatch`` draws 1000 pairs of each device at five geometries, in one netlist each, with the kit's mismatch section mos_tt_mismatch. The seed is set with ``setseed`` in the control block before the netlist is sourced, because every instance draws its threshold, mobility, length and width errors when the netlist is parsed. Each pair runs at two gate voltages (0.45 V and 1.0 V, VDS = 0.6 V) on the same parse, and since dI/I = dbeta/beta - gm/I x dVT at each, the two give every pair's threshold difference and current-factor difference. The fit then takes

    var(dVT) = A_VT^2 / WL + 2 sL^2 (dVT/dL)^2 + 2 sW^2 (dVT/dW)^2

    var(dbeta/beta) = A_beta^2 / WL + 2 sL^2 / L^2 + 2 sW^2 / W^2

where A_VT and A_beta are a pair's coefficients, sL and sW each device's absolute length and width errors, and the threshold's slopes against length and width come from nominal runs at each geometry. The geometries (W/L of 10/0.13, 0.3/5, 2/2, 1/0.25 and 0.5/0.5 um) vary area, length and width apart, so that the four terms can be told apart. build/lut/mismatch.toml holds the coefficients with their standard errors, the seed, the geometries and a checksum of the kit's mismatch library files, because the kit's values have changed between releases.

The fit of ``make lut`` on commit 9763953 (seed 11, 1000 pairs at each geometry) reads as follows, beside the values that the kit's mismatch library gives (a pair's coefficient is sqrt(2) times a device's).

.. list-table::
   :header-rows: 1

   * - Coefficient
     - sg13_lv_nmos, fitted
     - sg13_lv_nmos, library
     - sg13_lv_pmos, fitted
     - sg13_lv_pmos, library
   * - A_VT of a pair (mV um)
     - 5.61 +- 0.06
     - 5.52
     - 3.04 +- 0.03
     - 3.11
   * - A_beta of a pair (% um)
     - 0.63 +- 0.02
     - 0.71
     - 0.24 +- 0.05
     - 0.47
   * - length error of a device (nm)
     - 1.1 +- 0.03
     - 2
     - 2.4 +- 0.07
     - 2
   * - width error of a device (nm)
     - 4.2 +- 0.1
     - 4
     - 3.6 +- 0.08
     - 4

A_VT lands within 2% of the library's value for both devices, and the unit tests hold it within 10%. The library's current-factor term is a mobility factor, and the fit reads the current factor from the currents. The PMOS current factor reads at half of the library's term. The section Checking the fit on other geometries traces most of that, and the short NMOS length error, to the fit's model of the length error. The quoted errors come from the fit's weights alone, one variance error of sqrt(2 / 999) for each geometry, so they understate the spread between seeds.

Checking the fit on other geometries
------------------------------------

The fit is made from five small geometries, and the sizing uses it on much larger and longer pairs. ``suwid lut --fit-check`` holds it against pairs of three geometries that it does not use, where the slicer draws its matched pairs:

.. code-block:: console

   $ suwid lut --fit-check --out build/lut

``make fit_check`` runs the same command outside CI, and ``make test`` does not run it. It needs the tables and mismatch.toml of ``make lut``.

Each device of a pair is a diode fed the same current, and the figure is the difference of the two gate voltages. The pairs are drawn as the fit draws its own, with the kit's mos_tt_mismatch section, single-finger devices and ``setseed`` ahead of the netlist. Each geometry has 2000 pairs from seeds 31, 32 and 33 (667, 667 and 666 pairs), each seed in one ngspice process with one thread and its own run folder under build/lut/runs/fit_check, and both currents of a geometry run on the same draw.

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Currents (uA)
     - Why
   * - sg13_lv_nmos
     - 30/0.62
     - 12.5, 200
     - The A1 input pair's region: half of M1A (60/0.62, 6 fingers) at its current density, then in strong inversion.
   * - sg13_lv_nmos
     - 4/0.18
     - 12.5, 100
     - A short channel: the single-ended pair's width and current at a length between the fit's 0.13 um and 0.25 um.
   * - sg13_lv_pmos
     - 3.7/0.5
     - 5, 25
     - A PMOS case: the A1 diode loads M1LA and M1LB, at their current and at a fifth of it.

The prediction starts from the sigma that the sizing gives a pair with its drains held: the threshold variance from A_VT and the length error, plus the current factor's relative variance over (gm/ID)^2, with gm/ID and dVT/dL from the tt tables at 27 C at the diode's voltage. A diode's drain follows its gate, so a threshold step moves the gate by only gm/(gm + gds) of itself, and the prediction is the held sigma times that factor from the same tables. In scratch operating points of single diodes, a 1 mV step of the kit's threshold parameter moved the gate by 0.956 mV at 30/0.62 um and 12.5 uA, and by 0.937 mV at 4/0.18 um and 12.5 uA, where the tables give 0.953 and 0.937.

The command prints the table and writes it into build/lut/fit_check.md. The gap is (predicted - simulated) / simulated, and the command exits with status 1 when a gap is over 3% either way. It also exits with status 1, and writes no report, when the tables or mismatch.toml are missing or garbled, when mismatch.toml was fitted on other kit files, when an ngspice run fails or leaves a missing, short or garbled raw file, or when a diode sits outside 0.05 V to 1.2 V. With ngspice's tolerances tightened (reltol 1e-7, vntol 1e-12) no difference moved by more than 0.3 uV, in a scratch run of 200 pairs at each geometry and current.

Results
~~~~~~~

The run at commit 66e4cc4, on the tables and fit of ``make lut`` at commit beabb16, with ``taskset -c 0,1 .venv/bin/suwid lut --fit-check --out build/lut --jobs 1``, took 44.5 s of wall time, and its 12,000 pairs read as follows.

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Current (uA)
     - gm/ID (1/V)
     - gm/(gm+gds)
     - Drains held (mV)
     - Predicted (mV)
     - Simulated (mV)
     - 95% interval (mV)
     - Gap
   * - sg13_lv_nmos
     - 30/0.62
     - 12.5
     - 24.17
     - 0.9530
     - 1.313
     - 1.252
     - 1.210
     - 1.173 to 1.249
     - +3.4%
   * - sg13_lv_nmos
     - 30/0.62
     - 200
     - 10.76
     - 0.9587
     - 1.336
     - 1.281
     - 1.223
     - 1.186 to 1.262
     - +4.8%
   * - sg13_lv_nmos
     - 4/0.18
     - 12.5
     - 17.78
     - 0.9373
     - 6.785
     - 6.359
     - 6.316
     - 6.126 to 6.518
     - +0.7%
   * - sg13_lv_nmos
     - 4/0.18
     - 100
     - 9.11
     - 0.9500
     - 6.872
     - 6.528
     - 6.346
     - 6.155 to 6.549
     - +2.9%
   * - sg13_lv_pmos
     - 3.7/0.5
     - 5
     - 13.09
     - 0.9881
     - 2.304
     - 2.276
     - 2.271
     - 2.202 to 2.343
     - +0.2%
   * - sg13_lv_pmos
     - 3.7/0.5
     - 25
     - 6.63
     - 0.9854
     - 2.482
     - 2.446
     - 2.385
     - 2.313 to 2.461
     - +2.6%

Both rows of the A1 pair's region are over 3%, so the command exits with status 1. Held against the drains-held column instead, every row would read 1.4% to 9.3% high. The two gaps have three causes, found with scratch runs that are not part of the command.

The draw. At 2000 pairs the 95% interval of a sigma spans -3.1% to +3.2% of it, so the 3% limit lies inside the sampling spread. The three geometries share their seeds and so their normal draws, and their sampling errors move together. Propagating the kit's own values (3.9 mV um and 0.5% um of one NMOS device, 2.2 mV um and 0.33% um of one PMOS device, 2 nm of length and 4 nm of width) through the gate shifts that single-diode operating points measured for each parameter stepped alone (the kit's PSP models instanced directly) gives 1.226, 1.241, 6.387, 6.429, 2.306 and 2.428 mV for the six rows, so this draw reads 1.1% to 1.8% low in every row. Two more draws of the whole check, with seeds 41 to 43 and 51 to 53, put the two gaps at 0.0% and +1.2%, and at +5.2% and +6.2%. Over the three draws (6000 pairs) they are +2.9% and +4.0%.

The fit's length term. The fit models the length error's effect on the current factor as 1/L, and on the threshold as the slope of the threshold that PSP reports. Nominal runs of each fit geometry with 2 nm more length and 4 nm more width, put through the fit's own extraction at 0.45 V and 1.0 V, show the current factor moving by 4.4 /um at NMOS 10/0.13 um and 2.2 /um at NMOS 1/0.25 um, against the 7.7 /um and 4.0 /um of 1/L, and by 12.1 /um at PMOS 10/0.13 um. The fit makes up for it with a low NMOS length error and a high A_VT, and with a low PMOS A_beta. Fitted again with those derivatives, the variances that ``make lut`` stored give values close to the kit's library.

.. list-table::
   :header-rows: 1

   * - Coefficient
     - sg13_lv_nmos, fitted
     - sg13_lv_nmos, fitted again
     - sg13_lv_nmos, library
     - sg13_lv_pmos, fitted
     - sg13_lv_pmos, fitted again
     - sg13_lv_pmos, library
   * - A_VT of a pair (mV um)
     - 5.61
     - 5.47
     - 5.52
     - 3.04
     - 3.11
     - 3.11
   * - A_beta of a pair (% um)
     - 0.63
     - 0.64
     - 0.71
     - 0.24
     - 0.40
     - 0.47
   * - length error of a device (nm)
     - 1.13
     - 1.92
     - 2
     - 2.39
     - 2.03
     - 2
   * - width error of a device (nm)
     - 4.18
     - 3.95
     - 4
     - 3.59
     - 3.96
     - 4

The extraction sees the kit's mobility factor in the current factor at 71% (PMOS 10/0.13 um) to 99% (long devices) of its value, which keeps A_beta below the library's term after the refit.

The sizing's sum. A length error moves both the threshold and the current factor of the same device, and in these diodes the two move the gate in opposite directions, because dVT/dL is negative at these lengths while a longer device needs more gate voltage. The sizing adds them as independent terms. Taken as one term, the current's own change with length at the diode's bias from the tables, (d ln ID / dL) / (gm/ID), they nearly cancel at 30/0.62 um. The predictions of the six rows, each with the diode's gm/(gm+gds), read as follows against the simulated sigma.

.. list-table::
   :header-rows: 1

   * - Row
     - Fit, the sizing's sum (the check)
     - Fit, one length term
     - Fitted again, the sizing's sum
     - Fitted again, one length term
   * - nmos 30/0.62, 12.5 uA
     - 1.252 mV, +3.4%
     - 1.241 mV, +2.5%
     - 1.244 mV, +2.8%
     - 1.212 mV, +0.2%
   * - nmos 30/0.62, 200 uA
     - 1.281 mV, +4.8%
     - 1.256 mV, +2.7%
     - 1.305 mV, +6.7%
     - 1.231 mV, +0.7%
   * - nmos 4/0.18, 12.5 uA
     - 6.359 mV, +0.7%
     - 6.299 mV, -0.3%
     - 6.503 mV, +3.0%
     - 6.334 mV, +0.3%
   * - nmos 4/0.18, 100 uA
     - 6.528 mV, +2.9%
     - 6.393 mV, +0.7%
     - 6.759 mV, +6.5%
     - 6.376 mV, +0.5%
   * - pmos 3.7/0.5, 5 uA
     - 2.276 mV, +0.2%
     - 2.238 mV, -1.5%
     - 2.315 mV, +1.9%
     - 2.288 mV, +0.7%
   * - pmos 3.7/0.5, 25 uA
     - 2.446 mV, +2.6%
     - 2.362 mV, -1.0%
     - 2.459 mV, +3.1%
     - 2.399 mV, +0.6%

Only the refit with one length term puts every row within 1% of the draw. The refit alone widens the gaps to +6.7%, because it raises the length error, whose two effects the sizing's sum adds where they should cancel. Neither change is in this release. The fit's change alone makes the check worse, and the one-term length error changes every offset term of both sizings, so the two belong together with a new sizing of both blocks and their proofs. Until then the two gaps stand. Of the +3.4% at 12.5 uA, about 1.3% is the draw, 1.6% the fit's A_VT (5.61 against 5.52 mV um) and 0.9% the sizing's sum, and the smaller terms take 0.4% back. Of the +4.8% at 200 uA, the same parts are 1.5%, 1.6% and 2.0%, less 0.4%.

The tables are swept at 2.5 um fingers, and a 30 um finger has a lower threshold, so its diode sits at 0.209 V at 12.5 uA, 54 mV below the tables' 0.262 V, with a gm/ID of 24.8 against the tables' 24.2 (scratch operating points). gm/ID only scales the current-factor part, so this moves the prediction by less than 0.2%.

What was not run: corners other than tt and temperatures other than 27 C, body bias, devices of more than one finger (M1A has six), lengths above 1 um, the slicer's short PMOS mirror (0.84/0.15 um), the refit and the one-term length error in suwid itself, and a new sizing with either.

Speed
-----

The full build of both devices at tt, ss and ff and three temperatures (2,646,000 points) was timed as a whole process, three runs after a warm-up, with ``--jobs 8`` on this 8-core machine, at commit 9763953. The median wall time was 21.1 s (20.5 s to 22.5 s), 125,000 points a second, and the median CPU time 98 s, or 37 us for each point, plots and compression included.
