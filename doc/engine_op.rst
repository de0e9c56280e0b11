Engine operating point
======================

The operating-point testbench ``benches/engine_op.sp`` holds one gabor_engine at the uniform input of kernel 1, biased by gabor_bias, and reports how close each device is to the bounds of the Topkern architecture (section Circuit): every mirror device and core device at least 0.15 V from drain to source, and every copy within 10 mV of its reference device's drain-source voltage. It also shows how well the servo-driven replicas of gabor_bias set the core ratios.

How the testbench works
-----------------------

The engine is fed as it would be inside the row with 15 nA on every pixel. Its neighbour outputs l1, r1, l2 and r2 follow the bias block's copy of V(S) (the ``vs`` pin) through zero-volt probes, the readout input is held at 0.4 V, and the summing node s is loaded with the photocurrent plus the neighbours' net pull, 15 nA + 2 (g1 - g2) IPE. The engine's own NB sinks Ib. gabor_bias receives kernel 1's ideal reference currents (IR_REF = 34.93 nA, the unbounded-row IPE, g1 = 1.843, g2 = 0.658, g3 = 0.464 and IB_REF = 8.3 nA), each drawn out of its pin by an ideal source of the testbench.

``topkern views`` writes the parameters into ``design/engine_op.inc``. The post script ``python -m topkern.post engine_op`` reads every node voltage that the testbench wrote, biases a lone copy of each engine device at its measured terminal voltages in a second ngspice run at the same corner, and so obtains every drain current, on the extracted netlist too. It fails the run when the lone-device currents of POK, N1LK, N1RK, P2LK and P2RK differ by more than 1% from the currents measured in the probes.

You can repeat each run with::

    signoff sim signoff/gabor_row.toml engine_op --corner tt             # extracted
    signoff sim signoff/gabor_row.toml engine_op --corner tt --schematic # schematic

or all of them with ``make engine-op``, which makes 30 runs (the default and the four kernels at three corners, on both netlists). The per-device table is left in ``engine_op_devices.txt`` beside each run.

Mirror headroom
---------------

The post script also gives the headroom of each NMOS mirror listed in ``engine.NMOS_MIRRORS``. The margin is V(input net) - V_DS(diode) - V_sat(the diode's top device, its diode-side cascode before the mirrors were self-cascoded), where V_sat = U_T (2 sqrt(IC + 0.25) + 3.6) is the drain-source voltage at which that device's current falls 1% below its saturated value (4.6 U_T in weak inversion), with IC taken from its lone-device current and the 800 nA specific current per square, and U_T at the run's temperature. ``nmos_margin_min_mv`` is the smallest margin over the mirrors, ``nmos_vds_diff_max_mv`` the largest V_DS difference between a diode and one of its copies, ``nb_vds_diff_mv`` the V_DS of NB less that of its replica string in gabor_bias, and ``switch_gate_pct`` the gate current of the sign switch SW as a percentage of N3D's drain current. The deck parameter ``kernel`` selects the reference currents. Its default of 0 is kernel 1 of the architecture's table, and 1 to 4 are the calibrated kernels, each with the engine at the row's smallest IPE at the uniform 10 nA background (for example ``signoff sim signoff/gabor_row.toml engine_op --corner tt --at kernel=1,2,3,4``). ``make engine-op`` runs the four kernels at each corner too, and ``topkern margins`` then reports each mirror at the kernel where its diode current is smallest, with the worst margin and V_DS difference per corner.

Copy gains, sink stacks and input nodes
---------------------------------------

The testbench solves a second operating point with the summing node's input raised by 1% and writes it to ``engine_op_nodes_up.txt``, and the post script biases the lone devices at that point too (``engine_op_devices_up.sp``). Both points converge with ``reltol=1e-5`` and print twelve digits, because the gains are differences of currents. For every copy of ``engine.NMOS_MIRRORS`` the post script then gives:

- the copy's small-signal gain, the change of its current over the change of its diode's current between the two points;
- its stack margin, V(out) - V_DS(copy) - V_sat(top), where V(out) is the top device's drain (the neighbour's summing node for N1L and N1R, the switch node w3 for N3SA and N3SB) and V_sat the 1% point above; NB and its top device are judged the same way under s. The sizing study's bound is 50 mV;
- for each input node n1 and n3, its margin under the ceiling V(source of P1CK or P3CK) - V_sat(that PMOS cascode), above which the PMOS copy that feeds the node leaves saturation.

The figures are ``stack_margin_min_mv``, ``input_margin_min_mv`` and ``copy_gain_error_max_pct`` (the gain farthest from one, in percent), and the device table holds a row for each copy and input node. ``topkern margins --corners tt,ss_hot,ff_cold FOLDERS`` (run by ``make engine-op``) then gives, kernel by kernel, each copy's gain spread: its largest move from its tt value over the other corners, because the calibration at tt removes what does not move. It fails when a listed corner, or tt, has no run, or when a device table is garbled. To judge the five conditions, you run::

    ENGINE_OP_CONFIG=signoff/crossings.toml ENGINE_OP_CORNERS="tt ss_hot ff_cold ff_hot_low ss_cold_low" \
        ENGINE_OP_NETLISTS=schematic bash benches/engine_op.sh

In a unit test the post's gain of one N1 copy at 40 nA, ff, 85 C with its output at 0.29 V came within 0.02 percentage points of an ngspice AC run of the same lone mirror (0.996921 against 0.996737), and its stack margin within 5 mV of a hand sum of the copy's V_DS and the top device's V_sat (``tests/test_copies.py``).

The self-cascoded mirrors
-------------------------

N1 (N1D, N1L, N1R), N3 (N3D, N3SA, N3SB) and NB are self-cascoded. The cascode above each mirror device becomes a top device whose gate sits on the mirror's own input node (n1, n3, or vb for NB), so the mirror device's V_DS is the difference of the two V_GS, on the diode side and on every copy alike, with no bias line. The NB replica in gabor_bias takes the same form (its top device BK has its gate on vb). The vcn line, its seven-unit diode and its IB_REF copy are gone from gabor_bias, the engine and the row.

.. list-table:: Sizes of the self-cascoded mirrors
   :header-rows: 1

   * - Mirror
     - Mirror devices
     - Top devices
     - Bound that set the size
   * - N1
     - 0.6/10 um in two fingers (W/L 0.06)
     - 4.8/2 um in two fingers
     - the engine box and the sink stack at N1's 107 nA: a lower W/L raises the copies' own V_DS, and a longer top does not fit the box
   * - N3
     - 0.3/19 um as two 9.5 um units in series (W/L 0.016), the lower units in one row of the group and the upper ones mirrored in the next
     - 1.2/4 um
     - the diode's V_GS at ff, 85 C (W/L), the box (9.5 um units keep the group's rows inside 57.5 um), and the least copy-gain spread with the sink stack 50 mV under V(S) (top)
   * - NB
     - 0.8/8 um in two fingers (W/L 0.1)
     - 4.8/2 um in two fingers
     - less gain spread than a 2.4/4 um top at NB's currents: 1.5% and 1.0% against 1.7% and 1.7% at 9 nA and 16 nA in a scratch lone-mirror run (not kept)

The servo that drives vb compares the NB replica's current with IB_REF at its comparison node cb, the replica's top drain. Its input device BQ (now 8/1 um in two fingers) has its source on vs instead of vss, so cb sits a small V_GS above V(S), as NB's own drain s does, and the two capacitors on cb go to vs.

The forms were chosen on lone mirrors with ``benches/studies/composite_grid.py`` (240 forms, run by hand on 8dd2513): a diode and a copy of each form at 40, 64, 97 and 107 nA (N1) and 9, 16 and 22 nA (N3), at tt, ss_hot, ff_cold and both crossings, with the copy's output at that condition's V(S) of the record before the change. No form of the grid held both the 0.3% gain spread and the 50 mV stack margin. For N1 the least spread was 0.263% with the stack 14.3 mV short of V(S) (0.8/20 um under 4.8/8 um), and the N1 top of the record's box (4.8/2 um over 0.6/10 um) gave 0.491% with -2.2 mV. For N3 the least spread was 0.473% with 18.4 mV (0.45/40 um under 1.2/8 um). A top device that holds the copy's gain needs about 4.6 U_T across it and its mirror device a few U_T more, which V(S) of 0.26 V to 0.36 V does not leave at 85 C with 50 mV to spare. The N3 form was then checked at 0.3/19 um, which the grid lacks, with a scratch deck of the same kind (not kept): 0.81% at most (ss, -20 C, 1.08 V, 9 nA), 53 mV of stack at least, and a static copy error at ff, 85 C of 2.1% at 16 nA against 5.8% for the 0.6/10 um devices under 2.4/4 um tops.

The box binds every longer form: the drawn-area model gives 89.0 um x 29.5 um (2625.5 um2) with N1 or N3 as two 0.6/10 um units in series in two fingers, because the generator draws each series unit with its own contacted diffusions in the group's two rows, and 93.0 um x 29.5 um (2743.5 um2) with N1's tops at 4.8/8 um. The record draws 57.5 um x 33.0 um (1897.5 um2). The stacks issue draws the stacks densely.

Before and after at kernel 1 (the engine at the row's smallest IPE at the 10 nA background), schematic. Before is the record at c0b184e with the cascodes on vcn, measured by this testbench and post script on a checkout of that commit; after is this change with its own calibration. Both from ``benches/engine_op.sh`` on the five conditions as above.

.. list-table:: Copy gains, stack margins and input nodes at kernel 1, before and after
   :header-rows: 1

   * - Condition
     - N1L gain
     - N3SA gain
     - N1L stack margin (mV)
     - N3SA stack margin (mV)
     - NB stack margin (mV)
     - n1 node (V) and margin to its ceiling (mV)
   * - tt, before
     - 0.998617
     - 0.995269
     - 29.6
     - 44.8
     - 60.0
     - 0.223, 541
   * - tt, after
     - 1.002481
     - 1.001649
     - 106.6
     - 130.2
     - 141.5
     - 0.227, 538
   * - ss_hot, before
     - 0.995283
     - 0.994880
     - 8.6
     - 26.2
     - 45.7
     - 0.233, 386
   * - ss_hot, after
     - 1.002684
     - 1.002428
     - 101.6
     - 129.3
     - 146.5
     - 0.236, 383
   * - ff_cold, before
     - 0.999867
     - 0.997799
     - 40.9
     - 53.7
     - 65.9
     - 0.203, 721
   * - ff_cold, after
     - 1.001646
     - 1.000113
     - 105.3
     - 124.5
     - 131.9
     - 0.208, 716
   * - ff, 85 C, 1.08 V, before
     - 0.985486
     - 0.976041
     - -35.0
     - -18.1
     - -17.9
     - 0.135, 586
   * - ff, 85 C, 1.08 V, after
     - 0.997444
     - 0.996573
     - 53.3
     - 81.1
     - 89.8
     - 0.137, 582
   * - ss, -20 C, 1.08 V, before
     - 0.999063
     - 0.999490
     - 12.8
     - 26.5
     - 56.0
     - 0.306, 281
   * - ss, -20 C, 1.08 V, after
     - 0.994526
     - 0.993711
     - 80.7
     - 99.3
     - 115.1
     - 0.309, 278

The gain spread against tt at kernel 1 fell from 1.315% to 0.794% for N1 and from 1.932% to 0.792% for N3, both farthest at ss, -20 C, 1.08 V after, against the study's 0.3%. Over tt, ss_hot and ff_cold alone it is 0.154% (N3SA at ff_cold, ``make engine-op``, extracted), so the crossings set it. Kernels 2, 3 and 4 spread 0.914%, 1.303% and 5.689% after, against 2.185%, 2.058% and 16.547% before. Every stack holds 50 mV at kernel 1 at all five conditions, at least 53.3 mV (N1L at ff, 85 C, 1.08 V), but at kernel 1 of the architecture's table with the uniform 15 nA input, where N1 carries about 65 nA, N1L has 40.2 mV there. The input nodes stay at least 247 mV under their ceiling at ss, -20 C, 1.08 V. The shortfalls stand on the open list.

NB now sits within 1% of IB_REF at the three corners (+0.27%, +0.98% and -0.33% at tt, ss_hot and ff_cold on the extracted netlist, ``make engine-op``), and +2.2% at ff, 85 C, 1.08 V and -0.8% at ss, -20 C, 1.08 V (schematic), against +2.0% to +3.2% at the corners and +22.2% at ff, 85 C, 1.08 V before. Two changes of the NB servo did it. With the servo's input device on vss, its comparison node cb fell to 88 mV at ff, 85 C, 1.08 V, where the replica's top device sat in triode with 27 mV across it and NB carried 11.0% too much (a run of this testbench on the first form of this change). With BQ's source on vs, cb sat 0.31 V to 0.52 V above vss, and the two 10/10 um capacitors on cb, whose other plates were on vss, then drew enough gate current out of cb to put NB 0.6% to 5.5% below IB_REF (the same kind of run, five conditions). With the capacitors to vs they hold only BQ's V_GS.

What still moves at ff, 85 C, 1.08 V. The input nodes n1 and n3 sit at 137 mV and 138 mV there at kernel 1, so each diode's own top device has only 47.3 mV (N1DK) and 58.3 mV (N3DK) across it and leaves saturation, and the copies carry 3.75% (N1) and 3.78% (N3) more than their diodes, with 11.5 mV and 7.2 mV more V_DS on their mirror devices. A lower W/L for N1 would raise n1, but it raises the copies' own V_DS at N1's largest currents, and its stacks do not fit the box with today's drawing. On the extracted row this leaves kernel 1's static outputs 22.5% above the model there, with the current per pixel at 447.8 nA (Kernels, Missed and open).

Mirror headroom of the record
-----------------------------

This section and the next ones describe the record before the mirrors were self-cascoded, with the mirror cascodes on vcn.

The record's mirrors fail the rule at the smallest currents. The table gives each mirror at the kernel where its diode current is least, which is kernel 4 at every corner (``make engine-op`` on 652c009, schematic; the crossings from ``ENGINE_OP_CONFIG=signoff/crossings.toml ENGINE_OP_CORNERS="ff_hot_low ss_cold_low" ENGINE_OP_NETLISTS=schematic bash benches/engine_op.sh`` on the same commit). The extracted netlist gives the same figures within 0.02 mV.

.. list-table:: Mirror headroom of the record at the smallest currents (bound: margin at least 50 mV, V_DS difference at most 10 mV)
   :header-rows: 1

   * - Corner
     - N1D current (nA)
     - N1D margin (mV)
     - N1D V_DS difference (mV)
     - N3D current (nA)
     - N3D margin (mV)
     - N3D V_DS difference (mV)
   * - tt
     - 3.97
     - -119.0
     - 194.9
     - 0.52
     - -119.0
     - 267.9
   * - ss_hot
     - 4.03
     - -142.0
     - 249.1
     - 0.50
     - -142.0
     - 331.8
   * - ff_cold
     - 3.90
     - -100.4
     - 153.9
     - 0.51
     - -100.4
     - 217.6
   * - ff, 85 C, 1.08 V
     - 4.62
     - -142.0
     - 255.2
     - 0.61
     - -142.0
     - 293.0
   * - ss, -20 C, 1.08 V
     - 4.01
     - -99.9
     - 55.2
     - 0.64
     - -100.3
     - 112.7

At kernel 4 both diode-side cascodes have no V_DS left, so each margin equals minus the cascode's saturation voltage. Two causes act together: vcn comes from a copy of IB_REF, which rises from 8.3 nA to 60.2 nA across the kernels (at tt vcn goes from 0.276 V to 0.458 V), while the N1 and N3 currents fall to about 4 nA and 0.5 nA. At kernel 1 of the architecture's table (the default) the smallest margin is -57.6 mV at tt, -103.6 mV at ss_hot, -25.4 mV at ff_cold, -135.9 mV at ff, 85 C, 1.08 V and +55.0 mV at ss, -20 C, 1.08 V. The shortfalls stand on the open list.

The sign switch
---------------

The sign switch SW and its pull-up PU are drawn at 0.3/0.13 um (1/0.5 um and 0.5/0.5 um before 45741de), and SW stays in the N3 copies' drain path. An on switch's gate current is a tunnelling current through its gate. It leaves through the switch's drain w3, where the N3 copies carry it in place of current from s, and through its source s, so all of it reaches the summing node. In a lone-device run at ff, -20 C, 1.32 V (gate at the supply, source and drain at 0.3 V, a scratch deck that was not kept) the 1/0.5 um switch drew 275 pA and the 0.3/0.13 um one 4.5 pA. The testbench gives 4.45 pA for SW at kernel 4 at ff_cold, so the post's gate current agrees with the lone device. The off pull-up now leaks 2 pA into w3 at ff, 85 C, 1.08 V, where the N3 copies sink 1.2 nA at kernel 4.

.. list-table:: Gate current of the sign switch as a share of N3D's current (switch_gate_pct, %)
   :header-rows: 1

   * - Corner
     - Kernel 1 of the table, before
     - Kernel 1 of the table, after
     - Kernel 4, before
     - Kernel 4, after
   * - tt
     - 0.283
     - 0.0040
     - 7.33
     - 0.101
   * - ss_hot
     - 0.032
     - 0.0003
     - 0.83
     - 0.0081
   * - ff_cold
     - 1.95
     - 0.033
     - 53.4
     - 0.88
   * - ff, 85 C, 1.08 V
     - 0.86
     - 0.011
     - 21.8
     - 0.27
   * - ss, -20 C, 1.08 V
     - 0.032
     - 0.0004
     - 0.67
     - 0.0086

The corners come from ``make engine-op`` on 7362132 and on 45741de (kernel 1 of the table gives the same figures on either netlist, and kernel 4 is from the schematic runs; the extracted netlist gives 53.6% in place of 53.4% at ff_cold before the change, ``make engine-op`` on 652c009 and 7362132), the crossings from ``ENGINE_OP_CONFIG=signoff/crossings.toml ENGINE_OP_CORNERS="ff_hot_low ss_cold_low" ENGINE_OP_NETLISTS=schematic bash benches/engine_op.sh`` on the same two commits. After the change the calibration at tt moved I3_REF by 1.0% for kernel 4 and by less than 0.1% for the other kernels, and the mirror margins and V_DS differences of the table above moved by at most 0.4 mV.

The switch was first moved rather than shrunk. A trial that put it in the N3 copies' sources, where its gate current flows to vss, and dropped the pull-up and inverter (not kept) widened the first rule's predicted box from 57.5 um to 58.5 um, 1901.3 um2 against the 1900 um2 bound, because the copies' common source becomes a routed net. ``topkern size`` then chose another style of the optimiser, so that trial was stopped before calibration. The smaller switch keeps the box at 57.5 um x 32.5 um, and ``topkern size`` still keeps the first rule.

The smaller switch leaves the supply current where it was, 397.2 nA per pixel at tt on 7362132 against 397.6 nA on 45741de (``signoff sim signoff/gabor_row.toml kernels --corner tt`` on the extracted row of each). For kernel 1 the current model gives 346.8 nA per pixel for the engines (``topkern kernel --paper --floor-na 7.46``), and with gabor_bias's share of about 30 nA per pixel that is 5.2% under the 397.6 nA that the kernels testbench measured at tt on the extracted row of 45741de (Kernels report, Results on the extracted row).

An attempt: follower-driven gate lines
--------------------------------------

A first change of the diode side was drawn, calibrated and signed off, and it is not adopted. N1's and N3's gate lines were driven by NMOS followers (0.3/10 um, drain on vdd, gate on the diode-side cascode's drain n1 or n3) over sinks on vb (0.3/6 um for N1, half NB's W/L, and 0.3/3 um for N3, NB's W/L), so the input node sat a follower's V_GS above the diode's gate. The sign switch and its pull-up shrank to 0.3/0.13 um. The followers and sinks, drawn without dummies beside the core rows, left the engine's box at 57.5 um x 32.5 um, and the engine, gabor_bias and the row stayed clean in DRC, LVS, PEX and LEF. The figures below come from ``make engine-op``, the crossing runs of ``benches/engine_op.sh`` and ``signoff sim signoff/crossings.toml kernels`` on that change (commit 7512181, calibrated there, a branch that was not merged), and from a whole ``signoff run`` on it.

.. list-table:: Smallest mirror margin (mV) with the followers, bound 50 mV (the record in parentheses)
   :header-rows: 1

   * - Operating point
     - tt
     - ss_hot
     - ff_cold
     - ff, 85 C, 1.08 V
     - ss, -20 C, 1.08 V
   * - kernel 1 of the architecture's table
     - 120.4 (-57.6)
     - 58.2 (-103.6)
     - 148.9 (-25.4)
     - -100.5 (-135.9)
     - 322.5 (55.0)
   * - kernel 1, row's smallest IPE
     - 76.2
     - 5.8
     - 111.0
     - -130.5
     - 283.5
   * - kernel 2, row's smallest IPE
     - 18.9
     - -61.0
     - 62.0
     - -141.0
     - 231.7
   * - kernel 4, row's smallest IPE
     - -110.2
     - -141.4
     - -69.3
     - -142.0
     - 101.5

What it gained: at kernel 1's uniform input every margin of the sign-off corners cleared 50 mV, with at most 3.5 mV between a diode's and its copies' V_DS, and the switch's gate current fell to 0.0005% (ss_hot) to 0.05% (ff_cold) of N3D's current at kernel 1. On the extracted row kernel 1 gave 38.97 dB, 39.51 dB and 33.91 dB at tt, ss_hot and ff_cold (39.1 dB, 33.1 dB and 38.1 dB on the record), and at ff, 85 C, 1.08 V 34.13 dB with 452.5 nA per pixel and a 15.9% static error (27.37 dB, 486.7 nA and 36.1% on the record).

Why it is not adopted: the whole sign-off run failed the settling row, because kernel 2's step transient at tt cut its time step below ngspice's least, and both 400 us settling runs of the fallback did the same, so the binding row had no value. The same run gave 6 of 30 mismatch samples at 20 dB at ff_cold (7 on the record) and 37 of 90 samples above 450 nA per pixel, at most 632.2 nA (21 of 90 and 535.4 nA on the record). At ff, 85 C, 1.08 V kernel 4 fell to 20.0 dB. Each follower loop has two high-impedance nodes, the input node and the gate line, and a lone-engine step with 1.5 pF on the N1 line (trial decks, not kept) overshot by 15% to 20% and settled in 11 us to 16 us at ss_hot and ff, 85 C, 1.08 V, against 5.4 us and no overshoot with the diode connection. The margins at kernels 2 to 4 stay short for two reasons. vcn comes from a copy of IB_REF, which rises sixfold from kernel 1 to kernel 4 while the mirror currents fall, and the followers' V_GS falls with the threshold voltage at ff and 85 C. A cascode line that follows each mirror's own current (from I1_REF and I3_REF), a larger follower shift when hot, and a compensated follower loop are the next steps.

A second attempt: input nodes held near V(S)
--------------------------------------------

Why a follower cannot do it. A follower lifts the input node by an NMOS V_GS, and an NMOS V_GS moves with the threshold voltage and the temperature as much as the diode's own does. An ngspice operating point of a 0.3/10 um NMOS diode with its source at 0.1 V (a scratch deck, not kept) gives a V_GS at 0.5 nA of 0.205 V at ss, -20 C, 0.105 V at tt, 27 C and 0.019 V at ff, 85 C, and at 60 nA of 0.374 V, 0.300 V and 0.219 V. At ff, 85 C the diode-side cascode needs its input node at least V_DS(diode) + 4.6 U_T + 50 mV, about 0.3 V, above a gate line that sits near 0.05 V at the smallest currents, so a shift of about 0.25 V is needed there. The same follower shifts by 0.15 V to 0.2 V more at ss, -20 C, 1.08 V (0.374 V against 0.219 V at 60 nA), on top of a diode V_GS near 0.35 V at N1's largest currents, while the input node may not rise above about 0.6 V there without pushing the PMOS copy that feeds it (P1C with P1CK, P3C with P3CK) out of saturation. No NMOS V_GS fits both ends. A shift made as the difference of two V_GS (proportional to U_T) was also tried on one engine: its diode-connected second device conducts its own leakage at V_GS = 0 at ff, 85 C, so the shift fell to 45 mV there.

The circuit. In this second attempt the input node is held at a fixed voltage instead of at a V_GS. Each of N1 and N3 becomes a self-cascoded mirror: the diode-side cascode and every copy's cascode take their gate from the mirror's gate line instead of vcn, so each diode's and copy's V_DS is U_T ln(S_K / S_D) (4.2 U_T for N1, with S the W/L), whatever the current and the corner. A PMOS pair (PA, 4/0.5 um, on the input node; PB, 0.5/1 um, on s) with a tail from a PMOS copy on g1 or g3 (0.6/4 um, 30% of the mirror's current) drives the gate line, loaded by a diode-connected stack of five 0.3/10 um units (N1) or 0.3/20 um units (N3) that carries 10% or 20% of the mirror's current. The pair holds the input node a little above V(S), by n U_T times the log of the ratio of its two devices' current densities. N3's devices become single 0.3/20 um fingers (W/L 0.015, the same gate area) so that its gate line stays above 0 V at the smallest currents. The netlist is ``benches/studies/regulated_engine.spice``. It was written by hand from the record's, is not a view and was not drawn, calibrated or signed off.

The figures below come from scratch runs of ``benches/engine_op.sp`` on that netlist with gabor_bias and design/engine_op.inc of 08fb411, schematic, at the three corners and both crossings, for kernel 1 of the architecture's table and the calibrated kernels 1 to 4, with zero-volt probes added in the diodes' drains and the copies' outputs. The margin uses the formula of the Mirror headroom section. The scratch scripts were not kept, and ``topkern margins`` cannot read these runs, because the post script biases the record's devices at the record's nets.

.. list-table:: Smallest margin and largest V_DS difference over N1 and N3 and kernels 0 to 4, with the record's in parentheses (bound: 50 mV and 10 mV)
   :header-rows: 1

   * - Corner
     - Smallest margin (mV)
     - Largest V_DS difference (mV)
     - Largest copy error (%)
     - Supply current at kernel 0 (nA)
   * - tt
     - 128.7 (-119.0)
     - 2.3 (267.9)
     - 0.52 (17.7)
     - 327.0 (301.8)
   * - ss_hot
     - 136.7 (-142.0)
     - 3.6 (331.8)
     - 0.50 (35.3)
     - 326.4 (302.7)
   * - ff_cold
     - 111.2 (-100.4)
     - 1.3 (217.6)
     - 0.53 (12.1)
     - 328.5 (300.6)
   * - ff, 85 C, 1.08 V, kernels 0 to 3
     - 69.3 (-142.3)
     - 2.8 (205.5)
     - 0.55 (30.8)
     - 332.6 (314.2)
   * - ff, 85 C, 1.08 V, kernel 4
     - N1 84.7, N3 -131.6 (-142.0)
     - 40.5 (293.0)
     - 21.2 (362.5)
     - 
   * - ss, -20 C, 1.08 V
     - 104.4 (-100.3)
     - 2.1 (112.7)
     - 0.58 (5.4)
     - 325.2 (301.0)

What it gains: every margin and V_DS difference of the rule is met at the three corners and at ss, -20 C, 1.08 V for all kernels, and at ff, 85 C, 1.08 V for all but N3 at kernel 4, with every copy within 0.6% of its diode there. The supply current rises by 18 nA to 28 nA a pixel at kernel 1's uniform input.

What it does not reach: N3 at kernel 4 at ff, 85 C, 1.08 V. N3D carries 0.52 nA there, and an ngspice operating point of the kit's models alone (scratch deck, not kept) gives 0.63 nA through a 0.3/20 um NMOS and 1.01 nA through a 0.3/10 um one at V_GS = 0 and V_DS = 0.1 V at that corner. The mirror would need a gate line below 0 V, so the pair pins it at 0 V, the input node falls to 60 mV and the copies carry 21% too much. At that crossing kernel 4's I3_REF of 0.59 nA lies below what one minimum-width device leaks. The deck ``benches/studies/n3_stack.sp`` gives the same two leakage figures, and 0.13 nA for a stack of eight 0.3/10 um units, so leakage binds a single device only (section Missed bounds).

Why it is not adopted. The gate line is now charged by the pair's output current, a tenth or a fifth of the mirror's, instead of by the whole input current, and the loop has a second high-impedance node at the input. A scratch transient of the same netlist with a 10% input step (the step of ``benches/gate_step.sp``, with the gate lines n1g and n3g) gave:

.. list-table:: 1% settling and overshoot of the gate lines after a 10% input step (the record's from ``bash benches/gate_step.sh`` on 753a425, extracted)
   :header-rows: 1

   * - Condition
     - N1 line, study
     - N3 line, study
     - N1 line, record
     - N3 line, record
   * - ss_hot, no added load
     - 12.5 us, 28% overshoot
     - 16.7 us, 55%
     - 1.8 us, 0.7%
     - 6.7 us, 1.3%
   * - ss_hot, 1.5 pF on each line
     - 61.3 us, 41%
     - 83.7 us, 63%
     - 20.6 us, 0%
     - 27.0 us, 0%
   * - ff, 85 C, 1.08 V, no added load
     - 9.9 us, 29%
     - 14.9 us, 57%
     - 1.8 us, 0.2%
     - 3.6 us, 0.4%
   * - ff, 85 C, 1.08 V, 1.5 pF on each line
     - 43.9 us, 38%
     - 66.8 us, 64%
     - 19.0 us, 0%
     - 24.7 us, 0%

The row shows the same. ``signoff sim signoff/gabor_row.toml step --corner ss_hot --schematic``, run on the record of d6ec22e and on scratch copies of it whose engine netlist was replaced by this circuit's or given the added capacitors below (not kept), gave kernel 1's 1% settling as 7.9 us for the record and 29.9 us for this circuit with a 50 fF capacitor from each input node to its gate line, both under the 50 us of the settling row; kernels 3 and 4 gave no figure for this circuit, because their transients had not reached the DC state by the step at 10 us. With 1.5 pF added from each gate line to ground, kernel 1 took 85.6 us with the record's diode connection (kernel 4 139.3 us) and 155.8 us with this circuit. So the planned stacks' gate capacitance alone would miss the settling row at ss_hot, whichever diode side drives them (the Topkern architecture, section Long devices and density, and finding 28).

A 50 fF capacitor from each input node to its gate line cut the N1 line's overshoot to 11% without added load but left it at 26% with 1.5 pF; 0.3 pF and 0.6 pF slowed the lines further (22 us to 64 us at ss_hot without added load). Matching the diode connection's speed takes a pair and load that carry about the mirror's own current, some 80 nA a pixel more at kernel 1, while the row draws 403.9 nA a pixel at ss_hot against the 450 nA of pixel_current (the .ci/run on 08fb411). The next step is a drive that gives the gate line the input current during a transient and only a fraction at rest.

A third attempt: a high-gain pair
---------------------------------

The same self-cascoded mirrors were tried with the pair's resistive load replaced by an NMOS mirror (two 0.3/10 um devices, the five-transistor amplifier), PA at 4/1 um and PB at 0.5/1 um, and a capacitor of 0.1 pF, 0.3 pF or 0.6 pF from each input node to its gate line (scratch runs as in the second attempt, on 08fb411, not kept). At DC it holds the input node closer to V(S): over kernels 0 to 4 the smallest margin is 139.8 mV at tt, 146.6 mV at ss_hot, 125.2 mV at ff_cold, 85.1 mV at ff, 85 C, 1.08 V (kernels 0 to 3) and 113.9 mV at ss, -20 C, 1.08 V, with at most 2.9 mV of V_DS difference and 0.53% of copy error, and N3 at kernel 4 at ff, 85 C, 1.08 V fails as before (-130.1 mV). Its loop did not settle: after the 10% input step the N1 line overshot by 31% to 50% and the N3 line by 65% to 82% at ss_hot and ff, 85 C, 1.08 V, and with 1.5 pF on each line neither was within 1% by 100 us after the step, whatever the capacitor.

What the three attempts show. The diode connection charges the gate line with the whole input step. A driver that holds the input node at a fixed voltage charges it with its own small-signal current, so it settles as fast only if its transconductance approaches the diode's, that is, if it carries about the mirror's current: some 80 nA a pixel at kernel 1, against the 46.1 nA left under pixel_current at ss_hot. A capacitor from the input node to the gate line lets the input step through, but the driver must then move that capacitor's charge as the input node returns to V(S), and the input current lent to it shows as a slow tail on the gate line: in the second attempt's circuit with 0.6 pF the N1 line reached its final value within 2 us and then drifted by 0.9 mV of its 6 mV step over the next 40 us at ss_hot. Neither result shows the rule out of reach. Two ways are not tried yet: a driver that loads only N1D's own gate, so that its loop sees a small capacitance, with the copies' gates fed from it, and a smaller share of the row's current spent outside the engines: the row draws 397.2 nA a pixel at tt (the .ci/run on 08fb411) against 301.8 nA for one engine at kernel 1's uniform input (the scratch run of the record above), and lowering that belongs to the sizing study.

Gate-line step testbench
------------------------

``benches/gate_step.sp`` holds the engine and gabor_bias as the operating-point testbench does, at kernel 1 of the architecture's table, adds ``cg`` (default 1.5 pF) from each NMOS mirror's gate line to ground and steps the input current by 10% at 20 us. It writes the gate lines' DC values before and after the step and the transient to 120 us, with at most 20000 time points. ``python -m topkern.gate_step`` checks that the record's mirror gate lines are the nets the deck loads, and gives each line's step, its overshoot past the final value and its 1% settling time after the step, interpolated as the Settling report describes, and the worst of each. A line that is not at its DC value before the step or still outside the band at 120 us fails the run. ``bash benches/gate_step.sh`` (``make gate-step``) runs it at ss_hot and at ff, 85 C, 1.08 V with cg = 0 and 1.5 pF on the extracted netlist. On the schematic at ff, 85 C, 1.08 V with 1.5 pF its picks were 18.59 us and 24.15 us, and a separate pick written for the design study (not kept) gave 18.62 us and 24.18 us from a transient of the same deck. The record's figures are in the table above. With 1.5 pF the diode connection settles in 19 us to 27 us without overshoot, because the whole input current charges each gate line.

Results
-------

The numbers below come from ``make engine-op`` on commit a5d5760 (cascoded servo mirrors and a seven-unit vcn diode in gabor_bias, N1 and N3 mirrors at W/L = 0.06 with 2 um cascodes, calibration of that commit), at tt, ss_hot and ff_cold. The extracted and schematic netlists agree within 0.04 percentage points and 0.02 mV, because the extraction adds only capacitance, so the table gives the schematic's figures. The two crossings come from the engine_op runs of ``bash benches/corner_table.sh`` on the same commit (schematic, passives wcs and bcs), outside sign-off.

.. list-table:: Summary figures
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss, -20 C, 1.08 V
     - ff, 85 C, 1.08 V
     - Bound
   * - V(S) (V)
     - 0.315
     - 0.359
     - 0.272
     - 0.264
     - 0.290
     - 0.25 to the headroom top
   * - IPE from MR (nA)
     - 35.2
     - 35.3
     - 35.1
     - 35.1
     - 36.6
     - none
   * - Engine supply current (nA)
     - 302
     - 303
     - 301
     - 301
     - 314
     - none
   * - Lowest V_DS of a mirror or core device (mV)
     - 124 (N3D)
     - 150 (N3D)
     - 96 (N3D)
     - 110 (NB)
     - 84 (M1)
     - at least 150
   * - Largest V_DS difference of a copy (mV)
     - 27.5 (P3C)
     - 32.2 (P3C)
     - 22.9 (P3C)
     - 20.3 (P3C)
     - 57.0 (N3SA, N3SB)
     - at most 10
   * - Largest copy current error (%)
     - 0.32 (N3SA, N3SB)
     - 0.72 (N3SA, N3SB)
     - 0.25 (N3SA, N3SB)
     - 0.13 (N1L, N1R)
     - 9.65 (N3SA, N3SB)
     - none
   * - Core ratio errors M1, M2, M3 against the references (%)
     - -0.88, +0.47, +0.67
     - -0.94, +0.50, +0.68
     - -0.74, +0.38, +0.53
     - -0.78, +0.35, +0.39
     - -0.29, -0.22, -0.83
     - within 0.5
   * - NB against IB_REF (%)
     - +1.98
     - +3.22
     - +1.30
     - +1.00
     - +22.2
     - within 1

Checking a ratio by hand
------------------------

At tt the post script finds 35.201 nA in MR and 64.306 nA in M1, a ratio of 1.8268. The references ask for I1_REF / IR_REF = 64.381 nA / 34.933 nA = 1.8430, so M1 is (1.8268 / 1.8430 - 1) = -0.88% off, which is the figure in the table. MR itself carries 0.77% more than IR_REF, so the row's IPE runs about 1% above the reference level, which the ratios do not see.

Missed bounds
-------------

V(S) stays between 0.264 V and 0.359 V over the five conditions, above the 0.25 V bottom of its window. The third step of the V(S) reference put it there.

The core ratio errors of 0.4% to 0.9% at tt, ss_hot, ff_cold and the slow, cold crossing come from the form of the replicas and hardly move between those conditions, so the calibration at tt removes them. The cascoded servo mirrors of gabor_bias hold them within 0.3 percentage points from 27 C to 85 C at tt and ss (Sizing study report, section Mending the hot and crossing corners). They still miss the 0.5% bound as static errors. NB is 1.0% to 3.2% high at those four conditions, so its 1% bound is missed too. Most of the NB error comes from the replica's form. A trial netlist of the first servo with a single NB unit in place of the 2 x 2 array (not kept) gave +1.05% at tt against +3.14%, so the series strings, whose lower unit has only a few millivolts across it, carry about 2% more than one unit at the same gate voltage in moderate inversion. The sizing study must choose the replica's form with this error in view.

The N1 and N3 mirror devices sit at 96 mV to 167 mV at the three corners, so all six and NB miss the 150 mV bound at tt and ff_cold (N3D lowest, at 124 mV and 96 mV). The vcn diode of seven units in series holds them there so that the copy-side cascodes keep their headroom under V(S) at the slow, cold crossing, where they now have 143 mV to 153 mV. N3D's diode-side cascode N3DK has 40 mV to 76 mV at the corners, and the N3 copies carry 0.25% to 0.72% too much. N1L and N1R match N1D within 0.19%. P2L, P2R and P3C miss the 10 mV match by up to 22 mV more than allowed (P3C, 32.2 mV at ss_hot), but their copy errors stay below 0.09%.

At ff, 85 C and 1.08 V, N3D's gate-source voltage falls to 92 mV, so N3DK has 7 mV, N3D has 85 mV against 142 mV for N3SA, and the N3 copies carry 9.65% too much. NB is 22.2% high there, because its replica string in gabor_bias sits lower than the engine's, and M1 has only 84 mV across it. That is what is left of kernel 1's error at this crossing (Sizing study report, section Mending the hot and crossing corners).

The headroom margin of finding 27 of the design review is missed at kernel 4 at every corner and both crossings, at worst -142.0 mV (N1D at ss_hot and at ff, 85 C, 1.08 V, ``make engine-op`` and the crossing runs on 45741de), and it is out of reach for this engine. At ff, 85 C the gate line of a diode-connected mirror sits near 0.05 V at the smallest currents, far under the diode's own V_DS plus its cascode's 142 mV. A follower cannot lift it by a shift that also fits ss, -20 C, 1.08 V, and a loop that holds the input node up (the second attempt) meets the rule everywhere but at N3 at kernel 4, where the diode's V_GS at 0.52 nA stays too small. A diode-connected stack of 0.3/10 um units gives 25 mV with two units, 62 mV with eight and 88 mV with sixteen, still short of the cascode's 142 mV (``benches/studies/n3_stack.sp``, run with ngspice at ff, 85 C). Leakage at V_GS = 0 and V_DS = 0.1 V sets no bound of its own. It is 1.01 nA for one 0.3/10 um device, above the 0.52 nA, but 0.13 nA for a stack of eight (the same run). Three attempts are recorded above: follower-driven gate lines (drawn, calibrated and signed off on a branch), input nodes held near V(S), and a high-gain pair. The best figure of any of them is the second attempt's 69.3 mV at every corner and crossing with N3 at kernel 4 at ff, 85 C, 1.08 V left out (-131.6 mV there), and its gate lines settle 2 to 7 times slower than the diode connection. The record keeps its diode-connected mirrors, and the shortfall stands on the open list with these figures.
