* Kernels start values, one gabor_engine with gabor_bias at the row's background
.include {header}
.include {netlist}
{parameters}
* Supplies
vsup vdd 0 {vdd}
vgnd vss 0 0
vneg neg3 0 {neg3_on * vdd}

* Engine with its neighbour links held at its own summing node
xe s l1 r1 l2 r2 out vr v1 v2 v3 vb vc vcp neg3 vdd vss gabor_engine
el1 l1 0 s 0 1
er1 r1 0 s 0 1
el2 l2 0 s 0 1
er2 r2 0 s 0 1
vout out 0 0.4

* Input and the neighbours' net pull; the engine's own NB sinks Ib
iin s 0 {iin}

* Bias block and the reference currents drawn out of its pins
xb ir i1 i2 i3 ib vr v1 v2 v3 vb vc vcp vs vdd vss gabor_bias
iir ir 0 {ir_ref}
ii1 i1 0 {i1_ref}
ii2 i2 0 {i2_ref}
ii3 i3 0 {i3_ref}
iib ib 0 {ib_ref}

.control
op
print all > {nodes}
.endc
.end
