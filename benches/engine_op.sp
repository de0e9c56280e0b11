* Engine operating point, gabor_engine with gabor_bias at kernel 1's uniform input or a calibrated kernel
.include $ROOT/design/engine_op.inc

* Supplies, the engine's own apart from the bench's
vsup vdd 0 {vdd}
vdut vdde 0 {vdd}
vgnd vss 0 0

* Device under test
xdut s l1 r1 l2 r2 out vr v1 v2 v3 vb vc vcp neg3 vdde vss gabor_engine

* Neighbour summing nodes at the bias block's copy of V(S), each through a current probe
el1 l1x 0 vs 0 1
vl1 l1 l1x 0
er1 r1x 0 vs 0 1
vr1 r1 r1x 0
el2 l2x 0 vs 0 1
vl2 l2 l2x 0
er2 r2x 0 vs 0 1
vr2 r2 r2x 0
vout out 0 {vout}

* Photocurrent plus the neighbours' net pull
iin s 0 {iin}

* Sign of the M3 term, high for minus
vneg neg3 0 {neg3_on * vdd}

* Kernel that set the references, for the post script
vkernel kernel_index 0 {kernel}

* Bias block with the reference currents drawn out of its pins
xbias ir i1 i2 i3 ib vr v1 v2 v3 vb vc vcp vs vdd vss gabor_bias
iir ir 0 {ir_ref}
ii1 i1 0 {i1_ref}
ii2 i2 0 {i2_ref}
ii3 i3 0 {i3_ref}
iib ib 0 {ib_ref}

* Converge tightly, because the copy gains come from the difference of two operating points
.options reltol=1e-5 vntol=1e-9 abstol=1e-15

.control
set numdgt=12
op
print all > engine_op_nodes.txt
let vs_v = v(s)
let vs_copy_v = v(vs)
let iout_na = 1e9 * i(vout)
let il1_na = -1e9 * i(vl1)
let ir1_na = -1e9 * i(vr1)
let il2_na = 1e9 * i(vl2)
let ir2_na = 1e9 * i(vr2)
let isupply_na = -1e9 * i(vdut)
echo "vs_v = $&vs_v"
echo "vs_copy_v = $&vs_copy_v"
echo "iout_na = $&iout_na"
echo "il1_na = $&il1_na"
echo "ir1_na = $&ir1_na"
echo "il2_na = $&il2_na"
echo "ir2_na = $&ir2_na"
echo "isupply_na = $&isupply_na"

* Raise the input by 1% for the copies' small-signal gains
let iin_up = 1.01 * @iin[dc]
alter iin dc = $&iin_up
op
print all > engine_op_nodes_up.txt
.endc
.end
