Layout
======

This report tells you how Topkern draws a cell from its description: how devices become arrays, how the arrays are packed into rows, how units share diffusion, and how close the drawn engine comes to the dense layout the sizing study needs. Every figure names the run that made it; "the commit of this report" means the commit that changed this file last.

Matched arrays
--------------

Each matched group of gabor_engine is one array (``topkern.cells.arrays``, listed in ``ARRAYS`` of ``topkern.cells.engine``):

- **Two rows, the second reversed.** The NMOS mirror groups N1L/N1D/N1R and N3SA/N3D/N3SB, the core quad MR/M1/M2/M3 and the PMOS group P2L/P2/P2R hold each device's fingers half in each row, in turn, and the second row runs backwards. Every device's finger centroid then falls on the array's centre.
- **One row, symmetric.** PR/PO, P1/P1C, P3/P3C and NB are drawn as ABBA: half of each device's units on the left, mirrored on the right, and at most one device with an odd unit in the middle.
- **Two-finger units.** Where every device's fingers split into two-finger units in each row, a unit is two fingers that share their drain, so neighbouring units share their source. Otherwise a unit is one finger.
- **Cascodes and logic.** Each set of cascodes (core, NMOS mirror, PMOS mirror) is one row of whole devices, beside the arrays they serve.
- **Dummies.** Every array row has a one-finger dummy of the end device at each end, with gate, source and drain on its rail. Where the packing puts two arrays side by side in a row and the fingers that meet have one length and width, one dummy between them serves both arrays (``join`` in ``topkern.cells.arrays``).

The placer (``topkern.views.layout``) draws each row from the left. A unit abuts the unit before it, sharing one source or drain strip, where that strip's net and the finger width agree. A one-finger unit may turn round for that. A dummy shares a strip only with a unit whose edge strip is on the rail, so that the dummy stays shorted and LVS drops it. Elsewhere the placer leaves the 1 um gap of separate diffusions. A real unit's gate bar is kept inside its outer strips, so the bars of abutted units stay 0.25 um apart.

The arrays are packed into rows (``pack``): each array's rows go beside rows of earlier arrays of the same kind where they fit the width. A two-row array only goes beside rows of equal width, so its rows stay above each other. NMOS and PMOS never share a row. The width is chosen by ``choose_rows``: it tries nine widths, from the widest array row up to three times that, places each without routing, and keeps the smallest box. The router then wires the placed rows in Metal2 and Metal3 over the devices, and each port's pin is put in a Metal3 column of its own, so that the row above can drop a Metal4 wire onto every pin. Where the router finds no room, the placer draws the cell again with two more columns on each side and routes it again, up to three times; none of the project's cells needs that today, and the area model below does not foresee it.

.. figure:: images/array_n1.png

   The N1 mirror group of the first sizing: two rows of one-finger units, the second reversed, with rail dummies at the ends. ``doc/pictures.py`` on the commit of this report.

.. figure:: images/array_core.png

   The core quad of the first sizing (two rows, one-finger units of unequal width, so they do not abut) with the core cascodes beside it.

.. figure:: images/array_pr_p1.png

   PR/PO and P1/P1C as ABBA rows.

.. figure:: images/array_dense_n1_n3.png

   The dense case's N1 and N3 groups packed side by side: two-finger units sharing their sources on vss, and dummies sharing the rail strip.

.. figure:: images/engine.png

   gabor_engine from ``design/engine.toml``.

.. figure:: images/engine_dense.png

   gabor_engine_dense from the dense test sizing.

The pictures are written by ``doc/pictures.py`` (``.venv/bin/python doc/pictures.py`` with PDK_ROOT set), which draws the cells and renders them with the kit's layer colours.

Drawn-area model
----------------

``topkern.views.area`` predicts a cell's box from its sizing record: it packs the arrays and places the rows as the drawing does, and leaves out the routing, which never grows the box. It takes about 0.1 s for the engine, so the sizing study can call it inside its optimisation. ``check_engine_area`` refuses a record whose engine would not fit 1900 um2, and names the predicted width, height and area. ``gate_area_um2`` measures the gate area of a drawn GDS as the active under gate poly, and ``dummy_gate_um2`` gives the part of it that dummies draw.

.. list-table:: Area model against the drawn box (``tests/test_arrays.py`` on the commit of this report)
   :header-rows: 1

   * - Sizing
     - Predicted box (um)
     - Drawn box (um)
     - Gate in the record (um2)
     - Gate in the GDS less dummies (um2)
   * - first rule, ``design/engine.toml``
     - 47.5 x 35.0
     - 47.5 x 35.0
     - 215.1
     - 215.1
   * - dense test case
     - 38.5 x 69.5
     - 38.5 x 69.5
     - 822.3
     - 822.3
   * - first rule with the core widths doubled
     - within 5% (the test's bound; the box is not printed)
     -
     -
     -

The model and the drawing agree exactly on the first two, because they run the same placement. The GDS gate area less the dummies equals the record's sum of W L to 0.01% on both sizings.

Densities
---------

.. list-table:: Boxes and gate fractions (``make views`` on 9010f77; gate areas are the records' sums of W L)
   :header-rows: 1

   * - Cell
     - Box (um)
     - Box (um2)
     - Gate in the box
   * - gabor_engine, the record (first rule with W/L 0.06 NMOS mirrors)
     - 57.5 x 32.5
     - 1868.8
     - 266.7 um2 (14.3%)
   * - gabor_bias
     - 147.0 x 72.5
     - 10657.5
     -
   * - gabor_engine_dense, dense test sizing
     - 38.5 x 69.5
     - 2675.8
     - 822.3 um2 (30.7%)

Before the arrays the first sizing of that time drew 1940.0 um2 and gabor_bias 10802.5 um2, and the dense case placed 3848 um2 without routing. All three cells, and the row built of the first two, are clean in DRC, LVS, PEX and LEF in sign-off. The engine's operating point on the record is in the Engine operating point report (``make engine-op`` on 9010f77, extracted: core error 0.74% to 0.94%, NB 1.27% to 3.22%, lowest V_DS 96.3 mV to 150.1 mV).

The dense test sizing
---------------------

``tests/cases/dense_engine.toml``, written by ``tests/cases/dense_engine.py``, gives the engine 822.3 um2 of gate: 205 um2 in the core (L = 2 um, 4, 8, 4 and 2 fingers), 32 um2 in each PMOS mirror (L = 3 um, four fingers) and 44 um2 in each NMOS mirror (L = 4 um, four fingers), so 26%, 36% and 38% of the mirror and core area, the proportions of the plan's first allocation (square root of error times area). Sign-off lists it as the cell gabor_engine_dense.

Missed
------

- **The dense case does not fit.** It draws 2675.8 um2 with 30.7% of its box in gate, against the 1900 um2 and 40% it aims for; ``tests/test_arrays.py`` keeps that requirement as an expected failure. Attempts, each on the same 822 um2 of gate:

  1. The placer before this part (one-finger units in fixed rows, each in its own diffusion): 3848 um2 at L = 8 um and 10 um (21%), placed without routing.
  2. Shared diffusion in the same fixed rows: 3676 um2 at L = 8 um and 10 um (22%), and 3087 um2 (27%) at best in a search by hand over lengths of 1 um to 10 um.
  3. Arrays packed into rows of a chosen width, with a search by hand over the lengths (1 um to 8 um), the mirrors' finger counts (2, 4, 6) and six splits of the core's fingers: 2553 um2 (32%) when the rows of an array were allowed to sit at different offsets, 2676 um2 (31%) with them aligned, which the common centroid needs.

  4. Dummies shared between alike arrays that meet in a row (this commit). It changes neither the dense case nor the first sizing, because at the width that gives their smallest box each row holds one array. A one-off probe (a script that was not kept) then packed other splits of the same gate area with the current generator: mirrors of two and four fingers at L = 1.5 um to 4 um, core fingers of one width (5 um, 6 um or 8 um) so that the core units abut, and every mirror group in one row or two. The smallest box it found was 91.5 um x 26.0 um = 2379 um2 (34%), still above 1900 um2.

  What remains is spent on dummies (244 um2 of dummy gate in the dense case, 30% of the real gate, because every array row of long devices carries two), on 1 um to 1.5 um of every row's height outside its fingers (gate bar, end caps and spacing), on the tie rails, and on rows that the packing leaves short. The row overhead is what the fingers of the dense case cannot carry: a 2.75 um NMOS mirror finger sits in a 4.0 um row pitch (69%), and the rails, ties and the NMOS-to-PMOS gap take about 5 um of the box's height. The steps not yet tried are rows of one array mirrored so that they share one gate bar, mirror and cascode in one diffusion without a contact between them, and a packing that fills short rows from the cascode sets. The sizing study cannot rely on 1900 um2 holding 800 um2 of gate until then, so it takes the drawn-area model as its bound.
- **Some sizes are drawing choices.** Every rule value that the placer and the row router use (widths, spacings, enclosures, endcaps, minimum areas and the latch-up distance) comes from the kit's tech JSON through ``topkern.process``, and the sizes built from them (via pads, routing pitch, strips, gate bars) are computed from those values. A few margins are drawing choices above their rules and are named as such in ``topkern.views.layout``: the tie's active height, how far the tie stops short of the cell's side, the NWell's reach below the lowest PMOS active, the 0.3 um and 0.7 um row gaps and the rail height.
- The common-centroid check (``tests/test_arrays.py``) covers the x and y centroids of the core quad, N1 and P2 in the drawn engine of the first sizing, and of every group (core, N1, N3, P2, PR/PO, P1/P1C, P3/P3C) in the drawn dense case; the other groups of the first sizing are not checked.
