Kernels
=======

The kernel step turns a Gabor kernel ``h(n) = C exp(-lambda |n|) cos(omega |n| + phi)`` into the network coefficients of equation (2) of the paper (A Low-Power Integrated Smart Sensor with on-Chip Real-Time Image Processing Capabilities, Section 3), checks that the 16-pixel row can hold the kernel, sets the bias current Ib and writes the reference currents that program gabor_bias. The model and its bounds are those of the Topkern architecture (sections Kernel model, Ideal kernel and SNR, Bias current Ib and Start-up).

Running the step
----------------

You give the kernel on the command line::

    topkern kernel --lambda 0.496 --omega 0.9 --c 1 --out references.toml
    topkern kernel --paper --out references.toml
    topkern kernel --lambda 0.449 --omega 1.5 --c 0.8 --sigma-from-sizing

``--paper`` runs the paper's kernels 1 to 4 and the plus-sign case (kernel 1 with C = 0.5). The command prints one column of figures per kernel and a per-pixel table with the ideal kernel, the truncated row's response to the centre pixel, the engine current IPE at the 10 nA background and at 15 nA, the modelled supply current and, where it was computed, the static sigma of each output.

.. list-table:: Options
   :header-rows: 1

   * - Option
     - Meaning
   * - ``--lambda``, ``--omega``, ``--c``
     - the kernel, all three required unless ``--paper`` is given
   * - ``--paper``
     - kernels 1 to 4 and the plus-sign case
   * - ``--floor-na``
     - the output floor that Ib must hold, 2 nA by default (the floor of the architecture's table)
   * - ``--sigma-from-sizing``
     - take the floor from the static sigma of the sizing record instead
   * - ``--record``
     - the engine's sizing record, ``design/engine.toml`` by default
   * - ``--out``
     - the TOML file for the reference currents

A value that is not a finite number (``--lambda abc``, ``--omega nan``) is refused by the option parser with exit code 2. A kernel that the row cannot hold is refused with a message that names the bound, its limit and the value, and the command exits with 1. The output file is written only when every kernel of the run is realisable, and it is replaced in one step, so a refused run leaves an existing file as it was. ``--sigma-from-sizing`` needs ``PDK_ROOT`` to find the kit's mismatch constants.

Coefficients
------------

With r = exp(-lambda) and the scale K, the coefficients are::

    a2 = K r^2,  a1 = -2 K r cos(omega) (1 + r^2),  a0 = K (1 + 4 r^2 cos^2(omega) + r^4)

so the operator is K times the product of the causal section 1 - 2 r cos(omega) z^-1 + r^2 z^-2 and its mirror image. The unbounded row's impulse response is the autocorrelation of r^k sin((k+1) omega) / sin(omega) divided by K. In closed form it is ``(M/K) r^|n| cos(omega |n| - theta)``, with::

    M exp(-j theta) = -j exp(j omega) / ( sin(omega) (1 - r^2) (1 - r^2 exp(2 j omega)) )

The step sets K = M/C and phi = -theta. The ratios follow as g1 = -a1, g2 = a2 and s3 g3 = a0 - 1 - g1 - g2, where g3 is the magnitude and s3 the sign of the M3 term (neg3 = 1 for the minus sign).

The DC gain is the unbounded row's gain for a uniform input, 1 / (a0 + 2 a1 + 2 a2), which is also the sum of h(n) over every n. This definition reproduces the DC gain column of the architecture's table for all four kernels. The gains of the truncated row differ from it (1.482 at the centre output of kernel 1 against 1.495).

The unit tests solve a 401-pixel row for an impulse at its centre and hold the result within 1e-6 of the closed form for every paper kernel. The largest difference that ``topkern kernel --paper`` prints is below 1e-15.

The paper's kernels
-------------------

The columns of kernels 1 to 4 below were printed by ``topkern kernel --paper`` on this commit, with the 2 nA floor. Every value of the architecture's table is reproduced to the digits given there, Ib to its one decimal. The plus-sign case gives s3 g3 = +0.0725, which rounds to +0.072. The architecture's +0.073 is the difference of the rounded a0, a1 and a2.

.. list-table:: Kernels at a 2 nA floor
   :header-rows: 1

   * - Figure
     - Kernel 1
     - Kernel 2
     - Kernel 3
     - Kernel 4
     - Plus sign
   * - lambda, omega, C
     - 0.496, 0.9, 1.0
     - 0.449, 1.1, 0.6
     - 0.496, 1.3, 0.8
     - 0.449, 1.5, 0.8
     - 0.496, 0.9, 0.5
   * - a0, a1, a2
     - 3.037, -1.843, 0.658
     - 3.693, -2.005, 1.002
     - 1.926, -0.692, 0.574
     - 1.768, -0.191, 0.613
     - 6.075, -3.685, 1.317
   * - s3 g3
     - -0.464
     - -0.314
     - -0.340
     - -0.037
     - +0.072
   * - phi (rad)
     - -0.349
     - -0.211
     - -0.127
     - -0.030
     - -0.349
   * - DC gain
     - 1.495
     - 0.592
     - 0.591
     - 0.383
     - 0.748
   * - smallest eigenvalue, limit
     - 0.465, 0.297
     - 0.774, 0.332
     - 0.628, 0.161
     - 0.592, 0.084
     - 0.930, 0.507
   * - truncated-row SNR (dB)
     - 39.6
     - 39.2
     - 43.0
     - 39.4
     - 39.6
   * - Ib (nA)
     - 8.34
     - 20.83
     - 25.32
     - 42.67
     - 9.71
   * - supply current per pixel, mean and largest (nA)
     - 298.7, 360.1
     - 212.0, 267.9
     - 144.8, 191.1
     - 101.4, 136.3
     - 248.0, 299.0
   * - largest core inversion coefficient
     - 0.0442 (M3)
     - 0.0435 (M2)
     - 0.0344 (MR)
     - 0.0330 (MR)
     - 0.0457 (M2)
   * - IR_REF (nA)
     - 27.17
     - 18.99
     - 20.77
     - 19.48
     - 14.60

The first sizing rule gives the core devices widths in proportion to kernel 1's calibrated ratios (4.8, 9.0, 3.2 and 2.2 um at L = 4 um, a W/L of 1.2 for MR), so that the four run at one current density (see Calibration). With the Ib of the calibration's 7.46 nA floor, M1 of the plus-sign case reaches 116 nA at a uniform 15 nA input, an inversion coefficient of 0.064 at its W/L of 2.25.

Realisability
-------------

The bounds are checked in the order below, and the first one that fails is reported. The domain and ratio bounds come first because the later ones need valid coefficients. The eigenvalue bound comes before the current bound, so kernel 1's shape with C = 8 is refused for its smallest eigenvalue (0.058 against 0.125), although it also carries 318 nA of IPE near the row's ends.

.. list-table:: Bounds in the order checked
   :header-rows: 1

   * - Bound
     - Limit
   * - omega
     - inside the open range from 0 to pi/2
   * - lambda
     - above 0
   * - C
     - above 0
   * - g1, g2
     - 0.02 to 4
   * - g3
     - 0.02 to 2
   * - smallest eigenvalue of the truncated matrix
     - at least 5% of 2 (g1 + g2 + g3)
   * - supply current per pixel (the row's current over 16) at a uniform 15 nA input plus Ib
     - at most 400 nA
   * - inversion coefficient of any core device at the largest IPE of that input
     - at most 0.1

The supply current of pixel n is (2 + 2 g1 + 3 g2 + 2 g3) IPE(n), with IPE from the truncated matrix. The bound is judged on the mean over the 16 pixels, because the pixel_current row of the specification is the row's supply current divided by 16. Judged on the largest pixel instead, kernel 1 with the calibration's Ib of 12.1 nA would be refused (418 nA at pixel 2), although its mean is 347 nA. The message also names the largest pixel. The inversion coefficient of a core device is its current (IPE for MR, g_x IPE for M1 to M3) over 800 nA per square times its W/L from the sizing record. Along kernel 1's shape at a 2 nA floor the current bound binds above C = 1.81 and the eigenvalue bound above C = 2.69.

Note that a lambda just above 0 or a C just above 0 passes its own bound and is then refused by the ratio bounds, because K grows without limit.

Bias current Ib
---------------

Ib holds every output at or above a floor for any input pattern between 0 nA and 15 nA. With H the inverse of the truncated 16-pixel matrix, output i is lowest when 15 nA falls on every pixel j with H(i, j) < 0, so::

    Ib = max over i of (floor - 15 nA x sum of the negative H(i, j)) / sum over j of H(i, j)

The step reports which output binds. The worst pattern of output i (15 nA where H(i, j) < 0, 0 nA elsewhere) is the pattern that the patterns testbench applies. An output whose row of H sums to zero or less would fall as Ib rises, and the step refuses it.

An output clips below 0.5 nA. The floor is 0.5 nA + z sigma, where sigma is the largest static sigma over the 16 outputs and z gives a 1% chance of any false clip over 16 outputs, 4 kernels, 3 corners and 30 mismatch samples (5760 judged outputs). The one-sided normal tail then gives z = isf(0.01 / 5760) = 4.641, which the step computes with scipy. A sigma of 1.5 nA gives a 7.46 nA floor.

Static sigma
------------

The sigma is a first model of each output's static error at ff_cold, and the sizing study refines it. It uses the kit's Pelgrom constants (A_VT of 3.9 mV um for the NMOS and 2.2 mV um for the PMOS, and their beta constants) on the sizes of the sizing record, with U_T = 21.81 mV at -20 C.

A device's relative current error has the variance (g_m/I_D sigma_VT)^2 + sigma_beta^2. The core devices and every PMOS device are taken in weak inversion, with g_m/I_D = 1 / (n U_T), n = 1.3 for the NMOS and 1.4 for the PMOS. The NMOS mirrors (N1D, N1L, N1R, N3D, N3SA, N3SB and NB) run in moderate inversion, and their g_m/I_D is the weak-inversion value times 2 / (1 + sqrt(1 + 4 IC)), with IC from 800 nA per square (the tt value, used at ff_cold too) and the device's current at the background.

Each error is linearised at the uniform 10 nA background plus Ib. An error e on a coefficient path of pixel n moves the entries dA of the truncated matrix, and the outputs move by -H dA y. An NB error moves pixel n's input by e Ib. The paths are:

.. list-table:: Error paths of pixel n
   :header-rows: 1

   * - Devices
     - Moves
   * - MR
     - the unit self term and the output copy
   * - PR, PO
     - the output copy
   * - M1
     - the g1 self term and both g1 copies
   * - P1, P1C, N1D
     - both g1 copies
   * - N1L, N1R
     - the g1 copy into S(n-1) or S(n+1)
   * - M2
     - the g2 self term and both g2 copies
   * - P2, P2L, P2R
     - both g2 copies, or the one into S(n-2) or S(n+2)
   * - M3
     - the whole s3 g3 term
   * - P3, P3C, N3D, N3SA, N3SB
     - the 2 g3 sink, with the minus sign only
   * - NB
     - Ib into S(n)

Each replica chain is added as one error common to the row. The chains of IR, I1, I2 and I3 each contain the core device and two PMOS devices of the engine's diode size (the diode and the comparison copy), and the IB chain contains NB. Every device of a chain is a K x K array of the engine's unit with K = 2, so its sigma is divided by K. The errors are independent, and each output's sigma is the root sum of squares over every device of every pixel and every chain. A unit test holds this sum within 6% of the spread of the exactly solved network at a tenth of the kit's mismatch.

With ``--sigma-from-sizing``, Ib and the floor depend on each other, because the background and with it the sigma grow with Ib. The step iterates them to agreement, starting from the Ib of a floor at the 0.5 nA clipping level. It refuses the kernel when each added nA of Ib raises the needed Ib by 1 nA or more, because no Ib then meets the rule, and the message gives that gain with the sigma and floor at the starting Ib.

On the first sizing record, ``topkern kernel --paper --sigma-from-sizing`` on this commit gives:

.. list-table:: Floors from the first sizing record
   :header-rows: 1

   * - Kernel
     - Largest sigma (nA)
     - Floor (nA)
     - Ib (nA)
     - Result
   * - 1
     - 7.53 at Ib = 7.31 nA
     - 35.4
     - none
     - refused, the needed Ib rises 1.97 nA per nA
   * - 2
     - not reached
     - not reached
     - 122.3
     - refused, 812 nA per pixel
   * - 3
     - 4.96
     - 23.5
     - 66.1
     - 291 nA per pixel
   * - 4
     - 3.98
     - 19.0
     - 97.2
     - 197 nA per pixel
   * - plus sign
     - 3.62 at Ib = 7.65 nA
     - 17.3
     - none
     - refused, the needed Ib rises 1.85 nA per nA

Kernel 1's largest sigma is 7.53 nA already at the starting Ib, which lies below the table's 8.34 nA. The first mismatch run measured 8 nA to 12 nA at the 10 nA background, about 2.5 times what a per-pixel network model gave (Design review of the first plan, finding 26). This model carries the replicas and the moderate-inversion mirrors and lands near the bottom of that range, but it has not been checked against the mismatch testbench, and the corner and replicas of that run differ from the model's. Until the sizing study checks it, take a floor from it as a first estimate.

Reference currents
------------------

``--out`` writes one TOML table per kernel, ``[kernel.custom]`` for a kernel given by its values and ``[kernel.k1]`` to ``[kernel.k4]`` and ``[kernel.k1p]`` (the plus-sign case) for ``--paper``. A header names the generator and says that the file must not be edited.

.. list-table:: Keys of each kernel table
   :header-rows: 1

   * - Key
     - Meaning
   * - lambda, omega, c
     - the kernel
   * - ir_ref_na
     - IR_REF, the modelled IPE of the centre pixel (index 8) at a uniform 10 nA input plus Ib, rounded to 0.01 nA
   * - i1_ref_na, i2_ref_na, i3_ref_na
     - g1, g2 and g3 times IR_REF, rounded to 0.0001 nA
   * - ib_ref_na
     - Ib, rounded up to 0.01 nA so that the floor still holds
   * - neg3
     - 1 for the minus sign of the M3 term, 0 for the plus sign
   * - g1, g2, g3
     - the ideal ratios
   * - floor_na
     - the floor that Ib was set for
   * - sigma_na, z
     - the largest output sigma and z, with ``--sigma-from-sizing`` only

The reference currents are computed from the ideal ratios. The calibration step replaces them with its own set.

Bias block
----------

gabor_bias sets the seven gate and cascode lines of the row from the five reference currents. Each reference is drawn out of its pin by the reference source (an ideal source of the testbench in this release, the current-steering DACs later).

.. list-table:: Pins of gabor_bias
   :header-rows: 1

   * - Pin
     - Direction
     - Meaning
   * - ir, i1, i2, i3, ib
     - in
     - IR_REF, I1_REF, I2_REF, I3_REF and IB_REF, drawn out of the pin
   * - vr, v1, v2, v3, vb
     - out
     - gate lines of MR, M1, M2, M3 and NB
   * - vc, vcp
     - out
     - core and PMOS mirror cascode lines; the NMOS mirrors are self-cascoded and take no line
   * - vs
     - out
     - the copy of V(S) that the core replicas sit on
   * - vdd, vss
     - supply
     - 1.2 V and ground

Each core line repeats the engine's path. The reference is drawn out of the drain of a PMOS diode array at the pin: four strings of four units in series under a cascode of PRK's size on vcp. Each unit is PR's unit at twice its width and length (4/8 um), so the array has PR's W/L and the pin sits where the engine's PMOS diode node sits at the same current, while its mismatch is a quarter of what PR's own unit would give. An identical cascoded array copies the reference into the drain of the replica's NMOS cascode on vc. The replica is 16 units of the line's own core device (MR's, M1's, M2's or M3's size) in four strings of four, on vs, so its W/L and current density are the core device's and its sigma is a quarter of one unit's. Three strings drain under the cascode, which is three quarters of MRK's width because it carries three quarters of the current. The fourth string drains into the gate line itself, as a diode.

A PMOS common-gate stage on vcp closes the loop. Its source is the cascode's drain, where the copy of the reference meets the three strings, and its drain is the gate line, so it passes the copy's excess over the three strings into the fourth string. In equilibrium the 16 units together carry exactly the copy of the reference, and no standing current enters the pin or the line. The loop has two poles: the gate line, with its 16 engine gates and the replica's own, at the low impedance of the diode string, and the cascode's drain, a small node at the common-gate stage's 1/gm. Every current in the loop scales with the reference, so the ratio of the two poles and the damping are the same at every kernel. The common-gate stage's size sets where the cascode's drain sits (the pin voltage, near the engine's PMOS diode node), and the four stages are scaled with the square of kernel 1's reference currents, because the pin falls as the stage's own V_SG rises. The remaining errors are the mismatch of the 16 replica units and of the two PMOS arrays. The servo of the landed design (a common-gate stage on the pin carrying a quarter copy of IB_REF, returned onto the line by a 0.3/5 um NMOS mirror) turned that mirror's gain error into an absolute error of the reference, which carried half of the row's mismatch error (Design review, finding 43).

The fourth string cannot take the line below vs. Where a reference is so small that the replica carries more than it at a V_GS of zero, the line stops a fraction of a millivolt above vs and the core carries too much. That happens only at ff, 85 C, 1.08 V, for I1_REF and I3_REF of kernel 4 and I3_REF of the plus-sign case (0.8 nA to 4.6 nA), where the engine's N3 diode is already out of reach (Engine operating point). At kernel 1 the lines sit 75 mV to 77 mV above vs there, and at the three corners at least 66 mV at every kernel.

NB's replica (2 x 2 units of NB's size under a top device of NBK's size with its gate on vb, as NB is self-cascoded) has its sources on vss. IB_REF is taken by a cascoded PMOS diode, whose copy sources IB_REF into the replica's top drain. An 8/1 um NMOS with its gate on that node and its source on vs turns the difference into a current, so the node sits a small V_GS above V(S), as NB's own drain does, and a PMOS mirror with a gain of eight returns it into a diode of eight NB units' width that drives vb, so vb's own pole is fast. Two 10/10 um NMOS capacitors on the comparison node make it the slow node of that loop. The same PMOS diode of IB_REF feeds six copies that bias the cascode line stacks and the V(S) reference, so every bias current exists as soon as IB_REF does.

vs is held by a flipped follower at the output of a reference made of three weak-inversion steps, each the difference of the gate-source voltages of a diode and a 10/1 um follower at the same current (0.6/8 um diodes in the first two steps, a 2.6/1 um diode in the third). The third step was added to lift V(S) by about 40 mV into its window at the cold corners, where the first two alone gave 0.21 V. The follower sinks the replicas' currents, whatever the kernel, without moving vs. Each cascode line is a diode stack fed by a copy of IB_REF: vc is a 0.3/10 um NMOS under a cascode of MRK's size on vs, and vcp a 0.5/4 um PMOS diode under a cascode of PRK's size. The vcn line of the NMOS mirrors was removed when they were self-cascoded (Engine operating point, The self-cascoded mirrors).

Thin-oxide gate leakage must be kept off every node where currents are compared. Two trial netlists (not kept) showed it. 10/10 um NMOS capacitors on the pins of the first servo took about 8 nA from the IR pin at tt, so the replica ran 22% above IR_REF, and a 10/10 um PMOS capacitor from a gate line to vdd leaked 6 nA into the line at ff_cold, which moved the replica 4.8 nA off its reference. A 10/10 um NMOS at tt leaks 0.7 pA with 0.1 V across its gate, 49 pA with 0.3 V and 427 pA with 0.5 V (a lone-device operating point at tt). The core lines therefore carry no capacitor of their own, and the NB comparison node's capacitors have only BQ's V_GS across them.

Each core line's loop is run in the loop testbench (``benches/loop.sp``; README, Servo loops): an ac source on the line's reference pin of the row at the kernel's background gives the line's closed-loop response, its peaking and its -3 dB frequency. On the schematic row (``make loop LOOP_ROW=--schematic`` on d864217: every kernel and the plus-sign case at the three corners and both crossings, 25 runs) every line holds 0.00 dB of peaking except v3 at ff, 85 C, 1.08 V: 0.14 dB for kernel 4 and 1.96 dB for the plus-sign case, which misses the 1 dB bound. Both are lines that stop at vs there (below). The -3 dB frequencies run from 1.4 kHz (v3 of kernel 4 at ss_hot) to 54.6 kHz, and at tt for kernel 1 they are 34.7 kHz, 37.7 kHz, 28.6 kHz and 21.0 kHz for vr, v1, v2 and v3. On the extracted row (``make loop`` on d864217, the same 25 runs) the same two lines miss by more, 3.65 dB and 6.89 dB, and every other line holds at most 0.002 dB, with -3 dB frequencies from 1.2 kHz (v3 of kernel 4 at ss_hot) to 51.0 kHz; at tt for kernel 1 they are 32.5 kHz, 34.6 kHz, 26.3 kHz and 19.1 kHz. Sign-off runs kernel 1 at the three corners on the extracted row (the project's row servo_peaking; figures under The row with the new servos). ``benches/loop_step.py`` steps one reference of a loop run's row by a small fraction and compares the line's overshoot, or its rise time where there is no peaking, with what the ac figures give through a second-order response. For v2 of kernel 1 at tt on the extracted row of d864217 the rise took 13.23 us against 13.06 us from its 26.3 kHz (+1.3%), with 0.02% overshoot. On the landed servo (94ccfd9) v2 peaked by 2.27 dB and overshot by 25.19% against the 22.86% that the peaking gives, and vr by 18.43% against 17.87% (1.48 dB). After power-up at ss, -20 C, 1.08 V, with the supply and the references ramping together and kernel 1's currents (``benches/loop_powerup.py`` with Gear's rule on the schematic row, 800 us in 16014 time points), the lines come within 1% of their final values at 65.3 us, 65.4 us, 63.3 us and 77.4 us for vr, v1, v2 and v3 on d864217. The landed servo took 69.6 us, 108.8 us, 68.4 us and 54.3 us (on 94ccfd9), and the new servos with the PMOS arrays at PR's unit 33.8 us, 34.2 us, 31.6 us and 34.9 us (on 6ae84d7): the change between the two is the 4/8 um units, with four times the gate area on each pin, and the time about doubles with it. These times hold for kernel 1 only. Kernel 4 runs its v1 and v3 servos on I1_REF = 4.57 nA and I3_REF = 0.82 nA, and the plus-sign case its v3 servo on 1.09 nA (``design/calibration.toml``), against 61.2 nA and 15.3 nA for kernel 1, and those loops are far slower: v3 of kernel 4 is the 1.2 kHz line above, against 16.5 kHz for v3 of kernel 1 at ss_hot (The row with the new servos). Such a kernel takes far longer than kernel 1 to settle after power-up and after a change of kernel, and no power-up or change of kernel of the project's benches gives a time for it yet. The start-up issue takes these times for the soft start's length with kernel 1 only. A first servo, in which the pin drove a PMOS into a diode on the gate line, had two slow nodes and broke into a limit cycle of about 2.7 us in a transient of the 16-pixel row, a trial deck that was not kept.

The block has 251 transistors. Its layout is drawn by the same placer as the engine, with substrate-tie rails between NMOS rows so that every active lies within 20 um of a tie. Sign-off finds it clean in DRC, LVS, PEX and LEF at 323.00 um x 100.50 um (Layout report).

Row
---

gabor_row16 places 16 gabor_engine instances and one gabor_bias. Pixel n's l1, r1, l2 and r2 join S(n-1), S(n+1), S(n-2) and S(n+2), and a link that has no neighbour is tied to a rail (a sink to vdd, a source to vss). The row's pins are s0 to s15, out0 to out15, ir, i1, i2, i3, ib, neg3, vdd and vss. ``topkern views`` builds its netlist, layout and LEF from the one description (``topkern.cells.row``), so a change to the description reaches every view.

Row layout
----------

``topkern.views.row_layout`` draws the row from the description and the drawings of the two cells it places. You get a 1247.00 um x 100.50 um block:

- gabor_bias (323.00 um wide) sits at the left, then a 2 um gap, the 16 engines abutted on a 57.5 um pitch, and a second 2 um gap. The engines' Metal1 rails, wells and tie rows run on through the abutments, and both sit on one vss rail at the bottom.
- The engines and the bias block use Metal1 to Metal3 only, so the row is wired in Metal5 tracks, 1 um apart, over the cells, with a Metal4 drop and a Via3 onto each pin. Every net that reaches more than one instance gets a track: the eight bias lines, neg3, vdd and vss run the whole row, and each S(n) gets a span of its own.
- Every S(n) span has the same drawn length, the span that an inner pixel needs from r2 of pixel n-2 to l2 of pixel n+2 (188 um). S(0) and S(1) reach over the bias block, and S(14) and S(15), which would pass the row's right end, turn back at a Metal4 jog inside the last engine onto a second track. So every summing node carries the same length of link wire, whatever its place in the row.
- Each port pin of the engine and of gabor_bias lies in a Metal3 column of its own (the cells' router picks it so), so no two drops share a column. The tracks are found in order (supplies, bus lines by the number of pins, then S(0) to S(15)) on the lowest Metal5 row where no drop of another net meets the drop's column within the spacing rule, and where no pin lies level with the track (a drop of no length would leave a pad under the minimum metal area).
- In each gap, the neighbours' rails meet a Metal1 strap, and a stack of vias joins the strap to the vdd and vss tracks. The ends of the links past the row (l1 and l2 of pixels 0 and 1, r1 and r2 of pixels 14 and 15) drop onto those tracks.
- The pins: s0 to s15 leave on Metal4 at the bottom edge, out0 to out15 and the five reference inputs at the top edge, and vdd, vss and neg3 are their Metal5 tracks. The LEF obstructs Metal1 to Metal3 over the whole box and lists the Metal4 and Metal5 that the row draws.

Sign-off (``signoff run signoff/gabor_row.toml --only drc,lvs,pex,lef`` on the commit of this report) finds the row clean in the kit's DRC deck, matched in LVS with 836 devices and 40 ports, and its LEF true; the extracted row has about 5 pF of wiring capacitance in all (no resistance; sign-off extracts it where a cell asks for "rc"). One attempt before that left four Metal4 drops of no length, where an l1 pin lay level with its S(n) track (Metal4 minimum area); the level rule above mended it.

Calibration
-----------

``topkern calibrate`` runs the kernels testbench on the schematic row at tt, fits a0, a1 and a2 to each measured impulse response by least squares over pixels 2 to 13, and corrects the programmed ratios: g1 and g2 are scaled by the ratio of the target to the fitted a1 and a2, and s3 g3 moves by the difference of the target and fitted a0 (the sign follows s3 g3). It repeats until every fitted coefficient is within 0.05% of its target, or for ten runs, and writes ``design/calibration.toml``. The s3 g3 step is damped to 0.6 of the a0 error, because a0 also moves with g1 and g2, and the undamped step oscillated on kernel 4. That one set of reference currents and one sign per kernel serves every figure at every corner. The Ib of each kernel comes from the kernel step with a floor of 0.5 nA plus 4.64 times 1.5 nA (7.46 nA), the output sigma of the plan's budget, because the static sigma of the first sizing gives no Ib at all (above).

.. list-table:: Calibrated ratios (``topkern calibrate`` on d864217, the servos without standing current and the PMOS arrays at 4/8 um)
   :header-rows: 1

   * - Kernel
     - g1
     - g2
     - s3 g3
     - Ib (nA)
     - Fit off target (%)
   * - 1
     - 1.869 (ideal 1.843)
     - 0.653 (0.658)
     - 0.468, minus (0.464)
     - 12.10
     - 0.041
   * - 2
     - 2.044 (2.005)
     - 1.022 (1.002)
     - 0.305, minus (0.314)
     - 31.01
     - 0.048
   * - 3
     - 0.665 (0.692)
     - 0.565 (0.574)
     - 0.327, minus (0.340)
     - 35.68
     - 0.048
   * - 4
     - 0.176 (0.191)
     - 0.607 (0.613)
     - 0.032, minus (0.037)
     - 60.22
     - 0.045
   * - plus sign
     - 3.939 (3.685)
     - 1.374 (1.317)
     - 0.049, plus (0.072)
     - 19.89
     - 0.023

Every kernel ended inside the 0.05% target after 8 calibration runs.

Static error and the core's current density
-------------------------------------------

The calibration must leave the static outputs within 10% of the model at tt. On the first core sizing (four equal 6/4 um devices) it did not: it raised g1 by 5.2% (to 1.939), and kernel 1's outputs at the 10 nA background sat 19.0% above the model, with 432.8 nA per pixel. The engine operating-point testbench at tt, rerun by hand with a second operating point 2 nA higher at the input (a trial deck, not kept), showed where the two gains part. Every mirror of the g1 path copied 1.000 within 0.1%, both in its static ratio and in its increment, but the core did not: M1/MR was 1.8254 static and 1.7818 incremental, 2.4% lower. M1 (64 nA) then ran at about twice MR's current density (35 nA) on the same W/L, so at an inversion coefficient of 0.053 against 0.029, and its g_m/I_D was about 2% lower than MR's (the moderate-inversion factor 2 / (1 + sqrt(1 + 4 IC)) gives 0.952 against 0.972). The replicas set the static ratio, while the kernel sees the incremental one.

The mend is to run the four core devices at one current density for kernel 1, with widths in proportion to 1 : g1 : g2 : g3 (4.8, 9.0, 3.2 and 2.2 um), and to give each core line a replica of its own core device. With the final servo the calibration leaves g1 within 0.2% of its ideal value, and kernel 1's static error is 6.4% at tt with 405.2 nA per pixel. Kernels 2 to 4 run at other ratios on the same devices and keep 3.6% to 7.0% at tt. Two attempts before it did not touch the cause and were not kept: NMOS mirrors at W/L = 0.03 (22.8% after recalibration) and a lower PMOS cascode line (18.9%).

Kernels testbench
-----------------

The kernels testbench measures the row with the calibrated set. Sign-off runs it as the command ``python -m topkern.kernels_run`` at each corner, which runs two decks per kernel in the sign-off folder:

1. ``benches/kernels_pilot.sp``, one engine with gabor_bias at the row's background (input 10 nA plus the neighbours' net pull, neighbour links held at the engine's own summing node). Its operating point gives the start values. The extracted row holds only gabor_row16, so the pilot then takes the schematic netlists of gabor_engine and gabor_bias; it only gives start values, and every figure comes from the row itself. The pilot always runs on the nominal models of the corner (see Mismatch testbench).
2. ``benches/kernels.sp`` with the row of ``benches/kernels_row.inc``, the row with every engine node, the bias block's lines and the five reference pins started at the pilot's value and each summing node moved by n U_T ln(IPE(n)/IPE(8)) from the model. On the extracted row a net of engine n is named xen_net (xe3_n1), and a net that extraction left unnamed gets no start value. One DC sweep of a control voltage t takes the row from the 10 nA background (t = 1) to 15 nA into pixel 8 (t = 2) and then to 15 nA into every pixel (t = 3). ngspice tries Newton, gmin stepping and source stepping within its own iteration and step counts, with its transient fallback turned off (``optran 1 1 1 0 1u 0``).
3. Only where that sweep fails: a settling run of the row at the background for 400 us from the same start values, whose end state gives new start values for the same sweep. The runs are tried in turn until one reaches 400 us: ``tran 0.5u 400u uic`` and ``tran 1u 400u uic`` with the trapezoidal rule, then ``tran 0.5u 400u uic`` with Gear's rule and ``rshunt=1e10`` (10 Gohm from every node to ground). The sweep from the settled state runs without the shunts. A row that fails every way fails the run.

The third step exists for rows that have left the intended state, such as the planted fault m1_missized (below). There the sweep found no DC state near the model's start values, and ngspice's own transient fallback had run for more than 10 minutes on the plus-sign case before it failed, which is why it is off. The settling runs are fragile on a row that latches: on that fault's plus-sign case at tt the step of 1 us collapsed after 0.4 us and the step of 0.5 us reached 400 us, and at ff_cold the step of 0.5 us collapsed after 1.8 us (trial decks run by hand, not kept; 1 us was not tried at ff_cold). Once the sign switch was resized (45741de), both trapezoidal runs collapsed at tt and at ff_cold, after about 34 us, where the latching row drives the summing node s3 towards the supply, so the fault gave no figure and sign-off failed it (``.ci/run`` on feebe81). Gear's rule alone carried the tt run to 400 us but collapsed at ff_cold at the same point. With the 10 Gohm shunts added it reached 400 us at both, and m1_missized then gave kernel 1 8.88 dB at tt and 9.45 dB at ff_cold (``signoff sim signoff/gabor_row.toml kernels`` on a copy with the fault's patch applied, outside sign-off).

The impulse response is (out at t = 2 minus out at t = 1) / 5 nA from that one sweep. The post (``topkern.kernel_bench``) prints state_factor_max, the largest factor between an output and the model at any of the three points of any kernel, and the project's own row kernels_state in ``signoff/gabor_row.toml`` fails it above 2, because the row would then have left the intended state. The figure is printed rather than raised as an error, so that a row with a planted fault still gives its SNR (an earlier form stopped the run instead, and sign-off counts a run that gives no value as a crash, not as a catch). The start values matter, because without them the first trials needed minutes per kernel or did not converge at all.

.. list-table:: Figures of the kernels testbench
   :header-rows: 1

   * - Figure
     - Meaning
   * - snr1_db to snr4_db, snr1p_db
     - kernel SNR against the ideal kernel over all 16 pixels
   * - ipix_max_na
     - the row's supply current over 16 at the uniform 15 nA input, worst of kernels 1 to 4 (the plus-sign case is printed as ipix_k1p_na)
   * - static_error_TAG_pct
     - largest distance of an output from the model at the 10 nA background
   * - state_factor_max
     - largest factor between an output and the model at t = 1, 2 and 3, over every kernel
   * - tapN_MM
     - the 16 measured taps of kernels 1 to 4

Results on the extracted row
----------------------------

Sign-off runs the testbench on the extracted gabor_row16 (Magic, wiring capacitance, no resistance). The tables give ``signoff sim signoff/gabor_row.toml kernels --corner C`` at the three corners and ``signoff sim signoff/crossings.toml kernels --corner C`` at the two crossings (passives wcs), run once outside CI on the extracted row of 45741de with the calibration above.

.. list-table:: Kernel SNR (dB), limit 24 dB
   :header-rows: 1

   * - Kernel
     - tt
     - ss_hot
     - ff_cold
     - ss, -20 C, 1.08 V
     - ff, 85 C, 1.08 V
   * - 1
     - 39.13
     - 32.97
     - 37.52
     - 37.13
     - 27.58
   * - 2
     - 39.25
     - 38.04
     - 39.17
     - 38.48
     - 28.22
   * - 3
     - 43.07
     - 37.98
     - 40.00
     - 37.10
     - 27.78
   * - 4
     - 39.60
     - 37.87
     - 39.73
     - 39.90
     - 28.48
   * - plus sign
     - 39.00
     - 34.98
     - 38.75
     - 38.44
     - 33.09

.. list-table:: Supply current per pixel (nA), limit 450 nA, and static error of kernel 1
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss, -20 C, 1.08 V
     - ff, 85 C, 1.08 V
   * - worst of kernels 1 to 4 (kernel 1)
     - 397.6
     - 403.8
     - 395.4
     - 395.7
     - 488.6
   * - plus-sign case
     - 426.8
     - 431.5
     - 424.5
     - 429.6
     - 474.9
   * - kernel 1 static error (%)
     - 3.0
     - 5.0
     - 2.8
     - 1.4
     - 36.8

The current includes gabor_bias (about 30 nA per pixel) and the references drawn through it. The largest factor between an output and the model (state_factor_max) is 1.04 to 1.08 at the three corners and 1.02 and 1.38 at the crossings, so every kernel sits in the intended state.

Extracted against schematic
---------------------------

The extraction adds about 5 pF of wiring capacitance and no resistance, so a DC bench sees the same circuit, and the taps agree. ``topkern taps`` compares the taps of two kernels runs and gives each kernel's largest difference; on the extracted row's and the schematic row's runs at tt (``signoff sim signoff/gabor_row.toml kernels --corner tt``, with and without ``--schematic``) it gives:

.. list-table:: Largest tap difference, extracted against schematic, tt
   :header-rows: 1

   * - Kernel
     - Pixel
     - Extracted
     - Schematic
     - Difference
   * - 1
     - 2
     - 0.016668
     - 0.016640
     - 0.015 dB
   * - 2
     - 0
     - -0.005780
     - -0.005781
     - -0.002 dB
   * - 3
     - 2
     - 0.007843
     - 0.007827
     - 0.018 dB
   * - 4
     - 1
     - -0.013949
     - -0.013939
     - 0.006 dB

No tap differs by more than 0.5 dB, so there is no difference to explain. The SNR figures move by at most 0.04 dB (kernel 4 at tt, 38.845 dB on the schematic, 38.879 dB extracted). Wire resistance would not move them either: the row draws about 7 uA in all, and a 902 um Metal5 supply track of about 0.1 ohm per square drops well under a millivolt. The step and start-up benches, which see the capacitance, come with their own parts.

Mismatch testbench
------------------

The mismatch testbench measures kernel 1 on the extracted row in one mismatch sample, for the specification's median row kernel1_snr_median. Sign-off draws 30 samples at each of tt, ss_hot and ff_cold and runs the command ``python -m topkern.mismatch_run`` once for each sample and corner. For a sample it writes a header whose model sections are the kit's mismatch sections (``mos_tt_mismatch``, ``res_typ_mismatch`` and so on) and whose ``.option seed`` is the sample's number, 1 to 30 in a normal run. It sets SIGNOFF_SEED to the same number and SIGNOFF_SNR_FLOOR_DB to the row's snr_floor_db (20 dB). Every transistor of the row then draws its own threshold and mobility offset from the kit's Pelgrom constants, and the same seed gives the same draw again. Seed 1 at tt gave 17.776 dB in two runs, and 17.778 dB once the pilot took the nominal models (below), a difference within the solver's tolerance.

The runner does for kernel 1 what the kernels runner does for each kernel (Kernels testbench, steps 1 to 3). The deck ``benches/mismatch.sp`` includes the same row as the kernels testbench, and the one sweep covers the background, the impulse into pixel 8 and the uniform 15 nA input, so every sample also reports its supply current. The third point is kept because it is cheap. Reading the extracted row and finding its first state take nearly all of a run of about 13 s, and a sweep that stopped at t = 2 was less than 0.1 s faster in a trial by hand.

.. list-table:: Figures of the mismatch testbench
   :header-rows: 1

   * - Figure
     - Meaning
   * - snr1_db
     - kernel 1 SNR against the ideal kernel
   * - snr1_ok
     - 1 when snr1_db is at least SIGNOFF_SNR_FLOOR_DB and state_ok is 1, else 0
   * - state_ok
     - 1 when every output lies within a factor of five of the model at t = 1, 2 and 3
   * - state_factor
     - largest factor between an output and the model at the three points
   * - ipix_na
     - the row's supply current over 16 at the uniform 15 nA input
   * - static_error_pct
     - largest distance of an output from the model at the 10 nA background

The sign-off row takes the mean of snr1_ok over the 30 samples, and 0.53 (16 of 30) means that the median SNR is at least 20 dB. A sample more than a factor of five from the model has left the intended state and counts as failed whatever its SNR. The bound is wider than the factor of two of the nominal row (kernels_state), because mismatch alone moves the static outputs by up to about 60% at tt. The runner exits with 2 when SIGNOFF_SNR_FLOOR_DB is missing or not a number, before any simulation, and with 1 when a simulation fails or the sweep file is missing or cannot be read. Sign-off counts such a run as a crash, so one sample without a DC state leaves the whole row unmeasured.

The pilot takes the nominal models of the sample's corner. It holds one engine and one bias block, and with the sample's own models it copied that engine's draw into all 16 pixels and used a bias draw that the row does not have. From those start values Newton failed on at least 15 of the 30 tt samples, and each of them then took 60 s to 170 s of gmin stepping or settling, and sample 27 failed every way. With the nominal pilot, 21 of 30 samples solve directly in about 13 s.

You run the 30 samples of one corner with::

    signoff sim signoff/gabor_row.toml mismatch --corner tt --samples 30 -j 3

The table gives the first sizing rule before the sizing study, on commit 58fb76d. The Sizing study report (section The median row on the extracted row) gives the figures of the later sizings and of the present record.

.. list-table:: Kernel 1 over 30 mismatch samples on the extracted row (``signoff run signoff/gabor_row.toml`` on commit 58fb76d; tt also by ``signoff sim`` as above, with the same values)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - samples with figures
     - 29 (sample 9 found no DC state)
     - 30
     - 30
   * - at or above 20 dB
     - 9 of 29 (0.31)
     - 10 of 30 (0.33)
     - 7 of 30 (0.23)
   * - median SNR
     - 17.95 dB
     - 18.85 dB
     - 15.99 dB
   * - SNR range
     - 12.01 dB to 27.99 dB
     - 10.76 dB to 29.66 dB
     - 11.20 dB to 28.75 dB
   * - supply current per pixel
     - 335.5 nA to 545.0 nA
     - 349.8 nA to 538.1 nA
     - 323.3 nA to 580.2 nA
   * - state_factor
     - 1.22 to 2.18
     - 1.16 to 1.92
     - 1.22 to 2.53
   * - time per sample, mean (median)
     - 40 s (16 s)
     - 33 s (15 s)
     - 29 s (17 s)

The 90 samples took 51 single-core minutes in that run, about 26 minutes of CI's two cores. Samples that solve directly take about 15 s each, and those that need gmin stepping take 60 s to 150 s.

The row misses 0.53 at every corner. The sizing study, which is not written yet, must give the engine the gate area that the Design review estimates for it (finding 4).

Sample 9 at tt found no DC state from the pilot's start values, in gmin stepping, in source stepping or in either settling run (the time step collapsed at the M3 sink node w3 of pixel 4), nor from no start values at all (a trial run by hand, not kept). Whether that sample has a DC state near the intended one is not known yet.

Planted faults
--------------

Two faults of the specification are planted by sign-off in a copy of the project, each a patch under ``tests/faults/`` whose first lines say that it is a deliberate test bug. The build of each copy runs the patched source (``PYTHONPATH=src .venv/bin/python -m topkern.cli views --commit``), so the netlists, the GDS and the LEF all carry the fault, and sign-off extracts the faulted row and runs the kernels testbench on it for the row kernel1_snr.

.. list-table:: Planted faults (``.ci/run`` on d3c8652)
   :header-rows: 1

   * - Fault
     - What it plants
     - Kernel 1 SNR (tt, ss_hot, ff_cold)
     - Caught by
   * - m1_missized
     - gabor_engine draws and netlists M1 25% wider (11.26 um) than ``design/engine.toml`` gives; the bias replica of M1 and the calibrated reference currents stay as they are
     - 8.9, 8.9, 9.5 dB
     - kernel1_snr
   * - s_link_open
     - the row description leaves the r1 link of pixel 7 to S(8) open, so its netlist and its layout both lose it
     - 6.2, 6.3, 6.2 dB
     - kernel1_snr

Both also leave the intended state (state_factor_max 4.6 to 5.2 and 9.1 to 9.5). Under m1_missized the plus-sign case found no DC state near the model at tt and ff_cold and was settled first, by the third settling run at both (Kernels testbench, step 3); its SNR is 7.7, 8.5 and 8.0 dB.

The row with N3 redrawn as stacks
---------------------------------

The stacks change (Layout report) redraws the engine's N3 group as a pair of rows on one gate bar with short end dummies; the record's sizes and netlist are unchanged. On the .ci/run on 4fe65d0 (extracted row) kernel 1 gave 39.14 dB, 39.60 dB and 33.87 dB at tt, ss_hot and ff_cold, the same to 0.01 dB as on 8dd2513, the current per pixel 405.1 nA, 409.1 nA and 402.3 nA, and kernel 1 settled in 15.22 us at ss_hot (15.39 us before). The new extraction deals the fixed mismatch seeds afresh: 9, 11 and 5 of 30 samples reached 20 dB (medians 17.79 dB, 18.70 dB and 17.07 dB), against 5, 7 and 3 on 3822b29, and 9, 9 and 10 samples drew more than 450 nA per pixel, at most 547.1 nA at ff_cold. Those moves come from the draw, not the design, which is the spread between draws that the Sizing study describes. The figures of the sections above were not run again on this change.

The row with the new servos
---------------------------

The servos without standing current, the replicas at K = 4 and the PMOS arrays at 4/8 um (Bias block) change gabor_bias only. The row was calibrated again at tt (table above) and run through ``signoff run signoff/gabor_row.toml`` on a3738c7, on the extracted row; a3738c7 runs d864217's design with the row's reference pins started at the pilot's values (below). The crossings were run with ``signoff sim signoff/crossings.toml kernels --corner ff_hot_low,ss_cold_low`` on the extracted row of d864217.

.. list-table:: Kernel SNR (dB) with the new servos, limit 24 dB
   :header-rows: 1

   * - Kernel
     - tt
     - ss_hot
     - ff_cold
     - ss, -20 C, 1.08 V
     - ff, 85 C, 1.08 V
   * - 1
     - 38.94
     - 39.52
     - 34.09
     - 27.52
     - 28.43
   * - 2
     - 39.37
     - 39.56
     - 36.06
     - 30.88
     - 35.93
   * - 3
     - 43.15
     - 41.88
     - 41.78
     - 35.47
     - 29.13
   * - 4
     - 39.71
     - 35.79
     - 39.76
     - 39.42
     - 20.06
   * - plus sign
     - 39.22
     - 37.10
     - 37.24
     - 31.62
     - 26.18

A first ``signoff run`` on d864217 failed when its kernels testbench at ss_hot ran out of the command's 30 minutes on a machine loaded with other runs. Every run of the extracted row at ss_hot had fallen back to gmin stepping, because the five reference pins started at 0 V while the rest of the row started at the pilot's values; at tt and ff_cold Newton found the state anyway. The runners now start the pins at the pilot's values too. In a copy of the deck of mismatch sample 5 at ss_hot (the .ci/run on 52928a3) that took the run from 117 s to 15 s without gmin stepping, with every output the same to 2e-5 of its value, and starting no node at all gave the same outputs in 31 s. The current per pixel is 401.7 nA, 403.0 nA and 400.7 nA at tt, ss_hot and ff_cold (425.3 nA, 423.6 nA and 425.3 nA for the plus-sign case). The settling figures of this run are in the Settling report (Results). The largest state factor is 1.064 at the corners. The servo_peaking row gives 0 dB on every line at the three corners for kernel 1, with -3 dB frequencies of 16.5 kHz (v3 at ss_hot) to 38.8 kHz (v1 at ff_cold). At ss, -20 C, 1.08 V the row draws 386.6 nA per pixel and at ff, 85 C, 1.08 V 433.7 nA (443.0 nA for the plus-sign case there). The largest state factor at the crossings is 1.209. Kernel 1's static outputs sit 18.7% from the model at ff, 85 C, 1.08 V (22.5% on 8dd2513) and 0.9% at ss, -20 C, 1.08 V.

Kernel 4 at ff, 85 C, 1.08 V falls from 28.48 dB (on 45741de) to 20.06 dB, below the 24 dB of the stretch row kernel4_snr. There I1_REF and I3_REF of kernel 4 are below what their replicas carry at a V_GS of zero: the v1 and v3 diode strings carry 0.012 nA and 0.002 nA with the lines 0.22 mV and 0.14 mV above vs (``benches/corner_study.py ratios`` on the schematic engine operating point at kernel 4 there, d864217), so M1 and M3 carry more than their references (Bias block). The landed servo's NMOS mirror could pull a line below vs. The miss stands on the open list.

Missed and open
---------------

- kernel1_snr and pixel_current are met on the extracted row at the three corners, at worst 34.09 dB (ff_cold) and 403.0 nA (ss_hot), with 10.09 dB and 47.0 nA of margin, and so is the settling row (the ``signoff run`` on a3738c7; The row with the new servos and the Settling report). The median row is not: 9, 14 and 9 of 30 mismatch samples reach 20 dB at tt, ss_hot and ff_cold (medians 18.06 dB, 19.28 dB and 17.53 dB), and 1, 0 and 2 samples draw more than 450 nA per pixel, at most 461.2 nA at ff_cold (the same run; 9, 11 and 5 of 30 and at most 547.1 nA with the landed servo, in the .ci/run on 4fe65d0). Every netlist change deals the fixed seeds afresh, so the two sets of figures are different draws as well as different circuits (Sizing study, gabor_bias's row-common errors).
- At the crossings (``signoff sim signoff/crossings.toml kernels --corner ff_hot_low,ss_cold_low`` on d864217, extracted row) every kernel row is met except kernel 4 at ff, 85 C, 1.08 V, 20.06 dB against 24 dB, where the v1 and v3 lines stop at vs (The row with the new servos). There the row draws 433.7 nA per pixel with kernel 1 at 28.43 dB, but kernel 1's static outputs sit 18.7% from the model against the 10% that the mirrors issue asks (22.5% on 8dd2513, 36.8% before the NMOS mirrors were self-cascoded): each NMOS diode's own top device leaves saturation there and the N1 and N3 copies carry about 3.8% too much (Engine operating point, The self-cascoded mirrors). At ss, -20 C, 1.08 V the row draws 386.6 nA per pixel with kernel 1 at 27.52 dB and its static outputs 0.9% from the model. Both misses stand on the open list.
- Each core line's servo holds 1 dB of peaking on the extracted row at every kernel at the three corners and at ss, -20 C, 1.08 V, but not at ff, 85 C, 1.08 V, where v3 peaks by 3.65 dB for kernel 4 and 6.89 dB for the plus-sign case, the lines that stop at vs (``make loop`` on d864217; 0.14 dB and 1.96 dB on the schematic row). The miss stands on the open list.
- The core devices against their references (1.13% to 1.63% off at the three corners, M1 low and M3 high, ``make engine-op`` on d864217; 0.74% to 0.94% with the landed servo on 8dd2513) miss the 0.5% that the engine's operating point should show with gabor_bias (Engine operating point, Missed bounds). The calibration removes the part that does not move between corners; with the ff models M1's ratio moves by 0.78 percentage points between 27 C and 85 C (Sizing study, Core ratios and temperature).
- The plus-sign case draws 423.6 nA to 425.3 nA per pixel at the three corners and 443.0 nA at ff, 85 C, 1.08 V (on d864217; 427.6 nA to 434.3 nA and 468.8 nA on 8dd2513). The pixel_current row judges kernels 1 to 4 only, so this is printed but not judged.
- The settling fallback of the testbench is fragile on a row that latches (Kernels testbench, step 3). It lost the planted fault m1_missized at tt and ff_cold when the sign switch was resized, and a third run with Gear's rule and node shunts brought it back. A row whose three settling runs all collapse gives no value, and sign-off then counts a crash, not a catch.
