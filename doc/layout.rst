Laying out and signing off the slicer
=====================================

``suwid layout`` draws the sized slicer with klayout.db and the kit's SG13_dev PCells, then checks the written GDS for the two things that the kit's DRC and LVS do not look at: the guard ring round the input pair and the dummy fingers at the ends of its rows. ``suwid signoff`` then extracts the layout, verifies the extracted netlist and hands the verdict to the sign-off command.

.. code-block:: console

   $ make
   $ . .venv/bin/activate
   $ suwid layout build/slicer && suwid signoff build/slicer

``make`` builds the tables, sizes the slicer and draws its first layout, so the two commands work from a fresh clone once it has run, with ``.venv/bin`` on your path.

The layout
----------

The input pair A1 sits in two rows, ABBA over BAAB, inside a closed ring of p+ substrate ties. Each row is one PCell whose two outer fingers are the dummies M1DA and M1DB, with their gates on ``vss`` through the ring and their outer diffusion on the tail. To the left of the ring, in the pair's two rows, are the bias diode, the mirror tails and the enable switches in series with them, balanced between the two rows. Every later stage has one row above the pair, from the bottom up:

.. list-table::
   :header-rows: 1

   * - Row
     - NMOS devices
     - PMOS devices
   * - A2
     - M2A, M2B, the keep-alive sinks M2KA, M2KB
     - A1's loads M1LA, M1LB, A2's diodes and cross-coupled pair
   * - single-ended
     - M3A, M3B
     - the pull-ups M3UA, M3UB
   * - common-source
     - M4N, M4D
     - M4P, the single-ended mirror M3PA, M3PB
   * - logic
     - MIN, MRN1, MRN2, MENN
     - MIP, MRP1, MRP2, MENP

Each row has its NMOS devices on the left and its PMOS devices on the right, and one n-tap ring round the PMOS devices of all four rows also draws their well. The well ring's right edge lines up with the pair ring's, so A2's row lies over A1's outputs. Each row's terminals rise on Metal2 to Metal3 tracks in the channels between the rows, and every port has a pin and a label on Metal3 in the top cell ``slicer``.

The rows follow the signal, so each stage's outputs run in the channel under the next stage's row. A2's outputs ``o2p`` and ``o2n`` share their channels with no later net (``m3``, ``x3``, ``x4``, ``x5``, ``out``). The single-ended mirror sits in the common-source row for that reason: its gate and drain strips face opposite channels, and in the single-ended row one of ``m3`` and ``x3`` would reach the channel of A2's outputs.

The writer orders and orients the devices of each row, one row and one kind at a time, and keeps what costs the least weighted routing. Every order and orientation of up to three units is tried (the halves of a matched pair are one unit and flip together), and with more units each is moved to its best place and then flipped. A net costs its span across each channel that it reaches and the height between its lowest and highest channel, times its weight, and two weighted nets cost more where they share a channel. The weights (``DELAY_WEIGHTS`` in src/suwid/slicer.py) are what a femtofarad more on a net cost the extracted slicer of commit beabb16, in units of 10 ps, at ss_hot with 8 uA and 1.14 V and worst over the delay bench's edges and common modes. They come from scratch runs of the delay deck on that netlist with its wiring lumped on each net and 3 fF added to one net at a time:

.. list-table::
   :header-rows: 1

   * - Net
     - ``x3``
     - ``x4``
     - ``o2p``, ``o2n``
     - ``x5``
     - ``o1n``, ``o1p``
     - ``out``
     - ``m3``
     - other inner nets
   * - Weight
     - 7.8
     - 6.9
     - 2.2
     - 2.1
     - 0.6
     - 0.5
     - 0.1
     - 0.05

Two rules of the router keep the weighted nets' capacitance down. No track runs on a level beside a track of a weighted net where their spans overlap: in the kit's extraction a Metal3 track 0.22 um from another couples about 0.21 fF/um to it, three times what a track on its own carries. And a device whose source is the net of the strip or ring edge on the side where its strips rise joins it on Metal1 (a PMOS source reaches the n-tap strip under or over its row, or the well ring's edge), so no supply strap runs beside its drain's strap.

Measured on the layout
~~~~~~~~~~~~~~~~~~~~~~

The figures below compare the layout before the rows followed the stages (commit beabb16) with this one (commit b7167ac, whose layout is that of commit 77ed9ad). The delay is the worst of the rise and fall over vcm = 0.5, 0.6 and 0.7 V of ``signoff sim signoff/slicer.toml delay --corner ss_hot --at vdd=1.14 --at iref=8e-6``, on the extracted netlist of ``signoff extract signoff/slicer.toml slicer`` and with ``--schematic`` on build/slicer/slicer.spice, whose sizes are the same at both commits.

.. list-table::
   :header-rows: 1

   * - Figure
     - beabb16
     - b7167ac
   * - delay on the schematic (ns)
     - 4.096
     - 4.096
   * - delay extracted (ns)
     - 5.891
     - 5.073
   * - layout's share of the delay
     - 44%
     - 24%

The layout's share is above the 20% aimed for. Scratch runs of the same deck on copies of the extracted netlist of b7167ac (not committed) show where the rest lies. With every wiring capacitor and resistor taken out, the slicer reads 3.89 ns, less than the schematic's 4.10 ns because the drawn diffusions are smaller than the models' estimate for the schematic, so the wiring adds 1.18 ns. Taking out the capacitors that touch one group of nets at a time saves 0.35 ns on A2's outputs, 0.26 ns on A1's, 0.26 ns on ``m3`` and ``x3``, 0.16 ns on ``x4``, 0.13 ns on ``x5`` and ``out``, 0.09 ns on ``tail1`` and 0.10 ns on the other two tails. A1's outputs couple 5.2 fF and 5.7 fF to ``tail1``, most of it between the 10 um drain and tail strips of the pair's PCell.

The wiring of each net is the sum of the capacitors that touch it in build/extracted/slicer.spice (coupling counted to ground), read by a scratch script that is not part of suwid. The same sums, rounded, are the ``[wiring]`` table of specs/slicer.toml.

.. list-table::
   :header-rows: 1

   * - Net (fF)
     - ``o1n``
     - ``o1p``
     - ``o2p``
     - ``o2n``
     - ``m3``
     - ``x3``
     - ``x4``
     - ``x5``
     - ``out``
     - ``tail1``
     - ``tail2``
     - ``tail3``
   * - beabb16
     - 15.3
     - 15.5
     - 14.7
     - 12.2
     - 6.8
     - 6.9
     - 7.7
     - 5.7
     - 6.6
     - 24.0
     - 5.8
     - 5.9
   * - b7167ac
     - 18.8
     - 14.7
     - 8.8
     - 9.3
     - 3.6
     - 3.0
     - 3.3
     - 5.3
     - 4.6
     - 24.3
     - 15.4
     - 13.1

A1's outputs and the tails of A2 and the single-ended stage carry more than before, and they cost the least for each femtofarad. ``o1n`` carries 4 fF more than ``o1p``: its riser past the pair's upper row runs beside the straps of M3T's drain ``t3``, which couple 4.5 fF to it. A riser that keeps 1 um from other nets' straps past the pair's rows balances the two (15.4 fF and 14.5 fF in a scratch layout), but the extracted delay then read 5.10 ns, so it is not in the writer.

The late nets now couple to A2's outputs through the devices alone. In the earlier layout those couplings closed a regenerative loop: an input that ramped slowly through the trip point made ``out`` toggle several times at each crossing. The coupling capacitances in fF, from the same netlists (none of these nets couples to ``o1n`` or ``o1p`` at either commit):

.. list-table::
   :header-rows: 1

   * - Coupling (fF)
     - beabb16
     - b7167ac
   * - ``out`` to ``o2p``, ``o2n``
     - 0.913, 0.181
     - 0, 0
   * - ``x4`` to ``o2p``, ``o2n``
     - 0.643, 0.339
     - 0, 0
   * - ``x5`` to ``o2p``, ``o2n``
     - 0.047, 0.421
     - 0, 0
   * - ``m3`` to ``o2p``, ``o2n``
     - 0.064, 0.918
     - 0.004, 0.060
   * - ``x3`` to ``o2p``, ``o2n``
     - 0.386, 0.065
     - 0.059, 0.014
   * - ``out`` to ``x4``
     - 1.673
     - 0.411
   * - ``x5`` to ``x3``
     - 0.283
     - 0.004

What is left to ``o2p`` and ``o2n`` lies inside M3A and M3B, between each gate and its drain. A scratch AC run at the trip point (tt, 10 uA, 1.2 V, vcm = 0.6 V, the loop opened) reads A2's differential gain, from ``o1n`` and ``o1p`` to ``o2p`` and ``o2n``, as 2.33 at 1 kHz and 0.42 at 10 MHz on the extraction of beabb16, and as 2.35 at both frequencies on that of b7167ac, as on the schematic (2.35 and 2.34).

A scratch copy of the offset bench (not committed) checked the loop: the trip point from the bench's bounded loop, then ``vid`` ramped from 0.5 mV below it to 0.5 mV above and back at 2 mV/us, with out's crossings of vdd/2 counted (10 uA, 1.2 V, vcm = 0.6 V). At beabb16 the extracted slicer crossed 10 times at tt, 14 at ss_hot, 6 at ss_cold, 16 at ff_hot, 10 at ff_cold, 10 at sf and 10 at fs, against 2 on the schematic at tt and ss_hot. At b7167ac it crossed twice at each of the seven corners, and twice as well at ss_hot and ff_hot with vcm = 0.5 V and 0.7 V and with 8 uA and 1.14 V. In copies of the earlier netlist with couplings moved to ground, those from the late nets into A1's and A2's outputs alone, or from ``x5`` into ``x3`` alone, left 6 crossings at tt. Both together left 2 at tt and 6 at ff_hot, and with ``out`` to ``x4`` as well, 2 at ff_hot.

Sign-off of this layout
~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/slicer.toml`` at commit b7167ac, on cores 4 and 5 of a shared machine, ended with ``SIGNOFF PASS slicer`` after about 9 minutes of checks: DRC, LVS, the extraction, the specification (19 of 19 items) and the 7 planted faults passed. Against the run of commit 95a7e2b in the slicer datasheet, the worst figures over the corners read:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - 95a7e2b
     - b7167ac
   * - delay_rise, delay_fall (ns)
     - 6 or less
     - 5.15, 5.16
     - 4.46, 4.44
   * - delay_rise_low_end, delay_fall_low_end (ns)
     - 6 or less
     - 5.88, 5.89
     - 5.07, 5.05
   * - supply_current (uA)
     - 150 or less
     - 123.3
     - 124.5
   * - supply_current_high_end (uA)
     - 150 or less
     - 146.7
     - 148.3
   * - offset_sigma at tt (mV), 40 samples
     - 2.0 or less
     - 1.45
     - 1.79
   * - offset_sigma at ff_hot, vcm = 0.6 V (mV), 40 samples
     - 2.0 or less
     - 1.64
     - 2.12 (missed)
   * - offset_sigma at ss_hot, vcm = 0.7 V (mV), 40 samples
     - 2.0 or less
     - 1.98
     - 2.63 (missed)
   * - area (um2)
     - 5000 or less
     - 1828
     - 2013

The current at the high end now equals the schematic's (148.27 uA in the sizing's confirming run). In the earlier layout the resistance of the supply and tail routing degenerated the mirrors: its extracted netlist read 146.7 uA in a scratch run of the supply bench at ff_hot with 12 uA and 1.26 V, and 148.3 uA with its wiring lumped and its resistors shorted. The margin at that end is now 1.2%.

The 40-sample offset rows draw their mismatch on the instances of each extraction anew, and the two hot cases that the earlier layout met are missed here (both runs held them as stretch rows; the binding offset row now holds every corner and stands in signoff/pending). 300 samples at tt of this extraction (``signoff sim signoff/slicer.toml offset --corner tt --samples 300 --at vcm=0.6``) read 1.71 mV, against 1.78 mV for the extraction of commit 095e6d3 in the datasheet, so the layout did not move the offset. The nominal trip point at tt stayed at 0.19 mV. The weakness at vcm = 0.7 V that the datasheet describes stands.

Narrow fingers
~~~~~~~~~~~~~~

A finger under 0.3 um wide gets 0.3 um by 0.3 um diffusion pads at its strips from the kit's PCell, with the channel centred on them, so its diffusion is taller than the finger, the strips' Metal1 starts a little above the diffusion's lower edge, and the poly ends less than 0.18 um below the pads. The writer takes those extents from the PCell itself: rows are mirrored about the diffusion's real height, a diode's drain tie reaches its strips' Metal1, a grounded source starts at the top of that Metal1, and a narrow finger's gate head reaches up to its finger while it keeps 0.07 um from the pads. For fingers of 0.3 um and wider every number is what it was, and the present slicer's GDS is the same shape for shape (an empty KLayout XOR on every layer, the layout of the same sizes before and after the change). The slicer has no finger under 0.3 um today; a trial of current-source loads for A1, with diodes 0.19 um and 0.27 um wide and an inverter of 0.15 um by 4 um, failed DRC (Metal1 area and space, poly space) and LVS (split diode nets, a gate off ``en``) before the change and passed both after it, as did scratch layouts with devices of 0.15 um by 0.13 um, 0.15 um by 4 um and 0.16 um by 10 um. The layout test ``test_narrow_devices_join_and_keep_their_spaces`` draws a narrow diode-connected PMOS (0.15 um, 0.19 um and 0.27 um) and a 0.15 um by 4 um NMOS, upright and flipped, and checks with KLayout regions alone the Metal1 space and area, the poly space, each gate head joined to its finger and the diode's drain joined to its gate; the writer before the change fails it for the upright devices.

The layout checks
-----------------

Both checks read the GDS alone, with the kit's layer numbers, and never the writer's data, so a broken writer can't vouch for its own layout. They flatten the cell ``slicer`` and extract its connectivity with KLayout: diffusion, poly, contacts, Metal1 to Metal3 and their vias, with the net names taken from the labels on Metal1, Metal2 and Metal3. A gate finger is a place where GatPoly crosses Activ, and its net is the net of its poly. The fingers of the input pair are those on the nets ``inp`` and ``inn``. A pair row is a piece of diffusion that carries pair fingers.

.. list-table::
   :header-rows: 1

   * - Check
     - Passes when
     - Fails on
   * - guard ring
     - one closed ring of p+ diffusion (Activ inside pSD, outside NWell, off the poly) under Metal1 holds every finger of the pair and the finger beside each row's outer pair fingers, with at least one contact on each of its four sides
     - a gap of any width, a missing side, a ring that leaves out a finger, a side with no contact
   * - dummies
     - each pair row has a finger left of its first pair finger and right of its last, on the same diffusion, with exactly the width and length of the pair finger beside it and its gate on ``vss``
     - a missing end finger, a dummy of another width or length (one grid step is enough), a dummy gate on any other net or on an unlabelled one

The ring check prints the ring's inner box and the fingers inside it, counted by gate net and size. The dummy check prints what it found at each row end. On the slicer of specs/slicer.toml (``suwid layout build/slicer`` at the commit that added the checks):

.. code-block:: text

   suwid layout: guard ring: closed and contacted on every side, inner box (16.46, 0.55) to (25.76, 27.09) um, holds 16 fingers: 6 on inn (10 x 0.62 um), 6 on inp (10 x 0.62 um), 4 on vss (10 x 0.62 um)
   suwid layout: dummies: pair row 1, left end: 10 x 0.62 um on vss at x = 17.61 um, a dummy of the pair's finger
   suwid layout: dummies: pair row 1, right end: 10 x 0.62 um on vss at x = 24.61 um, a dummy of the pair's finger
   suwid layout: dummies: pair row 2, left end: 10 x 0.62 um on vss at x = 17.61 um, a dummy of the pair's finger
   suwid layout: dummies: pair row 2, right end: 10 x 0.62 um on vss at x = 24.61 um, a dummy of the pair's finger

``suwid layout DIR`` writes DIR/slicer.gds first and then runs both checks, and it exits with 1 when either fails, so ``make gds`` and ``make views`` fail too. The failing layout stays on disk for you to open. ``suwid layout --check DIR`` checks DIR/slicer.gds without drawing it again. A folder without slicer.gds, a file that KLayout can't read, a file without the cell ``slicer`` and a layout with no gate on ``inp`` or on ``inn`` fail with a message that names the file and the fault.

Note that the checks read fingers as vertical, the way the writer draws them, and that the ring's net is left to LVS. A dummy is the finger next to the row's outer pair finger, so a second dummy beyond it is allowed.

Planted faults
--------------

Two faults of signoff/slicer.toml show that the checks can fail. Each is a patch under tests/faults/ that leaves a part out of the layout writer. The sign-off command applies it to a copy of the project and runs ``make gds`` there, which must exit with an error and print the text in the last column.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - no_guard_ring
     - the substrate ring round the pair is not drawn; the PMOS well ring stays
     - the ring check, which prints ``no closed ring``
   * - no_dummies
     - each pair row is drawn with the pair's fingers alone
     - the dummy check, which prints ``no dummy finger`` at all four row ends

Without the ring, the dummy check fails as well, because the dummy gates reach ``vss`` only through the ring.

The unit tests in tests/test_layout_checks.py draw a small ABBA row with two dummies and a ring by hand and break it in each of the ways in the table above, one at a time. They also hold the ring's inner box that the check reports on the hand-sized slicer (tests/cases/slicer_sizes.toml) against the ring that the floorplan placed, to the database unit, and the layout tests run both checks on eight other sets of sizes.

Signing off
-----------

``suwid signoff DIR`` runs three steps and ends with the exit status of the last:

1. ``signoff extract signoff/slicer.toml slicer``, which writes the RC-extracted netlist build/extracted/slicer.spice.
2. ``suwid verify DIR --netlist build/extracted/slicer.spice`` at the corners that you name with ``--corners`` (typ, slow and fast by default), with ``--mc`` samples (40) from ``--seed`` (11), into DIR/verify_extracted. The guide Verifying the slicer describes the table.
3. ``signoff run signoff/slicer.toml``, whose output is printed as it comes.

When the extraction fails, verify does not run and the sign-off runs all the same. suwid never reads the sign-off command's verdict, so the last line of ``suwid signoff`` is that command's own, and only ``SIGNOFF PASS`` is signed off. From a fresh clone at commit 9f10a62, after ``make``, ``suwid layout build/slicer && suwid signoff build/slicer`` took 32 minutes on four cores of a busy machine (12 minutes of verify on the extracted netlist, 20 of sign-off with its faults) and ended with ``SIGNOFF PASS slicer``, the same last line as the sign-off run of ``make``.
