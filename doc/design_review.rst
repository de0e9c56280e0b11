Design review
=============

Before any design work, three reviewers who had no part in the Topkern
architecture read its requirements and its plan. Each looked for one kind of
failure (ordinary operation, limits and mode changes, budgets) and worked
concrete cases on the kernel model and on transistor-level sketches of the row
with ideal reference sources. The last three findings came up while the fixes
were tried on a cascoded sketch. The sketches are not project code and are not
kept, and each finding below was checked against their numbers. The fixes are
part of the Topkern architecture, and no limit of the specification was eased.

The last column names the test or run that covers each finding and the part of
the project that builds it. Part 1 is the gabor_engine cell with its layout,
the engine operating-point testbench (``benches/engine_op.sp``, reported in
the Engine operating point report), the engine_area row of sign-off, the CI
and the unit tests of the process constants, and these items exist. Part 2
(kernel maths, calibration, gabor_bias and the kernels bench) exists too, and
is reported in the Kernels report. Part 3, the laid-out row gabor_row16 with
the planted faults m1_missized and s_link_open, exists and is reported in the
Kernels report (Row layout, Results on the extracted row, Planted faults).
Part 4, the sizing study with the mismatch testbench, and part 5, the step
testbench, exist and are reported in the Sizing study and Settling reports.
The start-up part (hold, soft start, startup and patterns testbenches) and
the crossing runs of the extracted row outside CI are not built yet. When you
change a fix, rerun the items that cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 28 24 18

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - NMOS diodes and references below saturation, so the ratios drift with
       corner and temperature.
     - serious
     - An NMOS diode at an inversion coefficient of 0.1 has 0.112 V at tt,
       0.084 V at ss and 85 C and 0.038 V at ff and 85 C. Calibrated at tt,
       kernel 1 gave 6 dB to 12 dB at ss_hot and 9 dB to 18 dB at ff_cold.
     - Cascodes hold every mirror device within 10 mV of its partner's V_DS
       and at 0.15 V or more. Each reference is a replica of its core device
       at the same current density, V_S and V_DS.
     - engine_op report (part 1, exists). kernel1_snr at three corners (part 2
       and part 3), kernel1_snr_median (part 4) and the crossing runs, none
       built yet.
   * - 2
     - Calibration on operating-point ratios, while the kernel is a
       small-signal quantity.
     - serious
     - Uncascoded sinks make the small-signal a0 exceed the static one by
       about 0.07 to 0.1. Calibrated this way, the row fell to 8.7 dB at tt
       from 18.2 dB uncalibrated.
     - Calibrate at tt by fitting a0, a1 and a2 to the measured impulse
       response, with one set of ratios and one sign per kernel for every
       corner. The static gain is calibrated apart for the current figure.
     - Calibration unit tests on a synthetic network and kernel1_snr in the
       kernels bench (part 2, not built yet).
   * - 3
     - VB's reference sat on the level-shift node, while NB's source is on
       VSS.
     - serious
     - Ib became IB_REF exp(0.2 V / U_T), 845 nA to 1.8 uA for an IB_REF of
       8.2 nA. The pixel drew 8 uA to 13 uA and kernel 1 fell to 5 dB.
     - VB's replica has its source on VSS, as NB has, and IB_REF stays out of
       the level-shift node.
     - Bias check of Ib against IB_REF and pixel_current in the kernels bench
       (part 2, not built yet).
   * - 4
     - The median row did not fit the 2000 um2 engine.
     - serious
     - NMOS mismatch is 13.5 %/sqrt(um2) at ff_cold against 11.4 % at tt. A
       20 dB median at ff_cold needs about 650 um2 of gate (1000 um2 for a
       0.98 chance that 16 of 30 seeds pass), which packs into 1539 um2 to
       2420 um2 before global routing.
     - Size at ff_cold's sigma with the drawn-area model inside the
       optimisation, and share dummies between device rows. The g1 chain
       (P1, P1C, N1D, N1L, N1R) gets area and topology first. Systematic
       error is budgeted at 30 dB or better at every corner.
     - engine_area and the process-constant unit tests (part 1, exists).
       Sizing study against the mismatch bench at three corners (part 4, not
       built yet).
   * - 5
     - The level shift followed VT and collapsed at a fast, hot, low-supply
       crossing.
     - major
     - At ff, 85 C and 1.08 V the diode-made shift fell from 0.200 V to
       0.12 V, V(S8) to 0.085 V to 0.103 V, and kernel 1 to 4.3 dB.
     - A generator that does not track VT (a reference current into a kit
       resistor, or a servo) holds V(S) between 0.25 V and 0.39 V at every
       corner and crossing. A crossing that still fails gets its own row.
     - Crossing runs outside CI (not built yet).
   * - 6
     - The M3 sign switch lacked its complement and leaked when hot.
     - major
     - N3X tied straight to neg3 gave +g3 for every kernel (a0 = 3.965,
       kernel 1 at 4.0 dB). Off at 85 C, a 0.15/10 um NMOS leaks 187 pA at tt
       and 1.15 nA at ff, 9 % of kernel 1's N3 current and all of kernel 4's
       0.74 nA.
     - A series switch in N3S's path, driven from neg3 through a local
       inverter, leaks at most 0.1 % of the smallest g3 current at every hot
       corner. Topkern chooses the sign after calibration.
     - Plus-sign case (kernel 1 with C = 0.5) in the kernels bench (part 2)
       and the crossing runs, neither built yet.
   * - 7
     - The current figure ignored the static gain error of the uniform mode.
     - major
     - Kernel 1's uniform mode (a0 + 2 a1 + 2 a2 = 0.667 against
       a0 = 3.037) turns 1 % of static error in the g1 copies into 5.5 % more
       IPE. Calibrated, the row drew 472 nA per pixel at tt and 584 nA at
       ss_hot.
     - Cascoded sinks make the static and small-signal gains equal. The
       current model is held at 400 nA or less at ss_hot.
     - Copy currents against their reference path in the engine_op report
       (part 1, exists). pixel_current (part 2) and the current model
       (part 4), neither built yet.
   * - 8
     - Sign-off did not fit in CI's hour.
     - major
     - The kernels bench solves four kernels, 90 mismatch samples took about
       35 single-core minutes, and sign-off ran twice.
     - The median row has its own mismatch bench that solves kernel 1 only.
       Sign-off runs once, inside the README's test command.
     - Stage times printed by ``.ci/run`` (part 1, exists).
   * - 9
     - The settling estimate was about three times too optimistic.
     - minor
     - Pre-layout rows settled to 1 % in 21 us to 36 us, not 10 us. Kernel 1's
       slow mode runs through S(n), P1 and N1D with a loop gain near 0.89.
     - The sizing study uses a multi-pole model of the linearised row, held to
       35 us at ss_hot and compared with the step bench.
     - settling in the step bench and the multi-pole model against it
       (part 4, not built yet).
   * - 10
     - The Ib figures disagreed with their own rule.
     - minor
     - Kernel 1's negative taps sum to 0.702, so the rule asks 8.4 nA, and
       5 nA drives an output to -3.05 nA. Kernel 4 kept only 1.31 nA on the
       truncated row, under the 2 nA margin.
     - The rule is applied to the truncated 16-pixel matrix.
     - Unit test of the Ib rule with the worst input pattern (part 2, not
       built yet).
   * - 11
     - Two separately converged operating points give no valid impulse
       difference, and the row has a second DC solution.
     - major
     - At tt the first operating point converged only through ngspice's
       transient fallback. A DC sweep of pixel 8 then landed with every output
       near 1.76 uA, where a transient settled at 52 nA. Power-up peaked at
       3.3 uA.
     - The impulse difference comes from one DC sweep started from the
       intended state (.nodeset from Topkern's model), and a run fails when
       any output lies more than 30 % from the model. A power-up transient at
       every corner shows that the row reaches the intended state.
     - The kernels bench (part 2) exists; the start-up report and the step
       bench (part 4) are not built yet.
   * - 12
     - Cascoding alone did not hold the ratios over temperature.
     - serious
     - Fully cascoded and calibrated at tt to 39.5 dB, the sketch gave 15.3 dB
       at ss_hot, 21.5 dB at ff_cold and 6.6 dB at ff, 85 C and 1.08 V. Temperature
       alone does it, since tt at 85 C gave 12.3 dB with a background output
       of 114.5 nA against 51.2 nA.
     - Replicas run at the core's current density (finding 1). The sizing
       study shows 30 dB or better at every corner and crossing on the
       schematic before layout, finds the temperature mechanism where it
       falls short, and matches the static operating point to the model.
     - Copy ratios at three corners in the engine_op report (part 1, exists).
       The sizing study's corner table (part 4), kernel1_snr and pixel_current
       (part 2), none built yet.
   * - 13
     - A weak-inversion NMOS mirror has no room for a saturated cascode on its
       diode side.
     - serious
     - A low-threshold NMOS diode at tens of nA has 0.1 V to 0.2 V of V_GS,
       while the mirror device and its cascode need about 0.10 V to 0.12 V
       each. N1D's diode-side cascode sat near 0.07 V, the N1 copy gain read
       1.04 at tt and 1.12 at 85 C, and the pixel drew 1059 nA at 85 C.
     - Only the four core devices stay in weak inversion. The NMOS mirrors run
       in moderate inversion (W/L of about 0.1 to 0.3, long L), which keeps
       both cascodes saturated and held 334 nA to 373 nA per pixel in the
       sketch.
     - engine_op report (part 1, exists). pixel_current and kernel1_snr in the
       kernels bench (part 2, not built yet).
   * - 14
     - A slow mode at 85 C, and a core ratio that moves with temperature.
     - major
     - With moderate-inversion mirrors, tt at 85 C still gave 16.5 dB
       (a2 +14 %). M2's core-to-replica ratio went from 0.87 at 27 C to 0.98 at
       85 C while the others held. Currents were still moving 139 us to 599 us
       after power-up at 85 C.
     - The sizing study finds the mechanism before it sizes, from the M2 ratio
       against its replica over temperature and the row's slowest mode at
       85 C. The step bench runs long enough to show a slow mode, and settling
       is judged at every corner.
     - The sizing study's corner table and settling in the step bench
       (part 4, not built yet).

The two planted faults were worked in the same linear model. With the r1 link
from pixel 7 to S(8) removed, s_link_open gives 6.2 dB, and with M1 drawn and
netlisted 25 % wider than the sizing record, m1_missized gives -3.2 dB. Both
therefore fail the 24 dB kernel1_snr row. The second fault is caught only
because Topkern computes the reference ratios from the sizing record, so you
must never derive them from the drawn cell. Both faults belong to part 3 and
are not built yet.

Second reading of the plan
--------------------------

A second reading of the plan and the specification, with no simulation, gave
four more cases. Each was recomputed on the truncated-row kernel model before
the plan changed, and each held. The table gives the case as it stands in the
project now.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 26 18

   * - #
     - Case
     - Why it fails
     - What the project does
     - State
   * - 15
     - A row that latches in its second DC state passes sign-off.
     - Every bench starts from the intended state. With V1 settled before V2
       and V3, kernel 1's uniform mode is 1 + g1 - 2 g1 = -0.84, so the row
       regenerates during power-up and can stay high.
     - The hold and soft start in gabor_bias and a startup bench without
       start values belong to the start-up part. The kernels bench prints the
       largest factor between an output and the model, and the project's row
       kernels_state fails it above two.
     - not built yet (lock rows ``startup*``)
   * - 16
     - The current figure was measured with a calibration of its own.
     - A static set that differs from the SNR set hides a current of about
       480 nA per pixel behind a reading of 297 nA.
     - ``topkern calibrate`` writes one set and one sign per kernel in
       ``design/calibration.toml``, and the kernels bench measures SNR,
       current and static error with that set at every corner.
     - fixed
   * - 17
     - Ib leaves no room for mismatch, and nothing applies an input below
       10 nA.
     - Kernel 1 with Ib = 8.3 nA keeps only 2 nA at out8 under its worst
       0 nA/15 nA pattern, and mismatch gives that output a sigma of about
       1.2 nA.
     - The kernel step sets Ib from a floor of 0.5 nA plus z sigma
       (z = 4.64), and the calibration uses the 1.5 nA sigma of the plan's
       budget (Ib = 12.1 nA for kernel 1). The patterns bench belongs to the
       start-up part.
     - Ib rule fixed; patterns bench not built yet (lock rows
       ``patterns*``)
   * - 18
     - The realisability rule accepted kernels that the row cannot hold.
     - Kernel 1's shape with C = 8 meets every ratio bound but has a smallest
       eigenvalue of 0.058 while N3S feeds back 2 g3 = 1.87.
     - The kernel step also refuses a smallest eigenvalue below 5 % of
       2 (g1 + g2 + g3), a modelled current above 400 nA per pixel and a core
       inversion coefficient above 0.1, and names the bound. C = 8 is refused
       by the eigenvalue bound in the unit tests.
     - fixed
   * - 19
     - The NMOS mirrors of the first sizing are not deep enough in moderate
       inversion for a saturated diode-side cascode.
     - N3D at W/L = 0.1 and 17 nA leaves its cascode 4 mV to 8 mV; the N3
       copies carry 2.2% to 2.5% too much at every corner.
     - The N1 and N3 mirrors are 0.6/10 um (W/L = 0.06) with 2 um cascodes,
       the N1 cascodes four times wider.
     - ``benches/corner_table.sh`` and ``make engine-op`` (Sizing study,
       Mending the hot and crossing corners); N3 still misses at ff, 85 C,
       1.08 V
   * - 20
     - A replica's cascode drain sat at its gate line, so the core ratios
       moved.
     - Up to 4.75% core ratio error at ss_hot, NB 4.4% to 5.2%.
     - Each replica copies the whole core path down to a PMOS diode and is
       driven by a servo; the servo mirrors are cascoded.
     - ``make engine-op``; kernel1_snr
   * - 21
     - A replica's mismatch is common to the whole row.
     - A common +3% on g1 gives kernel 1 23.6 dB.
     - Each replica is a 2 x 2 array of the core unit, and the mismatch model
       carries each replica chain as one error common to the row.
     - ``tests/test_mismatch.py``; the model against the mismatch testbench
       (Sizing study)
   * - 22
     - The start-up hold was not stable, and the presence detector could not
       see a missing reference.
     - The plus-sign case has a lowest eigenvalue of -0.158 with V1 and V3
       clamped; with IR_REF absent and M2 conducting it is -0.88.
     - Hold and soft start of the ratios inside gabor_bias, with an en pin.
     - not built yet (lock rows ``startup*``)
   * - 23
     - The startup and patterns benches as written would not fit CI's hour.
     - 4320 transients and 5760 DC points, about 5.6 core-hours.
     - Seven orders per corner in sign-off, the rest on the model and outside
       CI.
     - not built yet
   * - 24
     - The patterns bench would fail a row built exactly to the Ib rule.
     - Outputs at the floor pass 30 samples with probability 0.025.
     - The patterns bench fails below the 0.5 nA clipping level, and the floor
       is 0.5 nA plus 4.64 sigma.
     - Ib rule in the kernel step; patterns bench not built yet
   * - 25
     - The top of the V(S) window left no headroom at ss, -20 C, 1.08 V.
     - The stack reaches 1.14 V at V(S) = 0.39 V.
     - The window's top comes from the headroom stack at each corner.
     - ``benches/corner_table.sh`` at the slow, cold crossing (37.3 dB)
   * - 26
     - The static spread under mismatch is 2.5 times the network model's,
       and the current limit was judged only at nominal.
     - 5 of 20 samples above 450 nA per pixel.
     - The mismatch testbench prints each sample's current per pixel.
     - mismatch testbench: 6 to 8 of 30 samples above 450 nA on the record
       (Sizing study); the project's row pixel_current_samples (finding 34)

Review of the dense-layout and median-row plan
----------------------------------------------

After the row was laid out and the median row measured on three draws, the
plan changed (long devices as series stacks, replica arrays of K = 4 or more,
the median row sized for a pass chance, and own rows on the open list). One
reviewer with no part in the change read it and worked each case below with
short ngspice runs of single devices and small groups on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 25 20

   * - #
     - Finding (severity)
     - Why it fails
     - What the project does
     - State
   * - 27
     - At W/L 0.06 the NMOS mirrors' diode-side cascodes come out of
       saturation at the hot corners (serious).
     - N3D of kernel 1 at 15 nA has only 0.114 V of V_GS at ff, 85 C, so its
       V_DS sits 24 mV below the copy's and the copy is 4.4% high.
     - Every NMOS mirror's diode gate must clear its own V_DS, its cascode's
       saturation voltage and 50 mV at its smallest current, at every corner
       and crossing; where no W/L does, the diode side changes (a follower on
       the gate line, or a long mirror without a diode-side cascode).
     - the margin figure is built (``make engine-op``, ``topkern margins``,
       Engine operating point report); the record misses it at kernel 4 at
       every corner and crossing (-142.0 mV at worst), three attempts are
       recorded there (follower-driven gate lines; input nodes held near
       V(S), which meets it but for N3 at kernel 4 at ff, 85 C, 1.08 V and
       settles its gate lines 2 to 7 times slower; a high-gain pair), the
       report's Missed bounds shows why it is out of reach, the gate-line
       step testbench is built (``make gate-step``), and the shortfall stands
       on the open list with its best figure
   * - 28
     - Large stacks on the N1D node break the settling budget (serious).
     - Three 90 um2 stacks give the N1D node 1.2 us to 1.4 us, which kernel
       1's slow mode stretches by about 8.9 to 39 us to 64 us.
     - The settling model takes each device's capacitance at its own
       inversion level and bounds every group in the optimiser; the mirrors'
       inversion level is a study variable.
     - not built yet (the median-row issue: the settling model against one
       step-bench transient at ss_hot on the stacked row)
   * - 29
     - The plan does not reach the median row with margin, and a pass on the
       fixed seeds is not a stable gate (serious).
     - 625 um2 of gate in the groups gives about 19.3 dB at ff_cold and a
       pass chance near 0.8, so a met row would fail about one landing in
       six.
     - The median row is sized for a 0.98 chance that 16 of 30 samples
       reach 20 dB, from the network Monte Carlo, and every adopted sizing is
       checked on the extracted row with three seed sets.
     - not built yet (the median-row issue); kernel1_snr_median stays open
   * - 30
     - A replica budget of 3% of the error energy cannot be afforded
       (serious).
     - It needs about 10,500 um2 of replica gate, with a PMOS diode pole of
       5.5 us to 10 us.
     - K is chosen in the sizing study from the median budget, and the study
       reports gabor_bias's gate area, drawn area and slowest replica pole for
       the soft start.
     - not built yet (the median-row issue, then the start-up issue)
   * - 31
     - Short end dummies on a stack's drain diffusion leak (minor).
     - Such a dummy is an off 2.32/0.13 um device that leaks 0.35 nA to
       1.65 nA at 85 C, up to 11% of N3's current.
     - End dummies sit on their own active or are of full unit length on a
       rail diffusion, and the area model counts them.
     - built: a stack row's end dummies are short gates on their own active,
       every other dummy is of its end device's full length and shares only
       a rail strip (``test_no_dummy_gate_sits_on_a_signal_diffusion`` in
       ``tests/test_arrays.py``, on the record and the dense case); the
       dummies' gate area is counted in ``dummy_gate_um2``; ``make
       engine-op-dense`` gives the dense case's copies at ff, 85 C, 1.08 V
       (Layout report, Stacks against one device), where the N1 copy sits
       1.55% low because its top device has too little headroom, not through
       a dummy, whose terminals all sit on vss
   * - 32
     - An undivided stack misses the latch-up rule LU.b (minor).
     - A 40 um stack tied only at its ends lies more than 20 um from a
       substrate tie.
     - Stacks are split into half-stacks of at most 20 um or get a tie
       column.
     - built: a stack is split over an even number of rows in parts of at
       most 20 um, each row beside a tie rail (``test_stack_parts`` and
       ``test_stacks_of_the_dense_case_are_split_into_short_parts``); the
       dense case's N1 stacks of 51.4 um pass sign-off's DRC, whose deck
       runs LU.b
   * - 33
     - A full-swing sign switch gate leaks into the signal (minor).
     - An on 0.15/10 um switch at 1.2 V leaks 0.86 nA to 3.6 nA, up to 12%
       of kernel 1's N3S current.
     - The switch sits where its gate current does not enter the copy's, and
       the engine operating point prints its gate current against N3's.
     - the engine operating point prints switch_gate_pct; with the switch
       and its pull-up at 0.3/0.13 um it is 0.0003% to 0.033% of N3D's
       current at kernel 1 of the table and at most 0.88% at kernel 4
       (ff_cold), from make engine-op in the .ci/run on f7f6ea1 (9d6fe47
       gave the same); at 1/0.5 um it was 0.032% to 1.95% and 53.4% at kernel 4 at ff_cold
       (make engine-op on 652c009, schematic, repeated on 7362132 with the
       same figures; 53.6% on the extracted netlist)
   * - 34
     - The current of every sample is a figure of the project's own (minor).
     - As a stretch row left unmet on the list it would block the release
       while gating nothing.
     - The project's stretch row pixel_current_samples holds the mismatch
       testbench's current per pixel of every sample to 450 nA, with an own
       row on the open list while it misses.
     - ``signoff run signoff/gabor_row.toml`` (pixel_current_samples)
   * - 35
     - Larger stacks and replica arrays raise the row's simulation cost
       (minor).
     - The row's device count grows about 1.75 times with K = 4, and every DC
       point and transient with it.
     - CI's stage times are counted on 2 cores with each change.
     - CI's printed stage times; the closing note of each change

Review of the mirrors' inversion level and form
-----------------------------------------------

After the mirror-headroom work recorded the margin at kernel 4 as out of
reach, one NMOS mirror was measured on the kit's models (single devices,
small stacks and a 100-sample kit Monte Carlo, one thread a run, fixed seeds)
and the plan changed: the NMOS mirrors' W/L is chosen for headroom, N1, N3 and
NB take a new form judged on copy gain over the corners, the mismatch model
carries the kit's W and L terms, and the headroom bound is held at kernel 1.
One reviewer with no part in the change read it with the same decks.

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 25 20

   * - #
     - Finding (severity)
     - Why it fails
     - What the project does
     - State
   * - 36
     - At W/L 0.06 the diode of N3 is not saturated at ff, 85 C, whatever its
       cascode does (serious).
     - At 16 nA a 0.6/10 um diode has 89 mV of V_GS there (2.9 U_T), and an
       uncascoded copy at 0.3 V carries 14.4% more; W/L 0.015 gives 182 mV
       and 1.5%. At kernel 4's 0.52 nA stacks of 2, 8 and 16 units of
       0.3/10 um give only 25 mV, 62 mV and 88 mV.
     - The NMOS mirrors become stacks near W/L 0.015, chosen for headroom at
       kernel 1 at ff, 85 C, 1.08 V and for the input ceiling at ss, -20 C,
       1.08 V; at kernels 2 to 4 the margin is reported and listed.
     - the stack V_GS and leakage at 0.52 nA: ``benches/studies/n3_stack.sp``
       (Engine operating point report, Missed bounds); N3 at 0.3/19 um in
       two units (W/L 0.016) under a top device, N1 kept at W/L 0.06 by the
       engine box (8dd2513); at ff, 85 C, 1.08 V both diodes' top devices
       still leave saturation and the copies carry about 3.8% too much
       (Engine operating point report, The self-cascoded mirrors; open list)
   * - 37
     - The inversion level does not improve matching at a fixed settling
       time, and the model leaves out the kit's W and L terms (serious).
     - Two 24 um2 devices at 64 nA: copy sigma 1.93% to 1.02% from W/L 0.06
       to 0.0038, gate-line time constant 0.20 us to 0.90 us, so sigma times
       the square root of tau stays within 10%. A 0.3 um unit carries 1.3%
       of current error from W alone.
     - The study trades group area against the settling bound directly. The
       model carries the W and L terms of every instance and is checked
       against a kit Monte Carlo of one mirror.
     - the W and L terms in ``topkern.devices.relative_sigma`` with their
       tests (``tests/test_mismatch.py``); ``make mirror-mc`` in
       ``make test``, where the model lies within 8% of 100 kit samples in
       both shapes (Sizing study, The model against a kit Monte Carlo); the
       area against settling trade: not built yet (the median-row issue)
   * - 38
     - A cascode line from vcn cannot serve the NMOS mirrors over the corners
       and kernels (serious).
     - vcn follows IB_REF, which rises sixfold from kernel 1 to kernel 4
       while the mirror currents fall; the record's N3 copies carry 9.65% too
       much at ff, 85 C.
     - N1, N3 and NB become self-cascoded composites (or another form that
       holds the copy-gain bound), and NB's replica takes the same form.
     - built on 8dd2513: N1, N3, NB and NB's replica self-cascoded, vcn
       removed; at ff, 85 C, 1.08 V the row draws 447.8 nA per pixel
       (488.6 nA before) with kernel 1's static outputs 22.5% from the model
       (Engine operating point report, The self-cascoded mirrors; Kernels
       report, Missed and open)
   * - 39
     - The copies that sink from S nodes cannot hold the diode's V_GS as
       their V_DS, and a static copy error does not show what moves the
       kernel (serious).
     - V(S) sits at 0.26 V to 0.36 V, and an N1 copy at W/L 0.015 with its
       drain at 0.25 V has a small-signal gain of 0.983 at tt and 0.973 at
       ss_hot, which puts kernel 1 at 21.6 dB.
     - Each copy's stack fits under the lowest V(S) of each condition with
       50 mV to spare, and its small-signal gain with its output at that
       V(S) stays within 0.3% of its tt value.
     - engine_op copy gains, stack margins and input nodes, and the gain
       spread in ``topkern margins`` (8dd2513); the spread is 0.794% at
       kernel 1 over the five conditions and every stack holds 50 mV at
       kernel 1, 40.2 mV at the uniform input (open list)
   * - 40
     - The headroom row has no feasible sizing (serious).
     - It asks the diode's V_GS to cover its V_DS, a cascode's saturation
       voltage and 50 mV, about 0.30 V at 85 C, which no W/L gives N3 while
       N1 still fits under V(S).
     - The row is replaced by the sink-headroom, input-ceiling and copy-gain
       bounds.
     - the three bounds in engine_op and ``topkern margins`` (8dd2513); the
       old margin stays on the open list with its figures
   * - 41
     - The W/L was judged at 16 nA and 64 nA while kernel 1 runs from about
       9 nA to 107 nA (minor).
     - N3D at 9.4 nA has 150 mV at W/L 0.015 at ff, 85 C, and N1D at 107 nA
       reaches 0.454 V to 0.644 V at ss, -20 C.
     - Every headroom bound is evaluated over the currents the benches drive,
       from the network model.
     - the lone-mirror grid at 9 nA to 107 nA
       (``benches/studies/composite_grid.py``) and engine_op at kernels 0 to
       4; the bounds inside the optimiser: not built yet (the median-row
       issue)
   * - 42
     - The settling caps were stated for W/L 0.06 only (minor).
     - An N1 group of three 90 um2 stacks has a gate-node time constant of
       2.44 us to 2.88 us at W/L 0.015, so its cap falls to about 62 um2 to
       86 um2.
     - The caps are stated per W/L from the settling model against the
       study's 35 us at ss_hot.
     - not built yet (the median-row issue: the settling model against the
       step testbench)

Review of the bias cell's row-common errors
-------------------------------------------

A review of main at 94ccfd9 split the mismatch testbench's error by device
group on the schematic row at tt and found half of it in gabor_bias, whose
devices set all 16 pixels at once. The plan was changed to bound gabor_bias's
share of kernel 1's energy and each servo loop's peaking, and the reviewer ran
ac and step decks of the row with the landed servo and with a trial servo of
larger devices.

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 25 20

   * - #
     - Finding (severity)
     - Why it fails
     - What the project does
     - State
   * - 43
     - Half of the row's mismatch error sits in gabor_bias's servo mirrors,
       which the model leaves out (serious).
     - Each servo added IB_REF / 2 into its pin and balanced it through a
       0.3/5 um NMOS mirror, so the mirror's gain error became an absolute
       error of the reference. gabor_bias carried 0.0097 of kernel 1's
       energy at tt, the servo mirrors 0.0109 of it on their own.
     - Each core line's servo puts no standing current into its pin (a
       cascoded PMOS diode array at the pin, its copy into the replica's
       cascode, a common-gate stage into the replica's fourth string), and
       the replicas and their PMOS arrays are 16 units each, the PMOS units
       at twice PR's width and length. The model carries a servo term,
       which is zero for this form.
     - the computed share (``make bias-share``), 5.27e-4, 3.77e-4 and 7.08e-4 of kernel 1's energy at tt, ss_hot and ff_cold on d864217 against 0.0010 (1.06e-2, 7.80e-3 and 1.38e-2 on the netlists of 94ccfd9, Sizing study, gabor_bias's row-common errors); the model's servo
       term against a hand calculation (``tests/test_mismatch.py``)
   * - 44
     - A larger servo mirror puts its pole into the line loop's crossover
       (serious).
     - With 1.8/30 um mirror devices the lines peaked by 18 dB to 22 dB and
       a 2% step of I3_REF left v3 ringing 200 us later.
     - Each line's closed-loop peaking is held to 1 dB. The new servo's
       inner node is the replica cascode's drain, a small node at the
       common-gate stage's 1/gm, and every loop current scales with the
       reference.
     - the loop testbench (``topkern.loop_run``): the servo_peaking row in
       sign-off at the three corners for kernel 1, and ``make loop`` at the
       corners, both crossings and every kernel: 0.00 dB on every line at the three corners and at ss, -20 C, 1.08 V, and at ff, 85 C, 1.08 V v3 misses for kernel 4 (3.65 dB extracted, 0.14 dB schematic) and the plus-sign case (6.89 dB and 1.96 dB), where that line stops at vs (open list); the step
       cross-check (``benches/loop_step.py``): on the landed servo (94ccfd9)
       25.19% overshoot against 22.86% from v2's 2.27 dB of peaking, and on
       d864217, with no peaking, v2's rise in 13.23 us against 13.06 us from
       its -3 dB frequency
   * - 45
     - A 30-seed split cannot resolve a share of 0.0010 or a model within 30%
       (serious).
     - A group's standard error was 22% to 42% of its share on 30 seeds.
     - The share is computed from the row's sensitivities to the eight
       row-wide quantities and 200 seeds of gabor_bias alone, and the split
       stays as a cross-check within two standard errors.
     - ``make bias-share`` and its delvto cross-check
       (``make bias-share-cross``); ``make mismatch-groups`` at the three
       corners (Sizing study, gabor_bias's row-common errors)
   * - 46
     - A median lift quoted from one trial is within the draw spread (minor).
     - The whole row fell from 0.0221 to 0.0146 of the kernel's energy, 1.7
       standard errors.
     - Mean energies are quoted with their standard errors, and a sizing is
       judged on more than one seed set.
     - the split's means with their standard errors, the fixed seeds in CI
       and seed 7 outside CI (Sizing study); a third seed set is left to the
       median-row issue
   * - 47
     - The servo's error grows at kernel 4 (minor).
     - IB_REF / 2 was 6.4 times I1_REF and 34.7 times I3_REF at kernel 4.
     - The new servo carries no current of IB_REF, and the share is
       evaluated at every kernel.
     - ``make bias-share`` at tt for kernels 2 to 4, 1.18e-4, 7.31e-5 and 6.26e-5 for kernels 2 to 4 on d864217
