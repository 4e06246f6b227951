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

The input pair A1 sits in two rows, ABBA over BAAB, inside a closed ring of p+ substrate ties. Each row is one PCell whose two outer fingers are the dummies M1DA and M1DB, with their gates on ``vss`` through the ring and their outer diffusion on the tail. The other NMOS devices fill rows to the left of the ring, and the PMOS devices sit in rows inside an n-tap ring that also draws their well. Each row's terminals rise on Metal2 to Metal3 tracks in the channels between the rows, and every port has a pin and a label on Metal3 in the top cell ``slicer``.

The writer tries row widths from 14 um to 48 um and one to three PMOS rows, and keeps the shape whose routing costs the least delay when each net's length is weighted by what a femtofarad on it costs, then the least area. The datasheet explains the weights.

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
