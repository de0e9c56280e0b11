* Gate-line step, gabor_engine with gabor_bias, a 10% step of the input current with extra capacitance on the NMOS gate lines
.include $ROOT/design/engine_op.inc

* Extra capacitance on each NMOS mirror's gate line, the planned stacks' gate capacitance (about 1.5 pF on N1)
.param cg=1.5p
.param step_at=20u after=0

* Supplies, the engine's own apart from the bench's
vsup vdd 0 {vdd}
vdut vdde 0 {vdd}
vgnd vss 0 0

* Device under test
xdut s l1 r1 l2 r2 out vr v1 v2 v3 vb vc vcp neg3 vdde vss gabor_engine

* The record's gate lines, n1 and n3 inside the engine, each loaded with cg (topkern.gate_step checks the names)
cg1 xdut.n1 0 {cg}
cg3 xdut.n3 0 {cg}

* Neighbour summing nodes at the bias block's copy of V(S)
el1 l1 0 vs 0 1
er1 r1 0 vs 0 1
el2 l2 0 vs 0 1
er2 r2 0 vs 0 1
vout out 0 {vout}

* Photocurrent plus the neighbours' net pull, stepped up by 10% at step_at; after=1 holds the stepped value
iin s 0 {iin}
istep s 0 pulse({0.1 * iin * after} {0.1 * iin} {step_at} 0.1u 0.1u 1 2)

* Sign of the M3 term, high for minus
vneg neg3 0 {neg3_on * vdd}

* Bias block with the reference currents drawn out of its pins
xbias ir i1 i2 i3 ib vr v1 v2 v3 vb vc vcp vs vdd vss gabor_bias
iir ir 0 {ir_ref}
ii1 i1 0 {i1_ref}
ii2 i2 0 {i2_ref}
ii3 i3 0 {i3_ref}
iib ib 0 {ib_ref}

.control
* Write the DC gate lines before and after the step, then the transient between them
op
print v(xdut.n1) v(xdut.n3) > gate_step_before.txt
alterparam after=1
reset
op
print v(xdut.n1) v(xdut.n3) > gate_step_after.txt
alterparam after=0
reset
stop after 20000
tran 0.05u 120u
wrdata gate_step_tran.txt v(xdut.n1) v(xdut.n3)
.endc
.end
