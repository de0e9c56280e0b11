Settling
========

The step testbench measures how fast the extracted gabor_row16 follows a change of its input. It runs kernels 1 to 4 with their calibrated reference currents (``design/calibration.toml``) at tt, ss_hot and ff_cold, and its figures settle1_us and settle_max_us are judged by the specification's settling row (kernel 1, at most 50 us) and the stretch row settling_all (kernels 1 to 4). Every figure in this report comes from ``signoff sim signoff/gabor_row.toml step -j 3`` on the commit of this report, unless the text names another run.

The testbench
-------------

Sign-off runs ``python -m topkern.step_run`` once at each corner. For each kernel the runner:

1. solves one engine with gabor_bias for start values, as the kernels testbench does (Kernels report);
2. runs one ngspice deck (``benches/step.sp`` with the row of ``benches/kernels_row.inc``) that first sweeps the sweep control through its three DC points (the 10 nA background, the impulse into pixel 8, the uniform 15 nA input) and then runs one transient of 510 us from the background state;
3. in the transient, steps pixel 8 from 10 nA to 15 nA at 10 us, and every other pixel from 10 nA to 15 nA at 260 us, each step 0.1 us long;
4. judges each step over the 250 us that follow it.

The settling time of a step is the last moment after the step at which any of the 16 outputs differs from its final value by more than 1% of the largest final change among them. The final values are the DC points of the same deck, not the end of the transient, and the transient must sit within 1% of the DC state before each step, or the runner fails. An output still outside the band 250 us after its step also fails the run, so a slow mode of up to five times the 50 us limit shows.

The transient takes a time step of at most 1 us, which leaves about 280 time points for both steps, so a settling time is known to within 1 us and is read late rather than early. A kernel takes about 42 s at one corner (the deck reads the extracted row once, and Newton finds the DC points and the transient's first state from the start values). If Newton finds no state, the runner settles the row for 400 us first, as the kernels testbench does.

The settling pick and the runner have unit tests in ``tests/test_step_run.py``: a single-pole response against tau ln 100, two outputs of unequal time constants in both orders, an excursion that leaves the band until just before and just after 50 us, a response that never settles, a transient away from its DC state, and missing or garbled files.

Results
-------

.. list-table:: 1% settling on the extracted row (us)
   :header-rows: 1

   * - Kernel and step
     - tt
     - ss_hot
     - ff_cold
   * - kernel 1, pixel 8
     - 12.1
     - 14.1
     - 11.1
   * - kernel 1, every other pixel
     - 10.1
     - 13.1
     - 12.1
   * - kernel 2, pixel 8
     - 9.1
     - 10.1
     - 8.1
   * - kernel 2, every other pixel
     - 8.1
     - 10.1
     - 7.1
   * - kernel 3, pixel 8
     - 8.1
     - 9.1
     - 7.1
   * - kernel 3, every other pixel
     - 8.1
     - 10.1
     - 7.1
   * - kernel 4, pixel 8
     - 13.1
     - 14.1
     - 10.1
   * - kernel 4, every other pixel
     - 13.1
     - 15.1
     - 10.1

settle1_us is 12.1 us, 14.1 us and 12.1 us at tt, ss_hot and ff_cold, and settle_max_us 13.1 us, 15.1 us and 12.1 us, so both rows are met with more than three times margin. No output moved outside its band later than 16 us after a step in any run. The review's pre-layout sketches settled in 21 us to 36 us with 10 um devices, and the sized engine's smaller gate areas are faster.

.. figure:: images/step_k1_tt.png

   Kernel 1 at tt: the 16 outputs around the two steps.

.. figure:: images/step_k1_ss_hot.png

   Kernel 1 at ss_hot.

.. figure:: images/step_k1_ff_cold.png

   Kernel 1 at ff_cold.

The plots are drawn by ``doc/settling_plots.py`` from the run's transient files (``.venv/bin/python doc/settling_plots.py build/signoff/gabor_row.sim.step/spec/step``).

The row model against the testbench
-----------------------------------

``topkern.settling`` is the small-signal model of the row that the sizing study holds to 35 us at 85 C (Sizing study, The optimiser). Each pixel has seven nodes (the summing node, the four PMOS diode gates and the two NMOS mirror diode gates), each with the gate capacitance of its devices and its wiring, and every device is a transconductance at the background operating point. With the wiring capacitance read from the extracted row (every capacitor on a net counted in full), ``topkern settle --netlist build/signoff/gabor_row.sim.step/spec/step/tt/cells.spice`` gives at 27 C:

.. list-table:: Row model against the testbench at tt (us)
   :header-rows: 1

   * - Kernel and step
     - Model
     - Testbench
   * - kernel 1, pixel 8
     - 10.3
     - 12.1
   * - kernel 1, uniform
     - 9.4
     - 10.1
   * - kernel 2, pixel 8
     - 7.5
     - 9.1
   * - kernel 2, uniform
     - 5.6
     - 8.1
   * - kernel 3, pixel 8
     - 7.1
     - 8.1
   * - kernel 3, uniform
     - 5.4
     - 8.1
   * - kernel 4, pixel 8
     - 11.2
     - 13.1
   * - kernel 4, uniform
     - 7.8
     - 13.1

The model's step into every pixel starts from the background, while the testbench's second step starts from the impulse state, and the model leaves out the cascodes' poles and the bias lines, so it reads 8% to 40% fast. It ranks the kernels as the testbench does except kernel 4's uniform step. Its estimate of the wiring (50 fF on the summing node, 5 fF elsewhere), which the optimiser uses, gives 8.6 us for kernel 1's impulse, against 10.3 us with the extracted wiring.

Not run
-------

- The crossings (ss at -20 C and 1.08 V, ff at 85 C and 1.08 V) and the swapped passives were not run on this testbench.
- No settling attempt or mend was needed, since every corner meets both rows.
