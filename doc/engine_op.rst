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

or all six with ``make engine-op``. The per-device table is left in ``engine_op_devices.txt`` beside each run.

Results
-------

The numbers below come from ``make engine-op`` on the commit of this report (first sizing rule, core devices at one current density, the common-gate servos of gabor_bias), at tt, ss_hot and ff_cold. The extracted and schematic netlists agree within 0.03 percentage points and 0.02 mV, because the extraction adds only capacitance, so the table gives the schematic's figures. The two crossings come from the same deck and post script run by hand on the schematic with the crossing's models (passives wcs), outside sign-off.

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
     - 0.271
     - 0.264
     - 0.284
     - 0.25 to the headroom top
   * - IPE from MR (nA)
     - 35.1
     - 35.2
     - 35.0
     - 35.1
     - 36.1
     - none
   * - Engine supply current (nA)
     - 301
     - 302
     - 300
     - 301
     - 309
     - none
   * - Lowest V_DS of a mirror or core device (mV)
     - 122 (N1D)
     - 117 (N1D)
     - 115 (N1D)
     - 210 (N1L)
     - 36 (N1D)
     - at least 150
   * - Largest V_DS difference of a copy (mV)
     - 28.1 (P3C)
     - 33.0 (P3C)
     - 23.4 (P3C)
     - 20.6
     - 39.1
     - at most 10
   * - Largest copy current error (%)
     - 0.88 (N3SA, N3SB)
     - 1.38 (N3SA, N3SB)
     - 0.61 (N3SA, N3SB)
     - 0.17
     - 13.0
     - none
   * - Core ratio errors M1, M2, M3 against the references (%)
     - -0.31, -0.19, -0.81
     - -0.31, -0.25, -0.99
     - -0.13, -0.33, -1.05
     - -0.35, -0.17, -0.78
     - +2.26, -3.19, -7.42
     - within 0.5
   * - NB against IB_REF (%)
     - +3.25
     - +3.55
     - +2.97
     - +4.66
     - +20.2
     - within 1

Checking a ratio by hand
------------------------

At tt the post script finds 35.145 nA in MR and 64.571 nA in M1, a ratio of 1.8373. The references ask for I1_REF / IR_REF = 64.381 nA / 34.933 nA = 1.8430, so M1 is (1.8373 / 1.8430 - 1) = -0.31% off, which is the figure in the table. MR itself carries 0.61% more than IR_REF, so the row's IPE runs about 1% above the reference level, which the ratios do not see.

Missed bounds
-------------

V(S) stays between 0.264 V and 0.359 V over the five conditions, above the 0.25 V bottom of its window. The third step of the V(S) reference put it there, and it also lifted V(S) at ss_hot by about 60 mV, where kernel 1 lost 6 dB (``doc/kernels.rst``).

M1 and M2 hold their references within 0.5% at the three corners and the slow, cold crossing, but M3 is 0.78% to 1.05% low and NB 3.0% to 4.7% high, so the bounds of 0.5% for the core and 1% for NB are missed. The core errors hardly move between those four conditions (M3 spans -0.78% to -1.05%), which is why the calibration at tt removes them and kernel 1 keeps 31.9 dB or more at the three corners (``doc/kernels.rst``). A trial netlist of the first servo and core sizing with the four units of each replica in parallel instead of two strings of two (edited by hand and not kept) gave -2.6% for M1 at tt, so the series-parallel arrays stay. Most of the NB error comes from the replica's form. A trial netlist of the first servo with a single NB unit in place of the 2 x 2 array (not kept) gave +1.05% at tt against +3.14%, so the series strings, whose lower unit has only a few millivolts across it, carry about 2% more than one unit at the same gate voltage in moderate inversion. Another trial with 4 um cascodes on IB_REF's PMOS diode and its copy, whose drains sit 0.7 V apart, gave +3.09%, so that copy is not the cause. The array keeps its halved sigma for now, and the sizing study must choose the replica's form (K, or one unit of K times the width and length) with this error in view. The same mechanism may explain part of the core lines' 0.4% to 1.0%.

The NMOS mirror devices N1D, N1L, N1R and N3D sit at 115 mV to 146 mV, under the 150 mV bound, because the bias block's vcn line is lower than the stand-in line of the first report. The same line saturates the diode-side cascodes N1DK and N3DK (finding 19 of the design review), so N1L and N1R now match N1D within 6.2 mV and the N3 copy error fell from 2.2% to between 0.61% and 1.38%. Both bounds can be met only with NMOS mirror diodes of a larger gate-source voltage, which is a task of the sizing study. P2L, P2R and P3C miss the 10 mV match by up to 23 mV, but their copy errors stay below 0.09%.

At ff, 85 C and 1.08 V the cascode lines leave eleven mirror and core devices under 150 mV (N1D at 36 mV, the core at 84 mV to 135 mV), the N3 copies carry 13.0% too much, NB 20.2% and M3 7.4% too little. The diode stacks that make vc and vcn follow the fast, hot devices down, so this crossing needs cascode lines with more drop, and the NMOS mirror diodes a larger gate-source voltage to keep their own cascodes saturated at the slow corners. This is why kernel 1 falls to 11.9 dB at that crossing.
