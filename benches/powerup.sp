* Power-up, gabor_row16 from zero with kernel 1's calibrated reference currents
* benches/corner_study.py puts the models, the cells, the currents and the run in place of the next line
{setup}

* Supply, references and inputs rise together from zero
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vgnd vss 0 0
vneg neg3 0 pwl(0 0 {ramp} {neg3_on * vdd})

* Device under test
xdut s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ ir i1 i2 i3 ib neg3 vdd vss gabor_row16

* Readout inputs held at 0.4 V once the supply is up
vo0 out0 0 pwl(0 0 {ramp} 0.4)
vo1 out1 0 pwl(0 0 {ramp} 0.4)
vo2 out2 0 pwl(0 0 {ramp} 0.4)
vo3 out3 0 pwl(0 0 {ramp} 0.4)
vo4 out4 0 pwl(0 0 {ramp} 0.4)
vo5 out5 0 pwl(0 0 {ramp} 0.4)
vo6 out6 0 pwl(0 0 {ramp} 0.4)
vo7 out7 0 pwl(0 0 {ramp} 0.4)
vo8 out8 0 pwl(0 0 {ramp} 0.4)
vo9 out9 0 pwl(0 0 {ramp} 0.4)
vo10 out10 0 pwl(0 0 {ramp} 0.4)
vo11 out11 0 pwl(0 0 {ramp} 0.4)
vo12 out12 0 pwl(0 0 {ramp} 0.4)
vo13 out13 0 pwl(0 0 {ramp} 0.4)
vo14 out14 0 pwl(0 0 {ramp} 0.4)
vo15 out15 0 pwl(0 0 {ramp} 0.4)

* 10 nA into every pixel, the kernels testbench's background
iph0 s0 0 pwl(0 0 {ramp} 10n)
iph1 s1 0 pwl(0 0 {ramp} 10n)
iph2 s2 0 pwl(0 0 {ramp} 10n)
iph3 s3 0 pwl(0 0 {ramp} 10n)
iph4 s4 0 pwl(0 0 {ramp} 10n)
iph5 s5 0 pwl(0 0 {ramp} 10n)
iph6 s6 0 pwl(0 0 {ramp} 10n)
iph7 s7 0 pwl(0 0 {ramp} 10n)
iph8 s8 0 pwl(0 0 {ramp} 10n)
iph9 s9 0 pwl(0 0 {ramp} 10n)
iph10 s10 0 pwl(0 0 {ramp} 10n)
iph11 s11 0 pwl(0 0 {ramp} 10n)
iph12 s12 0 pwl(0 0 {ramp} 10n)
iph13 s13 0 pwl(0 0 {ramp} 10n)
iph14 s14 0 pwl(0 0 {ramp} 10n)
iph15 s15 0 pwl(0 0 {ramp} 10n)

* Reference currents drawn out of the pins
iir ir 0 pwl(0 0 {ramp} {ir_ref})
ii1 i1 0 pwl(0 0 {ramp} {i1_ref})
ii2 i2 0 pwl(0 0 {ramp} {i2_ref})
ii3 i3 0 pwl(0 0 {ramp} {i3_ref})
iib ib 0 pwl(0 0 {ramp} {ib_ref})

.end
