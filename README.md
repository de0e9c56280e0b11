# Topkern

Topkern sizes and draws current-mode weak-inversion networks on IHP SG13G2 with the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos. Its first product is the Gabor perceptual engine of the paper "A Low-Power Integrated Smart Sensor with on-Chip Real-Time Image Processing Capabilities" (Sections 3 and 5.2), built as a row of 16 pixels for a vision-sensor pixel column.

Each cell is one typed Python description (ports, devices, matched groups, rows of units), and the same object writes the ngspice netlist (`cells/NAME.spice`), the GDS (`build/gds/NAME.gds`) and the LEF (`lef/NAME.lef`). Device sizes come from the sizing records in `design/`, so a new sizing regenerates every view.

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, ngspice, Magic, Netgen, KLayout and Python 3.11. You also need the `signoff` command, which is the project's sign-off: only a run whose last line reads `SIGNOFF PASS` is signed off.

```
make        # build every view and print the engine's figures
make test   # unit tests, the mirror Monte Carlo, the engine operating point and gate-line step,
            # signoff run signoff/gabor_row.toml, then the open items
```

The first `make` creates a virtual environment in `.venv` with numpy, scipy, klayout and matplotlib.

## Cells

| Cell | State |
|---|---|
| gabor_engine | drawn from the sizing study's record (which holds the first rule's sizes) as matched arrays, N3's stacks in two rows on one gate bar, 57.5 um x 32.5 um, clean in DRC and LVS |
| gabor_bias | servo-driven replicas of the core paths (16 units each, common-gate servos with no standing current in the reference pins), 323.00 um x 100.50 um, clean in DRC and LVS |
| gabor_row16 | 16 engines and one gabor_bias laid out as one 1247.00 um x 100.50 um block, wired in Metal4 and Metal5, clean in DRC and LVS, extracted |
| gabor_engine_dense | the engine drawn from the dense test sizing (`tests/cases/dense_engine.toml`: the study's shapes, NMOS mirrors as stacks at W/L 0.015, 754.4 um2 of gate), 58.0 um x 48.5 um, clean in DRC and LVS; it misses the 1900 um2 it aims for |

`make refresh` writes the committed netlists and LEFs after a change to a description or a sizing record. Sign-off compares them with the ones that CI builds, so a stale view fails.

## Sizing

`topkern size` runs the sizing study: it allocates the engine's gate area for the best expected kernel-1 SNR of the mismatch model (`topkern.mismatch`) within the drawn-area bound of 1900 um2, the row model's settling bound (`topkern.settling`) and the kernel step's bounds, and writes `design/engine.toml`. `topkern size --first` writes the first sizing rule instead. `topkern study` prints the model's tables. The model carries every term that the kit's mismatch library draws for an instance (threshold, mobility, W and L), and `make mirror-mc` (part of `make test`, about 20 s) holds it within 15% of 100 kit mismatch samples of one NMOS mirror in two shapes. The Sizing study report (`doc/sizing_study.rst`) gives the model, the optimiser, the systematic corner table, the model against ngspice and the median row measured on each sizing.

## Layout

The Layout report (`doc/layout.rst`) explains how matched groups become arrays that share diffusion, how the arrays are packed into rows, the drawn-area model (`topkern.views.area`) and the densities reached. `.venv/bin/python doc/pictures.py` renders the pictures in `doc/images/` from freshly drawn cells.

## Kernels and calibration

`topkern kernel --paper` prints the coefficients, reference ratios, Ib and realisability figures of the paper's kernels, and `topkern kernel --lambda L --omega W --c C` those of any kernel, refusing one that the row cannot hold with the bound it breaks. `topkern calibrate` fits the ratios on the schematic row at tt and writes `design/calibration.toml`, the one set of reference currents that every testbench uses. The kernels testbench runs in sign-off on the extracted row at tt, ss_hot and ff_cold, and `topkern taps FIRST SECOND` compares the taps of two of its runs (the `command.log` of each). The mismatch testbench runs kernel 1 on the extracted row once for each of the median row's 30 mismatch samples at each corner. The step testbench steps the extracted row's inputs in time for kernels 1 to 4 at each corner, and the Settling report (`doc/settling.rst`) gives its figures with the row model's (`topkern settle`). The Kernels report (`doc/kernels.rst`) explains the kernel step, gabor_bias, the row's layout, the calibration, the kernels and mismatch testbenches and the planted faults, and gives the figures at every corner and crossing.

## Engine operating point

`make engine-op` runs the operating-point testbench of gabor_engine, biased by gabor_bias, at tt, ss_hot and ff_cold on the extracted netlist and on the schematic, for kernel 1 of the architecture's table and for the calibrated kernels 1 to 4, and fails when a run breaks. `topkern margins` then gives each NMOS mirror's headroom margin at the kernel of its smallest current, and each NMOS copy's small-signal gain spread over the corners against its tt value, kernel by kernel; it fails when a corner it was given has no run. The Engine operating point report (`doc/engine_op.rst`) explains the testbench and lists its results and the bounds it misses.

`make engine-op-dense` runs the same testbench on gabor_engine_dense's schematic at tt, ss_hot, ff_cold and ff, 85 C, 1.08 V, with its core references scaled so that it carries the record's engine's currents (`build/benches/engine_op_dense.sp` and `build/design/engine_op_dense.inc`, written by `topkern views`); the Layout report compares its stacked mirrors with the record's.

`make gate-step` steps the input of one gabor_engine, biased by gabor_bias, by 10% and reports the overshoot and 1% settling of each NMOS mirror's gate line, without and with 1.5 pF added to each line, at ss_hot and at ff, 85 C, 1.08 V on the extracted netlist (`benches/gate_step.sh`, about a minute). `make test` runs it before sign-off.

## gabor_bias's share

`make bias-share` computes gabor_bias's row-common share of the kernel's energy at tt, ss_hot and ff_cold for kernel 1 and at tt for kernels 2 to 4 (`python -m topkern.bias_share run`, about 15 minutes on 2 cores). The row is cut between gabor_bias and its engines, and nominal sweeps of the cut row give the taps' sensitivity to each line, with the four core lines moved together in a sweep of their own. gabor_bias alone, with the currents the row draws from its lines as fixed loads (`benches/bias_alone.sp`), then runs seeds 1 to 200 of the corner's mismatch library. The share is the lines' covariance over the seeds weighted by the sensitivities. Because the core replicas sit on vs, the core lines follow vs almost exactly, so each line's share in `build/bias_share/CORNER/KERNEL/share.json` is that of its own part after the part that follows vs is removed, and vs carries the common move. The command fails when kernel 1's share exceeds 0.0010 at a corner, and names the largest quantity. `python -m topkern.mismatch --compare` reads the same files.

`make bias-share-cross` checks the share at tt for kernel 1 against a second simulation. It shifts the threshold of every device of the servo and replica of the line with the largest share in gabor_bias alone, picks the one whose threshold sigma moves the kernel most, and shifts it by three sigmas in copies of the netlists. The line's move in the row and the kernel's change must agree with gabor_bias alone's line shifts through the sensitivities within 20%, with the sign. It also drives the first five seeds' line shifts into the row and prints their energies against the sensitivities.

## Servo loops

The loop testbench (`benches/loop.sp`, run by `python -m topkern.loop_run`) drives each core line's reference pin of the row with an ac source at the kernel's background and reports each line's closed-loop peaking and -3 dB frequency. Sign-off runs it on the extracted row at tt, ss_hot and ff_cold for kernel 1, and the project's row servo_peaking holds every line at 1 dB or less. `make loop` runs it outside CI at the three corners and both crossings for every calibrated kernel and the plus-sign case (add `LOOP_ROW=--schematic` for the schematic row, about 7 minutes on 2 cores). It prints every run's figures and the largest peaking, and fails when a run breaks or gives no figures. `benches/loop_step.py RUN` steps one reference of a loop run's row by a small fraction and compares the overshoot with what the peaking gives through the second-order relation. `benches/loop_powerup.py RUN FOLDER --method gear` ramps the supply and the references of a schematic loop run and prints when each core line comes within 1% of its final value.

## Mismatch by device group

`make mismatch-groups` runs kernel 1 on the schematic row for seeds 1 to 30 at tt, ss_hot and ff_cold, each with its corner's mismatch library, temperature and supply, with mismatch on one device group at a time (the engine's groups, gabor_bias whole and gabor_bias's finer groups), and prints each group's mean error energy against the mismatch-free run with its standard error (`benches/mismatch_groups.py`, about 50 minutes on 2 cores). It fails when a run breaks, a tap line is missing, garbled or doubled, or a group matches no device.

## Open items

`signoff/pending` lists every binding row that is not met yet, every cell, bench, fault, study and document that is not built, and, under `own:`, every figure of the project's own that is measured and not met, with its best figure and the run that made it. `make test` prints it at the end. `signoff/crossings.toml` adds the two crossings of the specification's ranges (ff, 85 C, 1.08 V and ss, -20 C, 1.08 V) for runs outside CI, for example `signoff sim signoff/crossings.toml kernels --corner ff_hot_low`.

## Planted faults

Sign-off plants the two faults of the specification, `tests/faults/m1_missized.patch` and `tests/faults/s_link_open.patch`, in a copy of the project, rebuilds the views there from the patched source and runs the kernels testbench on the extracted, faulted row. Each must fail the row kernel1_snr. The project's own row kernels_state in `signoff/gabor_row.toml` fails any run whose outputs lie more than a factor of two from the model.
