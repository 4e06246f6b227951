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

A_VT lands within 2% of the library's value for both devices, and the unit tests hold it within 10%. The library's current-factor term is a mobility factor, and the fit reads the current factor from the currents. The PMOS current factor reads at half of the library's term, which a short device's weaker dependence of current on mobility would explain. That explanation was not checked further. The quoted errors come from the fit's weights alone, one variance error of sqrt(2 / 999) for each geometry, so they understate the spread between seeds.

Speed
-----

The full build of both devices at tt, ss and ff and three temperatures (2,646,000 points) was timed as a whole process, three runs after a warm-up, with ``--jobs 8`` on this 8-core machine, at commit 9763953. The median wall time was 21.1 s (20.5 s to 22.5 s), 125,000 points a second, and the median CPU time 98 s, or 37 us for each point, plots and compression included.
