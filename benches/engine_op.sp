* Engine operating point, gabor_engine alone at kernel 1's uniform input
.include $ROOT/design/engine_op.inc

* Supplies, the engine's own apart from the bench's
vsup vdd 0 {vdd}
vdut vdde 0 {vdd}
vgnd vss 0 0

* Device under test
xdut s l1 r1 l2 r2 out vr v1 v2 v3 vb vc vcn vcp neg3 vdde vss gabor_engine

* Neighbour summing nodes and the readout input
vl1 l1 0 {vs_ref}
vr1 r1 0 {vs_ref}
vl2 l2 0 {vs_ref}
vr2 r2 0 {vs_ref}
vout out 0 {vout}

* Photocurrent plus the neighbours' net pull
iin s 0 {iin}

* Minus sign on the M3 term
vneg neg3 0 {vdd}

* Core replicas with their sources on the copy of V(S)
vsr vsr 0 {vs_ref}
irr vdd vr {ir_ref}
xrrk vr vc rr vss sg13_lv_nmos w={w_kc} l={l_kc} ng={ng_kc}
xrr rr vr vsr vss sg13_lv_nmos w={w_core} l={l_core} ng={ng_core}
ir1 vdd v1 {i1_ref}
xr1k v1 vc r1n vss sg13_lv_nmos w={w_kc} l={l_kc} ng={ng_kc}
xr1 r1n v1 vsr vss sg13_lv_nmos w={w_core} l={l_core} ng={ng_core}
ir2 vdd v2 {i2_ref}
xr2k v2 vc r2n vss sg13_lv_nmos w={w_kc} l={l_kc} ng={ng_kc}
xr2 r2n v2 vsr vss sg13_lv_nmos w={w_core} l={l_core} ng={ng_core}
ir3 vdd v3 {i3_ref}
xr3k v3 vc r3n vss sg13_lv_nmos w={w_kc} l={l_kc} ng={ng_kc}
xr3 r3n v3 vsr vss sg13_lv_nmos w={w_core} l={l_core} ng={ng_core}

* NB replica with its source on vss
ibr vdd vb {ib_ref}
xrbk vb vcn rbn vss sg13_lv_nmos w={w_nk} l={l_nk} ng={ng_nk}
xrb rbn vb vss vss sg13_lv_nmos w={w_nm} l={l_nm} ng={ng_nm}

* Cascode lines, each a diode of its cascode device on a set drain-source voltage
vcb vcbase 0 {vs_ref + vds_target}
ivc vdd vc {ir_ref}
xvc vc vc vcbase vss sg13_lv_nmos w={w_kc} l={l_kc} ng={ng_kc}
vnb vcnbase 0 {vds_target}
ivn vdd vcn {ir_ref}
xvn vcn vcn vcnbase vss sg13_lv_nmos w={w_nk} l={l_nk} ng={ng_nk}
vpb vcpbase 0 {vdd - vds_target}
ivp vcp 0 {ir_ref}
xvp vcp vcp vcpbase vdd sg13_lv_pmos w={w_pk} l={l_pk} ng={ng_pk}

.control
op
print all > engine_op_nodes.txt
let vs_v = v(s)
let iout_na = 1e9 * i(vout)
let il1_na = -1e9 * i(vl1)
let ir1_na = -1e9 * i(vr1)
let il2_na = 1e9 * i(vl2)
let ir2_na = 1e9 * i(vr2)
let isupply_na = -1e9 * i(vdut)
echo "vs_v = $&vs_v"
echo "iout_na = $&iout_na"
echo "il1_na = $&il1_na"
echo "ir1_na = $&ir1_na"
echo "il2_na = $&il2_na"
echo "ir2_na = $&ir2_na"
echo "isupply_na = $&isupply_na"
.endc
.end
