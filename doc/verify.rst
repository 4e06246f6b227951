Verifying the slicer
====================

``suwid verify`` holds a sized slicer against its table, on the schematic or on an extracted netlist. It runs the same decks in benches/slicer/ that ``signoff run`` runs, with the same figure names, at the corners that you choose and with as many mismatch samples as you ask for, and it measures the delay and offset runs a second time with its own crossing finder.

.. code-block:: console

   $ suwid verify build/slicer --corners typ,slow,fast --mc 40 --seed 11
   $ signoff extract signoff/slicer.toml slicer
   $ suwid verify build/slicer --netlist build/extracted/slicer.spice --out build/slicer/verify_extracted

The corner words name the table's corners: typ is tt, slow every ss corner and fast every ff corner, and a corner's own name (sf, fs, ss_hot, ...) is accepted too. A name that the table does not have fails. ``--netlist`` verifies another netlist of the same cell, which must hold the subcircuit ``slicer``. ``--jobs`` sets how many ngspice runs go at once (the number of cores by default).

Benches
-------

Each bench finds the slicer's trip point first and measures relative to it. The trip point comes from one operating point with the slicer closed in a bounded loop: a behavioural source drives the differential input by 0.1 V times tanh(100 times the output's distance from mid-rail), so the input settles where the output sits at half of vdd, and the drive can never run away. The loop is then opened with ``alter`` (no new parse, so a mismatch sample keeps its draw), and a DC source holds the input at the trip point. A loop whose drive ends 50 mV or more from zero, or whose output ends 10 mV or more from mid-rail, has found no trip point, and the run fails with a line that starts with ``loop:``. This is the method that the tool proof checked on 20 samples of the schematic, and benches/slicer/trip_check.sp checks it against the nested DC sweeps that the benches used before (see Measured).

.. list-table::
   :header-rows: 1

   * - Bench
     - Prints
     - Method after the trip point
   * - delay
     - trip_mv, tpd_rise_ns, tpd_fall_ns, voh_v, vol_v
     - steps from 100 mV beyond the trip point to 10 mV past it, 100 ps edges; the transient's largest step is 100 ps
   * - offset
     - trip_mv, vos_mv, hyst_mv
     - DC sweeps up and down over 0.2 mV either side of the trip point in 20 uV steps; the offset is the mid-point of the two crossings. A hysteresis wider than the window leaves a sweep without its crossing, which fails the run.
   * - gain
     - trip_mv, vout_op, adc_db
     - AC analysis at the trip point, at 1 kHz
   * - noise
     - trip_mv, vout_op, adc_db, vn_uvrms
     - .noise at the trip point, output noise from 1 kHz to 10 GHz divided by the gain at 1 kHz
   * - cmr
     - vcm_low_v, vcm_high_v
     - each edge of the common-mode range by bisection (below)
   * - wakeup
     - trip_mv, vout_pd_v, twake_ns, glitch_v
     - ``en`` low, the input 10 mV below and then above the trip point, ``en`` rising at 20 ns; then a second run with the input 10 mV below the trip point throughout (below); the transient's largest step is 100 ps
   * - chatter
     - trip_mv, crossings
     - a ramp from 0.5 mV below the trip point to 0.5 mV above it and back at 2 mV/us (below); the transient's largest step is 1 ns
   * - pd_step
     - step_fall_mv, step_rise_mv, step_mv
     - ``inn`` on 2 pF at each edge of ``en`` (below); no trip point
   * - supply
     - idd_ua, ipd_na, out_high_v, out_low_v
     - operating points at 50 mV either side of zero, then in power-down with the reference off; no trip point

A common mode passes when the slicer has a trip point there and meets the pass test of the dc_gain, out_high and out_low rows: the gain at 1 kHz at the trip point is 60 dB or more, and the output 10 mV past the trip point on either side is 1.08 V or more and 0.12 V or less. The nominal common mode of the bench (0.6 V) must pass, or the run fails. Each edge is then searched between the nominal common mode and its rail (0 V below, vdd above). The rail is tried first. If it passes, the bench prints the rail's value with a line that starts with ``note:``, because that figure is a bound and not a measured edge. Otherwise the bench halves the bracket between the last passing and the first failing common mode until it is 5 mV wide or less, and prints the passing end. Seven halvings cover the 0.6 V between the nominal common mode and either rail, so a corner takes at most 17 steps. The search assumes that the common modes that pass form one range.

The wake-up bench's second run starts from the power-down operating point with the input held 10 mV below the trip point, and ``en`` rises at 20 ns as in the first run. Its figure glitch_v is the highest ``out`` from the moment ``en`` crosses half of vdd until 20 ns later. A slicer that wakes up cleanly reads near its low level there (0.1 mV on the present schematic).

The chatter bench counts how often ``out`` crosses half of vdd while the input ramps through the trip point and back at 2 mV/us. A clean slicer crosses twice. The count is taken from the time points at which ``out`` changes side, and the toggles of the present extracted slicer come 7 ns to 10 ns apart at tt, so the largest step of 1 ns resolves each one. ``out`` must stand within a quarter of vdd of the rail that the input calls for at the start of the ramp, at its turn and at its end, or the count is undecided and the run fails with a line that starts with ``ramp:``. A waveform that starts and ends low crosses an even number of times, so an odd count always fails that way. The chatter bench is a transient without device noise. The slicer has no hysteresis, so its own noise can still toggle ``out`` several times while a slow input passes the trip point.

The pd_step bench holds ``inn`` on a capacitor, as the threshold capacitors of the receiver hold it. ``inp`` is driven at the common mode, and ``inn`` sits on 2 pF that an ideal switch charges to the common mode and releases 5 ns before the edge of ``en``. The step is v(inn) against its value 0.1 ns before the edge. The deck runs twice:

- ``en`` falls from the enabled operating point. A1's tail keeps drifting up for microseconds after its current stops, so step_fall_mv is the largest step from 20 ns to 1 us after the edge.
- ``en`` rises from the power-down operating point, which stands for a power-down far longer than 1 us. step_rise_mv is the step 20 ns after the edge, by when it has settled.

The figure of the pd_input_step row, step_mv, is the larger of the two. Both steps come from the common-mode movement of A1's tail and drains, so the bench needs no trip point, and the input stands at the bench's common mode (0.6 V). On the present slicer's schematic at tt the falling step reads 7.5 mV 20 ns after the edge, 10.6 mV after 1 us and 11.3 mV after 3 us, and the rising step moves by less than 0.1 uV between 20 ns and 30 ns after its edge (scratch decks with the same switch, capacitor and edges, on the schematic that ``make views`` draws at commit dbe0076). The falling step of a longer power-down is therefore larger than the bench reads, and the rising step from the power-down operating point covers it.

Runs
----

verify reads the rows, corners and benches from signoff/slicer.toml and the limits file that it includes, so the locked rows and the rows of the project's own (the range ends, the wake-up glitch and the chatter) are all measured. Each row runs at its corners that you chose, at every combination of its ``at`` parameters. A bench deck is made runnable alone by the kit's models at the corner's process section, the corner's temperature, the supply and the parameters that the sign-off command would set, and the netlist under test.

A row with mismatch samples runs at the typical corner, or at the corners that it names, once for each sample. Each sample is a fresh ngspice process that sets its seed with ``setseed`` and then sources the deck with the kit's mismatch section, so every device draws its mismatch when the netlist is parsed and sample N has seed ``--seed`` + N - 1. The same seed gives the same table. These are not the sign-off command's seeds, so the two sigmas of the same netlist differ by the spread of a 40-sample sigma, about 11%.

Each run has its own folder under build/slicer/verify/runs, ngspice runs with one thread, and the progress is printed as each run ends.

Results
-------

verify prints the result table and writes it to build/slicer/verify/table.md and values.csv: each row at each corner and set of parameters, with the worst printed value (or the sigma over the samples), its limit, its margin and its verdict. A figure that a bench did not print, or printed in a form that does not parse, and a run whose ngspice failed, fail the row; they are never read as zero or left out. The area row is the bounding box of build/slicer/slicer.gds. A stretch row is printed with its verdict and does not fail the command.

Two plots are written beside the table: offset_histogram.png, the offsets of each sampled corner, and delay_waveforms.png, the input and output of the slowest delay run.

The crossing finder
-------------------

The delay bench writes delay.raw and the offset bench offset_up.raw and offset_down.raw into their run folders. The crossing finder (src/suwid/measure.py) reads them, finds each level crossing by linear interpolation between samples with its edge sense, and measures the delays and the trip points again: the input's crossing of the step level starts the delay and the output's first crossing of half the supply after it ends it, as the deck's own measure does. verify fails when a figure and its second measurement differ by more than 2% or 20 ps (20 uV for the offset).

Measured
--------

``make trip_check`` runs benches/slicer/trip_check.sp through ``signoff sim signoff/slicer_trip.toml trip`` on the extracted netlist. Each run finds the trip point with the bounded loop, opens the loop, and finds it again with the nested DC sweeps that the benches used before (1 mV steps over 50 mV either side of zero, then 25 uV, 1 uV and 0.03 uV steps about the crossing). On the extraction of commit b6e7f55, the two agreed within 0.0005 uV at each of the seven corners and within 0.005 uV on each of 20 mismatch samples at tt (whose trip points ranged from -2.16 mV to 3.30 mV), against the 20 uV that the check allows. The unit tests hold the same check on the sized schematic at tt.

The table below gives each row's worst figure at each corner, on the schematic and then on the extracted netlist (schematic / extracted), from ``suwid verify build/slicer --corners typ,slow,fast --mc 40 --seed 11 --jobs 6`` and the same with ``--netlist build/extracted/slicer.spice``, with the sizes and layout of commit a9217fc (the same as those of 95a7e2b), six runs at once. The schematic run took about 1 minute and the extracted one 4 min 23 s, 315 ngspice runs each. The crossing finder measured 460 figures of each run again and found no disagreement. A row marked missed is a stretch row. At that commit the offset row was held at tt and vcm = 0.6 V, and offset_sigma_extremes (ss_cold and ff_hot) and offset_sigma_high_cm (vcm = 0.7 V) were stretch rows; the offset row now holds every corner at vcm = 0.5, 0.6 and 0.7 V, 21 cases of 40 samples, and verify runs it there. The area, 1828 um2, is the layout's and the same in both runs.

.. list-table::
   :header-rows: 1

   * - row
     - unit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - offset_sigma
     - mV
     - 1.65 / 1.533
     -  
     -  
     -  
     -  
   * - delay_rise
     - ns
     - 3.011 / 4.22
     - 3.615 / 5.15
     - 2.847 / 4.064
     - 3.305 / 4.563
     - 2.592 / 3.563
   * - delay_fall
     - ns
     - 3.057 / 4.363
     - 3.607 / 5.159
     - 2.906 / 4.261
     - 3.38 / 4.693
     - 2.704 / 3.82
   * - out_high
     - V
     - 1.2 / 1.198
     - 1.2 / 1.198
     - 1.2 / 1.198
     - 1.2 / 1.198
     - 1.2 / 1.198
   * - out_low
     - V
     - 3.148e-08 / 0.002392
     - 1.967e-06 / 0.002365
     - 4.122e-07 / 0.002158
     - 4.364e-05 / 0.002637
     - 2.182e-07 / 0.002447
   * - supply_current
     - uA
     - 115.7 / 114.4
     - 113.3 / 112.3
     - 101.3 / 100.1
     - 124.5 / 123.3
     - 119.7 / 118
   * - dc_gain
     - dB
     - 109.1 / 108.9
     - 101.9 / 101.4
     - 115.6 / 115.6
     - 99.21 / 98.69
     - 112.2 / 112.2
   * - icm_low
     - V
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - icm_high
     - V
     - 1.125 / 1.125
     - 1.059 / 1.069
     - 1.064 / 1.073
     - 1.055 / 1.045
     - 1.163 / 1.158
   * - pd_out_low
     - V
     - 2.534e-08 / 0.0001429
     - 4.105e-07 / 0.0001434
     - 1.678e-09 / 0.0001429
     - 6.938e-06 / 0.0001527
     - 2.469e-08 / 0.0001429
   * - noise
     - uV
     - 67.45 / 31.1
     - 95.58 / 47.56
     - 42.54 / 22.58
     - 106.2 / 47.57
     - 52.24 / 22.27
   * - offset_sigma_extremes
     - mV
     -  
     -  
     - 1.472 / 1.449
     - 2.005 (missed) / 1.727
     -  
   * - wakeup
     - ns
     - 1.648 / 1.171
     - 1.971 / 1.48
     - 1.688 / 1.186
     - 1.534 / 1.143
     - 1.315 / 0.9167
   * - pd_current
     - nA
     - 0.46 / 0.4356
     - 3.254 / 3.234
     - 0.02118 / 0.0184
     - 79.86 / 79.65
     - 0.3339 / 0.2912
   * - delay_rise_low_end
     - ns
     - 3.426 / 4.841
     - 4.096 / 5.884
     - 3.329 / 4.775
     - 3.723 / 5.183
     - 2.941 / 4.095
   * - delay_fall_low_end
     - ns
     - 3.491 / 5.01
     - 4.088 / 5.891
     - 3.352 / 4.976
     - 3.81 / 5.321
     - 3.079 / 4.382
   * - out_high_low_end
     - V
     - 1.14 / 1.138
     - 1.14 / 1.138
     - 1.14 / 1.138
     - 1.14 / 1.138
     - 1.14 / 1.138
   * - out_low_low_end
     - V
     - 3.174e-07 / 0.001915
     - 1.721e-06 / 0.001912
     - 1.581e-07 / 0.001687
     - 4.436e-05 / 0.002155
     - 1.729e-08 / 0.00196
   * - dc_gain_low_end
     - dB
     - 107.7 / 107.5
     - 98.25 / 97.72
     - 115 / 115
     - 96.13 / 95.54
     - 111.4 / 111.4
   * - supply_current_high_end
     - uA
     - 138.9 / 137.1
     - 135.2 / 133.9
     - 124.1 / 122.4
     - 148.3 / 146.7
     - 143.4 / 141.2
   * - dc_gain_high_end
     - dB
     - 109.8 / 109.8
     - 104.3 / 104
     - 116.1 / 116.1
     - 101.1 / 100.7
     - 112.8 / 112.8
   * - offset_sigma_high_cm
     - mV
     - 1.667 / 1.547
     - 2.407 (missed) / 2.176 (missed)
     -  
     -  
     -  

The figures without mismatch on the extracted netlist equal those of the CI's sign-off run of commit 95a7e2b to the four digits that verify writes (215 figures compared). The offset rows differ from it, because verify draws its own seeds (1.53 mV at tt against 1.45 mV in the sign-off run). Every common mode down to 0 V passes at every corner, so icm_low is the rail, a bound and not a measured edge, and the cmr bench says so in a note line. The extracted noise is about half the schematic's, with equal noise densities, because the extracted slicer's bandwidth at the trip point is much lower (0.4 MHz against 28 MHz at tt, from scratch AC runs at commit 1ad4d0d); the cause was not found.

The rows wakeup_glitch, pd_input_step and chatter came later than the table above. The table below gives their worst figure at each corner (schematic / extracted), from ``signoff sim signoff/slicer.toml wakeup pd_step chatter`` and the same with ``--schematic`` (the pd_step bench now stands in signoff/slicer_margins.toml), on the views that ``make views`` draws at commit dbe0076 and their extraction by ``signoff extract``, one run at a time. Their wake-up times (twake_ns) equal the ones above. Only chatter and wakeup_glitch on the schematic were met on that layout. The locked pending list has no row under which pd_input_step or chatter could stand, so a miss of either in signoff/slicer.toml would fail CI; while they missed, both rows were held in signoff/slicer_margins.toml, and ``make margins`` runs what is left there on the extracted slicer at every corner, outside CI. The banded layout meets chatter and wakeup_glitch (below), so both are rows of signoff/slicer.toml, and pd_input_step alone stays in signoff/slicer_margins.toml.

.. list-table::
   :header-rows: 1

   * - row
     - unit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - sf
     - fs
   * - wakeup_glitch
     - V
     - 0.0001 / 1.202
     - 0.0001 / 1.202
     - 0.0001 / 1.205
     - 0.0001 / 1.199
     - 0.0001 / 1.200
     - 0.0001 / 1.204
     - 0.0001 / 1.202
   * - pd_input_step
     - mV
     - 12.54 / 14.63
     - 13.51 / 15.95
     - 12.36 / 14.66
     - 11.69 / 13.43
     - 11.28 / 13.01
     - 12.86 / 15.14
     - 12.26 / 14.17
   * - step_fall_mv
     - mV
     - 10.55 / 12.12
     - 12.57 / 14.68
     - 8.52 / 9.81
     - 11.69 / 13.43
     - 9.24 / 10.43
     - 10.23 / 11.83
     - 10.85 / 12.37
   * - step_rise_mv
     - mV
     - 12.54 / 14.63
     - 13.51 / 15.95
     - 12.36 / 14.66
     - 11.32 / 13.01
     - 11.28 / 13.01
     - 12.86 / 15.14
     - 12.26 / 14.17
   * - chatter
     - crossings
     - 2 / 10
     - 2 / 14
     - 2 / 6
     - 2 / 18
     - 2 / 10
     - 2 / 10
     - 2 / 10

On the schematic the glitch reads between 0.06 mV and 0.13 mV, the low level of ``out``. On the extracted netlist ``out`` goes fully high, for 1.1 ns to 1.7 ns at tt, ss_cold and ff_hot (scratch copies of the deck that write the waveforms). The input steps by 13 mV to 16 mV after extraction, not by the 29 mV to 42 mV that the margins issue gives for ``en`` falling. That figure's arrangement is not recorded, so the difference was not traced.

The table above is of the layout before its rows followed the stages. On the banded layout, in the CI run of commit 8defbbb, wakeup_glitch reads 7.6 mV to 9.8 mV and chatter 2 at every corner, and both rows are part of the slicer's sign-off in CI; pd_input_step read 12.6 mV to 15.5 mV on that layout with the delayed enable that was tried (whose A1 and tail are the same), and it stays in signoff/slicer_margins.toml.

