Sizing the slicer
=================

``suwid size ctcomp`` sizes the S2 slicer from a spec file, the gm/ID tables and the fitted mismatch coefficients of ``suwid lut``. The topology is the clockless comparator of the slicer datasheet: the bias mirror, A1, A2 with its cross-coupled pair and keep-alive sinks, the single-ended stage, the common-source stage and the logic. The sizing chooses the widths and lengths of that topology, checks the result from the tables, and confirms its delay and current with ngspice runs of the sized schematic before it writes anything.

.. code-block:: console

   $ suwid size ctcomp --spec specs/slicer.toml --out build/slicer
   $ suwid size --audit build/slicer

``make views`` runs the first command and then ``suwid layout build/slicer``, and CI builds the layout from these sizes. ``--lut`` names the table folder (build/lut by default) and ``--jobs`` the number of ngspice runs at once (the number of cores by default).

The spec file
-------------

A spec file names its kit, its topology and its limits table, and holds the choices that the limits leave open. Every limit is read from the limits table, so each number of the specification is written once. The path of the limits table is relative to the spec file. A spec file that is missing or is not valid TOML, one that names no limits table, a limits table that is missing, and a kit other than ihp-sg13g2 each fail with a message that names the file and the fault.

.. list-table::
   :header-rows: 1

   * - Table
     - Keys
     - Meaning
   * - top level
     - ``kit``, ``topology``, ``limits``
     - ihp-sg13g2, ctcomp, and the limits table
   * - ``[ranges]``
     - ``supply_v``, ``reference_ua``, ``common_mode_v``
     - the ranges of the specification that its corners do not carry
   * - ``[margins]``
     - ``offset``, ``delay``, ``current``, ``gain_db``, ``level_v``, ``tail_v``
     - how far below each limit the sizing aims, as a fraction of the limit, in dB or in V
   * - ``[bias]``
     - ``reference_ua``, ``unit_width``, ``unit_length``, ``unit_ua``, ``a1_units``, ``a2_units``, ``se_units``, ``cs_units``, ``sink_ua``, ``load_ff``
     - the mirror's unit finger and the number of unit fingers in each tail
   * - ``[a1]``
     - ``pair_gm_id``, ``pair_finger``, ``pair_area_start``, ``load_length``, ``gain``
     - the input pair's inversion level and finger width, and A1's gain
   * - ``[a2]``
     - ``pair_gm_id``, ``pair_length``, ``pair_fingers``, ``load_gm_id``, ``load_length``, ``gain``, ``cross_ratio_max``
     - A2's pair, its diode loads and its gain
   * - ``[se]``
     - ``pair_gm_id``, ``pair_length``, ``pair_fingers``, ``mirror_gm_id``, ``mirror_length``
     - the single-ended stage
   * - ``[switches]``
     - ``length``, ``drop_v``, ``grid``
     - the power-down switches, sized for their drop at full current
   * - ``[fixed]``
     - one ``[w, l]`` for each device
     - the pull-ups, the pull-down and the logic, which no limit sets
   * - ``[wiring]``
     - one value in fF for each net
     - the wiring that the extraction shows, counted to ground

Any spec file with these keys sizes a slicer. tests/cases holds two of the project's own, a tighter one (1.6 mV of offset at up to 200 uA) and a looser one (3 mV at up to 140 uA), with their own limits tables, and the tests size both.

Steps
-----

The sizing works in the order below. Steps 1 to 3 repeat on the operating point that the last pass gives until no size moves by more than 0.1%, off the grid, and the sizes are then rounded once (0.1 um at 1 um and above, 0.01 um below, the input pair to whole fingers).

1. Offset. The offset target is the limit less the offset margin. Each matched pair's threshold and current-factor mismatch, with the fitted A_VT, A_beta and the absolute length and width errors, is referred to the input through its gm against the stage's input gm and the gain ahead of it, at tt, vcm = 0.6 V and the nominal reference. M4P against the mirror M3PB counts as well, although they are not drawn as a pair. The A1 pair takes the area that the other shares leave. Its width comes from its gm/ID at its current, and the length follows from the area, so a pair whose width rounds to fewer fingers is made longer.
2. Bias and widths. Every tail is a whole number of the mirror's unit fingers at the diode's length, and every width comes from the gm/ID that the spec gives at the current that the mirror copies at its drain voltage. A1's loads follow from A1's gain target, A2's cross-coupling ratio from A2's gain target, and M4P takes the mirror's current density. The switches are as narrow as their drop at 12 uA, ss and -40 C allows.
3. Stage count and gain. ctcomp draws one A2 stage. The keep-alive sinks must carry more than the tail current times r / (1 - r) at the cross-coupling ratio r, and the gain of the chain, estimated from the tables at every corner and range end, must meet the gain limit plus its margin. A miss fails the sizing, because another stage is not drawn in this topology.
4. Levels. At each of the seven corners, at 1.14 V and 1.26 V, at 8 uA and 12 uA and at vcm = 0.5 V and 0.7 V, the tables give the operating point with zero input, and seven checks compare each stage's output with the level that the next stage needs: A1's tail against the tail margin, A2's and the single-ended stage's tails against the level margin, ``x3``'s low and high levels against M4P's switching level, and ``x4``'s levels against the inverter's switching level.
5. Delay estimate. From the saturated state that a 100 mV step leaves, A1 and A2 recover toward their small-signal outputs with the time constants of their output nodes, the single-ended and common-source stages slew their nodes with the current that the stage before leaves them, and the logic slews its nodes with its devices' currents. Each node's capacitance is the tables' gate, drain and gate-drain capacitance with overlap and junction terms, the last with its Miller factor, plus the spec's wiring.
6. Confirming runs. The sign-off delay bench (benches/slicer/delay.sp) runs on the sized schematic, with the spec's wiring added to each net as a capacitor, at the ss corners with 8 uA and 1.14 V and at each common mode of the delay rows. The sign-off supply bench runs on it at tt and the ff corners with 12 uA and 1.26 V, at each common mode of the supply row. The sizing runs each deck alone in ngspice, with the kit's models, the corner's temperature and the parameters that the sign-off command would set, each in its own folder with one thread. Each figure must be at or below its limit less its margin, and a figure that ngspice does not print fails the sizing.

When A1's tail misses its margin at any condition, the sizing does not stop at once. It tries, in order, the pair at 1.3 and then 1.6 times the length that its offset needs at the same width, then the longer pair with its gm/ID raised by 3 and then by 6 /V, sizing the whole slicer again each time. A longer pair has the lower threshold in the kit's tables, and a wider pair at one current runs deeper in weak inversion; both lower the pair's VGS and so raise its tail. At ss_cold with 12 uA, 1.14 V and vcm = 0.5 V the design's tail rises from 128 mV to 133 mV, 135 mV and 138 mV over the first three remedies, while a shorter pair of the same area moves it by less than 1 mV (scratch sizing runs of the design at commit 88a865b with the tail margin raised to 140 mV). Each remedy is tried once. When the list is spent, the sizing fails with the missed levels, worst first, and names the last remedy. When a remedy cannot be drawn, it fails and names the limit that bars it: a gm/ID past the tables' weak-inversion peak (30.1 /V for sg13_lv_nmos at tt at the pair's length in that run), or a length past the models' 10 um. Only an A1 tail miss has remedies; any other missed level fails at once.

When the confirming transient misses, the sizing adds a unit finger to A1's tail while the confirmed current leaves room for it, and then lowers the cross-coupling ratio in steps of 0.05, and sizes again. It never lowers the offset target. A missed current fails, because less current would cost offset or delay.

Outputs
-------

.. list-table::
   :header-rows: 1

   * - File
     - Holds
   * - sizes.toml
     - one ``[device.NAME]`` table for each device, in um, which ``suwid layout`` reads
   * - slicer.spice
     - the flat subcircuit ``slicer`` in the specification's port order, dummies included
   * - slicer_hdl21.py
     - an Hdl21 generator of the same slicer with ihp-hdl21's devices; ``python slicer_hdl21.py --out FILE`` in ``.venv-hdl21`` writes its netlist
   * - prediction.toml
     - the input pair's gm and gm/ID, the supply current, the offset sigma with each pair's share, the delay estimate and the gain, each with its corner, and the confirmed delay and current
   * - sizing.md
     - the steps with their numbers, the offset sigma expected with the input pair shrunk fourfold and the chance that a 40-sample run misses it
   * - sizing/
     - the confirming runs' decks and logs, one folder a run

The audit
---------

``suwid size --audit build/slicer`` reads the A1 pair back from slicer.spice, recomputes its offset from the drawn width and length with the fitted coefficients, adds the later stages' share from prediction.toml, and fails when the total is over the limit of the limits table that prediction.toml names. It guards against a netlist that no longer holds what the sizing budgeted, which the planted fault pair_shrunk_audit plants.

The Hdl21 generator
-------------------

``make`` creates ``.venv-hdl21`` with hdl21 7.0.0 and ihp-hdl21 7.0.0. The generated script builds the module ``slicer`` with ihp-hdl21's ``sg13_lv_nmos`` and ``sg13_lv_pmos`` devices and writes its netlist through Hdl21's SPICE netlister. The tests run it for the design sizes and for both variants, and hold its netlist against slicer.spice device by device: model, W, L, fingers, multiplier and connections. The kit's subcircuits take W and L in metres, so the script writes every size with the micro prefix.

Accuracy
--------

The tables are swept at one width, 5 um in two fingers, so devices with much wider or narrower fingers differ from them. At ss_cold the A1 pair's 10 um fingers need about 26 mV less gate voltage than the table's 2.5 um fingers give, and the operating point of the tables puts A1's tail 26 mV low and its gm 7% low there (the unit test against an ngspice operating point at ss_cold, 1.14 V and 12 uA). At tt the node voltages agree within 30 mV and the gm within 5%.

The delay estimate reads about 18% over the confirming transient: 6.97 ns against 5.88 ns at ss_hot with 8 uA and 1.14 V for the design (build/slicer/sizing.md of the CI run of commit 70a6dc2), because it adds the stages' recoveries end to end while each stage starts to recover before the one ahead has crossed. The transient, not the estimate, is the gate. The transient with the spec's wiring counted to ground reads 5.88 ns where the extracted layout reads 5.89 ns (delay_fall_low_end at ss_hot, the sign-off run of the same CI).
