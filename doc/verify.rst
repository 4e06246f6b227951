Verifying the slicer
====================

``suwid verify`` holds a sized slicer against its table, on the schematic or on an extracted netlist. It runs the same decks in benches/slicer/ that ``signoff run`` runs, with the same figure names, at the corners that you choose and with as many mismatch samples as you ask for, and it measures the delay and offset runs a second time with its own crossing finder.

.. code-block:: console

   $ suwid verify build/slicer --corners typ,slow,fast --mc 40 --seed 11
   $ signoff extract signoff/slicer.toml slicer
   $ suwid verify build/slicer --netlist build/extracted/slicer.spice --out build/slicer/verify_extracted

The corner words name the table's corners: typ is tt, slow every ss corner and fast every ff corner, and a corner's own name (sf, fs, ss_hot, ...) is accepted too. A name that the table does not have fails. ``--netlist`` verifies another netlist of the same cell, which must hold the subcircuit ``slicer``. ``--jobs`` sets how many ngspice runs go at once (the number of cores by default).

Runs
----

verify reads the rows, corners and benches from signoff/slicer.toml and the limits file that it includes, so the locked rows and the rows of the project's own (the range ends, the offset at vcm = 0.7 V) are all measured. Each row runs at its corners that you chose, at every combination of its ``at`` parameters. A bench deck is made runnable alone by the kit's models at the corner's process section, the corner's temperature, the supply and the parameters that the sign-off command would set, and the netlist under test.

A row with mismatch samples runs at the typical corner, or at the corners that it names, once for each sample. Each sample is a fresh ngspice process that sets its seed with ``setseed`` and then sources the deck with the kit's mismatch section, so every device draws its mismatch when the netlist is parsed and sample N has seed ``--seed`` + N - 1. The same seed gives the same table. These are not the sign-off command's seeds, so the two sigmas of the same netlist differ by the spread of a 40-sample sigma, about 11%.

Each run has its own folder under build/slicer/verify/runs, ngspice runs with one thread, and the progress is printed as each run ends.

Results
-------

verify prints the result table and writes it to build/slicer/verify/table.md and values.csv: each row at each corner and set of parameters, with the worst printed value (or the sigma over the samples), its limit, its margin and its verdict. A figure that a bench did not print, or printed in a form that does not parse, and a run whose ngspice failed, fail the row; they are never read as zero or left out. The area row is the bounding box of build/slicer/slicer.gds. A stretch row is printed with its verdict and does not fail the command.

Two plots are written beside the table: offset_histogram.png, the offsets of each sampled corner, and delay_waveforms.png, the input and output of the slowest delay run.

The crossing finder
-------------------

The delay bench writes delay.raw and the offset bench offset_up.raw and offset_down.raw into their run folders. The crossing finder (src/suwid/measure.py) reads them, finds each level crossing by linear interpolation between samples with its edge sense, and measures the delays and the trip points again: the input's crossing of the step level starts the delay and the output's first crossing of half the supply after it ends it, as the deck's own measure does. verify fails when a figure and its second measurement differ by more than 2% or 20 ps (20 uV for the offset).
