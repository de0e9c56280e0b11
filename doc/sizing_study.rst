Sizing study
============

The sizing study sizes every transistor of gabor_engine for the best expected kernel-1 SNR under Pelgrom mismatch within the engine's area, and writes the result to ``design/engine.toml``, from which the views, the calibration and the testbenches are regenerated. You run it with::

    topkern size          # the optimiser; writes design/engine.toml
    topkern views --commit
    topkern calibrate     # the reference currents at tt on the schematic, about 10 minutes
    topkern study         # the model's tables of this report

``topkern size --first`` writes the first sizing rule instead. Every figure of the model below comes from ``topkern study`` on the commit of this report (30 samples, seed 1), unless the text names another run.

The mismatch model
------------------

The model (``topkern.mismatch``) is the linearised 16-pixel network of kernel 1, at the background currents that the calibrated IR_REF and IB_REF give. Each device of a pixel carries a relative error of its small-signal current with every term that the kit's mismatch library draws for an instance:

- the threshold voltage (3.9 mV um for sg13_lv_nmos, 2.2 mV um for sg13_lv_pmos over the square root of the gate area), taken through gm/ID, 1/(n U_T) with n = 1.3 for NMOS and 1.4 for PMOS at the corner's temperature, and the factor 1/sqrt(1 + 4 IC) of an incremental copy gain, with IC from its own current and a specific current of 800 nA per square (NMOS) or 250 nA per square (PMOS);
- the mobility (0.5 %um and 0.33 %um over the square root of the gate area);
- the width, 4 nm over the instance's whole W, because the kit draws W once for an instance and its fingers share that draw;
- the length, 2 nm over the instance's L.

The mobility, width and length terms scale the current at every level, so they count in full in the small-signal error too. The units of a series stack are instances of their own, so the width and length terms of a stack of N units fall by the square root of N. A 0.3 um wide unit carries 1.33% of current error from its width alone. In a stack of eight 0.3/10 um units at 64 nA and tt the width term (0.47%) is as large as the threshold term (0.46%), so a model without it misses a third of that mirror's error (``topkern.devices.relative_sigma``, and the section The model against a kit Monte Carlo). An error moves the entries of the network matrix along the device's path (M1 moves its own term and both neighbour sinks, N1D both sinks, N1L one sink, PR and PO the pixel's output copy, and so on), and the change of the 16 taps follows from the inverse matrix. The expected error energy is the sum over every device of every pixel of its squared tap change times its sigma squared. Each replica chain of gabor_bias (core unit and PMOS diode, a 2 x 2 array) is one static error common to the row. The Monte Carlo of the model draws every error and solves the network equations, so it keeps the second-order terms; its tails are longer than the linear model's. The section The model against ngspice tells how the first form of the model (background without Ib, static gm/ID factor, every PMOS in weak inversion) was found 5.5 dB pessimistic and mended.

The sensitivity of a tap to a device, by the linear model and by a finite difference of the network equations, agrees within 2% for N1L, P1, M3, PO and P2R and for the M1 replica chain (``tests/test_mismatch.py``). A first comparison of static copy sigmas on lone mirror pairs (150 seeds of the kit's mismatch section at tt, a deck run by hand and not kept) gave 4.48% against the first model's 4.42% for a 0.8/8 um NMOS pair at 55 nA, 2.68% against 3.04% for a 2/4 um PMOS pair and 4.66% against 3.75% for a 4.8/4 um NMOS pair at 30 nA. ``benches/mirror_pairs.py`` then measured the static and incremental copy sigmas that the mended model uses (section The model against ngspice).

The optimiser
-------------

The optimiser (``topkern.sizing``) allocates gate area to the matched groups in proportion to sqrt(Q_g), where Q_g is the group's summed squared sensitivity times its sigma squared times its area at ff_cold. That gives the least expected error for a given total area. The groups are the core (MR, M1, M2 and M3, widths in proportion to 1 : g1 : g2 : g3 so that the four run at one current density), PR/PO, P1/P1C, P2/P2L/P2R, P3/P3C, N1D/N1L/N1R and N3D/N3SA/N3SB. The cascodes, the sign switch, the inverter and NB keep the first rule, because they move the kernel by less than 0.1% of the error or not at all.

For each style (a finger width target of 1.5 um to 4 um, a PMOS length of 1 um, 2 um or 4 um, a core length of 2 um or 4 um, and the NMOS mirrors' W/L) the optimiser scans the total gate area geometrically from 40 um2 to the box limit and then in finer steps above the best, and keeps the sizing with the best expected SNR that meets every bound below. The NMOS mirror groups N1 and N3 keep the first rule's self-cascoded sizes (``sizing.HELD_GROUPS``): the copy-gain, sink-headroom and input-ceiling bounds of the Engine operating point report chose them, and the optimiser does not carry those bounds yet, so it allocates the other groups' gate around them. ``group_sizes`` still gives an NMOS mirror group its style's W/L as one-finger stacks of an even count of units of at most 10 um (``series`` in the record), as the Layout report draws them, for the area table and the dense test case. The first rule is the starting candidate, and a style replaces it only when its expected SNR is at least 1 dB better (``sizing.REPLACE_MARGIN_DB``). A smaller lead lies within the model's error between sizings and within the spread of a 30-sample median (section The median row on the extracted row), so it would swap a laid-out and signed-off record for a tie.

.. list-table:: Bounds of the optimiser
   :header-rows: 1

   * - Bound
     - How it is applied
   * - mismatch
     - sigma at ff_cold, the worst corner for weak-inversion matching, with the threshold, mobility, width and length terms of every instance
   * - engine box at most 1900 um2
     - the drawn-area model (Layout report) of every candidate
   * - core inversion coefficient at most 0.1
     - a least W/L of each core device from the largest IPE of every paper kernel with the calibration's Ib floor, plus 10% for the calibration's change of the ratios, and the kernel step run on every candidate
   * - NMOS mirrors
     - N1 and N3 held at the first rule's self-cascoded sizes; the styles' W/L of 0.015 serves the area table and the dense test case; 0.06, 0.1, 0.2 and 0.3 were tried before (below)
   * - model range
     - L from 0.13 um to 10 um a unit and a finger width of 0.15 um to 10 um, refused by the cell description
   * - matched groups
     - one L and finger width a group, common-centroid arrays (Layout report)
   * - settling
     - the row model (``topkern.settling``) at 85 C, kernel 1, at most 35 us
   * - current
     - the kernel step's current model, at most 400 nA a pixel on the row, on every candidate
   * - systematic error
     - 30 dB or better from the calibrated schematic at tt, ss_hot, ff_cold and the crossings; this needs a simulation, so it is checked on the chosen sizing with ``benches/corner_table.sh`` (below), not inside the optimiser

The settling model is the small-signal row at the background: a capacitance on every node (the summing node, the four PMOS diode gates and the two NMOS diode gates of each pixel) from gate area, at 1.7 fF/um2 for NMOS and 3.3 fF/um2 for PMOS in weak inversion and 3.5 fF/um2 for the moderate-inversion mirrors (ngspice operating points of lone devices at tt, run by hand and not kept), plus 50 fF of wiring on the summing node and 5 fF on the others, and a transconductance for every device. Its DC response equals the inverse matrix's column to four digits. The model reads fast against the step testbench on the extracted row, by 16% to 68% and most for a step into every pixel (signoff run on 0557734), and the record's 8.3 us for kernel 1 at ss_hot stands against 15.42 us in the testbench (signoff run on a3738c7). The Settling report gives the testbench's figures and the model's comparison with them.

The chosen sizing
-----------------

The record holds the first rule's sizes. With the series stacks of the Layout report, the NMOS mirror groups held at the first rule and the styles' NMOS W/L at 0.015, the best style (fingers near 1.5 um, PMOS and core L = 4 um) reached 15.75 dB expected at ff_cold in a 57.5 um x 32.5 um box against the first rule's 15.10 dB, a lead of 0.65 dB, under the 1 dB a style needs, so ``topkern size`` keeps the first rule (``topkern size`` on 4fe65d0). Before the NMOS groups were held, the same study with the stacks chose fingers near 1.5 um, NMOS mirrors at W/L 0.06 as stacks, PMOS L = 2 um and core L = 4 um at 16.41 dB (a lead of 1.31 dB), and at W/L 0.015 a style at 16.21 dB: both would have replaced the self-cascoded N3 at W/L 0.016 that the hot crossing needs with mirrors the copy-gain bound never judged (the same command on the work tree of that change, before ``HELD_GROUPS``). The paragraphs below give the state before the stacks. With the NMOS mirrors at W/L 0.06, which the hot and crossing corners need (section Mending the hot and crossing corners), the best style of the optimiser (fingers near 1.5 um, PMOS and core L = 4 um) reached 14.90 dB expected at ff_cold in a 61.0 um x 31.0 um box, 0.007 dB above the first rule's 14.90 dB in its 57.5 um x 32.5 um box, so ``topkern size`` keeps the first rule (``topkern size`` on the commit of this report). Before the model carried the width and length terms the same style stood 0.03 dB below the first rule (15.03 dB against 15.06 dB). The engine holds 266.7 um2 of gate (184.8 um2 in the devices that move the kernel) in 1868.8 um2. The model's kernel-1 settling at 85 C is 7.6 us. With every paper kernel and the calibration's Ib floor, the core's largest inversion coefficient stays under 0.1.

.. list-table:: Devices of the record (``design/engine.toml``)
   :header-rows: 1

   * - Group
     - W / L / fingers (um)
     - Gate area a device (um2)
   * - core
     - MR 4.8/4/2, M1 9/4/4, M2 3.2/4/2, M3 2.2/4/2
     - 19.2, 36.0, 12.8, 8.8
   * - PMOS mirrors and their diodes
     - 2/4/2
     - 8.0
   * - N1D, N1L, N1R, N3D, N3SA, N3SB
     - 0.6/10/2
     - 6.0
   * - NB
     - 0.8/8/2
     - 6.4
   * - cascodes
     - N1 8/2/4, N3 2/2/1, the rest 2/0.5/1
     -

.. list-table:: The model's kernel-1 SNR of the record (``topkern study``)
   :header-rows: 1

   * - Corner
     - Expected (dB)
     - Median of 30 samples (dB)
     - Share at 20 dB or more
   * - tt
     - 16.30
     - 17.01
     - 0.27
   * - ss_hot
     - 17.72
     - 18.46
     - 0.40
   * - ff_cold
     - 14.90
     - 15.54
     - 0.17

At ff_cold the N1 mirrors carry 38% of the expected error (N1D alone 20.3%), P1 and P1C 16%, M2 and its replica chain 15%, and the four replica chains together 14%. The width and length terms cost the record 0.16 dB to 0.32 dB of expected SNR (16.53 dB, 18.04 dB and 15.06 dB at tt, ss_hot and ff_cold before), most of it in the 0.6 um wide NMOS mirrors.

.. list-table:: Expected kernel-1 SNR at ff_cold against the groups' gate area, fingers near 1.5 um, NMOS mirrors at W/L 0.06, PMOS and core L = 4 um (``topkern study``)
   :header-rows: 1

   * - Gate of the groups (um2)
     - Expected SNR (dB)
     - Drawn box (um2)
   * - 100
     - 13.0
     - 1860
   * - 200
     - 14.8
     - 2604
   * - 400
     - 17.5
     - 3484
   * - 800
     - 20.3
     - 4554
   * - 1600
     - 23.1
     - 6100

SNR grows by about 3 dB for each doubling of area, as the review's estimate expects. On the model, a median of 20 dB at ff_cold needs about 700 um2 to 800 um2 of gate in the groups, and the generator draws that in more than twice the 1900 um2 the study allows, because the W/L 0.06 mirrors are long, narrow devices. The engine's area, not the allocation, limits the result.

Styles tried
~~~~~~~~~~~~

- Before the mirrors went to W/L 0.06, the optimiser allowed W/L 0.1, 0.2 and 0.3. W/L 0.2 gave the best expected SNR (13.5 dB at ff_cold with the first model). That sizing was laid out, calibrated and run through ``benches/corner_table.sh`` (commit 6a5b538): kernel 1 kept 39.3 dB, 31.0 dB and 37.3 dB at tt, ss_hot and ff_cold, but fell to 15.5 dB at tt and 85 C and to 1.4 dB at ff, 85 C and 1.08 V, where the row left its intended state (state factor 3.8), because the mirror diodes' smaller gate-source voltage leaves their cascodes less room hot.
- At W/L 0.1 the optimiser's sizings (fingers near 1.5 um, core and PMOS L = 4 um, N1 in two units in series) were laid out, calibrated and signed off twice, once with the first model and once with the mended one (next section). Both measured below the first rule on the extracted row.
- Longer fingers or more of them did not pay: with fingers near 2 um to 4 um the same gate area draws a wider box, because the long NMOS mirror rows set the width.
- Series units let the NMOS mirrors grow beyond 10 um2 a device at a fixed W/L, and the layout draws them as stacks that share their inner diffusion. At W/L 0.06 their length fills the box first.

The median row on the extracted row
-----------------------------------

Sign-off runs the mismatch testbench (Kernels, section Mismatch testbench) on the extracted row with its 30 fixed seeds at each corner, and the median row kernel1_snr_median needs 16 of 30 samples at 20 dB or more. Each sizing below was laid out, calibrated at tt and run through ``signoff run signoff/gabor_row.toml`` on the commit named. The model's medians are from ``topkern study`` with the model as it stood at the end of this study (the mended model of the section The model against ngspice).

.. list-table:: Kernel-1 median SNR and share at 20 dB or more, extracted row against the model
   :header-rows: 1

   * - Sizing (commit of the run)
     - Testbench median, tt / ss_hot / ff_cold (dB)
     - Share at 20 dB or more
     - Model median, tt / ss_hot / ff_cold (dB)
   * - first rule (58fb76d)
     - 17.95 / 18.85 / 15.99
     - 0.31 (9 of 29) / 0.33 / 0.23
     - 16.45 / 18.04 / 14.84
   * - optimiser with the first model (6a5b538)
     - 15.23 / 16.32 / 14.45
     - 0.23 / 0.30 / 0.13
     - 17.28 at tt
   * - optimiser with the mended model (3a06b0a)
     - 16.00 / 17.28 / 14.50
     - 0.07 / 0.17 / 0.00
     - 17.83 / 19.30 / 16.40
   * - the record: first rule with W/L 0.06 mirrors and cascoded servos (0557734)
     - 18.21 / 18.52 / 16.68
     - 0.30 / 0.40 / 0.23
     - 17.33 / 18.90 / 15.77
   * - the record with the sign switch and its pull-up at 0.3/0.13 um (the .ci/run on f7f6ea1)
     - 17.33 / 18.02 / 16.38
     - 0.17 / 0.20 / 0.20
     - 17.01 / 18.46 / 15.54, with the width and length terms
   * - self-cascoded NMOS mirrors, N3 at 0.3/19 um in two units, the NB servo's node above V(S) (``signoff run`` on 8dd2513)
     - 15.75 / 16.85 / 15.09
     - 0.17 (5 of 30) / 0.23 (7) / 0.10 (3)
     - 17.65 / 18.97 / 16.19
   * - gabor_bias's servos without standing current, replicas and PMOS arrays of 16 units (``signoff run`` on a3738c7, the design of d864217)
     - 18.06 / 19.28 / 17.53
     - 0.30 (9 of 30) / 0.47 (14) / 0.30 (9)
     - 16.73 / 18.16 / 15.36

The record, with its mirrors at W/L 0.06 and the cascoded servos of gabor_bias, measures best of the four: 18.2 dB, 18.5 dB and 16.7 dB, with 9, 12 and 7 of 30 samples at 20 dB or more, against the 16 the row needs. The model lies within 0.9 dB of the testbench at every corner for it, which meets the study's 2 dB bound at tt. For the earlier sizings the gap at tt was 1.50 dB, 2.05 dB and 1.83 dB. The model ranked the two optimiser sizings at W/L 0.1 above the first rule of that time by about 1.4 dB, while the testbench ranked them below it by 1.5 dB to 2.7 dB: the difference between sizings is of the same size as the model's error and as the spread of a 30-sample median (about 1 dB), and the ranking came out wrong. Two checks by hand (decks not kept) ruled out the series units of the N1 mirrors: 200 pairs of two 1.32/6.6 um units in series and 200 pairs of one 1.32/13.2 um device, at 60 nA and tt, gave the same static copy sigma (2.92%) and incremental copy sigma (2.24% against 2.19%). What those sizings moved is area away from the core, the output copy and the P2 and P3 pairs, towards N1 and P1, and the group decomposition of the section The model against ngspice shows the model high on the core and N1 and low on P1, P3 and the bias block, and the whole row 40% to 80% above the sum of its groups. The study has not found which of these turned the ranking round. The sign switch's resizing (45741de) changed the netlist and so dealt the fixed seeds afresh: the same sizing then gave 5, 6 and 6 of 30 samples at 20 dB or more, and the model with the width and length terms lies within 0.84 dB of the testbench at every corner (the last row). No sizing meets the median row, and the model puts the gate area it needs at more than twice what the engine's box holds (section The chosen sizing).

The self-cascoded NMOS mirrors (Engine operating point, The self-cascoded mirrors) are a change of form, not one of this study's attempts. With them the fixed seeds, dealt afresh, give 5, 7 and 3 of 30 samples at 20 dB or more at tt, ss_hot and ff_cold, with medians of 15.75 dB, 16.85 dB and 15.09 dB, and the model (``topkern study`` on 8dd2513, 30 samples of its own) lies 1.1 dB to 2.1 dB above them. The group split of ``benches/mismatch_groups.py`` at tt on the schematic row (seeds 1 to 10, mismatch on one group at a time, run by hand) points the other way on its own draw: the whole row's mean error energy fell from 0.0381 to 0.0183 of the kernel's (medians 15.80 dB and 19.30 dB, on c0b184e and on 8dd2513), N1's from 0.0049 to 0.0038 and gabor_bias's from 0.0149 to 0.0110, while N3 gives 0.0003 and the cascodes and top devices together 0.0001. Both are draws of 10 and 30 samples, whose medians move by up to 3.4 dB between draws, so neither shows the change to help or hurt the median row. gabor_bias now carries 60% of the error energy at tt, and the model gives it 0.0033, a third of what the testbench shows, and N1 0.0091, more than twice; the median-row study takes both up.

A second draw, run once outside CI as a score and not a gate (``signoff sim signoff/gabor_row.toml mismatch --seed 7 -j 4`` on commit 0557734, samples 70001 to 70030), gave medians of 18.27 dB, 18.95 dB and 17.78 dB at tt, ss_hot and ff_cold, with 9, 12 and 7 of 30 samples at 20 dB or more. The pass counts equal those of the fixed seeds while the samples differ (seed 1 gave 10.67 dB at tt, seed 70001 19.92 dB), and the medians lie within 1.1 dB of theirs.

The mismatch testbench also prints each sample's supply current per pixel at the uniform 15 nA input. For the record on 0557734 it ran from 319 nA to 525 nA at tt, 331 nA to 518 nA at ss_hot and 309 nA to 535 nA at ff_cold, and 7, 6 and 8 of the 30 samples lay above the 450 nA of pixel_current, which the specification judges at nominal only (397 nA to 404 nA there). With the sign switch resized, the .ci/run on f7f6ea1 gives 312 nA to 586 nA at tt, 331 nA to 560 nA at ss_hot and 297 nA to 616 nA at ff_cold, with 7, 7 and 9 samples above 450 nA. With the self-cascoded mirrors the ``signoff run`` on 8dd2513 gives 304.2 nA to 522.0 nA at tt, 321.8 nA to 513.2 nA at ss_hot and 287.7 nA to 530.9 nA at ff_cold, with 4, 4 and 5 samples above 450 nA and 405.1 nA, 409.1 nA and 402.3 nA at nominal. The current of every sample, in the order of the sign-off's samples 1 to 30:

.. list-table:: Current per pixel of each fixed-seed mismatch sample on 8dd2513 (nA)
   :header-rows: 1

   * - Corner
     - Samples 1 to 10
     - Samples 11 to 20
     - Samples 21 to 30
   * - tt
     - 400.8, 438.4, 419.4, 444.0, 522.0, 447.2, 410.6, 423.3, 400.7, 456.1
     - 405.0, 395.9, 449.5, 358.9, 329.6, 363.3, 316.3, 416.0, 331.9, 366.9
     - 327.3, 414.5, 391.8, 304.2, 338.9, 369.0, 389.0, 384.1, 460.4, 503.4
   * - ss_hot
     - 407.8, 439.8, 417.9, 441.9, 513.2, 446.4, 416.9, 428.6, 406.7, 452.0
     - 406.8, 395.1, 444.3, 365.9, 343.1, 369.4, 331.9, 423.5, 347.3, 370.9
     - 340.6, 410.8, 404.2, 321.8, 354.1, 374.5, 398.7, 394.2, 460.7, 496.8
   * - ff_cold
     - 393.9, 438.1, 423.2, 447.6, 530.9, 448.4, 402.0, 416.7, 394.2, 463.4
     - 406.5, 399.7, 459.0, 353.8, 316.7, 359.6, 302.2, 408.4, 317.1, 365.9
     - 315.8, 421.7, 379.3, 287.7, 324.2, 364.7, 378.9, 373.8, 458.6, 511.0

The current model's 400 nA bound at ss_hot leaves no room for this spread.

gabor_bias's row-common errors
------------------------------

Every device of gabor_bias sets all 16 pixels at once, so its errors do not average over the row. The plan bounds its share of kernel 1's error energy at 0.0010 at tt, ss_hot and ff_cold (Topkern architecture, section Sizing study, the row-common errors row of the constraint table). This section gives the share before and after the new servos, how it is computed, the group split that cross-checks it, and the model's terms for it.

Before
~~~~~~

The fifth review split the mismatch testbench's error by device group on the schematic row at tt (kernel 1, seeds 1 to 30, mismatch on one group at a time, ``benches/mismatch_groups.py`` with finer gabor_bias groups, on 94ccfd9). The whole row carried 0.0221 of the kernel's energy (standard error 0.0037, median 18.80 dB) and gabor_bias 0.0097. Its servo NMOS mirrors alone gave 0.0109 (standard error 0.0024), the core replicas 0.0017, the replicas' PMOS mirrors 0.0010, and the servo copies into the pins and the servo pull-up copies 0.0007 each. The model gave gabor_bias 0.0033 and had no servo term (Design review, finding 43). The computed share of the next section, run afterwards on that design's committed netlists and calibration (``python -m topkern.bias_share run`` on 52928a3 with ``--cells`` and ``--calibration`` of 94ccfd9, 200 seeds), gives 1.061e-2 (standard error 1.07e-3), 7.80e-3 (7.7e-4) and 1.381e-2 (1.43e-3) at tt, ss_hot and ff_cold, ten to fourteen times the bound, v2 the largest term each time. The split at the other two corners, run afterwards on the same netlists and calibration (``benches/mismatch_groups.py --corner ss_hot`` and ``--corner ff_cold`` with ``--cells`` and ``--calibration`` of 94ccfd9, on 52928a3, seeds 1 to 30), gives gabor_bias 0.0072 (standard error 0.0017) and 0.0121 (0.0032), its servo NMOS mirrors alone 0.0080 (0.0019) and 0.0138 (0.0030), and the whole row 0.0174 (0.0030, median 19.93 dB) and 0.0267 (0.0045, median 17.44 dB) at ss_hot and ff_cold. At ss_hot and ff_cold each computed share lies within one standard error of its split; at tt it lies 0.0009 above the review's 0.0097.

The new servos
~~~~~~~~~~~~~~

Each core line's servo now puts no standing current into its pin (Kernels report, Bias block): the pin is the drain of a cascoded PMOS diode array, a copy of that array feeds the replica's cascode, and a common-gate stage closes the replica's fourth string as the line's diode. What is left of gabor_bias's error on a line is the mismatch of the 16 replica units and of the two PMOS arrays. Three designs were run through ``make bias-share``, each a recorded attempt at the bound:

.. list-table:: gabor_bias's computed share of kernel 1's energy (``make bias-share``, 200 seeds of gabor_bias alone), bound 0.0010
   :header-rows: 1

   * - Design (commit of the run)
     - tt
     - ss_hot
     - ff_cold
   * - new servos, replicas and PMOS arrays of 16 units of the engine's units (5109402, which draws and netlists what 9c274d3 does)
     - 7.99e-4
     - 5.71e-4
     - 1.050e-3, missed
   * - the PMOS arrays' units at 4/8 um, twice PR's width and length, on 9c274d3's calibration (c147d26)
     - 5.84e-4
     - 3.79e-4
     - 7.03e-4
   * - the same, calibrated again at tt (d864217, the design of this issue)
     - 5.27e-4 (standard error 4.2e-5)
     - 3.77e-4 (3.0e-5)
     - 7.08e-4 (5.6e-5)

On d864217 the largest term is v2's at each corner. At tt kernels 2, 3 and 4 give 1.18e-4 (standard error 8.9e-6), 7.31e-5 (5.7e-6) and 6.26e-5 (6.2e-6).

The computed share
~~~~~~~~~~~~~~~~~~

``topkern.bias_share`` runs 200 seeds of gabor_bias alone (``benches/bias_alone.sp``), with each line loaded as the row loads it, and takes each row-wide quantity's variance over them: the four core lines, vb, vc, vcp and vs. It takes the kernel's energy sensitivity to each quantity from nominal DC runs of the row with each line stepped by 1 mV either way (and the four core lines together by 5 mV), and sums sensitivity times variance. The core replicas all sit on vs, so the lines follow vs over the seeds (1.12 V of line per volt of vs at tt); each line's term is taken after the part that follows vs is removed, vs's term carries that part, and the remainders' correlations are a term of their own.

.. list-table:: Kernel 1's share by row-wide quantity at tt (``make bias-share`` on d864217)
   :header-rows: 1

   * - Quantity
     - Own sigma over 200 seeds (mV)
     - Sensitivity (1/V2)
     - Share
   * - vr
     - 0.249
     - 650
     - 4.02e-5
   * - v1
     - 0.187
     - 2964
     - 1.031e-4
   * - v2
     - 0.299
     - 2926
     - 2.618e-4
   * - v3
     - 0.354
     - 611
     - 7.65e-5
   * - vs, with the part of the lines that follows it
     - 9.89
     -
     - 1.60e-5
   * - vb, vc and vcp together
     -
     -
     - 1.3e-6
   * - correlations of the remainders
     -
     -
     - 2.76e-5
   * - sum
     -
     -
     - 5.27e-4

``make bias-share-cross`` checks the sensitivities against a second simulation at tt. It shifted the threshold of XG2A1S3, the device of v2's replica whose threshold sigma moves the kernel most, by 3.270 mV (three sigmas) in copies of the netlists: v2 moved by 0.2187 mV in the row against 0.2184 mV in gabor_bias alone (a ratio of 1.001), the kernel's error energy rose by 1.965e-4 of its energy against 2.032e-4 from the sensitivities (0.967), and the kernel's change had 0.958 of the energy the sensitivities give, all within the 20% bound and with the sign. The first five seeds' line shifts, driven into the row, gave energies within about 11% of the sensitivities' sums.

The split after
~~~~~~~~~~~~~~~

``make mismatch-groups`` on d864217 ran kernel 1 on the schematic row for seeds 1 to 30 at each corner with its own mismatch library, temperature and supply, with mismatch on one group at a time. The table gives each group's mean error energy against the mismatch-free run over the kernel's energy, with its standard error in brackets.

.. list-table:: Mean error energy by group, seeds 1 to 30 (``make mismatch-groups`` on d864217)
   :header-rows: 1

   * - Group
     - tt
     - ss_hot
     - ff_cold
   * - whole row
     - 0.0154 (0.0018), median 18.05 dB
     - 0.0127 (0.0016), median 19.20 dB
     - 0.0176 (0.0021), median 17.62 dB
   * - gabor_bias
     - 0.00060 (0.00011)
     - 0.00043 (0.00008)
     - 0.00081 (0.00016)
   * - core replicas (68 devices)
     - 0.00034 (0.00007)
     - 0.00024 (0.00005)
     - 0.00044 (0.00010)
   * - replica PMOS arrays (136 devices)
     - 0.00010 (0.00004)
     - 0.00007 (0.00003)
     - 0.00012 (0.00005)
   * - common-gate stages (4 devices)
     - below 0.00001
     - below 0.00001
     - below 0.00001
   * - NB servo and replica, V(S) reference, cascode lines (43 devices)
     - 0.00002
     - 0.00001
     - 0.00004 (0.00001)
   * - computed share (``make bias-share``)
     - 0.00053
     - 0.00038
     - 0.00071

Each computed share lies within one standard error of the split at every corner, inside the two that the plan allows. At tt the engine's groups give N1 0.0044 (0.0006), P1 0.0044 (0.0009), the core 0.0024 (0.0004), P3 0.0012 (0.0002), P2 and the output copy 0.0006 each, N3 0.0004 and the cascodes 0.0001.

Before the servos changed, the review's split on 94ccfd9 gave gabor_bias 0.0097 and the whole row 0.0221 (standard error 0.0037, median 18.80 dB) at tt. With the new servos and the PMOS arrays still at PR's unit, ``make mismatch-groups`` on 5109402 gave gabor_bias 0.00088, 0.00064 and 0.00116 and the whole row 0.0156, 0.0128 and 0.0179 at tt, ss_hot and ff_cold. gabor_bias's own error fell sixteenfold at tt. The whole row's fall at tt, 0.0067, is 1.6 times the two runs' combined standard error, so on its own it does not show the row to have improved by that much.

The model
~~~~~~~~~

``topkern.mismatch`` carries each servo's error as an absolute error of its reference current, the servo mirror's gain sigma and its copies' sigmas times their standing currents, and each replica chain on gabor_bias's 16 units (``tests/test_mismatch.py`` holds the servo term against a hand calculation at one point). The new servos put no standing current into the pins, so that term is zero for them, and gabor_bias's model share is its replica chains. ``python -m topkern.mismatch --compare`` puts each quantity's model term beside its computed share and judges it within 30% where either reaches 5e-5 (d864217):

.. list-table:: The model's gabor_bias terms over the computed share (``make bias-share`` and ``--compare`` on d864217), bound 30% at tt
   :header-rows: 1

   * - Line
     - tt
     - ss_hot
     - ff_cold
   * - vr
     - 1.148
     - 1.094
     - 1.282
   * - v1
     - 1.184
     - 1.150
     - 1.274
   * - v2
     - 1.085
     - 1.072
     - 1.152
   * - v3
     - 1.033
     - 1.001
     - 1.127

vr's terms lie below 5e-5 at tt and are not judged there; every judged term at tt is within 18.4% of its computed share (v1). At tt the model's total for gabor_bias is 5.31e-4 against a computed 4.99e-4 over the eight quantities (the correlations' 2.8e-5 aside). The model takes each corner's temperature but not its supply. N1's model share at tt is 0.0091 against 0.0044 (standard error 0.0006) in the split on d864217, twice the split as before (0.0045 in the review's split); the median-row issue mends it.

The median row
~~~~~~~~~~~~~~

The fixed seeds of sign-off (``signoff run signoff/gabor_row.toml`` on a3738c7, which runs d864217's design with the row's reference pins started at the pilot's values, extracted row) give 9, 14 and 9 of 30 samples at 20 dB or more at tt, ss_hot and ff_cold, with medians of 18.06 dB, 19.28 dB and 17.53 dB (9, 13 and 9 with 18.07 dB, 19.30 dB and 17.53 dB from the pins' old start on d864217, where sample 8 at ss_hot gave 19.97 dB against 20.00 dB now, a move within the solver's tolerance), against 9, 11 and 5 of 30 (17.79 dB, 18.70 dB and 17.07 dB) with the landed servo (the .ci/run on 4fe65d0). A second draw, run once outside CI as a score and not a gate (``signoff sim signoff/gabor_row.toml mismatch --seed 7 -j 2`` on d864217, samples 70001 to 70030), gives 9, 12 and 10 of 30 (medians 18.07 dB, 19.11 dB and 17.16 dB). The median row needs 16 of 30 and stays open for the median-row issue. The new extraction deals the fixed seeds afresh, so the move against 4fe65d0 is a different draw as well as a different circuit; the split above measures what the servos changed. The model (``topkern study --samples 30`` on d864217) gives medians of 16.73 dB, 18.16 dB and 15.36 dB, 1.1 dB to 2.2 dB below the testbench (table in The median row on the extracted row). gabor_bias no longer carries most of the error: at tt N1 and P1 carry 0.0044 each of the whole row's 0.0154 and the core 0.0024.

The samples' current per pixel runs from 379.4 nA to 453.4 nA at tt, 384.5 nA to 446.2 nA at ss_hot and 375.1 nA to 461.2 nA at ff_cold on the fixed seeds, with 1, 0 and 2 samples above 450 nA (9, 9 and 10, at most 547.1 nA, on 4fe65d0). Seed 7 gives 329.4 nA to 496.9 nA, with 5, 3 and 5 samples above 450 nA, so the fixed seeds' narrower spread is partly their draw.

Core ratios and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The new servos must keep each core ratio within 0.5% of its tt value between 27 C and 85 C. The four ``signoff sim`` runs of the core-ratio part of ``benches/corner_table.sh`` (the engine operating-point testbench on the schematic at -20 C, 27 C and 85 C with the tt, ss and ff models at the supplies of tt, ss_hot and ff_cold, and ff at 85 C and 1.08 V), each split by ``benches/corner_study.py ratios``, were run on d864217 without the rest of that script. The ratio errors below are each core device's current against MR's over the reference ratio, at kernel 1's uniform input with the ideal references.

.. list-table:: Core ratio errors (%) on d864217, schematic
   :header-rows: 1

   * - Condition
     - M1
     - M2
     - M3
   * - tt, -20 C, 1.2 V
     - -1.20
     - +0.57
     - +0.75
   * - tt, 27 C, 1.2 V
     - -1.39
     - +0.74
     - +1.09
   * - tt, 85 C, 1.2 V
     - -1.36
     - +0.73
     - +1.18
   * - ss, -20 C, 1.08 V
     - -1.22
     - +0.54
     - +0.64
   * - ss, 27 C, 1.08 V
     - -1.44
     - +0.73
     - +1.00
   * - ss, 85 C, 1.08 V (ss_hot)
     - -1.63
     - +0.90
     - +1.39
   * - ff, -20 C, 1.32 V (ff_cold)
     - -1.10
     - +0.55
     - +0.75
   * - ff, 27 C, 1.32 V
     - -1.13
     - +0.64
     - +0.98
   * - ff, 85 C, 1.32 V
     - -1.91
     - +0.71
     - +1.09
   * - ff, 85 C, 1.08 V
     - -2.27
     - +0.89
     - +1.37

Between 27 C and 85 C the ratios move by +0.03, -0.01 and +0.09 percentage points at tt and by -0.19, +0.18 and +0.39 with the ss models, within the 0.5%. With the ff models at 1.32 V, M1's moves by -0.78 and misses it (M2 +0.06, M3 +0.11): MR's own current rises against its replica's from +1.06% at 27 C to +2.09% at 85 C there, more than M1's does. The landed design's first sizing moved by +0.71, -0.62 and -1.32 at tt and +2.37, -2.83 and -6.23 with the ff models (section Core ratios against their replicas, on 581c058). Between 27 C and -20 C no ratio moves by more than 0.37. The part of each error that does not move (M1 about -1.4%, M3 about +1.1% at tt) is what the calibration at tt takes out. The ff miss stands on the open list.

Systematic error and temperature
--------------------------------

The kernel SNR bound of the sizing study is 30 dB or better for kernel 1 from the calibrated schematic at tt, ss_hot, ff_cold and the two crossings (Topkern architecture, section Sizing study). This section gives that table for the landed design with its first sizing, before any resizing, and answers the two open questions of finding 14 of the design review: whether a core ratio moves against its replica with temperature, and whether the row has a slow mode at 85 C. Every figure below comes from one run of ``benches/corner_table.sh`` on commit 581c058, whose circuit, sizing and calibration are those of the branch point e4bc4a5, unless the text names a trial.

Running the table
~~~~~~~~~~~~~~~~~

You run the whole table with::

    bash benches/corner_table.sh

It takes about five minutes on one core and leaves every run in ``build/corner_table``. Every ngspice run uses one thread. The script runs, one after another:

.. list-table:: Runs of the corner table
   :header-rows: 1

   * - Part
     - Command
   * - core ratios
     - ``signoff sim signoff/gabor_row.toml engine_op --schematic`` with ``--corner tt --at temp=-20,27,85``, ``--corner ss_hot --at temp=-20,27,85``, ``--corner ff_cold --at temp=-20,27,85`` and ``--corner ff_cold --at temp=85 --at vdd=1.08``, then ``benches/corner_study.py ratios`` on each run
   * - kernels
     - ``signoff sim signoff/gabor_row.toml kernels --schematic`` with ``--corner tt``, ``--corner ss_hot``, ``--corner ff_cold``, ``--corner ss_hot --at temp=-20``, ``--corner ff_cold --at temp=85 --at vdd=1.08`` and ``--corner tt --at temp=85``, then ``benches/corner_study.py fit`` on each run
   * - power-up
     - ``benches/corner_study.py powerup`` at tt and 85 C and at ss_hot, with the models of the matching kernels run

``--at`` keeps the rest of the named corner, so the slow, cold crossing runs with ss models, 1.08 V and wcs passives, and the fast, hot crossing with ff models, 1.08 V and bcs passives. The schematics of gabor_engine and gabor_bias hold no kit resistor or capacitor, so the passive corner does not move these DC figures. signoff sim exits non-zero when a row is missed, and the script counts such a run as a result, not as a failure. It fails only a run that printed no figures or reported an ngspice error.

Core ratios against their replicas
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The engine operating-point testbench biases one engine with gabor_bias at kernel 1's uniform input with the ideal references (IR_REF = 34.93 nA), so each replica runs at its core device's current density. MR is given against IR_REF and NB against IB_REF. M1, M2 and M3 are the testbench's core ratio errors, their current against MR's divided by I_xREF / IR_REF.

.. list-table:: Core device against its reference (%), schematic
   :header-rows: 1

   * - Condition
     - MR
     - M1
     - M2
     - M3
     - NB
   * - tt, -20 C, 1.2 V
     - +0.53
     - -0.27
     - -0.22
     - -0.86
     - +4.01
   * - tt, 27 C, 1.2 V
     - +0.61
     - -0.31
     - -0.19
     - -0.81
     - +3.25
   * - tt, 85 C, 1.2 V
     - +1.24
     - +0.40
     - -0.81
     - -2.14
     - +5.07
   * - ss, -20 C, 1.08 V
     - +0.53
     - -0.35
     - -0.17
     - -0.78
     - +4.66
   * - ss, 27 C, 1.08 V
     - +0.75
     - -0.40
     - -0.13
     - -0.71
     - +4.36
   * - ss, 85 C, 1.08 V (ss_hot)
     - +0.82
     - -0.31
     - -0.25
     - -0.99
     - +3.55
   * - ff, -20 C, 1.32 V (ff_cold)
     - +0.13
     - -0.13
     - -0.33
     - -1.05
     - +2.97
   * - ff, 27 C, 1.32 V
     - +0.35
     - +0.01
     - -0.45
     - -1.32
     - +3.60
   * - ff, 85 C, 1.32 V
     - +3.03
     - +2.38
     - -3.28
     - -7.55
     - +21.35
   * - ff, 85 C, 1.08 V
     - +3.43
     - +2.26
     - -3.19
     - -7.42
     - +20.19

Between 27 C and 85 C three core ratios move by more than 0.5% at tt (M1 by +0.71, M2 by -0.62 and M3 by -1.32 percentage points) and all three do so with the ff models (+2.37, -2.83 and -6.23). With the ss models at 1.08 V none does (M3 moves by -0.27).

Mechanism
~~~~~~~~~

The core devices do not leave their region. At tt and 85 C the core V_DS is 133 mV to 181 mV and each replica string sits within 2 mV of its core device. The gate currents of MR to M3 are 0.08 pA to 0.28 pA, under 1e-5 of their drain currents, so gate current plays no part. The move comes from the servo of each core line in gabor_bias.

Each line's servo holds the reference pin with a common-gate stage and adds a copy of IB_REF into the pin. The stage's current goes into an NMOS diode and is mirrored onto the gate line, against a pull-up copy of IB_REF. The devices are named here for the MR line (RG, RI, RN, RM, RJ), and the lines of M1 to M3 repeat them (G1G to G3J). The loop settles where RM carries RJ's current, so RG carries RJ's current divided by the gain of the RN to RM mirror, and the replica's copy into the pin falls short of the reference by I(RI) - I(RJ) / gain. The diode RN (0.4/4 um) has only its own gate-source voltage across it, while RM's drain sits on the gate line near 0.45 V. With V_DS = V_GS at a few U_T the diode is not saturated, and the mirror gain rises as that voltage falls with temperature. The shortfall is the same current on every line, so it is a larger part of a small reference, and the ratios g_x = I_x / I_R move by that current times (1 / I_R - 1 / I_x).

At tt the shortfall accounts for +0.59, -0.67 and -1.50 points of the 27 C to 85 C move of M1, M2 and M3. The rest (+0.14, +0.06 and +0.19) comes from the replica's form: a core unit at its replica string's own terminal voltages carries 4.4% to 9.8% more than the string of two units in series, and that excess falls by 2.1 to 2.2 points on every line between 27 C and 85 C, so it nearly cancels in the ratios. With the ff models at 85 C the RN diode is at 6 mV, because the low-threshold 0.4/4 um device conducts 2.26 nA at V_GS = 0 there (0.06 nA at tt and 27 C, 0.60 nA at tt and 85 C, from a lone-device deck run by hand, not kept), nearly all of RJ's 2.53 nA. The servo then holds its lines only with the help of that leakage, and the shortfall reaches 2.17 nA.

NB is not a ratio of the core, but it moves by +1.8 points between 27 C and 85 C at tt and by +17.8 with the ff models. Its replica's cascode drain sits lower than the engine's, so the replica string has 108 mV across it at tt and 85 C against the engine's 141 mV, and 56 mV against 102 mV with the ff models at 85 C.

Two trials of the servo mirror were run on hand-edited copies of the gabor_bias netlist, outside the worktree, and were not kept:

.. list-table:: Trials of the servo mirror (core ratio errors, %, M1, M2, M3)
   :header-rows: 1

   * - Netlist
     - tt, 27 C
     - tt, 85 C
     - ss, 27 C
     - ss, 85 C
     - ff, 27 C
     - ff, 85 C, 1.32 V
   * - landed (0.4/4 um RN and RM)
     - -0.31, -0.19, -0.81
     - +0.40, -0.81, -2.14
     - -0.40, -0.13, -0.71
     - -0.31, -0.25, -0.99
     - +0.01, -0.45, -1.32
     - +2.38, -3.28, -7.55
   * - RN and RM at 0.15/10 um
     - -0.71, +0.28, +0.24
     - -0.32, +0.03, -0.27
     - not run
     - not run
     - not run
     - not run
   * - cascoded mirror, 0.4/4 um
     - -0.88, +0.47, +0.67
     - -0.54, +0.28, +0.29
     - -0.90, +0.46, +0.61
     - -0.93, +0.48, +0.64
     - -0.74, +0.42, +0.61
     - +0.17, -0.74, -1.91

The cascoded mirror stacks a second diode RNK on RN, takes RG's drain to its top and puts a cascode RMK, gated from that top, between RM and the gate line, so RM's drain follows RN's (and likewise on every line). Its servo diode still sits at 62 mV at tt and 85 C, but the mirror gain no longer follows it. It holds every core ratio within 0.5% between 27 C and 85 C at tt and ss, and cuts the ff move of M3 from -6.23 to -2.51 points. The static offset left at 27 C (M1 -0.88%, M3 +0.67%) is removed by the calibration at tt. After a new calibration at tt on the trial netlist, kernel 1 gave 38.98 dB at tt, 32.33 dB at ss_hot, 38.45 dB at ff_cold, 26.64 dB at ss, -20 C and 1.08 V, 14.22 dB at ff, 85 C and 1.08 V and 16.60 dB at tt and 85 C. The servo is therefore not what limits kernel 1 at 85 C (below).

Kernel 1 at the corners
~~~~~~~~~~~~~~~~~~~~~~~

The kernels testbench runs the schematic row with the calibrated reference currents of tt, one set per kernel at every condition.

.. list-table:: Kernels testbench on the schematic, bound 30 dB for kernel 1
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss, -20 C, 1.08 V
     - ff, 85 C, 1.08 V
     - tt, 85 C
   * - snr1_db
     - 39.17
     - 31.90
     - 38.48
     - 26.28
     - 11.92
     - 16.49
   * - snr2_db
     - 39.38
     - 38.46
     - 37.15
     - 23.43
     - 23.93
     - 31.71
   * - snr3_db
     - 42.60
     - 42.71
     - 37.26
     - 24.46
     - 20.91
     - 31.10
   * - snr4_db
     - 38.85
     - 38.18
     - 36.76
     - 30.89
     - 29.61
     - 36.18
   * - snr1p_db
     - 39.20
     - 39.16
     - 38.03
     - 26.08
     - 23.19
     - 19.04
   * - ipix_max_na
     - 405.2
     - 417.1
     - 398.9
     - 393.9
     - 553.7
     - 472.2
   * - static_error_k1_pct
     - 6.4
     - 9.7
     - 4.9
     - 3.3
     - 71.1
     - 29.5
   * - state_factor_max
     - 1.07
     - 1.10
     - 1.06
     - 1.03
     - 1.74
     - 1.30
   * - kernel 1 fit, a0, a1, a2 against target (%)
     - +0.03, +0.00, -0.00
     - +0.16, +0.62, +0.00
     - +0.13, +0.11, -0.17
     - +0.51, -0.36, +0.06
     - +3.09, -3.43, -3.87
     - +0.66, +3.05, -0.68

Kernel 1 meets 30 dB at tt, ss_hot and ff_cold and misses it at both crossings and at tt and 85 C. Every run converged from its start values without the settling fallback and stayed in the intended state (state_factor_max at most 1.74). A positive a1 error means a1 is larger in magnitude than its target.

At tt and 85 C kernel 1 falls to 16.49 dB with a1 3.05% too large, while ss_hot keeps 31.90 dB. That is the 16.5 dB that finding 14 of the design review saw in the review's sketch. The cause is the NMOS mirrors of the engine, not the core. In the engine operating-point run at tt and 85 C, N1D has 70 mV across it, under 3 U_T, and N1L and N1R carry 3.69% more than N1D (0.32% at 27 C). N3D's diode-side cascode N3DK has 29 mV across it, and N3SA and N3SB carry 4.10% too much (0.88% at 27 C). The diode-side cascode of each mirror needs the larger gate-source voltage of finding 19 of the design review, which the first sizing does not give. A trial that only raised the vcn line (the XNF diode of gabor_bias at 0.5/4 um in place of 2/0.5 um, not kept) brought N1L's error at tt and 85 C to 1.55% but left N3SA at 3.93%.

Late drift at 85 C
~~~~~~~~~~~~~~~~~~

``corner_study.py powerup`` runs the schematic row from zero with kernel 1's calibrated currents and 10 nA into every pixel. Every node starts at 0 V (``uic``), with no ``.nodeset`` and no ``.ic``. The supply, the five reference currents, the inputs, neg3 and the readout inputs (0.4 V) rise together in 10 us. The run lasts 800 us with the step held to at most 0.2 us, at least 4000 steps (4014 time points at both corners). The DC column is the kernels sweep's first point (10 nA into every pixel) at the same corner.

.. list-table:: Power-up of the schematic row, kernel 1 (nA)
   :header-rows: 1

   * - Output
     - tt, 85 C: 100 us
     - 300 us
     - 600 us
     - DC
     - ss_hot: 100 us
     - 300 us
     - 600 us
     - DC
   * - out0
     - 18.549
     - 24.521
     - 24.521
     - 24.520
     - 15.683
     - 22.016
     - 22.016
     - 22.017
   * - out1
     - 19.988
     - 44.056
     - 44.056
     - 44.054
     - 15.865
     - 38.834
     - 38.834
     - 38.835
   * - out2
     - 2.101
     - 50.332
     - 50.332
     - 50.330
     - 0.052
     - 43.447
     - 43.447
     - 43.448
   * - out3
     - 0.070
     - 47.907
     - 47.907
     - 47.906
     - 0.050
     - 40.714
     - 40.714
     - 40.715
   * - out4
     - 0.886
     - 43.618
     - 43.618
     - 43.616
     - 0.056
     - 36.949
     - 36.949
     - 36.950
   * - out5
     - 19.969
     - 41.159
     - 41.159
     - 41.157
     - 15.833
     - 35.159
     - 35.159
     - 35.160
   * - out6
     - 19.643
     - 40.779
     - 40.779
     - 40.777
     - 15.824
     - 35.207
     - 35.207
     - 35.208
   * - out7
     - 0.071
     - 41.147
     - 41.147
     - 41.146
     - 0.051
     - 35.739
     - 35.739
     - 35.740
   * - out8
     - 0.071
     - 41.147
     - 41.147
     - 41.146
     - 0.051
     - 35.739
     - 35.739
     - 35.740

Outputs 9 to 15 mirror outputs 6 to 0 to every digit. No output moves between 300 us and 600 us by more than 0.0001% (tt and 85 C, 4.1e-5%, ss_hot, 6.2e-5%), and no node by more than 0.3 uV. Every output sits within 0.002 nA of its DC value at 600 us. The row therefore has no slow mode at 85 C in this design.

The row does take long to reach its state. The last output enters 1% of its final value at 218.6 us at tt and 85 C and at 228.6 us at ss_hot, and at 100 us several outputs are still off (out3, out7, out8 and out12 at about 0.07 nA at tt and 85 C). The start is slew-limited. Each servo pulls its gate line up with its pull-up copy of IB_REF (about 2.2 nA) into the line's capacitor, and v1, which carries the widest core device (M1, 9/4 um in each of 16 engines), rises at about 1.8 mV/us between 100 us and 200 us and reaches its final 0.45 V last. Until a line is up, its replica cannot supply the reference, so the testbench's ideal current sources pull the ir and i1 pins to about -1.4 V to -2.1 V. A real reference DAC would stop at its own compliance, so this part of the transient will change when the DACs replace the ideal sources. The power-up here has every reference arriving with the supply. The orders of arrival that the startup testbench must check are not run here.

Mending the hot and crossing corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Kernel 1 now meets 30 dB at five of the six conditions. Both mechanisms above were mended through the first sizing rules of ``topkern.sizing`` and the description of gabor_bias, so the sizing records stay generated (``topkern size --first``).

.. list-table:: Changes against the landed design (commits c236835, bad3a4b and 4907bc5)
   :header-rows: 1

   * - Cell
     - Devices
     - Landed
     - Now
   * - gabor_bias
     - servo mirror of each core line (RN, RM to G3N, G3M)
     - 0.4/4 um diode and mirror
     - cascoded, 0.3/5 um: RN and RNK stacked as diodes, RMK between RM and the gate line, gated from the stack's top
   * - gabor_bias
     - servo copies of IB_REF (RI, RJ to G3I, G3J)
     - 0.5/4 um, a quarter of IB_REF
     - 1/4 um, half of IB_REF
   * - gabor_bias
     - vcn diode NF
     - a replica of NBK (2/0.5 um) stacked on NE
     - seven 0.3/8 um units in series on vss (NF to NF7), with NE fed by an IB_REF copy of its own (S8)
   * - gabor_engine
     - N1D, N1L, N1R, N3D, N3SA, N3SB
     - 0.8/8 um, W/L = 0.1
     - 0.6/10 um in two fingers, W/L = 0.06
   * - gabor_engine
     - N1DK, N1LK, N1RK
     - 2/0.5 um
     - 8/2 um in four fingers, at N3's cascode density
   * - gabor_engine
     - N3DK, N3SAK, N3SBK
     - 2/0.5 um
     - 2/2 um

NB, NBK and every other device keep the first rule. The engine's box grows from 47.5 um x 35.0 um to 57.5 um x 32.5 um (1868.8 um2, under the 2000 um2 of engine_area), gabor_bias from 138.0 um to 147.0 um wide, and the row from 902.0 um x 72.5 um to 1071.0 um x 72.5 um.

Servo mirror
""""""""""""

The cascoded servo mirror of the trial above held its gain only while RN conducted well above its zero-V_GS current. At W/L = 0.06 and with half of IB_REF, RN has 93 mV at tt and 85 C, where the mirror gain is 1.01, and 46 mV with the ff models at 85 C, where it is 1.09 (1.32 with the 0.4/4 um devices and a quarter of IB_REF, in a run by hand that was not kept). The larger pull-up current also halves the power-up time (below).

NMOS mirrors and vcn
""""""""""""""""""""

The NMOS mirror diodes needed a larger gate-source voltage, and the cascodes on one vcn line needed one current density. With the landed sizes, N1DK at 65 nA had about 50 mV more gate-source voltage than N3DK at 16 nA, so one vcn line could not place both mirrors. Lone diodes at kernel 1's currents, run by hand at each corner (not kept), give these gate-source voltages:

.. list-table:: Gate-source voltage of a lone NMOS diode (mV)
   :header-rows: 1

   * - W/L
     - tt, 85 C: 65 nA
     - 16 nA
     - ff, 85 C: 65 nA
     - 16 nA
     - ss, -20 C: 65 nA
     - 16 nA
   * - 0.1
     - 191
     - 123
     - 145
     - 80
     - 309
     - 259
   * - 0.06
     - 213
     - 136
     - 162
     - 89
     - 328
     - 272
   * - 0.03
     - 252
     - 160
     - 204
     - 113
     - 351
     - 282
   * - 0.01
     - 348
     - 213
     - 303
     - 170
     - 414
     - 312

The 2/0.5 um cascode at 16 nA has 72 mV at tt and 85 C and 35 mV with the ff models at 85 C. A cascode saturates at about 3 U_T (93 mV at 85 C), so N3D at 16 nA cannot keep both its mirror device and its cascode saturated with the ff models at 85 C at any W/L that the engine's box can hold.

Each trial below was run with ``signoff sim signoff/gabor_row.toml engine_op --schematic`` at the named conditions, on sizing records edited by hand over the new servo (commit f235371 and the changes of commit c236835 to gabor_bias), regenerated with ``topkern views --commit`` and not kept. The testbench uses the ideal references of kernel 1 with no calibration. N1 and N3 are the copy errors of N1L and N3SA against their diodes, with vcn from NF stacked on NE unless the row says otherwise.

.. list-table:: NMOS mirror trials, copy errors (%)
   :header-rows: 1

   * - Trial
     - Engine box (um)
     - tt, 85 C: N1, N3
     - ff, 85 C, 1.08 V: N1, N3
     - ss, -20 C, 1.08 V: N1, N3
   * - first cut (W/L = 0.1, 2/0.5 um cascodes)
     - 47.5 x 35.0
     - 3.73, 4.02
     - 6.02, 12.03
     - -0.17, 0.07
   * - N1 W/L 0.05 (two 6 um units), N3 W/L 0.02 (three 10 um units)
     - 127.0 x 26.0
     - 2.47, 1.53
     - 2.34, 3.92
     - -0.13, -0.12
   * - N1 W/L 0.03 (two 10 um units), N3 W/L 0.015 (four 10 um units)
     - 159.0 x 26.0
     - 1.26, 1.38
     - -1.09, 3.18
     - -0.12, -0.10
   * - W/L 0.06, 2/0.5 um cascodes
     - 57.5 x 32.5
     - 3.21, 3.04
     - 3.80, 10.02
     - -0.16, -0.10
   * - W/L 0.06, 2/2 um cascodes
     - 57.5 x 32.5
     - 2.05, 2.65
     - 1.92, 9.03
     - -0.28, -0.19
   * - W/L 0.06, N1 cascodes 8/2 um, N3 cascodes 2/2 um, NF 2/2 um (kept)
     - 57.5 x 32.5
     - 0.96, 2.69
     - 2.26, 9.06
     - -0.37, -0.12
   * - as kept, NF 1/2 um
     - 57.5 x 32.5
     - 0.67, 2.40
     - 2.09, 9.24
     - -0.67, -0.20
   * - as kept, N3 W/L 0.03 (two 10 um units)
     - 89.0 x 30.5
     - 0.96, 1.46
     - 2.28, 4.43
     - -0.37, -0.17

At tt and 85 C the 2 um cascodes cut the N1 error from 3.21% to 2.05%, because part of it came from drain-induced barrier lowering of the 0.5 um cascodes, whose drains sit about 120 mV apart. The wider N1 cascodes, at N3's density, give N1D more drain-source voltage and cut it to 0.96%. N3 at W/L = 0.03 would halve its error when hot, but its box misses the engine_area bound of 2000 um2. A narrower NF raises vcn, which helps both mirrors when hot. On NE, though, vcn follows the threshold voltage, so at ss, -20 C and 1.08 V it leaves the copy-side cascodes N1LK, N3SAK and NBK with 7 mV to 32 mV under V(S) = 0.264 V, and a0 was 0.85% too large there (attempt 1 below). A long diode straight on vss follows the threshold voltage far less, and with seven units the N1 and N3 mirror devices have 96 mV to 167 mV at five of the kernel table's conditions, and N3D 85 mV at ff, 85 C and 1.08 V. Its number of units sets the level. With four units N1D had 96 mV at the cold crossing and a1 was 0.94% small there, and a trial with five units, run by hand with the calibration of four, moved a1 there by 0.27 points towards its target.

Attempts
""""""""

Each attempt was calibrated on its own circuit with ``topkern calibrate`` (seven runs, kernel 1 fitted to 0.014% to 0.037%) and then run with ``bash benches/corner_table.sh``. The landed row repeats the table of the section above.

.. list-table:: Kernel 1 SNR (dB) on the schematic, calibrated at tt, bound 30 dB
   :header-rows: 1

   * - Attempt
     - tt
     - ss_hot
     - ff_cold
     - ss, -20 C, 1.08 V
     - ff, 85 C, 1.08 V
     - tt, 85 C
   * - landed design, commit 581c058
     - 39.17
     - 31.90
     - 38.48
     - 26.28
     - 11.92
     - 16.49
   * - 1: servo, mirrors and cascodes, NF 2/2 um on NE, commit e34972e
     - 39.25
     - 38.86
     - 38.99
     - 25.90
     - 27.72
     - 27.88
   * - 2: vcn from four 0.3/8 um units on vss, commit 1a3462a
     - 39.59
     - 36.94
     - 39.11
     - 25.86
     - 24.33
     - 38.81
   * - 3: vcn from seven units, commit a5d5760 (kept)
     - 39.11
     - 33.08
     - 38.10
     - 37.28
     - 27.33
     - 30.83

.. list-table:: ipix_max_na of the same runs (nA)
   :header-rows: 1

   * - Attempt
     - tt
     - ss_hot
     - ff_cold
     - ss, -20 C, 1.08 V
     - ff, 85 C, 1.08 V
     - tt, 85 C
   * - landed design
     - 405.2
     - 417.1
     - 398.9
     - 393.9
     - 553.7
     - 472.2
   * - 1
     - 406.1
     - 409.9
     - 401.0
     - 395.1
     - 494.9
     - 426.3
   * - 2
     - 390.6
     - 395.3
     - 386.2
     - 383.4
     - 477.0
     - 410.3
   * - 3
     - 397.2
     - 403.9
     - 391.3
     - 395.8
     - 486.9
     - 416.8

.. list-table:: Core ratio moves from 27 C to 85 C (percentage points, M1, M2, M3)
   :header-rows: 1

   * - Models
     - Landed design
     - Attempts 1, 2 and 3
   * - tt, 1.2 V
     - +0.71, -0.62, -1.32
     - +0.27, -0.11, -0.20
   * - ss, 1.08 V
     - +0.09, -0.12, -0.27
     - -0.04, +0.04, +0.07
   * - ff, 1.32 V
     - +2.37, -2.83, -6.23
     - +0.56, -0.75, -1.60

The three attempts share the servo, and their core ratio moves agree to 0.01 points. Every core ratio holds within 0.3 points from 27 C to 85 C at tt and ss.

Results
"""""""

The kept state is commit a5d5760, which holds the circuit of commit 4907bc5 and its calibration. Its figures come from one run of ``bash benches/corner_table.sh`` on that commit. The kernel table of the section above is left as it was, for the landed design.

.. list-table:: Kernel 1 on the schematic at commit a5d5760, calibrated at tt
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss, -20 C, 1.08 V
     - ff, 85 C, 1.08 V
     - tt, 85 C
   * - snr1_db
     - 39.11
     - 33.08
     - 38.10
     - 37.28
     - 27.33
     - 30.83
   * - static_error_k1_pct
     - 2.9
     - 5.0
     - 1.4
     - 1.4
     - 36.2
     - 10.3
   * - state_factor_max
     - 1.05
     - 1.09
     - 1.03
     - 1.02
     - 1.37
     - 1.12
   * - kernel 1 fit, a0, a1, a2 against target (%)
     - +0.04, +0.00, +0.00
     - +0.13, -0.21, +0.03
     - +0.09, +0.22, -0.09
     - +0.02, -0.13, -0.16
     - +0.94, +0.24, -0.58
     - +0.35, -0.10, +0.03

Every run converged and stayed in the intended state. The other kernels at the same conditions are in ``build/corner_table``. The power-up from zero at 85 C reaches 1% of its final value at 110.0 us at tt and at 120.2 us at ss_hot (218.6 us and 228.6 us in the landed design), and no output moves between 300 us and 600 us by more than 0.0001%.

What is left
""""""""""""

Kernel 1 misses 30 dB only at ff, 85 C and 1.08 V, by 2.7 dB, with a0 0.94% too large. There N3D's gate-source voltage falls to 92 mV, so N3DK has 7 mV, N3D 85 mV against 142 mV for N3SA, and the N3 copies carry 9.65% too much. NB sinks 22.2% more than IB_REF, because its replica string in gabor_bias sits lower than the engine's, and the core devices M1 and MR have only 84 mV and 105 mV across them. An N3 mirror near W/L = 0.01 would keep N3DK saturated there, but at L = 10 um per unit it needs six units in series, which the engine_area bound does not allow with the present arrays.

Open points for the sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~

- The N3 mirror diode needs more gate-source voltage than W/L = 0.06 gives at 16 nA with the ff models at 85 C, in a box that the engine_area bound allows.
- With the ff models at 85 C the servo diode RN still sits at 46 mV and the mirror gain at 1.09, which moves M3 by -1.6 points from 27 C.
- The NB replica's string must see the engine's V_DS.
- vcn follows IB_REF, which differs between kernels (12.1 nA for kernel 1, 31.0 nA for kernel 2), so the other kernels' figures at the crossings must be checked against this vcn.
- The 110 us to 120 us start is set by the servos' pull-up current and the gate-line capacitance, and it must be weighed against the startup testbench's limits once that testbench exists.

The model against ngspice
-------------------------

For the first sizing rule the mismatch model of the row (``topkern study``) gave a kernel-1 median SNR of 12.4 dB at tt, 14.2 dB at ss_hot and 10.6 dB at ff_cold (30 samples, seed 1). The mismatch testbench on the extracted row of that sizing measured medians of 17.95, 18.85 and 15.99 dB (Kernels, section Mismatch testbench), so the model was about 5.5 dB pessimistic against a study bound of 2 dB at tt. This section splits the error energy of the schematic row by device group, finds where the model went wrong and gives what is left after the model was mended.

Every figure here is for the first sizing, with the cells and the calibration of commit f235371 (the branch point before the sizing study) and the model's sizes from ``topkern.sizing.write_first``.

Running the decomposition
~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/mismatch_groups.py`` runs kernel 1 on the schematic row exactly as the mismatch testbench does (nominal pilot, ``benches/mismatch.sp``, the kit's tt mismatch sections and ``.option seed=N``), but with ``mm_ok=0`` on every device outside one group, so only that group draws its mismatch. A run with no group gives the nominal taps. The error energy of a sample is the sum over the 16 pixels of (tap - nominal tap)^2, over the sum of the ideal taps squared, so the nominal row's own error (0.00012, 39.17 dB) is left out. You run it with::

    mkdir -p build/first/cells
    for cell in gabor_engine gabor_bias gabor_row16; do
        git show f235371:cells/$cell.spice > build/first/cells/$cell.spice
    done
    git show f235371:design/calibration.toml > build/first/calibration.toml
    .venv/bin/python benches/mismatch_groups.py --cells build/first/cells \
        --calibration build/first/calibration.toml --out build/mismatch_groups_first \
        --record first --seeds 30

Each ngspice run uses one thread and three run at once. A run takes about 7 s, or a few minutes where the row needs gmin stepping or settling. The script reuses finished runs, and ``--no-run`` summarises them without simulating. The group names and their devices are:

.. list-table:: Device groups
   :header-rows: 1

   * - Group
     - Devices with mismatch (every pixel)
     - Model terms
   * - core
     - MR, M1, M2, M3
     - MR, M1, M2, M3
   * - out
     - PR, PO
     - PR, PO
   * - p1
     - P1, P1C
     - P1, P1C
   * - n1 (n1d, n1lr)
     - N1D, N1L, N1R (N1D alone; N1L and N1R)
     - N1D, N1L, N1R
   * - p2
     - P2, P2L, P2R
     - P2, P2L, P2R
   * - p3
     - P3, P3C
     - P3, P3C
   * - n3
     - N3D, N3SA, N3SB
     - N3D, N3SA, N3SB
   * - cascodes
     - every engine device whose name ends in K
     - none
   * - rest
     - NB, SW, PU, INVN, INVP
     - none
   * - bias
     - every device of gabor_bias
     - replica chains IR, I1, I2, I3

Decomposition at tt
~~~~~~~~~~~~~~~~~~~

Seeds 1 to 30 were run for every group, and seeds 31 to 60 also for the whole row and for n1. Two runs found no DC state in either settling run (all, seed 24, and bias, seed 29) and are left out. The share is each group's energy over the sum of the groups (n1 counted once, n1d and n1lr beside it), in the model and in ngspice alike. The model columns are the budget at 27 C before and after the mend described below.

.. list-table:: Mean error energy over sum ideal^2, kernel 1, tt, schematic row, first sizing
   :header-rows: 1

   * - Group
     - Samples
     - Measured (standard error)
     - Measured share (%)
     - Model before
     - Model after
     - Model share after (%)
   * - core
     - 30
     - 0.00264 (0.00039)
     - 10.7
     - 0.00375
     - 0.00331
     - 12.8
   * - out
     - 30
     - 0.00055 (0.00007)
     - 2.2
     - 0.00092
     - 0.00045
     - 1.7
   * - p1
     - 30
     - 0.00510 (0.00105)
     - 20.6
     - 0.01062
     - 0.00364
     - 14.0
   * - n1
     - 30
     - 0.00794 (0.00114)
     - 32.1
     - 0.02842
     - 0.01145
     - 44.1
   * - n1, seeds 1 to 60
     - 60
     - 0.00965 (0.00146)
     - 
     - 0.02842
     - 0.01145
     - 
   * - n1d
     - 30
     - 0.00513 (0.00117)
     - 20.8
     - 0.01502
     - 0.00605
     - 23.3
   * - n1lr
     - 30
     - 0.00599 (0.00090)
     - 24.3
     - 0.01340
     - 0.00540
     - 20.8
   * - p2
     - 30
     - 0.00060 (0.00009)
     - 2.4
     - 0.00101
     - 0.00060
     - 2.3
   * - p3
     - 30
     - 0.00127 (0.00024)
     - 5.1
     - 0.00120
     - 0.00081
     - 3.1
   * - n3
     - 30
     - 0.00177 (0.00033)
     - 7.2
     - 0.00353
     - 0.00233
     - 9.0
   * - cascodes
     - 30
     - 0.00015 (0.00003)
     - 0.6
     - 0
     - 0
     - 0
   * - rest
     - 30
     - 0.00000
     - 0.0
     - 0
     - 0
     - 0
   * - bias
     - 29
     - 0.00468 (0.00097)
     - 18.9
     - 0.00410
     - 0.00323
     - 12.5
   * - sum of the groups
     - 
     - 0.0247
     - 100
     - 0.0536
     - 0.0259
     - 100
   * - whole row
     - 29
     - 0.0349 (0.0056)
     - 
     - 0.0537
     - 0.0259
     - 
   * - whole row, seeds 1 to 60
     - 59
     - 0.0449 (0.0087)
     - 
     - 0.0537
     - 0.0259
     - 

Before the mend, the model put 0.0536 of error energy into the groups that ngspice measured at 0.0247, a factor of 2.2. The NMOS mirrors N1D, N1L and N1R carried most of it (3.6 times their measured energy), then the P1 pair (2.1 times), and the output copy (1.7 times). The core (1.4 times) and the P2 mirrors (1.7 times) were also high, while the P3 mirrors and the replica chains were within one standard error.

Mechanism
~~~~~~~~~

The decomposition shows no wrong path in ``kernel._paths``. Once each device's sigma is taken at its own current and as a small-signal error, n1lr and p2 lie within one standard error of the model, and p1 and out 1.4 standard errors above it, which the slope factor below accounts for in part. Three errors lay in the sigmas:

1. **Operating current.** ``mismatch.network`` took the background IPE from the 10 nA photocurrent alone. The row's summing node also sinks Ib (12.1 nA for kernel 1), so the centre IPE is 32.74 nA, which is the calibration's IR_REF, and not 14.8 nA. The model's moderate-inversion factor of the NMOS mirrors therefore came from 2.2 times too little current (N1 at 27 nA in place of 60 nA).
2. **Static against incremental.** A tap is the change of an output for a 5 nA step, so it is set by each mirror's small-signal copy gain. A threshold offset moves the copy current by g_m sigma_VT, and its small-signal gain by d(g_m)/dI sigma_VT. With the interpolation of the model, d(g_m)/dI is 1 / sqrt(1 + 4 IC) / (n U_T), against 2 / (1 + sqrt(1 + 4 IC)) / (n U_T) for g_m/I_D. The model took the static figure.
3. **PMOS in weak inversion.** The model took every PMOS in weak inversion. A 2/4 um PMOS at 60 nA has an inversion coefficient of about 0.5.

``benches/mirror_pairs.py`` draws 400 diode and copy pairs in one deck (the copy's drain held at the diode's voltage, as behind a cascode, tt mismatch sections, seed 1, 27 C) and takes the copy current at the given input and 5% above it. The table gives its results and the mended model's pair sigmas for the devices and currents of kernel 1.

.. list-table:: Copy error of 400 mirror pairs (%), ``benches/mirror_pairs.py KIND W L CURRENT --pairs 400``
   :header-rows: 1

   * - Pair
     - Static, ngspice
     - Static, model
     - Incremental, ngspice
     - Incremental, model
   * - NMOS 0.8/8 um at 60.4 nA (N1)
     - 4.64
     - 4.32
     - 3.45
     - 3.25
   * - NMOS 0.8/8 um at 15.9 nA (N3)
     - 6.01
     - 5.55
     - 5.17
     - 4.85
   * - PMOS 2/4 um at 60.4 nA (P1)
     - 2.61
     - 2.25
     - 2.02
     - 1.78
   * - PMOS 2/4 um at 32.7 nA (PR, PO)
     - 2.93
     - 2.51
     - 2.44
     - 2.13
   * - PMOS 2/4 um at 21.6 nA (P2)
     - 3.11
     - 2.65
     - 2.70
     - 2.34
   * - NMOS 4.8/4 um at 32.7 nA (MR)
     - 3.92
     - 3.63
     - 3.79
     - 3.52

The model columns are the mended model's, before it carried the kit's width and length terms. With those terms (``topkern.devices.relative_sigma`` on the commit of this report) the model's static and incremental pair sigmas are 4.38% and 3.32% for N1, 5.59% and 4.90% for N3, 2.26% and 1.81% for P1, 2.52% and 2.15% for PR and PO, 2.66% and 2.36% for P2, and 3.63% and 3.52% for MR.

The incremental error of the N1 pair is 26% below its static error, and that of the P1 pair 23% below it. The old model gave the N1 pair 5.12% (static, at 27 nA) and the P1 pair 3.04% (weak inversion), so its N1 variance was 2.2 times and its P1 variance 2.3 times the incremental variance measured here.

The specific current of the PMOS, 250 nA per square, comes from the gm/ID of a 2/4 um diode on the kit's nominal tt models (``benches/mirror_pairs.py pmos 2 4 1 --slope``): 238 to 267 nA per square at 15 nA to 60 nA. The same run on a 0.8/8 um NMOS gives 783 to 823 nA per square, which confirms the 800 nA of the NMOS.

The mended model
~~~~~~~~~~~~~~~~

``mismatch.kernel1_network`` now builds kernel 1's row with the Ib of ``design/calibration.toml``, every pixel device takes its own background current (IPE for MR, PR and PO, g_x IPE for the devices of path x), and each pixel device takes the incremental sigma of ``mismatch.relative_sigma(..., incremental=True)``, NMOS and PMOS alike. The replica chains set the static bias of the weak-inversion core, so they keep the static sigma, now also at their current. ``tests/test_mismatch.py`` holds the incremental sigma to the slope of the static error current by a finite difference, and the network's centre IPE to IR_REF. The sizing optimiser uses the same network. Its record ``design/engine.toml`` was not regenerated here.

.. list-table:: Kernel 1 median SNR of the first sizing (dB)
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - model before (``topkern study``, 30 samples, seed 1)
     - 12.40
     - 14.20
     - 10.60
   * - model after (``topkern study``, 30 samples, seed 1)
     - 16.45
     - 18.04
     - 14.84
   * - model after, 600 samples, seed 1
     - 17.80
     - not run
     - not run
   * - schematic row, ``benches/mismatch_groups.py`` (whole row, seeds 1 to 60 less seed 24)
     - 15.69
     - not run
     - not run
   * - extracted row, mismatch testbench (Kernels, section Mismatch testbench)
     - 17.95
     - 18.85
     - 15.99

The gap to the extracted row at tt falls from 5.55 dB to 1.50 dB (0.81 dB at ss_hot, 1.15 dB at ff_cold), inside the 2 dB of the study. Note that a median of 30 samples is itself uncertain by about 1 dB, as the 600-sample figure shows.

What is left
~~~~~~~~~~~~

- **Slope factor.** Every pair in the table above is 6% to 8% (NMOS) and 13% to 18% (PMOS) above the mended model, and 4% to 8% and 12% to 17% above the model with its width and length terms, static and incremental alike. The gm/ID run gives n = 1.21 for the NMOS and 1.22 for the PMOS at 2 nA, where the model takes 1.3 and 1.4 (``topkern.devices.SLOPE``, which also sets the static output sigma and the settling model). A trial with 1.21 and 1.22 in the mismatch model alone, not committed, gave 15.51 dB at tt (expected 15.08 dB), 17.12 dB at ss_hot and 13.80 dB at ff_cold, and 0.0310 of error energy at tt. The slopes stay until the owners of those models take the kit's values too.
- **Whole row above the sum of its groups.** The groups add up to 0.0247, and the whole row measured 0.0349 (29 samples) and 0.0449 (59 samples), with a long tail (9.30 dB at worst in seeds 1 to 30 and 3.45 dB in seeds 31 to 60). The model's own network solve carries some of this (0.0327 against 0.0257 for the linear model, 600 samples), because the second-order terms of the near-resonant matrix add energy. The rest is not explained here.
- **Groups the model leaves out.** The cascodes gave 0.00015 and NB with the sign switch nothing measurable. The bias block gave 0.00468 against 0.00323 for the four replica chains, which is 1.4 standard errors apart. Its servos, cascode lines and the V(S) reference were not split further.
- **Schematic against extracted row.** The schematic row gave a median of 15.69 dB and the extracted row 17.95 dB at tt. No decomposition was run on the extracted row, and the seeds of the two netlists do not draw the same offsets, so this difference is not explained here.
- The decomposition was run at tt only and for the first sizing only. ss_hot, ff_cold and the optimiser's sizing were not run on ngspice here.

The model against a kit Monte Carlo
-----------------------------------

The width and length terms of the model are checked against the kit's own mismatch library on one NMOS mirror: a diode and one copy of equal size at 64 nA, tt and 27 C, the copy's drain held at 0.3 V. The testbench ``benches/mirror_mc.sp`` is run in two shapes, the record's N1 and N3 device (0.6/10 um with 2 fingers) and a stack of eight 0.3/10 um units in series, each unit an instance of its own. Each shape runs 100 samples with the fixed seeds 1 to 100, one ngspice process and one folder a sample. You run it with::

    make mirror-mc          # python -m topkern.mirror_mc --out build/mirror_mc --jobs 2, about 20 s

``make test`` runs it before sign-off. It fails when the model's sigma of the copy error, sqrt(2) times one device's static sigma from ``topkern.devices.relative_sigma``, lies more than 15% from the sigma of the 100 samples in either shape, and when a sample is missing or cannot be read.

.. list-table:: Sigma of the copy error of 100 kit mismatch samples at 64 nA, tt, 27 C (``make mirror-mc`` on the commit of this report)
   :header-rows: 1

   * - Shape
     - ngspice (%)
     - Model without width and length (%)
     - Model (%)
   * - 0.6/10 um, 2 fingers
     - 3.922
     - 3.819 (-2.6%)
     - 3.934 (+0.3%)
   * - 0.3/10 um x 8 in series
     - 1.017
     - 0.666 (-34.5%)
     - 0.943 (-7.3%)

Without the width and length terms the model gave the stack a third less error than the kit draws, and with them both shapes lie within 8%. The stack's 1.017% agrees with the 1.02% that finding 37 of the design review measured for two 24 um2 devices at W/L 0.0038 and 64 nA. The mean copy error is +1.01% for the record's shape and -1.85% for the stack, because the copy's drain at 0.3 V sits above the 0.6/10 um diode's V_GS (0.25 V, seed 1) and below the stack's (0.52 V), and it does not enter the check.
