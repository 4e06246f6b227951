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
     - differential input, common mode 0.5 V to 0.7 V; the delay figures assume ``inn`` from a low-impedance source (see Measured figures)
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

``suwid size ctcomp --spec specs/slicer.toml`` writes the sizes into build/slicer/sizes.toml and build/slicer/slicer.spice, and build/slicer/sizing.md gives the numbers behind each of them (the guide Sizing the slicer describes the steps). The stages are listed in signal order, with the sizes of that sizing at commit 70a6dc2.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Bias
     - What it does
   * - bias mirror
     - MB (W = 2 um, L = 1 um, 2 fingers)
     - 10 uA
     - The reference flows into a diode whose gate ``ibias`` feeds every current source. Every tail is built from the diode's finger, W = 1 um and L = 1 um at 5 uA, so each is a whole number of fingers. The A2 sinks are single devices of 0.6 um at 3 uA, with the diode's length.
   * - A1
     - M1A, M1B (W = 60 um, L = 0.62 um, 6 fingers); loads M1LA, M1LB (3.7/0.5)
     - 50 uA tail
     - NMOS pair with plain PMOS diode loads, gain 3.0 at tt. Holds most of the area because it sets the offset. The pair is common-centroid with dummies M1DA and M1DB.
   * - A2
     - M2A, M2B (12/0.5, 2 fingers); diodes M2LA, M2LB (3.6/0.75); cross-coupled M2XA, M2XB (0.35/0.75); sinks M2KA, M2KB (0.6/1)
     - 20 uA tail, 2 x 3 uA sinks
     - NMOS pair with diode loads in parallel with a weak cross-coupled pair (gm_cross / gm_diode near 0.1) and two keep-alive sinks. Gain 2.2 at tt.
   * - single-ended
     - M3A, M3B (4/0.25, 2 fingers); mirror M3PA, M3PB (0.84/0.15)
     - 25 uA tail
     - NMOS pair with a PMOS mirror load. Its output ``x3`` falls when ``inp`` > ``inn``. Gain 11.
   * - common-source
     - M4P (0.67/0.15); load M4N (2/1, 2 fingers)
     - 10 uA
     - PMOS common-source stage with an NMOS current-source load. Its output ``x4`` swings close to the rails. Gain 11.
   * - logic
     - MIP, MIN; MRP1, MRP2, MRN1, MRN2; MENP, MENN
     - none at rest
     - An inverter, then NOR(x5, en_b), where en_b comes from a local inverter on ``en``.
   * - power-down
     - M1S (5/0.13), M2S (2/0.13), M2KS (0.5/0.13), M3S (2.5/0.13), M4S (1/0.13); M3UA, M3UB (pull-ups); M4D (pull-down)
     - none
     - ``en`` low opens every tail, the sinks and the common-source load. The mirror gate ``m3`` and the single-ended output ``x3`` are tied to ``vdd`` and ``x4`` to ``vss``, so no gate floats and ``out`` is low for either input polarity.

The dummies M1DA and M1DB have their gates on ``vss`` and share the end diffusion of each pair row with the pair's drain. Their outer diffusion is on the tail ``tail1``, not on ``vss``, for the reason given under Power-down current.

The keep-alive sinks keep A2's off-side diode conducting when a large input steers A2's whole tail current into one side. A sink keeps its diode on only while it draws more than the tail current times r / (1 - r), where r is the cross-coupling ratio. The sizing takes r = 0.097 from A2's gain target and checks the bound, 2.0 uA against 3.2 uA at tt.

In the layout, the facing source strips of the two halves of every matched pair are joined on Metal1. Without that, the supply routing gave the two A2 diodes sources about 0.3 mV apart, and the share of the supply current that changes with the output state moved that difference, so the extracted slicer showed 20 uV to 60 uV of hysteresis at ff_hot and the gain bench found no single trip point.

Sizing and hand check
---------------------

The figures below are at tt, 27 C, vcm = 0.6 V, 10 uA and 1.2 V. They come from build/slicer/sizing.md of ``make views`` at commit 70a6dc2, which takes every gm and gds from the gm/ID tables at the operating point that the tables give, and every mismatch figure from the coefficients that ``suwid lut --mismatch`` fitted. The measured figures of the sign-off run follow in the next section.

Current
~~~~~~~

The mirrors give 10 uA (reference) + 50 uA (A1) + 20 uA (A2) + 6 uA (sinks) + 25 uA (single-ended) + 10 uA (common-source) = 121 uA of copies. The tables take each copy at its own drain voltage, and give 47.5 uA, 18.5 uA, 6.4 uA, 22.6 uA and 10.6 uA, 115.6 uA in all, against 114.4 uA in the sign-off run's supply bench at tt. The logic draws no static current at the output states.

Gain
~~~~

.. list-table::
   :header-rows: 1

   * - Stage
     - From the tables
     - Gain
   * - A1
     - gm(M1A) / (gm(M1LA) + gds(M1A) + gds(M1LA)), about 587 uS / 196 uS
     - 2.99
   * - A2
     - gm(M2A) / (gm(M2LA) - gm(M2XA) + gds of the sinks and devices)
     - 2.20
   * - single-ended
     - gm(M3A) / (gds(M3B) + gds(M3PB))
     - 11.1
   * - common-source
     - gm(M4P) / (gds(M4P) + gds(M4N))
     - 10.8
   * - inverter, NOR
     - (gm_n + gm_p) / (gds_n + gds_p) at the switching level
     - 17.2, 17.7

The chain gives 107.7 dB at tt against the 60 dB limit, and the least estimate over the corners and range ends is 93.8 dB, at ff_hot with 1.14 V, 12 uA and vcm = 0.7 V. The sign-off run's gain bench reads 108.9 dB at tt and 95.5 dB at ff_hot with 8 uA and 1.14 V.

Offset
~~~~~~

Each pair's threshold and current-factor mismatch is referred to the input by the gain in front of it and by its gm against the stage's input gm. The fitted coefficients hold the area terms A_VT and A_beta and the absolute length and width errors, and the last matter at short lengths: the A1 loads' share is 0.68 mV, where their threshold term alone gives 0.61 mV, because their 2.4 nm length error at L = 0.5 um moves their current by 0.5%.

.. list-table::
   :header-rows: 1

   * - Devices
     - W L (um2)
     - Referred to the input (mV)
   * - A1 pair M1A, M1B
     - 37.2
     - 0.94
   * - A1 loads M1LA, M1LB
     - 1.85
     - 0.68
   * - A2 pair M2A, M2B
     - 6.0
     - 0.77
   * - A2 diodes M2LA, M2LB
     - 2.7
     - 0.28
   * - A2 cross pair M2XA, M2XB
     - 0.26
     - 0.09
   * - sinks M2KA, M2KB
     - 0.6
     - 0.38
   * - single-ended pair M3A, M3B
     - 1.0
     - 0.86
   * - single-ended mirror M3PA, M3PB
     - 0.13
     - 0.65
   * - M4P against M3PB
     - 0.10
     - 0.13

The root sum of squares is 1.83 mV, the offset target of the spec file (the 2.0 mV limit less 8.5%), and the sizing gave the A1 pair the length, 0.62 um, that leaves exactly that. The sizing budgets the offset at tt and vcm = 0.6 V only; the same terms give 2.33 mV at ff_hot and 2.39 mV at ss_hot with vcm = 0.7 V (the sizing's offset terms at those conditions, a scratch run on these sizes), and the offset row misses there (Measured figures). The later stages give 1.57 mV of it, so the offset is not pair-dominated, for the reasons in the design review's range-end findings. With the kit's threshold coefficients alone (3.9 mV um and 2.2 mV um for one device) the same devices give 1.68 mV by hand, and 300 mismatch samples of the hand-sized schematic, which differs in three devices, read 1.90 mV. With the input pair's width and length halved the tables give 2.57 mV, so a 40-sample sigma of that faulted slicer reads 2.0 mV or less with a chance of 2.5% (the chi-square spread of 39 degrees of freedom).

Why A1 keeps a gain of 3
~~~~~~~~~~~~~~~~~~~~~~~~

An offset aim of 1.6 mV needs the later stages' 1.57 mV divided down, so A1 would need a gain of 6 or more. Loads that cost no headroom for that are a PMOS diode beside a PMOS current source on each output: the source takes part of the half current, so the diode's gm falls and the gain rises. The sizing was extended for such loads in a scratch copy of commit beabb16 (the sources biased by a PMOS diode on one unit copy of the reference, their share of the half current taken from the gain target at the diode's gm/ID), and three sizings were run. Each confirming transient missed, at ss_cold with 8 uA, 1.14 V and vcm = 0.5 V, where the present slicer reads 4.97 ns:

.. list-table::
   :header-rows: 1

   * - A1 gain target
     - Diode, source gm/ID (1/V)
     - Confirming delay
   * - 6.5
     - 11, 8
     - 9.12 ns
   * - 6.0
     - 8, 5
     - 7.76 ns
   * - 4.5
     - 8, 5
     - 7.25 ns

The cause is the recovery from the 100 mV step of the delay bench. The step turns the pair fully to one side, the off side's pair current falls to zero while its source keeps its current, and the source pulls that output up to 1.115 V (``vdd`` 1.14 V, the gain-6.0 case). When the input reverses, the node comes down only with the pair's current less the source's, so A1's outputs crossed 4.7 ns after the step, against 1.45 ns with plain diodes. Every current-source load starves in this way at full switching. A PMOS clamp between the outputs, with its gate on the sources' bias, took the gain-6.0 case to 6.98 ns. The sizing's operating points also show that the split does not give the pair more drain room at vcm = 0.7 V, because the narrowed diode keeps its VSG. The design review of the margins plan (findings 1, 2, 3 and 5) gives the reviewer's figures for the same mechanisms. A second design answers the recovery: the sources carry about 75% of the half current, a clamp between A1's outputs, whose gate a replica half load holds one PMOS VSG below the balanced output, keeps the off side within about 0.2 V of balance, each source has a PMOS switch that a slow inverter closes a few ns after ``en`` rises, the sources' bias stays on while ``ibias`` flows, and A2 drops to 3 units with a 0.25 um pair. Its sized schematic read an A1 gain of 6.55 at tt (5.43 to 7.81 over the corners), 5.84 ns at ss_hot with 8 uA and 1.14 V, 147.3 uA at ff_hot with 12 uA and 1.26 V, and 1.621 mV over 1000 schematic offset samples at tt, against 1.815 mV for the present slicer (its sizing and ngspice runs at commit f1c0d65, on a branch that was not merged). It was not built: its own figures miss the 1.6 mV aim and both 10% aims, its power-down current read 105.5 nA against the 100 nA stretch row, its narrowest devices (0.15 um to 0.27 um) failed the first layout's DRC and LVS, and the second review of it (the design review's section A second plan for A1) found the clamp costs up to a third of A1's gain at some corners. A1 therefore keeps its plain diodes, the spec's offset aim stays at 1.83 mV, and the lowest offset aim that the tool sizes is that one: 1.80 mV and 1.75 mV miss the current aim by 0.06 uA and 0.10 uA (148.56 uA and 148.60 uA against 148.50 uA), 1.70 mV fails because the later stages give 1.67 mV after rounding, and 1.60 mV because they give 1.63 mV before it (scratch sizing runs of the spec with only the offset margin changed, at commits 88a865b and df4fef9, which size alike).

Delay
~~~~~

A 100 mV step leaves every stage saturated, so the delay is the sum of each stage's recovery. Scratch transients of the hand-sized schematic (tests/cases/slicer_sizes.toml) at ss_hot with 8 uA and 1.14 V, with the first cut's extracted wiring added on each node, split the rising delay of 5.5 ns at vcm = 0.5 V as follows. A1's outputs cross after 2.0 ns (1.1 ns at vcm = 0.7 V, where the pair runs near triode and saturates less), A2's after 1.3 ns more, and the single-ended output ``x3`` then slews about 0.6 V with the small current that A2's output leaves it, which takes 1.4 ns. The common-source stage and the logic take the last 0.9 ns. Without the wiring the same deck reads 4.1 ns, and the extracted layout reads 5.9 ns.

The sizing confirms the delay with the same kind of transient on the sized schematic, with the wiring of the layout's extraction on each net (the spec file's ``[wiring]``, from the layout of commit 77ed9ad): 5.17 ns at ss_hot with 8 uA, 1.14 V and vcm = 0.5 V (``make views`` at commit b7167ac), against the limit less the spec's margin. The spec file now aims 10% under the delay limit, 5.4 ns, which that run meets; it still aims only 1% under the current limit, because the current at 12 uA and 1.26 V reads 148.3 uA, and 135 uA would need about 13 uA less, which every unit taken from a stage costs 0.5 ns to 0.9 ns of delay in scratch sizings (one unit less in A2 or the single-ended stage: 142.4 uA with 6.3 ns and 6.8 ns on the earlier wiring). Its own estimate from the tables, which adds the stages' recoveries end to end, reads 6.03 ns. With the wiring of the hand-sized layout's extraction they read 5.88 ns and 6.97 ns.

The late nodes charge with the least current, so a femtofarad there costs the most. In the same scratch deck on the first cut, the wiring of ``x4`` cost about 0.06 ns/fF, of ``x3`` and ``m3`` about 0.05 ns/fF, and of A1's outputs about 0.01 ns/fF. The single-ended mirror and M4P are therefore short (L = 0.15 um) and small. On the extraction of commit beabb16, a femtofarad more cost 0.078 ns on ``x3``, 0.069 ns on ``x4``, about 0.02 ns on A2's outputs and ``x5`` and 0.006 ns on A1's outputs, and the layout places the devices of each row for the least routing weighted by that cost (``DELAY_WEIGHTS`` in src/suwid/slicer.py; the guide Laying out and signing off the slicer).

Headroom and levels
~~~~~~~~~~~~~~~~~~~

The sizing checks each stage's output against the level that the next stage needs, from the tables' operating point with the input at zero, at the seven corners, at 1.14 V and 1.26 V, at 8 uA and 12 uA and at vcm = 0.5 V and 0.7 V (392 checks). The least room of each check, from build/slicer/sizing.md at commit 70a6dc2:

.. list-table::
   :header-rows: 1

   * - Check
     - Least room
     - Margin
     - Where
   * - A1 tail ``tail1``
     - 128 mV
     - 100 mV
     - ss_cold, 1.14 V, 12 uA, vcm 0.5 V
   * - A2 tail, set by A1's output
     - 61 mV
     - 50 mV
     - ss_cold, 1.14 V, 12 uA, vcm 0.7 V
   * - single-ended tail, set by A2's output
     - 57 mV
     - 50 mV
     - ss_cold, 1.14 V, 12 uA, vcm 0.5 V
   * - ``x3`` low against M4P's switching level
     - 282 mV
     - 50 mV
     - ff_hot, 1.14 V, 8 uA, vcm 0.5 V
   * - ``x4`` high against the inverter's switching level
     - 476 mV
     - 50 mV
     - sf, 1.14 V, 12 uA, vcm 0.5 V

The tails of A2 and the single-ended stage keep only about 60 mV at ss_cold with 1.14 V and 12 uA, so their mirror devices run below saturation and carry less than their copies there. That corner is more than 1 ns faster than ss_hot, so the loss costs no row. The tables' node voltages agree with an ngspice operating point of the same schematic within 30 mV at tt, at ss_cold with 1.14 V and 12 uA, and at ff_hot with 1.26 V and 12 uA (the sizing tests); at ss_cold the tables put ``tail1`` 26 mV low, because they are swept at 2.5 um fingers and the pair's are 10 um wide.

Measured figures
----------------

The figures below come from ``signoff run signoff/slicer.toml`` on the RC-extracted layout (the run's spec/values.csv). The offset row's come from the run of commit c35b0ed (``--only spec``), the others from the CI run of commit 8defbbb on two cores; both have the same sizes, layout and extraction, and a full run of commit c9a7c54 read the same figures for the other rows. The slicer's sign-off is open: every row but offset_sigma holds (20 of 21 items), offset_sigma stands in signoff/pending, and the 7 faults are caught. Each entry is the worst over the common modes of the row (vcm = 0.5, 0.6 and 0.7 V for delay, levels and gain; 0.5 and 0.7 V for current). The offset row gives the sigma of 40 mismatch samples, with the fixed seeds that the sign-off command draws, at vcm = 0.5, 0.6 and 0.7 V in that order.

The delay figures hold with ``inn`` driven from a low-impedance source. A threshold held on a capacitor is pulled toward ``inp`` by each input step through A1's gate capacitance, which lowers the overdrive. Held on 2 pF, the rising delay at ss_hot with 8 uA and 1.14 V fails the 6 ns limit at vcm = 0.7 V: with ``inn`` on 2 pF fed through 1 MOhm and ``inp`` from 1 kOhm with 200 ps edges, the delay bench's 110 mV step moves ``inn`` by 3.2 mV to 5.0 mV, and the rising delay reads 6.38 ns there, against 5.46 ns at 1.2 V and 10 uA (a scratch copy of the delay bench on the extracted slicer of commit c35b0ed).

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
   * - offset_sigma (mV)
     - 2.0 or less
     - 1.78, 1.79, 1.81
     - 2.05, 2.08, 2.63 (missed)
     - 1.61, 1.62, 1.62
     - 2.10, 2.12, 2.51 (missed)
     - 1.60, 1.61, 1.62
     - 1.79, 1.80, 1.80
     - 1.76, 1.77, 1.92
   * - delay_rise (ns)
     - 6 or less
     - 3.68
     - 4.46
     - 3.55
     - 4.00
     - 3.14
     - 3.70
     - 3.66
   * - delay_fall (ns)
     - 6 or less
     - 3.75
     - 4.44
     - 3.63
     - 4.06
     - 3.29
     - 3.80
     - 3.71
   * - delay_rise_low_end (ns), 8 uA, 1.14 V
     - 6 or less
     - 4.22
     - 5.07
     - 4.15
     - 4.53
     - 3.61
     - 4.24
     - 4.20
   * - delay_fall_low_end (ns), 8 uA, 1.14 V
     - 6 or less
     - 4.30
     - 5.05
     - 4.22
     - 4.59
     - 3.76
     - 4.36
     - 4.24
   * - out_high (V)
     - 1.08 or more
     - 1.198
     - 1.198
     - 1.198
     - 1.198
     - 1.198
     - 1.198
     - 1.198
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
     - 115.5
     - 113.1
     - 100.9
     - 124.5
     - 119.7
     - 114.2
     - 116.9
   * - supply_current_high_end (uA), 12 uA, 1.26 V
     - 150 or less
     - 138.7
     - 134.9
     - 123.6
     - 148.3
     - 143.5
     - 137.2
     - 140.1
   * - dc_gain (dB)
     - 60 or more
     - 109.0
     - 101.3
     - 115.7
     - 98.6
     - 112.4
     - 109.6
     - 107.8
   * - dc_gain_low_end (dB), 8 uA, 1.14 V
     - 60 or more
     - 107.6
     - 97.6
     - 115.0
     - 95.4
     - 111.6
     - 108.7
     - 104.0
   * - wakeup_glitch (mV)
     - 120 or less
     - 8.4
     - 9.8
     - 8.9
     - 8.3
     - 7.6
     - 8.7
     - 8.2
   * - chatter (crossings)
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - wakeup (ns), stretch
     - 20 or less
     - 2.86
     - 3.43
     - 2.85
     - 2.81
     - 2.30
     - 2.88
     - 2.79
   * - pd_current (nA), stretch
     - 100 or less
     - 0.44
     - 3.23
     - 0.02
     - 79.65
     - 0.29
     - 0.31
     - 0.86

The chatter bench is a transient without device noise. The slicer has no hysteresis, so its own noise can still toggle ``out`` several times while a slow input passes the trip point.

The other rows read as follows.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Measured
   * - area (um2)
     - 5000 or less
     - 2013
   * - icm_low (V)
     - 0.5 or less
     - 0 at every corner, the rail, which every step down to it passed
   * - icm_high (V)
     - 0.7 or more
     - 1.111 at tt, 1.045 at ss_hot, 1.055 at ss_cold, 1.045 at ff_hot, 1.158 at ff_cold, 1.167 at sf, 1.064 at fs
   * - pd_out_low (V)
     - 0.12 or less
     - 0.00017 at ff_hot
   * - noise (uV), stretch
     - 300 or less
     - 78.9 at ff_hot

Against the CI run of commit 95a7e2b, whose layout came before the rows followed the stages, the delay at the slow range end fell from 5.89 ns to 5.07 ns (15% under the limit), the wake-up glitch from 1.2 V to under 10 mV, and the chatter from up to 16 crossings to 2, while the current at the high range end rose from 146.7 uA to 148.3 uA, the schematic's figure, since the new routing no longer degenerates the mirrors (the layout guide gives the figures). The offset rows draw their mismatch anew on each extraction: 300 samples at tt and vcm = 0.6 V of this layout read 1.71 mV (the layout guide), so the 40-sample 1.79 mV here and 1.45 mV at 95a7e2b are both draws about the same sigma.

The offset misses its limit at both hot corners, at every common mode. When hot, A1's gain falls (2.66 at ff_hot with vcm = 0.6 V, against 3.07 at tt), so the later stages weigh more; at vcm = 0.7 V the pair's drain also sits about 0.1 V above its tail (105 mV at ff_hot, 92 mV at ss_hot), so it nears triode and A1's gain falls further, to 2.15 at ff_hot and 1.95 at ss_hot (scratch operating points and 1 kHz AC of the sized schematic at the trip point, 1.2 V and 10 uA). Over 200 samples the rows of signoff/slicer_margins.toml (``make margins``) read 2.37 mV at ff_hot and 2.52 mV at ss_hot with vcm = 0.7 V, and 3.22 mV and 3.63 mV there with 8 uA and 1.14 V (the run of commit c35b0ed). A1's output level is one PMOS diode drop below ``vdd``, so more drain room needs loads of higher gm/ID, which lower A1's gain; the later stages' devices, grown to make up for it, cost delay that the low end of the ranges cannot give. The row stands in signoff/pending.

pd_input_step, a row of the project's own outside CI (``make margins``), reads 12.6 mV to 15.5 mV against 1 mV at every corner (the run of the banded layout with the delayed enable, whose A1 is the same).

The common-mode edges are searched by the cmr bench down to 0 V and up to vdd (the verify guide gives the method). The pass test asks only for the DC gain and the output levels, and the slicer meets it with its inputs at 0 V at every corner: there the input pair and its diode loads run in deep weak inversion, which should leave A1 a gain near one, the ratio of two transconductances at one current (A1's own gain there was not measured), and the later stages carry the chain (89.0 dB at tt and 90.1 dB at ff_hot at 0 V, from the bench's step lines in the same run). These edges give only where the gain and the output levels hold. The delay row fails outside 0.5 V to 0.7 V: at ss_hot with vcm = 0.9 V the rising delay reads 6.36 ns and the trip point sits at 10.9 mV, and at tt with vcm = 0.2 V it reads 5.95 ns at 1.2 V and 10 uA and 6.45 ns with 8 uA and 1.14 V (the delay bench on the extracted slicer of commit c35b0ed). The slicer's rows are therefore given from 0.5 V to 0.7 V only. Towards vdd the pair's drain nears its tail, and the gain falls until it crosses 60 dB, at 1.125 V to 1.130 V at tt and 1.045 V to 1.050 V at ff_hot, the lowest upper edge. The trip point moves with the common mode as well, to 41 mV at 1.125 V at tt.

The wake-up row holds the case that the specification defines, with the input 10 mV above the trip point, and wakeup_glitch the case below it. In the earlier layout ``en``'s wiring coupled 3.5 fF onto ``o2p`` and 0.6 fF onto ``o2n``, so the edge of ``en`` lifted ``o2p`` by about 106 mV, A2 woke on the wrong side and ``out`` pulsed high for 1.1 ns to 1.7 ns. The banded layout has 0.56 fF and 0.30 fF there, and the glitch reads under 10 mV. A delayed output enable was tried as well and not kept (the design review's section on the margins plan, finding 7).

The 40-sample figures move between extractions, because the sign-off command's fixed seeds fall on the instances of each extraction anew: the hand-sized layout read 1.67 mV at tt, 2.03 mV at ff_hot and 2.60 mV at ss_hot with vcm = 0.7 V (CI run of commit bd5f4ba), the layout of commit 95a7e2b 1.45 mV, 1.64 mV and 1.98 mV with nearly the same sizes, and the banded layout 1.79 mV, 2.12 mV and 2.63 mV with the same sizes. The weakness behind the two rows stands. A1's output sits close to its tail when the tail is high, so the input pair runs near triode, A1's gain falls and the later stages weigh more, at ff_hot with vcm = 0.6 V and at ss_hot with vcm = 0.7 V. The design review gives the schematic figures of the second case at the ends of the ranges.

Range ends
----------

The specification's ranges (supply 1.14 V to 1.26 V, reference 8 uA to 12 uA) are wider than its corners. The delay falls and the current rises with both the supply and the reference, so signoff/slicer.toml holds rows of the project's own at two ends: the delay, the output levels and the gain with 8 uA and 1.14 V, and the supply current and the gain with 12 uA and 1.26 V, each at every corner. The figures below come from the same sign-off run as the table above.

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
   * - delay_rise_low_end (ns)
     - 6 or less
     - 4.22
     - 5.07
     - 4.15
     - 4.53
     - 3.61
     - 4.24
     - 4.20
   * - delay_fall_low_end (ns)
     - 6 or less
     - 4.30
     - 5.05
     - 4.22
     - 4.59
     - 3.76
     - 4.36
     - 4.24
   * - out_high_low_end (V)
     - 1.08 or more
     - 1.138
     - 1.138
     - 1.139
     - 1.138
     - 1.138
     - 1.138
     - 1.138
   * - out_low_low_end (V)
     - 0.12 or less
     - 0.001
     - 0.001
     - 0.001
     - 0.002
     - 0.001
     - 0.001
     - 0.001
   * - dc_gain_low_end (dB)
     - 60 or more
     - 107.6
     - 97.6
     - 115.0
     - 95.4
     - 111.6
     - 108.7
     - 104.0
   * - supply_current_high_end (uA)
     - 150 or less
     - 138.7
     - 134.9
     - 123.6
     - 148.3
     - 143.5
     - 137.2
     - 140.1
   * - dc_gain_high_end (dB)
     - 60 or more
     - 109.9
     - 103.9
     - 116.4
     - 100.6
     - 113.0
     - 110.3
     - 109.6

The delay at the low end keeps 15% to spare (5.07 ns at ss_hot), and the spec file aims 10% under it. The current at the high end keeps 1.2% (148.3 uA at ff_hot), and the aim of 10% (135 uA) is not met; the attempts toward it are listed under Attempts and in the section Why A1 keeps a gain of 3.

At vcm = 0.6 V the offset moves little with the bias, so it runs at the two ends outside CI, in ``make crossings`` (40 samples at tt on the extracted netlist). At vcm = 0.7 V A1's pair runs near triode, and the offset grows as the supply falls and the current rises (the design review gives the schematic figures), so the same target also runs 1.14 V with 12 uA at vcm = 0.7 V. On the sized slicer (commit 095e6d3) it read 1.51 mV with 8 uA and 1.14 V, 1.41 mV with 12 uA and 1.26 V, and 1.86 mV at vcm = 0.7 V with 12 uA and 1.14 V, against the 2.0 mV limit; the hand-sized slicer read 1.80 mV, 1.58 mV and 2.36 mV (commit bd5f4ba). 300 samples of the extracted netlist at tt and 10 uA (``signoff sim signoff/slicer.toml offset --corner tt --samples 300``, commit 095e6d3) read 1.78 mV at vcm = 0.6 V and 1.80 mV at vcm = 0.7 V, against 1.68 mV and 1.70 mV for the hand-sized slicer's extraction. The draws depend on how the netlist splits into instances, so two extractions differ by more than the 4% that 300 samples promise. On the schematic, where both designs draw alike, 300 samples read 1.90 mV for both, against the sizing's 1.83 mV. The slicer has no resistor or capacitor of the kit, so the crossings of passives against transistors do not apply.

Current that does not follow the reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first cut, the current at ff_hot grew only by 1.18 from 10 uA and 1.2 V to 12 uA and 1.26 V. Scratch operating points of the first cut's schematic at ff_hot, vcm = 0.7 V and the output high read 140.1 uA at 10 uA against 128 uA of copies. Two parts made up the 12 uA of difference:

- The dummies M1DA and M1DB, each 20 um wide from A1's output to ``vss`` with the gate at 0 V, leaked 1.2 uA each. That leakage does not follow the reference.
- The mirror fingers (W = 4 um, L = 1 um at 10 uA) ran in weak inversion, with a gate voltage of 0.27 V at ff_hot. At 0.4 V of drain voltage a finger carried 6% more than the diode, and at 1.0 V 28% more, so M1T carried 55.3 uA for 50 uA and M4N 12.8 uA for 10 uA. That excess was 9.7 uA at 10 uA and 10.1 uA at 12 uA, so it grew by 4% where a copy grows by 20%.

The dummies now end on the tail, and the fingers are 1 um wide at 5 uA, twice the first cut's current density, with a gate voltage of 0.35 V at ff_hot, where a finger at 1.0 V of drain voltage carries 18% more than the diode (scratch operating points of single mirrors). The same operating points of the new schematic read 124.5 uA at 10 uA against 121 uA of copies, and 148.2 uA at 12 uA and 1.26 V, which is a growth of 1.19.

Power-down current
~~~~~~~~~~~~~~~~~~

The first cut drew 3.06 uA at ff_hot with ``en`` low and the reference off, against the 100 nA stretch row. In power-down the PMOS diode loads pull A1's outputs up to about 1.1 V, and the off dummies M1DA and M1DB, from those outputs to ``vss``, carried 2.8 uA of it. With the dummies' outer diffusion on ``tail1``, that path runs through the open switch M1S. The 241 nA left (scratch operating points at ff_hot) flowed through the tail stacks, set by the L = 0.13 um switches M1S (98 nA), M3S (72 nA) and M2S (49 nA), each in series with its off mirror device. Longer switches leak more in this kit, because the short device has the higher threshold (627 nA with every switch at L = 0.5 um, a scratch operating point at ff_hot), so the switches are narrowed fourfold instead. Their drop at full current stays under 25 mV. The sign-off run reads 83 nA at ff_hot and 3 nA or less at the other corners.

Attempts
~~~~~~~~

These runs looked for the aims of 5.4 ns and 135 uA. Unless a line says otherwise, each is a scratch transient and operating point of the schematic, with the first cut's extracted wiring added on each node, at ss_hot with 8 uA and 1.14 V and at ff_hot, ff_cold and tt with 12 uA and 1.26 V.

- Splitting the current otherwise. A grid over the A1 tail (40 uA to 50 uA), the A2 tail (20 uA to 25 uA), the single-ended tail (20 uA to 30 uA) and the sinks (2 uA to 4 uA) showed a delay times current near 930 ns uA throughout, from 7.3 ns at 128 uA to 5.7 ns at 162 uA. Less current in A1 costs the most at vcm = 0.5 V, where A1's recovery is the largest term.
- More gain in A2 from cross-coupling. Ratios of 0.2 and 0.3 with wider diodes slowed the slicer to 7.0 ns and 8.3 ns, because the cross pair delays A2's recovery from saturation.
- Keep-alive sinks on A1's outputs (2 uA and 4 uA). They lowered A1's output level and A2's tail headroom, and the delay at vcm = 0.7 V grew to 6.2 ns and 6.5 ns.
- A common-source stage whose pull-down mirrors the single-ended stage's other branch (class AB). It drew 160 uA against 156 uA without it, because at the supply bench's 50 mV input the single-ended stage is not fully switched at ff_hot, so the pull-down still fights M4P.
- A clamp from ``x3`` to ``m3`` to limit the single-ended stage's swing. It loaded the mirror, and the delay read 6.15 ns to 6.39 ns against 6.16 ns without it.
- Less offset for delay. With 100 fixed-seed samples on the schematic (1.83 mV for the design), longer A1 loads (3.7/0.7) read 1.65 mV but 6.4 ns at vcm = 0.7 V, wider and longer A1 loads (5.2/0.7) 1.76 mV and +0.16 ns, a single-ended pair of 6/0.35 1.72 mV and +0.41 ns, an A2 pair of 16/0.5 1.74 mV and +0.23 ns, and a single-ended mirror of 1.7/0.35 1.76 mV and +0.53 ns. None fits the 1% margin at the low end.
- Smaller late stages. Moving the single-ended mirror and M4P from L = 0.35 um to L = 0.15 um saved about 0.4 ns in the scratch deck, and 0.09 ns after extraction for the last step from L = 0.18 um. It is in the design.
- Wiring. In the router, every inner net was kept a level away from the tracks of port nets as well, and inner risers kept their wider spacing from port risers. On the first cut's sizes that cut the wiring on ``x4`` from 7.7 fF to 5.5 fF, and on this design it took the extracted delay at ss_hot with 8 uA and 1.14 V from 5.94 ns to 5.80 ns. It was not taken then, because the taller channels lengthened A2's outputs past the layout tests' 60 um bound on each signal net (``o2n`` reached 62 um). The floorplan with a row for each stage keeps every track off the levels beside a weighted net's track within that bound.
- The choice of shape. Weighting each net's routing by its delay cost, over row widths in 2 um steps, took the extracted delay from 6.34 ns (the shape with the least plain routing) to 6.03 ns, with the single-ended mirror still at L = 0.18 um. The floorplan with a row for each stage replaced it.

The extracted slicer read 5.9 ns at ss_hot with 8 uA and 1.14 V, and its schematic 4.1 ns, because every stage output ran 7 fF to 16 fF of wiring through the routing channels between the rows. The layout now gives each stage a row of its own above the pair and keeps every track off the levels beside a weighted net, which takes the extracted delay to 5.07 ns, 24% over the schematic (commit b7167ac; the guide Laying out and signing off the slicer gives the runs). The 20% aimed for is not reached.
