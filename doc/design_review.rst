Design review of the slicer plan
================================

Each row below is a fault that a review of the plan found. A reviewer who had only the requirements and the plan worked a concrete case through it. The table gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where that test belongs to a later part of the project, the row says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With ``en`` low, a NAND(x, en) drives ``out`` high and a NOR(x, en) passes NOT x, so the power-down output is not low for both input polarities. The mirror output floats with the tails off.
     - high
     - The last gate is NOR(x5, en_b), with en_b from a local inverter. In power-down, PMOS switches tie the mirror gate and the single-ended output to ``vdd``, and an NMOS switch ties the common-source output to ``vss``.
     - The supply bench measures power-down current with the reference off (pd_current), and the wake-up bench holds ``out`` in power-down at both input polarities with the reference on (pd_out_low, at every corner after extraction). On the extracted netlist the wake-up itself shows a glitch: with the input 10 mV below the trip point, ``out`` pulses high for 1.1 ns to 1.7 ns after ``en`` rises. The row wakeup_glitch holds it. It stood in signoff/pending until the layout of the margins change, whose rows follow the stages, cut the wiring from ``en`` to ``o2p`` to 0.56 fF and to ``o2n`` to 0.30 fF. In power-down ``o2n`` sits about 5 mV above ``o2p``, the right sign for that input. The edge of ``en`` then lifts ``o2p`` by about 106 mV and ``o2n`` by about 29 mV, through 3.5 fF of wiring between ``en`` and ``o2p`` against 0.6 fF to ``o2n``, so ``x3`` falls below ``m3`` and the later stages act on the wrong sign. With those capacitors moved to ``vss`` in a scratch copy of the extracted netlist, the glitch reads 9 mV at tt, ss_cold and ff_hot.
   * - 2
     - A five-transistor stage cannot pull the logic input low. Its output stays above its tail node, about 0.35 V to 0.75 V over the corners, against an inverter threshold near 0.6 V.
     - high
     - A PMOS common-source stage with an NMOS current-source load follows the single-ended stage. Its output swings to the rails. ``suwid size`` checks from the tables that each stage's output brackets the next stage's switching level at every corner, at 1.14 V and 1.26 V, at 8 uA and 12 uA and at both common-mode ends, before it writes a netlist.
     - The level check of ``suwid size`` (392 checks for the design, listed in build/slicer/sizing.md, with a case just past the A1 tail margin in the sizing tests), and the delay bench (out_high, out_low) and the supply bench at all seven corners and at the range ends after extraction.
   * - 3
     - Cross-coupled A1 loads at a ratio of 0.7, sized for offset, put about 300 fF on each node. A1 alone then needs about 8 ns to recover at ss_hot, against 6 ns.
     - high
     - A1 has plain diode loads at a gain of 3.1 at tt. Cross-coupling is used only in A2, at a ratio near 0.12. The delay is taken from the saturated state that a 100 mV step leaves, and the layout keeps the stage outputs under about 15 fF of wiring.
     - The confirming transient of ``suwid size``: the sized schematic with the extraction's wiring on each net, at ss_hot and ss_cold with 8 uA and 1.14 V, gated at the limit less the spec's margin (5.88 ns against 5.94 ns for the design), with a case just past the gate in the sizing tests; delay_rise and delay_fall after extraction at every corner and at the low range end, in CI.
   * - 4
     - Dummies whose gate and source sit on ``vss`` are devices that the schematic does not list, so LVS fails.
     - medium
     - The dummies M1DA and M1DB are written into slicer.spice with their drawn connections: drain on the pair's drain net, gate and bulk on ``vss``, source on the tail ``tail1``.
     - signoff lvs on every sign-off run. suwid's own dummy check of the written layout, which finds each row-end dummy with its size and gate net, and the no_dummies fault, which the sign-off's fault run plants on every run and which that check catches.
   * - 5
     - The pair_shrunk fault is missed too often. A 40-sample sigma reads 2.0 mV or less in 10 to 14% of the seeds when the shrunk pair gives only 2.3 mV.
     - medium
     - A1's gain is held near 3 by the headroom of its diode loads, so the later stages add 1.57 mV in quadrature, and the sizing gives the pair the area that leaves 1.83 mV in all. With the pair's width and length halved the tables give 2.57 mV, and a 40-sample sigma of that slicer reads 2.0 mV or less with a chance of 2.5% (build/slicer/sizing.md). The second fault entry runs the sizing audit, which recomputes the offset from the drawn pair and does not depend on the draw.
     - Faults pair_shrunk (its own test: the offset row at tt and vcm = 0.6 V on the faulted extraction) and pair_shrunk_audit (``suwid size --audit``) of signoff/slicer.toml, both run on every sign-off; the audit's tests just under and just over the limit.
   * - 6
     - The tool proof's 15% tolerance is eaten by Monte Carlo noise, and an area-only fit is biased low at short channels by the kit's absolute length error.
     - medium
     - The proof uses 1000 samples and prints the 95% interval of the simulated sigma beside the error. The mismatch fit includes the absolute length and width terms, and the sizing's offset terms carry them.
     - ``suwid proof`` on both blocks in CI (its table is in the guide Proving the sizing), the unit test of the interval against a hand chi-square calculation, and the fit's hand check of ``suwid lut``.
   * - 7
     - The table's VSB axis stopped at 0.4 V, while the A2 and later pairs sit at 0.38 V to 0.8 V, so the sizing looked up outside the grid.
     - medium
     - VSB runs from 0 to 0.9 V, and a look-up outside the grid raises an error that names the axis and the value.
     - The look-up tests of ``suwid lut``, which comes in a later issue.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every sign-off corner uses a 10 uA reference and 1.2 V, while the specification allows 8 uA to 12 uA and 1.14 V to 1.26 V. The crossing runs were to use only the shortest bench, which measures no delay. A slicer that just meets the delay at 10 uA misses it at 8 uA and 1.14 V. At 12 uA every bias current grows by 20%, so a slicer that draws 125 uA at 10 uA draws about 150 uA.
     - high
     - ``make crossings`` runs every bench with a binding row and one run per corner (supply, delay and gain) on the extracted netlist at ss_hot and ss_cold with 8 uA and 1.14 V, at ff_hot with 8 uA and 1.14 V, and at ss_cold and ff_hot with 12 uA and 1.26 V. The case held: the rising delay at ss_hot, 8 uA and 1.14 V is 6.09 ns, and the supply current at ff_hot, 12 uA and 1.26 V is 164 uA. Both stay open. The crossings are not corners of signoff/slicer.toml, because a row that fails there would have to stand in the pending list whole and would no longer guard the specification's own corners.
     - The crossing run, outside CI. Its figures are in the slicer datasheet, and both misses stand in signoff/pending.

Keep-alive sinks on A2
----------------------

A2 saturates when a 100 mV step drives its whole tail current into one side. The off side's diode then carries no current, its node rises toward ``vdd``, and the recovery from that swing took about a third of the delay at ss_hot. The change adds two NMOS sinks from the bias net, M2KA on ``o2p`` and M2KB on ``o2n``, with one series switch M2KS on ``en``. A reviewer who had only the requirements and the plan worked the cases below through the change. The reviewer ran single-device operating points with the kit's models and no circuit transient.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Sinks of W = 4.8 um, L = 2 um against the bias diode's W = 4 um, L = 1 um were meant to carry 6 uA. The longer device has a 26 mV to 29 mV lower threshold (reverse short-channel effect), so each carries 8.2 uA to 10.2 uA over the corners.
     - high
     - The sinks use the bias diode's own length (W = 1.6 um, L = 1 um, 4 uA each). Every mirrored branch in the slicer has L = 1 um.
     - The supply bench at every corner. A per-branch ratio check comes with ``suwid size``.
   * - 2
     - At a 12 uA reference every branch grows by 20%. A slicer of 122 uA at 10 uA with wrong sinks draws 155 uA or more at ss_cold, against 150 uA.
     - high
     - Sinks of 4 uA. The extracted slicer draws 109 uA to 139 uA at 10 uA over the corners, and 164 uA at ff_hot with 12 uA and 1.26 V, so this case stays open.
     - The crossing run at 12 uA. Its figures are in the slicer datasheet, and the miss stands in signoff/pending.
   * - 3
     - At a cross-coupling ratio r of 0.5, the off-side cross device supplies the sink current and the off-side diode still turns off. A sink keeps the diode on only if it draws more than the tail current times r / (1 - r), which is 20 uA at r = 0.5.
     - medium
     - The ratio is held near 0.12 (gm_cross / gm_diode at tt), so the bound is about 2.7 uA against 4 uA of sink. Schematic transients at ss_hot and vcm = 0.5 V, run during sizing with 5 fF added on every internal node (scratch decks, not committed), gave 6.3 ns without the sinks and 5.6 ns with them.
     - The delay rows after extraction at every corner.
   * - 4
     - A2's gain falls by about a third once its diodes carry the sink current, so the offset of A2's loads and of every later stage, referred to the input, grows.
     - medium
     - A2's gain (2.2 at tt) is counted in the offset and delay budgets of the slicer datasheet. The A1 pair was enlarged to W*L = 36 um2 to hold the total.
     - offset_sigma after extraction, 40 samples at tt.
   * - 5
     - The sinks' own mismatch adds about 0.3 mV referred to the input, so the A1 loads and A2 together exceed the 0.5 mV budget.
     - medium
     - The budget is recomputed for each device in the slicer datasheet. The sign-off run of the extracted layout reads 1.76 mV over 40 samples at tt.
     - offset_sigma after extraction.
   * - 6
     - In power-down with the reference on, node ``tk`` floats up. At wake-up the sinks pull charge from the bias net, which dips by about 34 mV and takes about 16 ns to settle.
     - low
     - No fix yet. The switch could move to the drain side of each sink. The wake-up bench will show whether the dip matters.
     - The wakeup stretch row, whose bench comes with the verify command.

Review of the changed plan
--------------------------

After the first cut, the plan's budgets moved to the two ends of the supply and reference ranges. The findings below are those of that review that bear on the slicer and the tables. Its other findings concern the transconductor and the tool proof, and they are entered with those parts.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The PSP instance's cgg, cgs, cgd and cdd leave out overlap and junction capacitance. For sg13_lv_nmos at W = 5 um, two fingers, L = 0.13 um and tt, the instance's cgg is about a quarter of the gate capacitance that an AC run measures, so a table of the instance values would put fT near four times too high and leave the wiring allowance to overlap alone.
     - high
     - The tables also store cgsol, cgdol, cjd and cjs with the finger count that they were swept at, and the look-ups give the totals (Cgg = cgg + cgsol + cgdol, Cdd = cdd + cgdol + cjd, Cgd = cgd + cgdol), with the junction part scaled to the finger count asked for. The gm/ID tables document gives the format.
     - The unit tests of the tables: the total gate and drain capacitance at L = 0.13 um and 1 um against an AC run of the same device, within 10% (7.05 fF against 7.05 fF of gate capacitance at L = 0.13 um, where the instance's cgg is 1.86 fF), and fT at one point against gm / (2 pi Cgg) from that AC run.
   * - 13
     - The first cut's current at ff_hot grew only by 1.18 from 10 uA and 1.2 V to 12 uA and 1.26 V, below the 1.2 of a copy of the reference, so about 14 uA there did not follow the reference. A current target taken from the measured 1.18 would be optimistic.
     - low
     - The part was found in scratch operating points of the first cut's schematic: 2.3 uA of leakage through the dummies from A1's outputs to ``vss``, and 9.7 uA of excess in the weak-inversion mirror fingers, which grew only by 4% with the reference. The dummies now end on the tail, and the fingers carry twice the current density (1 um wide at 5 uA, closer to moderate inversion), which leaves 3.5 uA of excess at ff_hot. The slicer datasheet gives the figures.
     - The confirming runs of ``suwid size``: the operating point at tt, ff_hot and ff_cold with 12 uA and 1.26 V (148.3 uA against 148.5 uA for the design) and the transient at 8 uA and 1.14 V. The tables' operating point takes each mirror copy at its own drain voltage, so the sizing predicts the drain-voltage excess. After extraction, the supply_current_high_end row and the delay rows at 8 uA and 1.14 V, in CI.

Transconductor findings of the review of the changed plan
---------------------------------------------------------

The same review worked four cases through the transconductor's part of the plan, on single devices and a small test unit that the reviewer sized, so the figures show mechanisms and their size rather than final values. The RF transconductor datasheet gives the figures of the sized unit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - A DC-coupled input at 0.6 V sets each half's NMOS current by process and temperature, 20.5 uA at ss_cold to 164.6 uA at ff_hot in the test unit at L = 0.13 um. No header can then hold both the current and the output balance: one that holds the tt current leaves 48 uA to 96 uA in the held outputs, and one that balances the stack draws 167.5 uA a half at ff_hot and gives 0.93 mS at ss_cold.
     - high
     - The inputs reach the gates through MIM capacitors, the NMOS gates take their bias from a mirror of ``ibias`` through R1, and a replica half of one finger of each stack device sets the header so that its output sits at ``vref``. The coupling corner is at 1 MHz. In the sign-off run of the RF transconductor datasheet, the sized unit draws 100.4 uA to 108.5 uA a half and balances within 0.94 uA at every corner and supply end; in ``make rf_gm_loops`` on the same netlist the loop keeps 68.8 degrees of phase margin or more and starts from zero everywhere.
     - The gm, supply_current and output_balance rows at every corner and at 1.14 V and 1.26 V, on the schematic in CI; ``make rf_gm_loops`` and ``make rf_gm_crossings`` outside CI, with their figures in the datasheet.
   * - 9
     - With the gates and the output at 0.6 V, the drops obey vdd = VSD(M0) + VSG(M4) + 0.6 V, so the plan's five stacked drops did not add up. At ss, -40 C and 1.14 V a fully-on header passed only 24.5 uA a half and had 7 mV across it at balance.
     - high
     - The budget is two sides: VSD(M0) + VSD(M4) + VSD(M3) = vdd - 0.6 V and VDS(M2) + VDS(M1) = 0.6 V. ``suwid size gmin`` checks both from the tables at ss, -40 C, 1.14 V and at ff, 125 C, 1.26 V before it writes anything, and its confirming runs read VDS - VDSAT of every stack device at every corner and supply end. The PSP saturation voltage at the hot corners needed M3 and M4 at gm/ID 15 and 17 and the cascode bias hung from the header node.
     - tests/test_gmin.py: a side 1 mV inside and 1 mV past its margin, and the table check with the margin set 1 mV either side of the least spare. The headroom figures of each sizing in build/rf_gm/sizing.md.
   * - 10
     - The PSP instance's capacitances leave out overlap and junction parts, so the cascode-node pole of the transconductor, estimated from them, would sit near four times too high. The review's test unit read a flatness of 0.81 at tt and 0.63 at ss_cold.
     - high
     - The tables store the overlap and junction terms (the slicer's finding 10). The sizing counts them at the cascode nodes and in the gate capacitance, with the Miller part, when it sizes the coupling capacitors. Its flatness estimate (0.75 at tt, build/rf_gm/sizing.md) lies below the gm bench's 0.857 in the datasheet's sign-off run, so the confirming runs judge the flatness, and the stack stays at the shortest length.
     - The gm_flatness row at every corner and at 1.14 V and 1.26 V (least 0.825 at ss_hot and 1.14 V in the datasheet's sign-off run), and the capacitance tests of the tables.
   * - 11
     - A gm bench that drives one input at a time lets the other half take part of the PMOS signal current through the header node at 100 MHz but not at 4.85 GHz, so the flatness read high and gm 27% low, and a magnitude row hid 48 degrees of excess phase.
     - medium
     - benches/rf_gm/gm.sp drives the inputs in antiphase, prints a half's gm as the difference of the two output currents per volt of differential input at 100 MHz and 4.85 GHz, and prints the excess phase. The excess phase of the sized unit is 52 to 60 degrees in the datasheet's sign-off run, against the stretch limit of 20, a listed miss of the datasheet.
     - The gm, gm_flatness and gm_phase rows.

Tool proof finding of the review of the changed plan
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - One netlist of a thousand slicer copies, each closed in a high-gain loop, settled at false operating points made by leakage (inputs at -60 V to +6000 V), and 100 copies had not converged after 11 minutes. A 40-sample sigma lies within 0.78 to 1.22 of the true value, so one comparison with it cannot show agreement to 15%.
     - high
     - ``suwid proof`` runs one sample per ngspice process, each with its own seed, on a bench that closes the slicer in a bounded loop (0.1 V times tanh of 100 times the output's distance from mid-rail) and starts from the nominal operating point. In a scratch run, a gain of 1e4 in the tanh, as first planned, left Newton's method at a false point for seed 1 after 94 s. A sample outside its input or output window is counted as failed. The 1000-sample sigma is the figure, and the first 40 samples are held against signoff's 40, which draw the same mismatch from the same seeds.
     - The proof's two method checks in proof.md: 20 closed-loop points against open-loop sweeps of the same samples (loop opened by ``alter``, within 20 uV), and the 40-sample sigma against ``signoff sim ... offset --schematic`` (within 2%). The unit tests of the sample windows and of a sample whose run fails.

Range-end changes
-----------------

To hold the ends of the supply and reference ranges, the slicer changed in five ways: the dummies' outer diffusion moved from ``vss`` to the tail, the tail switches were narrowed fourfold, every mirror was rebuilt from 5 uA fingers of twice the current density, the current was split anew with a shorter single-ended mirror, and the layout joins the sources of matched halves. A reviewer who had only the requirements and the plan worked the cases below through the change, on the schematic (operating points, sweeps, transients and ``signoff sim --schematic``), after the change was drawn and before it was signed off. The reviewer ran nothing on the extracted netlist and did not read the layout.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At vcm = 0.7 V, A1's output sits so close to its tail that the input pair runs in triode (VDS 0.09 V against 0.15 V of saturation voltage at ss_hot and 1.2 V). A1's gain falls to 2.0, or 0.6 at 1.14 V and 12 uA, so the later stages weigh more. The 40-sample offset sigma on the schematic is 2.51 mV at ss_hot, 1.2 V and 10 uA, 3.48 mV at 1.14 V and 8 uA, and 7.40 mV at 1.14 V and 12 uA. The first cut has the same loads and the same headroom.
     - high
     - Open. A1's output level is set by the diode loads' VSG, and a lower VSG costs A1's gain. Doubling the loads' width moved the pair's VDS only to 0.12 V. Loads that are not diodes, with common-mode feedback, would need a change of topology. The binding offset row now holds every corner at vcm = 0.5, 0.6 and 0.7 V, misses at ss_hot and ff_hot, and stands in signoff/pending (finding 5).
     - offset_sigma after extraction at every corner and common mode; the rows offset_sigma_hot_high_cm and offset_sigma_hot_high_cm_low_end of signoff/slicer_margins.toml (``make margins``).
   * - 2
     - The stages after A1 add 1.39 mV in quadrature at tt, against the plan's 0.85 mV. The single-ended pair gives 0.75 mV, A2's pair 0.73 mV, A1's loads 0.61 mV and the single-ended mirror 0.51 mV. The sigma is 2.08 mV at ff_hot, over the 2.0 mV limit.
     - high
     - Partly open. Each larger device costs delay that the thin margin at the low end cannot give (the slicer datasheet lists the trades). ``suwid size`` now gives the later stages' share from the tables, 1.57 mV of the 1.83 mV, and sizes the pair for what is left, at tt and vcm = 0.6 V. The binding row misses at ss_hot and ff_hot and stands in signoff/pending (finding 5); the 300-sample figures are printed in the datasheet beside the hand-sized slicer's.
     - offset_sigma after extraction at every corner and common mode; the 300-sample run in the datasheet.
   * - 3
     - At ff_hot with 12 uA and 1.26 V the schematic draws 148.2 uA, 1.2% under the limit. A one-sigma threshold shift of the bias diode MB (2.8 mV) moves every mirror at once and gives 150.7 uA.
     - medium
     - Open. The supply row is held without mismatch, and the extracted slicer draws 146.7 uA there. Less current costs delay at the low end.
     - supply_current_high_end after extraction, at every corner.
   * - 4
     - At ss_cold and 1.14 V, A2's and the single-ended stage's tails run in triode, because a finger at the new current density needs 0.14 V to 0.16 V. With 8 uA and vcm = 0.5 V they carry 19% and 34% less than their copies. No row fails there: the delay is 3.3 ns and the gain 115 dB.
     - low
     - None needed for the rows. The slicer datasheet gives the tail levels.
     - delay_rise_low_end, delay_fall_low_end and dc_gain_low_end at ss_cold.
   * - 5
     - The offset binds at every corner: 2.05 mV to 2.63 mV at ss_hot and ff_hot after extraction.
     - high
     - Open; the commit message that added this row records three mends that missed.
     - offset_sigma; ``make margins``.

The review found these parts sound: the dummies on the tail add nothing to the offset, and power-down reads 87 nA at ff_hot and 1.26 V. Over 112 power-down cases (every corner, 1.2 V and 1.26 V, the reference on and off, vcm = 0.5 V and 0.7 V, both input polarities) ``out`` stays at 0 V, no node floats and no crowbar current flows. Wake-up gives a valid output within 2.0 ns at every corner at both range ends. The narrowed switches drop 12 mV at tt.

Margins, the input pair's share and the wake-up
-----------------------------------------------

The margins issue planned four changes: loads for A1 of a PMOS diode beside a PMOS current source, so that A1's gain rises to 6 or more and the input pair carries most of the offset; a second enable, delayed by two long-channel inverters, that releases the output stage once the stages before it have settled; a hold for A1's tail in power-down; and remedies in the sizing for a missed A1 tail. A reviewer who had only the requirements, the plan and the architecture's section on the slicer worked the cases below through it. The plan gave few sizes, so the reviewer built a stand-in A1 with the kit's models (a 40 um by 0.8 um pair, 30 fF on each output) and ran operating points and transients on it in ngspice. Nothing ran on the slicer's netlist or its extraction, so the reviewer's figures show each mechanism and its size and verify nothing. The fix column says what this change did, and the figures in it name their runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The current sources starve the off side's diode after the 100 mV step of the delay bench. The source then pulls that output to within 30 mV to 170 mV of ``vdd``, and it falls back only with the pair's current less the source's. On the stand-in at ss_hot with 8 uA and 1.14 V, A1's output crosses zero 3.16 ns after the step, against 1.22 ns with plain diodes.
     - high
     - Open; the split was not built. The sizing was extended for the split in a scratch copy of commit beabb16 and sized three ways, and each confirming transient of the sized schematic missed (ss_cold, 8 uA, 1.14 V, vcm = 0.5 V, against 4.97 ns for the present slicer at the same point): a gain of 6.5 with the diode at gm/ID 11 and the source at 8, 9.12 ns; a gain of 6.0 with 8 and 5, 7.76 ns; a gain of 4.5 with 8 and 5, 7.25 ns. In the second, the off side's output stood at 1.115 V before the step, and A1's outputs crossed 4.7 ns after it. A PMOS clamp between the outputs with its gate on the sources' bias took the second to 6.98 ns. Every current-source load starves at full switching, because the off side's pair current falls to zero while the source keeps its current. A faster recovery needs less capacitance on A1's outputs or a strong clamp, and neither was drawn.
     - The sizing's confirming transients at ss_hot and ss_cold with 8 uA and 1.14 V, and the delay rows at the low range end.
   * - 2
     - The plan ties the sources' bias ``pb1`` to ``vdd`` in power-down, and one unit copy pulls it down after ``en`` rises. On the stand-in the sources reach 90% of their current 11.5 ns to 14.7 ns after ``en`` with 1 um long sources, and 44 ns to 55 ns with 2 um ones, against the wakeup row's 20 ns.
     - high
     - Open with finding 1. The reviewer's fix, a bias that stays on while ``ibias`` flows, is the one to draw with the split: A1 then settled in 1.6 ns to 1.9 ns on the stand-in, and the pd_current row, which turns the reference off, would not see the branch.
     - The wakeup row and wakeup_glitch at every corner.
   * - 3
     - At vcm = 0.7 V and 1.14 V the pair runs out of drain room, at ss_hot, fs and ff_hot rather than at ss_cold, and the split does not raise A1's output: with the diode narrowed to keep its gm/ID, the output ends 11 mV to 20 mV lower. A1's gain on the stand-in falls to 1.05 to 1.52 at 12 uA.
     - high
     - Open. The present slicer has the same trouble: from the tables, the pair's drain stands 67 mV short of 2 / (gm/ID) above its tail at ss_hot with 12 uA, 1.14 V and vcm = 0.7 V, 56 mV short at ff_hot and 37 mV short at fs (scratch operating points of the sized slicer of commit beabb16). The binding offset row reads vcm = 0.7 V at every corner with 1.2 V and 10 uA; no row reads it with 12 uA and 1.14 V.
     - offset_sigma; offset_sigma_hot_high_cm_low_end (``make margins``); dc_gain_low_end and dc_gain_high_end at vcm = 0.7 V.
   * - 4
     - None of the listed tail holds reaches 1 mV on a 2 pF capacitor on ``inn``. Today's circuit steps it by 5.5 mV to 7.9 mV on the stand-in. A hold with switches in series with the loads and 1 pF on the tail gives 0.65 mV to 1.53 mV, and 4.7 mV after 20 us asleep at ff_hot, as the held tail drifts. With a 1.6 fF capacitor from ``en_b`` to ``inn`` added, 0.10 mV to 0.29 mV.
     - high
     - Open. The issue's 29 mV to 42 mV were read on the demodulator's C_inf, which the demodulator's design review gives as 0.5 pF, a quarter of the row's 2 pF; that would account for most of the gap, but no run here checked it. The pd_input_step row reads the step on the slicer, and its miss is listed in signoff/pending.
     - pd_input_step at every corner, both edges.
   * - 5
     - The current budget needs about 18 uA cut at ff_hot with 12 uA and 1.26 V, not 12 uA, once the sources' bias branch adds its 6 uA, and the cut falls on the stages that carry the delay.
     - medium
     - Open with finding 1; the branch was not added. The 10% current aim still needs about 13 uA cut (148.3 uA in the sizing's confirming run against 135 uA).
     - supply_current_high_end after extraction; the sizing's confirming current runs.
   * - 6
     - Raising A2's cross-coupling ratio towards 0.5 gives no hysteresis (0.04 mV at A2's input at 0.5, 0.96 mV only past 1), and it raises the gain of the loop from ``out`` to A2's outputs that makes the chatter.
     - medium
     - Taken: the chatter is to be mended in the layout, by distance and shields between the late nodes and A2's outputs, not by hysteresis.
     - The chatter row at every corner after extraction.
   * - 7
     - The delay chain is slowest at ss_hot, not at ss_cold, and a three-input NOR puts a third PMOS in series in the output's pull-up (0.134 ns to 0.200 ns into 20 fF at ss_hot).
     - medium
     - Tried and not kept. An output enable NAND(``en``, ``en`` after two inverters of 3 um long devices) kept the NOR at two inputs and released ``out`` 3.4 ns (ff_cold, 8 uA, 1.26 V) to 7.1 ns (ss_hot) after ``en``; with it the glitch read 9.1 mV to 9.8 mV on the earlier layout and 28 mV at most on the banded one, and the wake-up time rose to 4.1 ns to 8.2 ns. The glitch's cause was the layout: ``en`` coupled 3.5 fF to ``o2p`` and 0.6 fF to ``o2n``, and the edge of ``en`` turned A2. The banded layout cuts those to 0.56 fF and 0.30 fF, and without the delayed enable the glitch reads 7.6 mV to 9.8 mV at every corner, and at most 9.9 mV at ss_hot, ss_cold, ff_hot and ff_cold at both range ends, with wake-up in 2.1 ns to 4.0 ns (``signoff sim signoff/slicer.toml wakeup`` on the extraction of the banded layout, commit b7167ac with the wake-up bench of the rows' change). The slicer keeps one inverter on ``en``.
     - wakeup_glitch at every corner, in CI; the wakeup row.
   * - 8
     - The tail remedies are weak: at ss_cold a gm/ID of 30 needs a very wide pair and lowers VGS little, and a shorter pair of the same area gains only 12 mV on the stand-in while it costs A1's gain.
     - medium
     - Taken in part. In the kit's tables at ss_cold with 12 uA, 1.14 V and vcm = 0.5 V, a shorter pair of the same area moves the tail by less than 1 mV, and a longer one at the same width raises it (128 mV, then 133 mV at 1.3 times and 135 mV at 1.6 times the length). The remedies are therefore the longer pair first, then gm/ID raised by 3 and by 6 /V; a gm/ID past the tables' weak-inversion peak fails and names it.
     - The sizing tests of the remedies: their order for two misses in both orders, the tail's rise on the tables, and the longest length.
   * - 9
     - An offset aim of 1.6 mV equals the done limit, and a 300-sample sigma has a standard error of about 4%, so a design at 1.6 mV reads over it about half the time. The narrowed diodes' own share was not in the plan's budget.
     - medium
     - Open with finding 1. The sizing's offset terms include the loads at their bias. Without the split, the later stages alone give about 1.56 mV, so the spec's offset aim stays at 1.83 mV.
     - offset_sigma after extraction; the tool proof's 1000 samples.

A second plan for A1
--------------------

After the first review, A1 was designed again on the schematic: each load a diode beside a source that carries about 75% of the half current, the sources' bias on a quarter-unit stack that stays on while ``ibias`` flows, a clamp between A1's outputs whose gate comes from a replica half load one PMOS VSG below the balanced output, a PMOS switch on each source closed by a slow inverter a few ns after ``en`` rises, and A2 at 3 units with a 0.25 um pair. Its sized schematic (its sizing and ngspice runs at commit f1c0d65, on a branch that was not merged) read an A1 gain of 6.55 at tt, 5.84 ns at ss_hot with 8 uA and 1.14 V (with the spec's wiring), 147.3 uA at ff_hot with 12 uA and 1.26 V, and 1.621 mV over 1000 schematic offset samples at tt (95% interval 1.553 mV to 1.696 mV), against 1.815 mV for the present slicer; the power-down current read 105.5 nA at ff_hot. A second reviewer, with only the requirements and that plan, rebuilt A1 from its sizes with the kit's models (the plan gave no netlist; the model read a gain of 6.10 at tt) and ran it without the later stages, the layout or an extraction. The plan was not built: its own figures miss the offset and both aims, and a first layout of it failed DRC and LVS at its narrowest devices (0.15 um to 0.27 um wide). The findings stand for the next attempt.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 1000 samples read 1.621 mV, so a 300-sample run reads 1.6 mV or less only about 37% of the time. The sizing took A1's gain from the tables as 7.84, where the schematic gives 6.55, because the clamp's conductance at balance is not modelled.
     - high
     - Open. Model the clamp in the gain and aim at about 1.45 mV. On the reviewer's model, sources of twice the width and length cut A1's own share from 1.435 mV to 1.285 mV.
     - The sizing's offset terms against the tool proof's 1000 samples; the 300-sample extracted run.
   * - 2
     - Neither 10% aim is met: 5.84 ns against 5.4 ns and 147.3 uA against 135 uA.
     - high
     - Open.
     - The sizing's confirming runs; the delay and current rows at the range ends.
   * - 3
     - In power-down the load diodes lift A1's outputs by 0.38 V to 0.51 V, and with the tail floating the step on 2 pF on ``inn`` reads 5.1 mV to 8.0 mV on the model; a 2.5 uA trickle in the tail still leaves 2.8 mV to 4.0 mV.
     - high
     - Open; charge cancellation on the inputs was suggested and not simulated.
     - pd_input_step (``make margins``).
   * - 4
     - The clamp is not off at balance: its VSG there runs from 0.19 V to 0.52 V, and it costs 1% to 33% of A1's gain (worst at ss_cold, 1.26 V, 12 uA, vcm = 0.5 V). The replica tracks the output level from +8 mV to -77 mV, with 15.6 mV of sigma under mismatch. In 150 paired samples the clamp and replica added 0.006 mV of offset, and after the 100 mV step the clamp held the off side 181 mV to 244 mV above balance, so A1 crossed zero in 0.71 ns to 1.68 ns against 1.45 ns to 3.91 ns without it.
     - medium
     - Open. Choose vc as a trade of gain against recovery, with the clamp in the sizing's model.
     - The sizing's gain at every level condition against DC sweeps.
   * - 5
     - The source switches and the output's release use two unrelated delays: the sources close 1.4 ns to 3.6 ns after ``en``, A1's common mode dips by up to 186 mV and settles to 1 mV only after 12 ns to 36 ns, and a 2 ns low pulse on ``en`` lets ``out`` go live while A1 restarts.
     - medium
     - Open. Release the output from the sources' own delayed enable, and reset both chains at once when ``en`` falls.
     - wakeup_glitch; a bench with a short pulse on ``en``.
   * - 6
     - With ``ibias`` on in power-down, the two bias branches draw 4.2 uA to 4.8 uA at 12 uA, enough to double the average current at 3% on-time; with ``ibias`` off, A1's common mode takes 42 ns to 51 ns to settle after wake-up. The power-down current misses the 100 nA stretch row.
     - medium
     - Open.
     - pd_current; the wakeup row with ``ibias`` switched on with ``en``.
   * - 7
     - A1's gain spreads from 4.44 to 7.92 over corners, supplies, references and common modes (33 of 70 cases under 6), as the source share moves from 0.70 to 0.84; mismatch adds 3.9% of gain sigma.
     - low
     - Open. Derive the split at vcm = 0.7 V and the worst corner, and give M1PD at least 4 fingers.
     - The sizing's gain over the level conditions.
   * - 8
     - The pair_shrunk fault should read about 2.72 mV (estimated); if the sign-off's fixed seeds read 20% low, as they do on the present slicer, about 2.18 mV.
     - low
     - None needed; run the fault as soon as the netlist exists.
     - Fault pair_shrunk.
   * - 9
     - A1's output common mode sits at 0.506 V at ss_cold, 1.14 V, 12 uA and vcm = 0.7 V, and the model's A2 tail kept only 68% of its current.
     - low
     - Open. The sizing's level check of A2's tail holds this case.
     - The A2 tail level at every level condition.
