* gabor_engine, design study: self-cascoded N1 and N3 mirrors whose input nodes a PMOS pair holds near V(S)
* Written from cells/gabor_engine.spice of the record by hand for the Engine operating point report's second attempt; not a view, not drawn.
.subckt gabor_engine s l1 r1 l2 r2 out vr v1 v2 v3 vb vc vcn vcp neg3 vdd vss
XMR dr vr s vss sg13_lv_nmos w=4.8u l=4u ng=2
XM1 d1 v1 s vss sg13_lv_nmos w=9u l=4u ng=4
XM2 d2 v2 s vss sg13_lv_nmos w=3.2u l=4u ng=2
XM3 d3 v3 s vss sg13_lv_nmos w=2.2u l=4u ng=2
XMRK gr vc dr vss sg13_lv_nmos w=2u l=0.5u ng=1
XM1K g1 vc d1 vss sg13_lv_nmos w=2u l=0.5u ng=1
XM2K g2 vc d2 vss sg13_lv_nmos w=2u l=0.5u ng=1
XM3K g3 vc d3 vss sg13_lv_nmos w=2u l=0.5u ng=1
XPR yr gr vdd vdd sg13_lv_pmos w=2u l=4u ng=2
XPRK gr vcp yr vdd sg13_lv_pmos w=2u l=0.5u ng=1
XPO yo gr vdd vdd sg13_lv_pmos w=2u l=4u ng=2
XPOK out vcp yo vdd sg13_lv_pmos w=2u l=0.5u ng=1
XP1 y1 g1 vdd vdd sg13_lv_pmos w=2u l=4u ng=2
XP1K g1 vcp y1 vdd sg13_lv_pmos w=2u l=0.5u ng=1
XP1C y1c g1 vdd vdd sg13_lv_pmos w=2u l=4u ng=2
XP1CK n1 vcp y1c vdd sg13_lv_pmos w=2u l=0.5u ng=1
XN1D z1 n1g vss vss sg13_lv_nmos w=0.6u l=10u ng=2
XN1DK n1 n1g z1 vss sg13_lv_nmos w=8u l=2u ng=4
XN1L z1l n1g vss vss sg13_lv_nmos w=0.6u l=10u ng=2
XN1LK l1 n1g z1l vss sg13_lv_nmos w=8u l=2u ng=4
XN1R z1r n1g vss vss sg13_lv_nmos w=0.6u l=10u ng=2
XN1RK r1 n1g z1r vss sg13_lv_nmos w=8u l=2u ng=4
XP2 y2 g2 vdd vdd sg13_lv_pmos w=2u l=4u ng=2
XP2K g2 vcp y2 vdd sg13_lv_pmos w=2u l=0.5u ng=1
XP2L y2l g2 vdd vdd sg13_lv_pmos w=2u l=4u ng=2
XP2LK l2 vcp y2l vdd sg13_lv_pmos w=2u l=0.5u ng=1
XP2R y2r g2 vdd vdd sg13_lv_pmos w=2u l=4u ng=2
XP2RK r2 vcp y2r vdd sg13_lv_pmos w=2u l=0.5u ng=1
XP3 y3 g3 vdd vdd sg13_lv_pmos w=2u l=4u ng=2
XP3K g3 vcp y3 vdd sg13_lv_pmos w=2u l=0.5u ng=1
XP3C y3c g3 vdd vdd sg13_lv_pmos w=2u l=4u ng=2
XP3CK n3 vcp y3c vdd sg13_lv_pmos w=2u l=0.5u ng=1
XN3D z3 n3g vss vss sg13_lv_nmos w=0.3u l=20u ng=1
XN3DK n3 n3g z3 vss sg13_lv_nmos w=2u l=2u ng=1
XN3SA z3a n3g vss vss sg13_lv_nmos w=0.3u l=20u ng=1
XN3SAK w3 n3g z3a vss sg13_lv_nmos w=2u l=2u ng=1
XN3SB z3b n3g vss vss sg13_lv_nmos w=0.3u l=20u ng=1
XN3SBK w3 n3g z3b vss sg13_lv_nmos w=2u l=2u ng=1
XSW w3 neg3 s vss sg13_lv_nmos w=1u l=0.5u ng=1
XPU vdd neg3b w3 vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XINVN neg3b neg3 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XINVP neg3b neg3 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XNB zb vb vss vss sg13_lv_nmos w=0.8u l=8u ng=2
XNBK s vcn zb vss sg13_lv_nmos w=2u l=0.5u ng=1
XP1T t1 g1 vdd vdd sg13_lv_pmos w=0.6u l=4u
XP1A vss n1 t1 vdd sg13_lv_pmos w=4u l=0.5u
XP1B n1g s t1 vdd sg13_lv_pmos w=0.5u l=1u
XN1Q0 n1g n1g q1_1 vss sg13_lv_nmos w=0.3u l=10u
XN1Q1 q1_1 n1g q1_2 vss sg13_lv_nmos w=0.3u l=10u
XN1Q2 q1_2 n1g q1_3 vss sg13_lv_nmos w=0.3u l=10u
XN1Q3 q1_3 n1g q1_4 vss sg13_lv_nmos w=0.3u l=10u
XN1Q4 q1_4 n1g vss vss sg13_lv_nmos w=0.3u l=10u
XP3T t3 g3 vdd vdd sg13_lv_pmos w=0.6u l=4u
XP3A vss n3 t3 vdd sg13_lv_pmos w=4u l=0.5u
XP3B n3g s t3 vdd sg13_lv_pmos w=0.5u l=1u
XN3Q0 n3g n3g q3_1 vss sg13_lv_nmos w=0.3u l=20u
XN3Q1 q3_1 n3g q3_2 vss sg13_lv_nmos w=0.3u l=20u
XN3Q2 q3_2 n3g q3_3 vss sg13_lv_nmos w=0.3u l=20u
XN3Q3 q3_3 n3g q3_4 vss sg13_lv_nmos w=0.3u l=20u
XN3Q4 q3_4 n3g vss vss sg13_lv_nmos w=0.3u l=20u
.ends gabor_engine
