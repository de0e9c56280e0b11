Settling
========

The step testbench measures how fast the extracted gabor_row16 follows a change of its input. It runs kernels 1 to 4 with their calibrated reference currents (``design/calibration.toml``) at tt, ss_hot and ff_cold, and its figures settle1_us and settle_max_us are judged by the specification's settling row (kernel 1, at most 50 us) and the stretch row settling_all (kernels 1 to 4). The figures under Results come from the step testbench of ``signoff run signoff/gabor_row.toml`` on a3738c7, the row with gabor_bias's new servos (Kernels report, The row with the new servos). The plots and the model comparison were made on the earlier row of commit 0557734 and say so.

The testbench
-------------

Sign-off runs ``python -m topkern.step_run`` once at each corner. For each kernel the runner:

1. solves one engine with gabor_bias for start values, as the kernels testbench does (Kernels report);
2. runs one ngspice deck (``benches/step.sp`` with the row of ``benches/kernels_row.inc``) that first sweeps the sweep control through its three DC points (the 10 nA background, the impulse into pixel 8, the uniform 15 nA input) and then runs one transient of 510 us from the background state;
3. in the transient, steps pixel 8 from 10 nA to 15 nA at 10 us, and every other pixel from 10 nA to 15 nA at 260 us, each step 0.1 us long;
4. judges each step over the 250 us that follow it.

The settling time of a step is the last moment after the step at which any of the 16 outputs differs from its final value by more than 1% of the largest final change among them. The final values are the DC points of the same deck, not the end of the transient, and the transient must sit within 1% of the DC state before each step, or the runner fails. An output still outside the band 250 us after its step also fails the run, so a slow mode of up to five times the 50 us limit shows.

The transient takes a time step of at most 1 us, which leaves about 280 time points for both steps. The last crossing of the band is interpolated between the two time points around it, as ngspice's ``meas ... when`` does, so the figure is not held to the print step. Each transient stops after 20000 accepted time points (``kernels_run.TIME_POINTS``), more than ten times what a settled row takes, and a run that reaches that count fails with a message that names it. A kernel takes about 42 s at one corner (the deck reads the extracted row once, and Newton finds the DC points and the transient's first state from the start values). If Newton finds no state, the runner settles the row for 400 us first, as the kernels testbench does.

The settling pick and the runner have unit tests in ``tests/test_step_run.py``: a single-pole response against tau ln 100, one whose 1% point falls between two print points (within 1% of tau ln 100), two outputs of unequal time constants in both orders, an excursion that leaves the band until just before and just after 50 us, a response that never settles, a transient away from its DC state, and missing or garbled files.

Results
-------

.. list-table:: Kernel 1's 1% settling on the extracted row (us), ``signoff run signoff/gabor_row.toml`` on a3738c7
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - settle1_us
     - 13.42
     - 15.42
     - 11.45

settle_max_us, the slowest step of kernels 1 to 4, is at most 16.14 us at the three corners in the same run. The settling row (kernel 1) and the stretch row settling_all (kernels 1 to 4) are both met, with 34.58 us and 33.86 us of margin against their 50 us.

.. figure:: images/step_k1_tt.png

   Kernel 1 at tt: the 16 outputs around the two steps, in the signoff run on 0557734 (the row before the new servos).

.. figure:: images/step_k1_ss_hot.png

   Kernel 1 at ss_hot, in the signoff run on 0557734.

.. figure:: images/step_k1_ff_cold.png

   Kernel 1 at ff_cold, in the signoff run on 0557734.

The plots are drawn by ``doc/settling_plots.py`` from the run's transient files (``.venv/bin/python doc/settling_plots.py build/signoff/gabor_row/spec/step``).

The row model against the testbench
-----------------------------------

``topkern.settling`` is the small-signal model of the row that the sizing study holds to 35 us at 85 C (Sizing study, The optimiser). Each pixel has seven nodes (the summing node, the four PMOS diode gates and the two NMOS mirror diode gates), each with the gate capacitance of its devices and its wiring, and every device is a transconductance at the background operating point. With the wiring capacitance read from the extracted row (every capacitor on a net counted in full), ``topkern settle --netlist build/signoff/gabor_row/spec/step/tt/cells.spice`` gives at 27 C:

.. list-table:: Row model against the testbench at tt (us), signoff run on 0557734
   :header-rows: 1

   * - Kernel and step
     - Model
     - Testbench
   * - kernel 1, pixel 8
     - 7.8
     - 10.1
   * - kernel 1, uniform
     - 6.2
     - 10.1
   * - kernel 2, pixel 8
     - 6.6
     - 8.1
   * - kernel 2, uniform
     - 4.0
     - 9.1
   * - kernel 3, pixel 8
     - 6.8
     - 8.1
   * - kernel 3, uniform
     - 3.5
     - 10.1
   * - kernel 4, pixel 8
     - 12.5
     - 16.1
   * - kernel 4, uniform
     - 5.9
     - 18.1

The model's step into every pixel starts from the background, while the testbench's second step starts from the impulse state, and the model leaves out the cascodes' poles and the bias lines. For the steps into pixel 8 it reads 16% to 23% fast, and it ranks the kernels as the testbench does. For the steps into every pixel it reads 40% to 68% fast, and it misses kernel 4's slow uniform step (5.9 us against 18.1 us), so the slow part of that step lies outside the model, and it was not located. Its estimate of the wiring (50 fF on the summing node, 5 fF elsewhere), which the optimiser uses, reads faster still. On the study's earlier sizing (commit 7fc49c8) the same comparison gave 10.3 us against 12.1 us for kernel 1's impulse.

Not run
-------

- The crossings (ss at -20 C and 1.08 V, ff at 85 C and 1.08 V) and the swapped passives were not run on this testbench.
- No settling attempt or mend was needed, since every corner meets both rows.
