* Bias alone, gabor_bias with the row's line loads
* topkern.bias_share puts the models, the cell, one kernel's reference currents, the line loads
* and the operating point in place of the next line
{kernel}

* Supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* Device under test
xdut ir i1 i2 i3 ib vr v1 v2 v3 vb vc vcp vs vdd vss gabor_bias

* Reference currents drawn out of the pins
iir ir 0 {ir_ref}
ii1 i1 0 {i1_ref}
ii2 i2 0 {i2_ref}
ii3 i3 0 {i3_ref}
iib ib 0 {ib_ref}

* Currents the 16 engines draw from each line in the nominal row
iload_vr vr 0 {load_vr}
iload_v1 v1 0 {load_v1}
iload_v2 v2 0 {load_v2}
iload_v3 v3 0 {load_v3}
iload_vb vb 0 {load_vb}
iload_vc vc 0 {load_vc}
iload_vcp vcp 0 {load_vcp}
iload_vs vs 0 {load_vs}

.end
