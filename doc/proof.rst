Proving the sizing
==================

The sizing predicts each block's transconductance, supply current and offset sigma from the gm/ID tables and the mismatch fit, and writes them to prediction.toml with the corner of each. ``suwid proof`` holds those predictions against ngspice on the sized schematic, so you know how far to trust the tables before a block reaches the simulator. A prediction is met when it lies within 15% of the simulated figure, either way.

Running it
----------

Size the block, then prove its build folder::

    suwid size ctcomp --spec specs/slicer.toml --out build/slicer
    suwid proof build/slicer
    suwid size gmin --spec specs/rf_gm.toml --out build/rf_gm
    suwid proof build/rf_gm

The folder must hold exactly one block netlist (slicer.spice or rf_gm.spice) beside its prediction.toml, so any spec file that ``suwid size`` accepts can be proved. ``make proof`` proves both default builds, and ``make test`` runs it in CI. The command prints the table and writes DIR/proof.md with the samples and the method checks. It fails when a figure or a method check misses and signoff/pending does not list it as ``suwid:proof:BLOCK:FIGURE`` (FIGURE is gm, current, offset_sigma, loop_check or signoff_check), and when such a row stands under which nothing misses.

What is measured
----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Prediction
     - Simulation
   * - gm
     - the slicer's input-pair device M1A (``[pair] gm_us``); the transconductor's gm1 + gm4 of a half (``[gm] gm_ms``)
     - one operating point of benches/slicer/pair_gm.sp or benches/rf_gm/half_gm.sp
   * - current
     - ``[current] supply_ua``
     - the supply bench's idd_ua (the larger output state) or idd_half_ua
   * - offset sigma
     - ``[offset] sigma_mv``
     - the sigma of 1000 Monte Carlo samples, with its 95% interval from the chi-square distribution

Each figure runs at its section's corner, from the limits table that prediction.toml names, at that corner's supply with the 10 uA reference.

The offset samples
------------------

Each sample is its own ngspice process with ``.option seed=N`` (N from 1 to 1000), the kit's mismatch sections and one thread. The slicer's bench, benches/slicer/offset_loop.sp, closes the slicer in a bounded loop: a behavioural source drives the differential input with 0.1 V times tanh(100 times the output's distance from mid-rail), so one operating point lands on the trip point. The loop is the bench's, never the cell's. Each sample starts from the nominal operating point (``.nodeset`` of every node of a run without mismatch), which takes about a third off its run. A sample counts only when its input lies within 50 mV and, for the slicer, its output within 10 mV of mid-rail; otherwise it is counted as failed, listed in proof.md and the offset figure is missed.

The transconductor's inputs are AC coupled, so no DC input can null its outputs. Its samples run the sign-off bench benches/rf_gm/offset.sp, which divides the DC output current difference by the 100 MHz transconductance.

Method checks
-------------

Two checks go into proof.md with their tolerances:

- For the slicer, the first 20 samples run again with the loop opened by ``alter`` in the same process, so the mismatch stays. The open-loop input is swept up and down through the trip point on a fixed 20 uV grid, and the closed-loop point must lie within 20 uV of the mid-point.
- The sigma of the first 40 samples is held against the 40-sample figure of ``signoff sim CONFIG offset --corner CORNER --schematic``, within 2%. signoff seeds its samples 1 to 40 in the same way, and the same netlist draws the same mismatch from the same seed, so the two measure the same samples.

Results
-------

From ``suwid proof`` on the sizings of specs/slicer.toml and specs/rf_gm.toml in this release, pinned to two cores of the otherwise idle 8-core machine (``taskset -c 6,7``, ``--jobs 2``):

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Predicted
     - Simulated
     - Error
     - 95% interval
   * - slicer
     - gm of M1A
     - 586.6 uS
     - 600.2 uS
     - -2.3%
     - one operating point
   * - slicer
     - current
     - 115.6 uA
     - 114.2 uA
     - +1.2%
     - one operating point
   * - slicer
     - offset sigma
     - 1.830 mV
     - 1.815 mV
     - +0.8%
     - 1.739 to 1.898 mV
   * - rf_gm
     - gm1 + gm4
     - 3.152 mS
     - 3.142 mS
     - +0.3%
     - one operating point
   * - rf_gm
     - current
     - 101.7 uA
     - 102.9 uA
     - -1.2%
     - one operating point
   * - rf_gm
     - offset sigma
     - 2.315 mV
     - 2.590 mV
     - -10.6%
     - 2.481 to 2.708 mV

No sample failed. The slicer's 20 closed-loop points lay within 6.74 uV of their open-loop sweeps, and the first 40 samples read 1.7481 mV against signoff's 1.7479 mV. The transconductor's first 40 read 2.6208 mV against signoff's 2.6208 mV. The transconductor's prediction counts the M1 and M4 pairs only; the cascodes and bias devices that it leaves out may make up the 11% that it reads low, which was not checked.

The slicer's proof took 151 s (126 s of it the 1000 samples) and the transconductor's 119 s (108 s), signoff's 40 samples included, so both blocks take 4.5 minutes on 2 cores against the 5 minutes that the plan budgets. An earlier run, before the signoff check ran at the prediction's common mode alone and while the machine's other cores were busy, took 212 s and 149 s. A sample takes about a quarter of a second of one core, most of it the parse of the kit's model library.
