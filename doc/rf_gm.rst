RF transconductor datasheet
===========================

The RF transconductor is one unit of the receiver's input transconductor, which drives the gyrator nodes of a Gm-C bandpass filter at 4.85 GHz. Each half is a cascoded common-source stage with current reuse: an NMOS device (M1) and a PMOS device (M4) share one current, with an NMOS cascode (M2) and a PMOS cascode (M3), so the transconductance of a half is gm1 + gm4. The two halves form a pseudo-differential pair. The input of each half reaches both gates through MIM capacitors, and the gates are biased apart from the signal. A PMOS header (M0), shared by the halves, is set by a scaled replica half and a small amplifier so that the PMOS current matches the NMOS current and the outputs balance at 0.6 V. In this release the unit is a sized schematic; its layout comes in the next release.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - input
     - the two halves' inputs, coupled by capacitors
   * - ``outp``, ``outn``
     - output
     - the halves' output currents; ``outp`` belongs to the half driven by ``inp`` and sinks current when ``inp`` rises
   * - ``en``
     - input
     - logic enable, low is power-down
   * - ``ibias``
     - input
     - 10 uA reference current, sunk by the unit
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V and ground

Every testbench holds both inputs and both outputs at 0.6 V with ideal sources and feeds ``ibias`` from ``vdd``. The outputs of the real filter sit on gyrator nodes with their own common-mode control, so the unit must balance its two output currents at 0.6 V rather than set the output level itself.

Circuit
-------

``suwid size gmin --spec specs/rf_gm.toml --out build/rf_gm`` writes the sizes into build/rf_gm/sizes.toml and build/rf_gm/rf_gm.spice, and build/rf_gm/sizing.md gives the numbers behind them. The table holds the sizes of that sizing in this release (netlist sha256 4b38a68ab97f). Every transistor is ``sg13_lv_nmos`` or ``sg13_lv_pmos`` at L = 0.13 um unless the table says otherwise, the capacitors are ``cap_cmim`` and the resistors ``rhigh`` of 0.5 um width.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Sizes
   * - stack of each half
     - M1, M2, M3, M4 (P and N)
     - 18 fingers each: M1 29.7 um, M2 7.38 um, M3 30.42 um, M4 45.36 um
   * - coupling of each half
     - C1 to M1's gate, C4 to M4's gate; R1 from ``ibias``, R4 from ``vb4``
     - C1 23 x 23 um, C4 26 x 26 um, R1 58 um, R4 46 um long
   * - reference mirror
     - MB1 (diode), MBC (its cascode on ``vc2``)
     - two fingers of M1 and of M2, so each stack finger carries 5 uA and the stack 90 uA
   * - M4 gate bias ``vb4``
     - MN4 sinks 2.5 uA from the PMOS diode MB4
     - MN4 0.83 um, MB4 0.62 um
   * - cascode bias ``vc2``
     - MP2 copies MB4's 2.5 uA into the diode MB2 over RB2
     - MP2 0.62 um, MB2 0.21 um, RB2 31 um
   * - cascode bias ``vc3``
     - MN3 sinks 1.2 uA through RB3 and the PMOS diode MB3, hung from the header node ``vh``
     - MN3 0.4 um, MB3 0.41 um, RB3 78 um
   * - replica half
     - M1R to M4R, one finger of each stack device, and M0R
     - M0R 1.96 um, one of the header's 36 fingers
   * - header and decoupling
     - M0 (``vh``), CD from ``vdd`` to ``vh``
     - M0 70.56 um, 36 fingers; CD 25 x 25 um
   * - replica loop
     - divider RR1, RR2 to ``vref``; amplifier MA1, MA2 (8 um long), MAL1, MAL2, tail MAT; CC from ``vr`` to ``vg0``
     - RR1 and RR2 133 um each, 1.4 uA at 1.2 V; CC 7 x 7 um
   * - power-down
     - MIP, MIN (``enb``); MSW1 on ``ibias``, MSW4 on ``vb4``, MSW0 on ``vg0``, MSR in the divider
     - 0.5 um to 1 um

The NMOS current follows the reference: M1's gate sits at MB1's gate voltage through R1, and MBC holds MB1's drain at M1's. The replica's output ``vr`` is compared with ``vref`` = vdd / 2, and the amplifier moves the header's gate ``vg0`` until the replica's PMOS current equals its NMOS current. The main halves see the same header node through M0's fingers, so their PMOS currents match their NMOS currents too. CC is a Miller capacitor across the header's replica stage. RB3 hangs from ``vh`` rather than ``vdd``, so the header's drop, which grows from 31 mV at ss_cold to 74 mV at ff_hot, does not come out of M4's drain voltage.

In power-down, ``en`` low pulls ``ibias`` to ``vss`` and ``vb4`` and ``vg0`` to ``vdd``, and MSR opens the divider.

Budgets
-------

The figures of this section are the sizing's own look-ups in the gm/ID tables (build/rf_gm/sizing.md) beside the hand calculation that they stand for. Where a paragraph quotes a bench, the figure comes from the sign-off run of the next section, or from the sizing's confirming runs (build/rf_gm/sizing.md), as it says.

Headroom
~~~~~~~~

With the output at 0.6 V, the stack is two sides that share no voltage. The PMOS side has vdd - 0.6 V = VSD(M0) + VSD(M4) + VSD(M3), 0.54 V at 1.14 V; the NMOS side has VDS(M2) + VDS(M1) = 0.6 V. The plan gives the header 30 mV, M4 0.30 V (RB3's drop, 1.2 uA through 250 kOhm) and M1 0.25 V (RB2's drop, 2.5 uA through 100 kOhm); M3 and M2 take what is left. The sizing checks both sides with 2/(gm/ID) of each device as its saturation voltage:

.. list-table::
   :header-rows: 1

   * - Side and condition
     - Available
     - 2/(gm/ID)
     - Spare
   * - PMOS, ss, -40 C, 1.14 V
     - 0.540 V
     - M4 0.100 V, M3 0.118 V
     - 0.322 V
   * - NMOS, ss, -40 C, 1.14 V
     - 0.600 V
     - M1 0.097 V, M2 0.152 V
     - 0.350 V
   * - PMOS, ff, 125 C, 1.26 V
     - 0.660 V
     - M4 0.141 V, M3 0.154 V
     - 0.365 V
   * - NMOS, ff, 125 C, 1.26 V
     - 0.600 V
     - M1 0.130 V, M2 0.188 V
     - 0.281 V

The spare on paper is large, but the PSP model's saturation voltage at L = 0.13 um lies well above 2/(gm/ID) at the hot corners, and the header's drop grows there. The headroom bench (benches/rf_gm/headroom.sp) therefore reads VDS - VDSAT of each stack device at every corner and both supply ends in the confirming runs, and the sizing fails below 10 mV. In the sizing's confirming runs its least figures are M4 28 mV and M3 59 mV at ff_hot and 1.14 V, M1 69 mV at ff_hot and 1.14 V, and M2 114 mV at ss_hot and 1.26 V. M3 and M4 therefore sit at gm/ID 15 and 17, above the 10 to 13 of the plan. In a scratch sizing run of an earlier pass, with gm/ID 11 and 13 and the cascode bias hung from ``vdd``, M4 was in triode at ff_hot and 1.14 V (-76 mV) and the gm there fell to 1.76 mS.

Transconductance
~~~~~~~~~~~~~~~~

A stack finger carries 5 uA, half of the reference over MB1's two fingers. At tt the tables give gm/ID = 18 for M1 and 17 for M4, so a half of 18 fingers has gm1 + gm4 = (18 + 17) x 90 uA = 3.15 mS, which is what the sizing predicts (3.152 mS). A scratch operating point of the sized schematic at tt and 1.2 V reads 1.619 + 1.523 = 3.142 mS with 91.2 uA in the stack. The coupling capacitors keep 93% of the input on each gate against the gate capacitance with its Miller part. In the sign-off run, the gm bench reads 2.705 mS at tt, 8% below the sizing's 2.938 mS for the coupled transconductance. The sizing counts no capacitance of the MIM plates to the substrate, which would explain part of it; the cause was not traced further. The sizing takes the finger count from the least gm of one finger over the corners and supply ends (137.6 uS at ff_hot and 1.14 V, 16 fingers for the 2.2 mS target, which is the limit with 10% margin) and adds fingers until the gm bench of its confirming runs meets the target everywhere. It took 18.

Current
~~~~~~~

A half draws its stack current and half of everything else: 90 uA + (5 uA replica + 10 uA reference + 2.5 + 2.5 + 1.2 uA of gate biases + 1.4 uA divider + 0.7 uA amplifier) / 2 = 101.65 uA at tt. In the sign-off run, the supply bench reads 102.9 uA at tt and 1.2 V, and 108.5 uA at ff_hot and 1.26 V. The 6 uA above the tt figure there was not traced to its branches.

Flatness and phase
~~~~~~~~~~~~~~~~~~

The cascode nodes ``x1`` and ``x4`` each form a pole at the cascode's source conductance over the node's capacitance, overlap and junction parts included. The sizing's estimate gives a flatness of 0.75 at tt, well below the 0.857 that the gm bench reads in the sign-off run, so the estimate is kept only as a guide and the confirming runs judge the flatness. Short stack devices keep the poles high, so every stack device is at the shortest length; the output resistance did not ask for longer cascodes.

Output resistance
~~~~~~~~~~~~~~~~~

Each side is a cascode, r = (1 + (gm + gmb + gds)2 / gds1) / gds2 for the NMOS side and likewise for the PMOS side, and the output sees the two in parallel. The tables give 67.2 kOhm at tt and the gm bench reads 70.75 kOhm in the sign-off run.

Offset
~~~~~~

The offset is the input that cancels the difference of the two halves' output currents. Each of the M1 and M4 pairs contributes gm times its threshold difference, whose sigma takes A_VT / sqrt(W L) and the length's spread through the threshold's slope with length, and the stack current times its current-factor difference. The tables give 5.59 uA for the M1 pair and 3.88 uA for the M4 pair, so 6.80 uA over the coupled 2.938 mS, 2.31 mV at tt. The offset bench reads 2.62 mV over 40 samples at tt in the sign-off run, and 2.59 mV over 1000 samples in ``suwid proof build/rf_gm`` (the guide Proving the sizing). The inputs are AC coupled, so no DC input can null the outputs; the bench divides the DC difference current by the 100 MHz transconductance.

Measured figures
----------------

On the schematic, from ``signoff run signoff/rf_gm.toml`` on the netlist above. The binding rows stand in signoff/pending until the layout exists, because the table holds them after extraction from the next release.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm at 1.14 / 1.2 / 1.26 V (mS)
     - supply current at 1.14 / 1.2 / 1.26 V (uA)
     - flatness at 1.14 / 1.26 V
     - balance at 1.14 / 1.26 V (uA)
     - rout (kOhm)
     - excess phase (deg)
     - noise (nV/rtHz)
     - power-down (nA)
   * - tt
     - 2.690 / 2.705 / 2.718
     - 102.3 / 102.9 / 103.5
     - 0.855 / 0.858
     - 0.69 / 0.03
     - 70.8
     - 55.8
     - 3.11
     - 0.66
   * - ss_hot
     - 2.334 / 2.352 / 2.368
     - 102.4 / 103.0 / 103.6
     - 0.825 / 0.827
     - 0.72 / 0.02
     - 66.7
     - 59.9
     - 4.03
     - 10.2
   * - ss_cold
     - 3.131 / 3.147 / 3.161
     - 100.4 / 100.8 / 101.3
     - 0.871 / 0.874
     - 0.55 / 0.06
     - 73.0
     - 52.0
     - 2.49
     - 0.01
   * - ff_hot
     - 2.275 / 2.296 / 2.318
     - 106.6 / 107.5 / 108.5
     - 0.841 / 0.843
     - 0.94 / 0.22
     - 67.4
     - 60.4
     - 4.01
     - 226
   * - ff_cold
     - 2.973 / 2.987 / 2.999
     - 102.8 / 103.3 / 103.9
     - 0.876 / 0.879
     - 0.70 / 0.13
     - 76.7
     - 53.5
     - 2.55
     - 0.30
   * - sf
     - 2.703 / 2.717 / 2.729
     - 101.9 / 102.5 / 103.0
     - 0.855 / 0.857
     - 0.66 / 0.03
     - 73.3
     - 55.7
     - 3.10
     - 1.72
   * - fs
     - 2.710 / 2.726 / 2.740
     - 102.7 / 103.3 / 103.9
     - 0.856 / 0.859
     - 0.70 / 0.04
     - 70.0
     - 55.5
     - 3.10
     - 0.37

Limits: gm 2 mS or more, supply current 120 uA or less, flatness 0.8 or more, balance 10 uA or less, output resistance 20 kOhm or more; the excess phase (20 degrees), noise (3 nV/rtHz) and power-down current (100 nA) are stretch rows. The offset sigma over 40 samples at tt is 2.62 mV against the stretch limit of 5 mV.

Three stretch rows are missed:

- The excess phase is 52 to 60 degrees. The cascode-node poles alone account for about 40 degrees in the sizing's estimate. The wide PMOS devices that the headroom needs add to it, and the first hand sizing with M3 and M4 at gm/ID 11 and 13 read 43 to 49 degrees in a sign-off run of its netlist (tests/cases/rf_gm_sizes.toml, with RB3 still hung from ``vdd``).
- The input-referred noise reaches 4.0 nV/rtHz at the hot corners, where gm is least.
- In power-down at ff_hot, 226 nA leaks through the 70 um header and the M4 fingers below it. A header of L = 0.18 um or 0.25 um cut this only to 179 nA or 159 nA in scratch runs, so the length stays at 0.13 um.

Crossings
~~~~~~~~~

``make rf_gm_crossings`` runs the gm and supply benches with the passives set against the transistors, on the same netlist. Every binding row is met.

.. list-table::
   :header-rows: 1

   * - Case
     - gm (mS)
     - flatness
     - rout (kOhm)
     - supply current (uA)
     - balance (uA)
   * - ss_hot with bcs, 1.14 / 1.26 V
     - 2.218 / 2.268
     - 0.835 / 0.834
     - 61.3 / 67.8
     - 103.1 / 104.4
     - 0.80 / 0.04
   * - ss_cold with bcs, 1.14 / 1.26 V
     - 3.017 / 3.063
     - 0.878 / 0.879
     - 71.8 / 78.3
     - 101.0 / 102.0
     - 0.60 / 0.02
   * - ff_hot with wcs, 1.14 / 1.26 V
     - 2.416 / 2.497
     - 0.840 / 0.845
     - 55.0 / 55.0
     - 108.7 / 112.9
     - 0.93 / 0.08
   * - ff_cold with wcs, 1.14 / 1.26 V
     - 3.060 / 3.099
     - 0.871 / 0.875
     - 63.1 / 66.5
     - 102.3 / 103.9
     - 0.67 / 0.03

The table fixes the reference at 10 uA, so the crossings run no other reference current. The same crossing runs on the first hand sizing's netlist, whose cascode bias hung from ``vdd``, missed the gm row with ss and bcs (1.937 mS at 1.14 V) and the current row with ff and wcs (122.2 uA at 1.26 V).

Replica loop
~~~~~~~~~~~~

``make rf_gm_loops`` breaks the loop at the amplifier's output in a copy of the cell made at run time (the amplifier's drains move to a new node, and CC and the header gates stay on ``vg0``) and takes the loop gain by Middlebrook's double injection (benches/rf_gm/loop.sp). A second deck (benches/rf_gm/start.sp) ramps every source from 0 V over 1 us with every node at 0 V and runs 20 us. The driver fails on a phase margin under 45 degrees, a start-up that does not settle within 1 mV of the operating point, ``vr`` more than 20 mV from ``vref``, or an output current over 10 uA. On the netlist above:

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin at 1.14 / 1.26 V (deg)
     - Unity-gain frequency (MHz)
     - DC loop gain (dB)
     - Settled after (us)
   * - tt
     - 74.6 / 75.2
     - 3.79 / 3.88
     - 63.7 / 65.6
     - 1.46 / 1.50
   * - ss_hot
     - 78.9 / 79.2
     - 2.22 / 2.30
     - 61.7 / 63.7
     - 1.67 / 1.69
   * - ss_cold
     - 72.6 / 73.8
     - 3.18 / 3.29
     - 62.3 / 64.8
     - 1.70 / 1.77
   * - ff_hot
     - 75.8 / 75.9
     - 3.94 / 4.08
     - 61.2 / 62.7
     - 1.29 / 1.30
   * - ff_cold
     - 68.8 / 69.6
     - 6.29 / 6.43
     - 64.9 / 66.6
     - 1.30 / 1.33
   * - sf
     - 75.8 / 76.2
     - 3.40 / 3.48
     - 64.6 / 66.3
     - 1.53 / 1.55
   * - fs
     - 73.1 / 73.8
     - 4.18 / 4.28
     - 62.7 / 64.7
     - 1.42 / 1.46

The least phase margin is 68.8 degrees at ff_cold and 1.14 V. In a scratch run, a large inductor and capacitor break at MA1's gate gave 75.6 degrees at tt and 1.14 V against 74.6 degrees from the injection. Every start-up ended within 1 uV of the operating point, with ``vr`` 4.5 mV to 7.7 mV below ``vref``: the amplifier's own offset.

Area
----

The area row (2500 um2) is held from the next release. The MIM capacitors alone cover 3084 um2 (four coupling capacitors of 529 um2 and 676 um2, CD 625 um2, CC 49 um2). The kit's MIM lies between Metal5 and TopMetal1, so the layout must place the capacitors over the transistors and resistors to meet the row.
