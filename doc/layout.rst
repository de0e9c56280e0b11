Layout
======

This report tells you how Topkern draws a cell from its description: how devices become arrays, how the arrays are packed into rows, how units share diffusion and form stacks, and how close the drawn engine comes to the dense layout the sizing study needs. Every figure names the run that made it; "the commit of this report" means the commit that changed this file last.

Matched arrays
--------------

Each matched group of gabor_engine is one array (``topkern.cells.arrays``, listed in ``ARRAYS`` of ``topkern.cells.engine``):

- **Two rows, the second reversed.** The NMOS mirror group N1L/N1D/N1R of the record, the core quad MR/M1/M2/M3 and the PMOS group P2L/P2/P2R hold each device's fingers half in each row, in turn, and the second row runs backwards. Every device's finger centroid then falls on the array's centre.
- **Stacks.** A device of units in series (``series`` in the sizing record) is one finger wide. Its units are drawn as one active: neighbouring units share an uncontacted diffusion at the kit's gate spacing (Gat.b, 0.18 um), only the stack's two ends are contacted, and the units' gates join in one poly bar above the active, so no gate bar crosses it (``Placer.draw_stack``; the placer forms a stack wherever consecutive one-finger units of one gate and width are joined by a net that reaches nothing else). A device of units in series with more than one finger is refused. LVS matches the netlist's units with their sizes.
- **Groups of stacks.** N3SA/N3D/N3SB of the record, and N1 and N3 of the dense case, are one-finger stacks of one even count of units. Each device is split into an even number of parts, part r of every device in row r, every second row in the mirrored order (A B C above C B A), so every device's gate-area centroid falls on the group's centre. The part count is the least that keeps a part within 20 um (the distance of the latch-up rule LU.b), and the placer also tries parts of at most 15, 10, 7.5 and 5 um in more rows and keeps the arrangement with the smallest box (``engine.arrangements``).
- **Rows in pairs.** The rows of a group of stacks come in pairs: the upper row of each pair is drawn upside down on the lower row's gate bar, so the two rows share one poly bar and one Metal1 gate bar, and their actives lie one bar's width apart. The two rows of a pair hold entries of equal widths and gates at the same columns; an entry shares a strip with its neighbour only where it does so in both rows (``layout.aligned``). A second group of stacks with as many rows goes beside the first where the width allows.
- **Short end dummies for stacks.** A row of stacks ends in a dummy 1 um long on its own active at each end (``layout.STACK_DUMMY_L_UM``), with every terminal on vss. It gives the end part a gate at the same spacing as the next part's gate gives the inner parts, which is what a dummy buys for a 4 um to 10 um unit; a full-length dummy would cost a unit of row length at each end. No dummy gate sits on a signal diffusion, so none leaks into a copy (finding 31). This is a drawing choice of this report, not a rule of the kit.
- **One row, symmetric.** PR/PO, P1/P1C, P3/P3C and NB are drawn as ABBA: half of each device's units on the left, mirrored on the right, and at most one device with an odd unit in the middle.
- **Two-finger units.** Where every device's fingers split into two-finger units in each row, a unit is two fingers that share their drain, so neighbouring units share their source. Otherwise a unit is one finger.
- **Cascodes and logic.** Each set of cascodes (core, NMOS mirror, PMOS mirror) is one row of whole devices, beside the arrays they serve.
- **Dummies.** Every other array row has a one-finger dummy of the end device at each end, of its full length, with gate, source and drain on its rail. Where the packing puts two arrays side by side in a row and the fingers that meet have one length and width, one dummy between them serves both arrays (``join`` in ``topkern.cells.arrays``).

The placer (``topkern.views.layout``) draws each row from the left. A unit abuts the unit before it, sharing one source or drain strip, where that strip's net and the finger width agree. A one-finger unit may turn round for that. A dummy shares a strip only with a unit whose edge strip is on the rail, so that the dummy stays shorted and LVS drops it. Elsewhere the placer leaves the 1 um gap of separate diffusions. A real unit's gate bar is kept inside its outer strips, so the bars of abutted units stay 0.25 um apart.

The arrays are packed into rows (``pack``): each array's rows go beside rows of earlier arrays of the same kind where they fit the width. A two-row array only goes beside rows of equal width, so its rows stay above each other. NMOS and PMOS never share a row. The width is chosen by ``choose_rows``: it tries nine widths, from the widest array row up to three times that, places each without routing, and keeps the smallest box. The router then wires the placed rows in Metal2 and Metal3 over the devices, and each port's pin is put in a Metal3 column of its own, so that the row above can drop a Metal4 wire onto every pin. Where a lone via pad finds no free node to reach the minimum metal area, the router routes the cell again with a one-step stub on every lone pad inside its negotiation, so that the stubs compete for nodes with the wires (the dense case needs this; the record does not). Where the router still finds no room, the placer draws the cell again with two more columns on each side and routes it again, up to three times; none of the project's cells needs that today, and the area model below does not foresee it.

.. figure:: images/array_n1.png

   The record's N1 mirror group: two rows of one-finger units, the second reversed, with rail dummies at the ends. ``doc/pictures.py`` on the commit of this report.

.. figure:: images/array_core.png

   The record's core quad (two rows, one-finger units of unequal width, so they do not abut) with the core cascodes beside it.

.. figure:: images/array_pr_p1.png

   PR/PO and P1/P1C as ABBA rows.

.. figure:: images/array_n3.png

   The record's N3 group: two-unit stacks split over a pair of rows on one gate bar, the lower units below the bar and the upper ones, mirrored, above it, with short end dummies on their own active.

.. figure:: images/array_dense_n1.png

   The dense case's N1 group, framed on the group: three stacks of eight 0.775/6.43 um units, each split into four parts of two units in two pairs of rows. Within a part the two gates share an uncontacted diffusion.

.. figure:: images/engine.png

   gabor_engine from ``design/engine.toml``.

.. figure:: images/engine_dense.png

   gabor_engine_dense from the dense test sizing.

The pictures are written by ``doc/pictures.py`` (``.venv/bin/python doc/pictures.py`` with PDK_ROOT set), which draws the cells and renders them with the kit's layer colours.

Drawn-area model
----------------

``topkern.views.area`` predicts a cell's box from its sizing record: it packs the arrays and places the rows as the drawing does, stacks, pairs and short dummies included, and leaves out the routing, which never grows the box. It takes about 0.1 s for the record's engine and about 1.5 s for the dense case, whose stacks the placer tries in three arrangements, so the sizing study can call it inside its optimisation. ``check_engine_area`` refuses a record whose engine would not fit 1900 um2, and names the predicted width, height and area. ``gate_area_um2`` measures the gate area of a drawn GDS as the active under gate poly, and ``dummy_gate_um2`` gives the part of it that dummies draw, the short ones at their drawn length.

.. list-table:: Area model against the drawn box (``tests/test_arrays.py`` and a script run by hand on 4fe65d0)
   :header-rows: 1

   * - Sizing
     - Predicted box (um)
     - Drawn box (um)
     - Gate in the record (um2)
     - Gate in the GDS less dummies (um2)
   * - the record, ``design/engine.toml``
     - 57.5 x 32.5
     - 57.5 x 32.5
     - 256.93
     - 256.93
   * - dense test case
     - 58.0 x 48.5
     - 58.0 x 48.5
     - 754.43
     - 754.43
   * - the dense case with N1 and N3 in twice as many half-length units
     - within 2% (the test's bound; the box is not printed)
     -
     -
     -

The model and the drawing agree exactly, because they run the same placement. The GDS gate area less the dummies (101.35 um2 and 181.47 um2) equals the record's sum of W L to 0.01 um2 on both sizings; the test holds it within 1%. A record whose box would be just over 1900 um2 (the record with M1 at 10.6 um, 57.5 um x 33.5 um = 1926.2 um2) is refused with that size (``test_area_check_refuses_a_sizing_just_over_the_box_bound``).

Densities
---------

.. list-table:: Boxes and gate fractions (``make views`` on 4fe65d0, gabor_bias on d864217; gate areas are the records' sums of W L)
   :header-rows: 1

   * - Cell
     - Box (um)
     - Box (um2)
     - Gate in the box
   * - gabor_engine, the record (first rule, self-cascoded NMOS mirrors)
     - 57.5 x 32.5
     - 1868.8
     - 256.9 um2 (13.7%)
   * - gabor_bias, with the servos and PMOS arrays of c147d26 (unchanged on d864217)
     - 323.0 x 100.5
     - 32461.5
     -
   * - gabor_engine_dense, dense test sizing of the study's shapes
     - 58.0 x 48.5
     - 2813.0
     - 754.4 um2 (26.8%)

All three cells, and the row built of the first two, are clean in DRC, LVS, PEX and LEF in sign-off (``signoff run signoff/gabor_row.toml --only drc,lvs,pex,lef`` on the work tree of 4fe65d0, and the .ci/run on it).

gabor_bias with its new servos
------------------------------

The servos without standing current and the replicas at K = 4 (Kernels report, Bias block) take gabor_bias from 132 to 251 devices. Each core line's replica is 16 units in four strings of four, drawn as two rows per line in which one string runs down and the next up, so their ends meet in the middle and the diode string lies between the cascoded ones. The PMOS diode array at the pin and its copy are drawn interleaved, A B B A over two rows, so the two arrays share one centroid. Every row carries a dummy of its end device at each end.

.. list-table:: gabor_bias and the row (``make views``; sign-off as below)
   :header-rows: 1

   * - Drawing
     - gabor_bias (um)
     - gabor_bias (um2)
     - Row (um)
   * - landed servo, replicas of 2 x 2 units (4fe65d0)
     - 138.0 x 76.5
     - 10557.0
     - 1062.0 x 76.5
   * - new servos, replicas and PMOS arrays of 16 units (9c274d3)
     - 190.0 x 92.5
     - 17575.0
     - 1114.0 x 92.5
   * - the same with the PMOS arrays' units at 4/8 um (c147d26)
     - 323.0 x 100.5
     - 32461.5
     - 1247.0 x 100.5

The PMOS arrays' larger units were needed to bring gabor_bias's share of kernel 1's error energy under 0.0010 at ff_cold (Sizing study, gabor_bias's row-common errors). They double every PMOS row of the block in length, which sets its width. Sign-off (``signoff run signoff/gabor_row.toml --only drc,lvs,pex,lef``) finds gabor_bias clean in DRC, with 251 devices and 15 ports matched in LVS and a true LEF, on 5109402 (1694 fF of extracted wiring) and on c147d26, and the row clean with 1003 devices and 40 ports matched (7121 fF of wiring on 5109402). The whole ``signoff run signoff/gabor_row.toml`` on d864217, the design of the Sizing study's gabor_bias's row-common errors, passed DRC, LVS, PEX and LEF again; netgen matched gabor_bias uniquely with 262 devices and 193 nets in its count, and the row with 1039 devices and 722 nets.

The record's engine redrawn
---------------------------

The new generator draws the record's N3 group as a pair of rows on one gate bar with short end dummies, which took the box from 57.5 um x 33.0 um to 57.5 um x 32.5 um; every other row is drawn as before. Its operating point is unchanged: ``make engine-op`` on the work tree of 4fe65d0 (extracted) gives NB at +0.27%, +0.98% and -0.33% of IB_REF at tt, ss_hot and ff_cold and the core within 0.88%, 0.94% and 0.74%, the figures that the Engine operating point report gives for 8dd2513. The extraction adds capacitance only, and the record's netlist is unchanged. On the redrawn row the kernels testbench gave kernel 1 at 39.14 dB, 39.60 dB and 33.87 dB at tt, ss_hot and ff_cold, the same to 0.01 dB as on 8dd2513 (the .ci/run on 4fe65d0; Kernels report, The row with N3 redrawn as stacks).

The dense test sizing
---------------------

``tests/cases/dense_engine.toml``, written by ``tests/cases/dense_engine.py``, holds the study's shapes: the study groups get 670 um2 of gate in the mismatch model's proportions at ff_cold for NMOS mirrors at W/L 0.015 (core 240 um2, PMOS mirrors 264 um2, N1 120 um2 and N3 58 um2 as drawn), the NMOS mirrors as one-finger stacks (N1 0.775 um by eight 6.43 um units, N3 0.54 um by eight 4.46 um units, W/L 0.015), PMOS mirrors and core at L = 4 um, and the top devices, cascodes, NB, switch and inverter of the record. That makes 754.4 um2 of gate. The generator tries core fingers of 3, 4 and 5 um (one width for the whole core, in multiples of four fingers so that its units abut), PMOS fingers of 3 and 4 um and 6, 8 or 12 units for N1 and N3, and keeps the smallest box. Sign-off lists it as the cell gabor_engine_dense.

Stacks against one device
-------------------------

``make engine-op-dense`` runs the engine operating-point testbench on gabor_engine_dense's schematic with the record's gabor_bias. The dense core is wider than the replicas in gabor_bias, so each core reference is divided by its device's width over the record's (MR 2.5, M1 2.67, M2 3.75, M3 5.45) and the engine carries the record's engine's currents; the input and IB_REF stay as they are. The core ratios then sit 1.5% to 19.8% from their references, because the dense core's 3 um fingers are not the replicas' 1.1 um to 2.4 um fingers; that moves the mirrors' currents by as much but not their matching. The table compares each NMOS copy with its diode at kernel 1 of the architecture's table.

.. list-table:: Copy current error and small-signal gain of the NMOS mirrors (dense: ``make engine-op-dense`` on the work tree of 4fe65d0, schematic; record: ``make engine-op`` there, extracted, and ``benches/engine_op.sh`` on signoff/crossings.toml for ff, 85 C, 1.08 V, schematic)
   :header-rows: 1

   * - Condition
     - N1L, record (one 0.6/10 um unit in two fingers)
     - N1L, dense (eight units in series)
     - N3SA, record (two units)
     - N3SA, dense (eight units)
   * - tt
     - +0.435%, gain 0.99968
     - -0.117%, gain 0.99719
     - +0.468%, gain 0.99765
     - +0.028%, gain 0.99656
   * - ss_hot
     - +0.504%, gain 1.00049
     - -0.150%, gain 0.99576
     - +0.544%, gain 0.99896
     - +0.075%, gain 0.99674
   * - ff_cold
     - +0.410%, gain 0.99820
     - -0.120%, gain 0.99754
     - +0.424%, gain 0.99558
     - -0.015%, gain 0.99610
   * - ff, 85 C, 1.08 V
     - +2.119%, gain 0.99701
     - -1.547%, gain 0.95738
     - +2.086%, gain 0.99434
     - +0.431%, gain 0.98708

At the three corners the stacked copies sit within 0.15% of their diodes, against 0.41% to 0.54% for the record's, and their gains lie within 0.44% of one, so eight units in series copy as a single device does: a stack's inner diffusions add no error that the operating point shows. The dense case is not a design: its N1 stacks at W/L 0.015 under the record's 4.8/2 um tops do not fit under V(S). The N1 copies leave -25.9 mV (tt), -55.6 mV (ss_hot), -12.1 mV (ff_cold) and -126.1 mV (ff, 85 C, 1.08 V) against the 50 mV stack margin, and their gain spread against tt is 1.342% at kernel 1, with the top device in triode at ff, 85 C, 1.08 V. That is the sink-headroom bound of the Sizing study at work, which the median-row issue must meet with the stacks' sizes. The end dummies play no part at ff, 85 C, 1.08 V: every dummy's terminals sit on vss (``test_no_dummy_gate_sits_on_a_signal_diffusion``), and the schematic testbench has no dummies, so the table does not measure dummy leakage on its own; an extracted run of the dense case is not made, because its stacks' inner diffusions carry no metal and so no net name that the post can read.

Missed
------

- **The dense case does not fit.** It holds 754.4 um2 of gate in 2813.0 um2 (26.8%), against at least 700 um2 within 1900 um2 (37%); ``tests/test_arrays.py`` keeps that requirement as an expected failure and ``signoff/pending`` lists it. Attempts 1 to 4 were made on the earlier dense case of 822 um2 of gate with W/L 2.75 NMOS mirrors and L = 2 um to 4 um; attempt 5 on the study's shapes:

  1. The placer before the arrays (one-finger units in fixed rows, each in its own diffusion): 3848 um2 at L = 8 um and 10 um (21%), placed without routing.
  2. Shared diffusion in the same fixed rows: 3676 um2 at L = 8 um and 10 um (22%), and 3087 um2 (27%) at best in a search by hand over lengths of 1 um to 10 um.
  3. Arrays packed into rows of a chosen width, with a search by hand over the lengths, the mirrors' finger counts and six splits of the core's fingers: 2676 um2 (31%) with the rows of an array aligned.
  4. Dummies shared between alike arrays that meet in a row: no change, and a probe (a script that was not kept) over other splits found 2379 um2 (34%) at best.
  5. Stacks (this change), on the study's shapes with the NMOS mirrors at W/L 0.015: one-finger stacks with uncontacted joints drew 3190 um2 (23.7%) with a part of at most 15 um a row; pairs of rows on one gate bar took it to 2987 um2; parts tried at 20 um to 5 um, groups of stacks side by side in their pairs, short end dummies and a search over the units in series gave 2813.0 um2 (26.8%). The same generator with the NMOS mirrors at W/L 0.06 draws 812 um2 of gate in 2697 um2 (30.1%) (``tests/cases/dense_engine.py`` with ``MIRROR_WL = 0.06``, run by hand on the work tree of 4fe65d0), still over 1900 um2.

  What fills the rest of the box, on the dense case (measured on its placement by a script run by hand on the work tree of 4fe65d0): its 16 device rows hold 27.7 um of active height in a box 48.5 um high, so 20.8 um go to three tie rails, the NWell's edge and the space between rows (poly bar, end caps, gaps and the 0.5 um grid of the gate bars, about 1 um a row outside the pairs). Across the rows, dummies draw 181.5 um2 of gate, 24% of the real gate: the core and PMOS rows carry full 3 um by 4 um dummies at both ends. The narrow stacks pay most: the eight rows of N1 and N3 hold 177.4 um2 of gate in a band 10.4 um high, 605 um2 of the box (29%). The core's two rows are 56 um long and set the box's width, so the shorter rows (the PMOS rows of P2 and P3, 25.5 um to 49 um, the stacks' 35.5 um N3 rows) leave empty ends. The steps not yet tried are PMOS and core rows in pairs (the core's four gate nets would need their own bars), the core in four rows, a packing that fills short rows from the cascode sets, and wider core and PMOS fingers with fewer rows. The sizing study's bound stays the drawn-area model, which now follows the stacks exactly.
- **Some sizes are drawing choices.** Every rule value that the placer and the row router use (widths, spacings, enclosures, endcaps, minimum areas and the latch-up distance) comes from the kit's tech JSON through ``topkern.process``, and the sizes built from them (via pads, routing pitch, strips, gate bars) are computed from those values. A few margins are drawing choices above their rules and are named as such in ``topkern.views.layout``: the tie's active height, how far the tie stops short of the cell's side, the NWell's reach below the lowest PMOS active, the 0.3 um and 0.7 um row gaps and the rail height.
- The common-centroid check (``tests/test_arrays.py``) covers the finger centroids of the core quad, N1 and P2 in the drawn record, and of the core, P2, PR/PO, P1/P1C and P3/P3C in the drawn dense case, and the gate-area centroids of every unit of the stacked groups (N3 of the record, N1 and N3 of the dense case), which fall on their group's centre within 0.1 nm; the other groups of the record are not checked.
