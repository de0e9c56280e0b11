* Row of the kernels and mismatch testbenches

* Supplies
vsup vdd 0 {vdd}
vgnd vss 0 0
vneg neg3 0 {neg3_on * vdd}

* Sweep control: 1 is the 10 nA background, 2 the impulse into pixel 8, 3 the uniform 15 nA input;
* the step testbench steps it in time through its flat PWL
vt t 0 dc 1 pwl(0 1 1 1)

* Device under test
xdut s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ ir i1 i2 i3 ib neg3 vdd vss gabor_row16

* Readout inputs held at 0.4 V
vo0 out0 0 0.4
vo1 out1 0 0.4
vo2 out2 0 0.4
vo3 out3 0 0.4
vo4 out4 0 0.4
vo5 out5 0 0.4
vo6 out6 0 0.4
vo7 out7 0 0.4
vo8 out8 0 0.4
vo9 out9 0 0.4
vo10 out10 0 0.4
vo11 out11 0 0.4
vo12 out12 0 0.4
vo13 out13 0 0.4
vo14 out14 0 0.4
vo15 out15 0 0.4

* Photocurrents sunk from the summing nodes
bph0 s0 0 i = 10n + 5n * max(v(t) - 2, 0)
bph1 s1 0 i = 10n + 5n * max(v(t) - 2, 0)
bph2 s2 0 i = 10n + 5n * max(v(t) - 2, 0)
bph3 s3 0 i = 10n + 5n * max(v(t) - 2, 0)
bph4 s4 0 i = 10n + 5n * max(v(t) - 2, 0)
bph5 s5 0 i = 10n + 5n * max(v(t) - 2, 0)
bph6 s6 0 i = 10n + 5n * max(v(t) - 2, 0)
bph7 s7 0 i = 10n + 5n * max(v(t) - 2, 0)
bph8 s8 0 i = 10n + 5n * min(max(v(t) - 1, 0), 1)
bph9 s9 0 i = 10n + 5n * max(v(t) - 2, 0)
bph10 s10 0 i = 10n + 5n * max(v(t) - 2, 0)
bph11 s11 0 i = 10n + 5n * max(v(t) - 2, 0)
bph12 s12 0 i = 10n + 5n * max(v(t) - 2, 0)
bph13 s13 0 i = 10n + 5n * max(v(t) - 2, 0)
bph14 s14 0 i = 10n + 5n * max(v(t) - 2, 0)
bph15 s15 0 i = 10n + 5n * max(v(t) - 2, 0)

* Reference currents drawn out of the pins
iir ir 0 {ir_ref}
ii1 i1 0 {i1_ref}
ii2 i2 0 {i2_ref}
ii3 i3 0 {i3_ref}
iib ib 0 {ib_ref}
