Engine operating point
======================

The operating-point testbench ``benches/engine_op.sp`` holds one gabor_engine at the uniform input of kernel 1 and reports how close each device is to the bounds of the Topkern architecture (section Circuit): every mirror device and core device at least 0.15 V from drain to source, and every copy within 10 mV of its reference device's drain-source voltage.

How the testbench works
-----------------------

The engine is fed as it would be inside the row with 15 nA on every pixel. Its neighbour outputs l1, r1, l2 and r2 are held at 0.3 V, the readout input at 0.4 V, and the summing node s is loaded with the photocurrent plus the neighbours' net pull, 15 nA + 2 (g1 - g2) IPE. The gate lines come from replicas of MR, M1, M2, M3 and NB, fed with kernel 1's ideal reference currents from the architecture's table (IR_REF = 34.93 nA, the unbounded-row IPE, and g1 = 1.843, g2 = 0.658, g3 = 0.464, IB_REF = 8.3 nA). The core replicas sit on an ideal 0.3 V copy of V(S). Each cascode line is a diode of its cascode device on an ideal 0.2 V drain-source offset. These ideal sources stand in for gabor_bias, which is not built yet.

``topkern views`` writes the parameters into ``design/engine_op.inc`` from the sizing record. The post script ``python -m topkern.post engine_op`` reads every node voltage that the testbench wrote, biases a lone copy of each device at its measured terminal voltages in a second ngspice run at the same corner, and so obtains every drain current on the extracted netlist too, where device names are lost. It fails the run when the lone-device currents of POK, N1LK, N1RK, P2LK and P2RK differ by more than 1% from the currents that the testbench measured in its own sources at out, l1, r1, l2 and r2.

You can repeat each run with::

    signoff sim signoff/gabor_row.toml engine_op --corner tt             # extracted
    signoff sim signoff/gabor_row.toml engine_op --corner tt --schematic # schematic

The per-device table is left in ``engine_op_devices.txt`` beside each run.

Results
-------

The numbers below come from these runs on commit 47749b1 (first sizing rule), at tt, ss_hot and ff_cold, on the extracted netlist and on the schematic. The two netlists agree to the digits shown, because the extraction adds only capacitance.

.. list-table:: Summary figures
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Bound
   * - V(S) (V)
     - 0.301
     - 0.301
     - 0.301
     - 0.25 to 0.39
   * - IPE from MR (nA)
     - 35.7
     - 36.0
     - 35.6
     -
   * - Engine supply current (nA)
     - 307
     - 309
     - 306
     -
   * - Lowest V_DS of a mirror or core device (mV)
     - 169 (N3D)
     - 166 (N3D)
     - 164 (N3D)
     - at least 150
   * - Largest V_DS difference of a copy (mV)
     - 44.2
     - 49.4
     - 48.8
     - at most 10
   * - Largest copy current error (%)
     - 2.23
     - 2.45
     - 2.52
     -
   * - Largest core ratio error against its reference (%)
     - 3.48 (M3)
     - 4.75 (M3)
     - 2.88 (M3)
     -
   * - NB against IB_REF (%)
     - +4.4
     - +5.2
     - +4.5
     -

.. list-table:: Copies against their reference devices at tt
   :header-rows: 1

   * - Reference, copy
     - V_DS difference (mV)
     - Current error (%)
   * - PR, PO
     - 1.34
     - 0.009
   * - P1, P1C
     - 1.55
     - 0.016
   * - P2, P2L and P2R
     - 1.74
     - 0.009
   * - P3, P3C
     - 2.43
     - 0.011
   * - N1D, N1L and N1R
     - 5.60
     - 0.24
   * - N3D, N3SA and N3SB
     - 44.2
     - 2.23

Missed bounds
-------------

The 10 mV match is missed by N3SA and N3SB at every corner (44 mV to 49 mV). N3D's diode-side cascode N3DK has only 3.8 mV to 8.1 mV across it, so it is in the linear region and N3D's drain sits close to its gate, while N3SA and N3SB sit about 45 mV higher under saturated cascodes. The N3 copies then carry 2.2% to 2.5% too much current. This is the failure of the review's finding 13: with W/L = 0.1 at L = 8 um, N3D at 17 nA has a gate-source voltage of only about 0.17 V, which leaves no room for a saturated cascode on the diode side. N1DK is in the same state but less deeply (41 mV to 70 mV), so N1L and N1R stay within 7.2 mV of N1D. The diode-side PMOS cascodes P2K and P3K (68 mV to 106 mV) are near the edge as well.

Every mirror and core device keeps at least 0.15 V, so that bound is met at all three corners.

The core ratios differ from their reference ratios by up to 4.75% (M3 at ss_hot), because each replica sees a drain-source voltage set by its own cascode diode rather than the engine's. NB runs 4.4% to 5.2% above IB_REF for the same reason. The replicas of gabor_bias must copy the core's drain-source voltages, and kernel 1 cannot tolerate errors of this size without the calibration step.

The first sizing rule is a stand-in. The sizing study must give the NMOS mirrors a gate-source voltage that leaves both cascodes saturated (a smaller W/L, or a diode-side cascode biased apart), and this report is rerun on its sizes.
