S2 slicer datasheet
===================

The S2 slicer is a clockless comparator for the demodulator of the OOK impulse receiver. It slices the integrator output at half of a threshold recovered on capacitors, so its offset moves the slicing point, and offset is what it is sized for. It is a cascade of gain stages with no clock, built only from ``sg13_lv_nmos`` and ``sg13_lv_pmos`` devices of IHP SG13G2, and it is biased from a 10 uA reference current that it sinks.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - input
     - differential input, common mode 0.5 V to 0.7 V
   * - ``out``
     - output
     - logic output, high when ``inp`` > ``inn``, drives 20 fF
   * - ``en``
     - input
     - logic enable, low is power-down
   * - ``ibias``
     - input
     - 10 uA reference current, sunk by the slicer
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V and ground

Circuit
-------

The sizes are in designs/slicer/sizes.toml, and ``suwid netlist`` writes them into build/slicer/slicer.spice. The stages are listed in signal order.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Bias
     - What it does
   * - bias mirror
     - MB (W = 4 um, L = 1 um)
     - 10 uA
     - The reference flows into a diode whose gate ``ibias`` feeds every current source. All mirrored devices share L = 1 um and the same current density, 10 uA for every 4 um of width.
   * - A1
     - M1A, M1B (W = 60 um, L = 0.6 um, 6 fingers); loads M1LA, M1LB (3.7/0.5)
     - 50 uA tail
     - NMOS pair with plain PMOS diode loads, gain 3.1 at tt. Holds most of the area because it sets the offset. The pair is common-centroid with dummies M1DA and M1DB.
   * - A2
     - M2A, M2B (10/0.5, 2 fingers); diodes M2LA, M2LB (3.5/0.75); cross-coupled M2XA, M2XB (0.35/0.75); sinks M2KA, M2KB (1.6/1)
     - 20 uA tail, 2 x 4 uA sinks
     - NMOS pair with diode loads in parallel with a weak cross-coupled pair (gm_cross / gm_diode near 0.12) and two keep-alive sinks. Gain 2.2 at tt.
   * - single-ended
     - M3A, M3B (4/0.35, 2 fingers); mirror M3PA, M3PB (2/0.35)
     - 30 uA tail
     - NMOS pair with a PMOS mirror load. Its output ``x3`` falls when ``inp`` > ``inn``. Gain 15.
   * - common-source
     - M4P (1.34/0.35); load M4N (4/1)
     - 10 uA
     - PMOS common-source stage with an NMOS current-source load. Its output ``x4`` swings close to the rails. Gain 14.
   * - logic
     - MIP, MIN; MRP1, MRP2, MRN1, MRN2; MENP, MENN
     - none at rest
     - An inverter, then NOR(x5, en_b), where en_b comes from a local inverter on ``en``.
   * - power-down
     - M1S, M2S, M2KS, M3S, M4S (series switches, L = 0.13 um); M3UA, M3UB (pull-ups); M4D (pull-down)
     - none
     - ``en`` low opens every tail, the sinks and the common-source load. The mirror gate ``m3`` and the single-ended output ``x3`` are tied to ``vdd`` and ``x4`` to ``vss``, so no gate floats and ``out`` is low for either input polarity.

The keep-alive sinks keep A2's off-side diode conducting when a large input steers A2's whole tail current into one side. Without them the off-side node rises toward ``vdd`` and its recovery adds about 0.7 ns at ss_hot. A sink keeps its diode on only while it draws more than the tail current times r / (1 - r), where r is the cross-coupling ratio, so r is held near 0.12 (the bound is then about 2.7 uA against 4 uA). The design review table (doc/design_review.rst) gives the cases behind this.

Hand calculation
----------------

The figures below are at tt, 27 C, vcm = 0.6 V. The gm, gds and capacitance values come from an ngspice operating point and a 1 kHz AC run of build/slicer/slicer.spice with the input at zero, read from the devices' PSP instances during sizing (a scratch deck, not committed). The mismatch figures come from the kit's coefficients. They are the checks behind each size. The measured figures of the sign-off run follow in the next section.

Current
~~~~~~~

The mirrors give 10 uA (reference) + 50 uA (A1) + 20 uA (A2) + 8 uA (sinks) + 30 uA (single-ended) + 10 uA (common-source) = 128 uA. The logic draws no static current at the output states. The supply bench reads less at tt and ss, because the single-ended tail is squeezed when ``x3`` sits low, and more at ff_hot, where the mirrors run at a larger drain voltage than the bias diode and the short switches leak.

Gain
~~~~

.. list-table::
   :header-rows: 1

   * - Stage
     - Hand calculation
     - Gain
   * - A1
     - gm(M1A) / (gm(M1LA) + gds(M1A)) = 617 uS / (163 uS + 34 uS)
     - 3.1
   * - A2
     - gm(M2A) / (gm(M2LA) - gm(M2XA) + gds of the sinks and devices) = 202 uS / 91 uS
     - 2.2
   * - single-ended
     - gm(M3A) / (gds(M3B) + gds(M3PB)) = 217 uS / 14.4 uS
     - 15
   * - common-source
     - gm(M4P) / (gds(M4P) + gds(M4N)) = 74 uS / 6.2 uS
     - 12

The analog chain gives 3.1 x 2.2 x 15 x 12 = 1230 (62 dB) at ``x4``, and the AC run above gives 1238. The inverter and the NOR gate add more than 40 dB at the trip point, where both sit at mid-rail, so the gain to ``out`` is above 100 dB against the 60 dB limit.

Offset
~~~~~~

The kit's mismatch library draws a threshold term of 3.9 mV um / sqrt(W L) for each ``sg13_lv_nmos`` device and 2.2 mV um / sqrt(W L) for each ``sg13_lv_pmos`` device, so a pair has 5.5 mV um and 3.1 mV um. Each pair's threshold difference is referred to the input by the gain in front of it and by its gm against the stage's input gm.

.. list-table::
   :header-rows: 1

   * - Devices
     - W L (um2)
     - Pair sigma (mV)
     - Referred to the input (mV)
   * - A1 pair M1A, M1B
     - 36
     - 0.92
     - 0.92
   * - A1 loads M1LA, M1LB
     - 1.85
     - 2.28
     - 0.60 (x 163/617)
   * - A2 pair M2A, M2B
     - 5.0
     - 2.46
     - 0.80 (/ 3.1)
   * - A2 diodes M2LA, M2LB
     - 2.6
     - 1.91
     - 0.27 (x 89/202 / 3.1)
   * - A2 cross pair M2XA, M2XB
     - 0.26
     - 6.1
     - 0.10 (x 11/202 / 3.1)
   * - sinks M2KA, M2KB
     - 1.6
     - 4.4
     - 0.35 (x 50/202 / 3.1)
   * - single-ended pair M3A, M3B
     - 1.4
     - 4.7
     - 0.68 (/ 3.1 / 2.2)
   * - single-ended mirror M3PA, M3PB
     - 0.70
     - 3.7
     - 0.26 (x 105/217 / 6.8)

The root sum of squares is 1.61 mV against the 2.0 mV limit. ``signoff sim signoff/slicer.toml offset --corner tt --schematic`` (40 samples, the sign-off command's fixed seeds) reads 1.72 mV, which includes the beta terms that the hand calculation leaves out. With the input pair shrunk fourfold its term becomes 1.84 mV and the total 2.26 mV, so a 40-sample sigma of that faulted slicer reads 2.0 mV or less about one time in five. The budget is not dominated by the pair as far as the plan wanted, because A1's gain is held near 3 by the headroom of its diode loads, and the later stages add 1.2 mV in quadrature.

Delay
~~~~~

A 100 mV step leaves every stage saturated, so the delay is the sum of each stage's recovery. A1's output node carries the load's gate (14 fF), A2's input (16 fF), the pair's drains (about 15 fF) and about 15 fF of wiring (o1n carries 14.6 fF in build/extracted/slicer.spice from ``signoff extract``, summed over its pieces), 60 fF in all. With gm(M1LA) = 163 uS its time constant is 0.37 ns. The saturated differential of A1 is about 230 mV (a scratch transient of the schematic during sizing) and the final one is 3.1 x 10 mV, so A1 crosses after 0.37 ns x ln(1 + 230/31) = 0.8 ns at tt. A2 and the single-ended stage recover in about 1 ns each, and the last two stages slew their nodes with 10 uA to 30 uA. The wiring matters as much as the devices, so the layout keeps each stage output under about 15 fF.

Headroom and levels
~~~~~~~~~~~~~~~~~~~

A1's tail keeps 0.16 V at vcm = 0.5 V at ss_cold, above the 0.1 V that the current source and switch need. Each stage's output brackets the next stage's switching level at every corner, read from operating points of the same scratch deck at each corner, with the input at zero:

.. list-table::
   :header-rows: 1

   * - Node
     - tt
     - ss_cold, vcm 0.5 V
     - ss_hot, vcm 0.5 V
     - ff_hot, vcm 0.7 V
     - What it feeds
   * - ``o1n`` (A1 output)
     - 0.55 V
     - 0.53 V
     - 0.53 V
     - 0.60 V
     - A2's tail at 0.14 V to 0.38 V
   * - ``o2p`` (A2 output)
     - 0.60 V
     - 0.57 V
     - 0.58 V
     - 0.67 V
     - the single-ended tail at 0.10 V to 0.35 V
   * - ``x3`` (single-ended output)
     - 0.59 V
     - 0.55 V
     - 0.57 V
     - 0.66 V
     - M4P, matched to M3PB, so ``x4`` sits near mid-rail at the trip point

Measured figures
----------------

The figures below come from ``signoff run signoff/slicer.toml`` on the RC-extracted layout of commit "Short routing in the layout writer, Z1 sizes, slicer datasheet draft" (the run's report.json, 8 cores, 3 min 20 s). Each entry is the worst over the common modes of the row (vcm = 0.5, 0.6 and 0.7 V for delay, levels and gain; 0.5 and 0.7 V for current). The offset row is the sigma of 40 mismatch samples with the fixed seeds that the sign-off command draws.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - sf
     - fs
   * - delay_rise (ns)
     - 6 or less
     - 4.19
     - 5.16
     - 3.99
     - 4.57
     - 3.51
     - 4.20
     - 4.16
   * - delay_fall (ns)
     - 6 or less
     - 4.38
     - 5.18
     - 4.32
     - 4.60
     - 3.82
     - 4.43
     - 4.34
   * - out_high (V)
     - 1.08 or more
     - 1.196
     - 1.196
     - 1.197
     - 1.196
     - 1.196
     - 1.196
     - 1.196
   * - out_low (V)
     - 0.12 or less
     - 0.002
     - 0.002
     - 0.002
     - 0.002
     - 0.002
     - 0.002
     - 0.002
   * - supply_current (uA)
     - 150 or less
     - 124.8
     - 123.6
     - 108.7
     - 138.7
     - 128.4
     - 123.2
     - 126.4
   * - dc_gain (dB)
     - 60 or more
     - 112.3
     - 104.7
     - 118.8
     - 102.1
     - 115.2
     - 112.9
     - 111.0
   * - pd_current (nA), stretch
     - 100 or less
     - 27
     - 325
     - 0.08
     - 3060
     - 3.6
     - 12
     - 53

The other rows read as follows.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Measured
   * - offset_sigma (mV), tt
     - 2.0 or less
     - 1.76
   * - offset_sigma_extremes (mV), stretch
     - 2.0 or less
     - 1.64 at ss_cold, 2.02 at ff_hot (missed)
   * - area (um2)
     - 5000 or less
     - 1521
   * - icm_low, icm_high, pd_out_low
     - see the table
     - not measured, because the cmr and wakeup benches come with the verify command
   * - noise, wakeup (stretch)
     - see the table
     - not measured, for the same reason

Two stretch rows miss. The power-down current at the hot corners is leakage through the short (L = 0.13 um) tail switches and the pull-down devices. The offset at ff_hot is 2.02 mV, because A1's gain falls to 1.9 there, so the later stages weigh more.

Range crossings
---------------

The specification's ranges (supply 1.14 V to 1.26 V, reference 8 uA to 12 uA) are wider than its corners. ``make crossings`` runs the supply, delay and gain benches on the extracted netlist at five crossings, outside CI. The figures below come from that run on the same commit.

.. list-table::
   :header-rows: 1

   * - Crossing
     - delay_rise (ns)
     - delay_fall (ns)
     - supply_current (uA)
     - dc_gain (dB)
   * - ss_hot, 8 uA, 1.14 V
     - 6.09 (missed)
     - 5.96
     - 100.3
     - 100.6
   * - ss_cold, 8 uA, 1.14 V
     - 4.65
     - 5.05
     - 85.4
     - 118.4
   * - ff_hot, 8 uA, 1.14 V
     - 5.19
     - 5.20
     - 113.1
     - 98.2
   * - ss_cold, 12 uA, 1.26 V
     - 3.54
     - 3.83
     - 133.0
     - 119.0
   * - ff_hot, 12 uA, 1.26 V
     - 4.15
     - 4.17
     - 164.2 (missed)
     - 104.8

Two crossings miss. At 8 uA every bias current falls by 20%, and the rising delay at ss_hot and 1.14 V is 1.5% over its limit. At 12 uA every bias current grows by 20%, and the supply current at ff_hot and 1.26 V is 9% over. The two pull in opposite directions through the bias currents, so both stand in signoff/pending. The output levels are met at every crossing. The offset bench was not run at the crossings, and resistors and capacitors set against the transistors were not run either, because the slicer has no kit resistor or capacitor.
