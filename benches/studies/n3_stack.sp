* N3 mirror stacks at ff, 85 C
* Run it from its own folder with PDK_ROOT set, PDK=ihp-sg13g2 and the kit's .spiceinit
* (libs.tech/ngspice/.spiceinit) copied into that folder: ngspice -b n3_stack.sp
* The kit's .spiceinit loads the PSP models and puts the kit's model folder on the source path,
* which is where the .lib line below finds cornerMOSlv.lib.

.lib cornerMOSlv.lib mos_ff
.temp 85
.options itl1=100 itl2=50

* Series stacks of 0.3/10 um units with one gate line
.subckt stack2 d g s b
xa d g m s sg13_lv_nmos w=0.3u l=10u ng=1
xb m g s b sg13_lv_nmos w=0.3u l=10u ng=1
.ends

.subckt stack8 d g s b
xa d g m1 b stack2
xb m1 g m2 b stack2
xc m2 g m3 b stack2
xd m3 g s b stack2
.ends

.subckt stack16 d g s b
xa d g m b stack8
xb m g s b stack8
.ends

* Leakage at V_GS = 0 and V_DS = 0.1 V
vd1 d1 0 0.1
xl1 d1 0 0 0 sg13_lv_nmos w=0.3u l=10u ng=1
vd8 d8 0 0.1
xl8 d8 0 0 0 stack8
vd20 d20 0 0.1
xl20 d20 0 0 0 sg13_lv_nmos w=0.3u l=20u ng=1

* Diode-connected stacks at N3's smallest current
is1 0 g1 0.52n
xs1 g1 g1 0 0 sg13_lv_nmos w=0.3u l=10u ng=1
is2 0 g2 0.52n
xs2 g2 g2 0 0 stack2
is8 0 g8 0.52n
xs8 g8 g8 0 0 stack8
is16 0 g16 0.52n
xs16 g16 g16 0 0 stack16
isd 0 gd 0.52n
xsd gd gd 0 0 sg13_lv_nmos w=0.6u l=10u ng=2

* Eight units at 9.4 nA
ish 0 gh 9.4n
xsh gh gh 0 0 stack8

.control
set num_threads=1
op

* Convert to nA and mV
let leak_1 = -i(vd1) * 1e9
let leak_8 = -i(vd8) * 1e9
let leak_20 = -i(vd20) * 1e9
let vgs_1 = v(g1) * 1e3
let vgs_2 = v(g2) * 1e3
let vgs_8 = v(g8) * 1e3
let vgs_16 = v(g16) * 1e3
let vgs_n3d = v(gd) * 1e3
let vgs_8_high = v(gh) * 1e3
let thermal = 1.380649e-23 * (273.15 + 85) / 1.602176634e-19 * 1e3
let thermal_2 = 2 * thermal
let thermal_3 = 3 * thermal

echo "leakage_0p3x10_nA = $&leak_1"
echo "leakage_stack8_nA = $&leak_8"
echo "leakage_0p3x20_nA = $&leak_20"
echo "vgs_0p52nA_1unit_mV = $&vgs_1"
echo "vgs_0p52nA_2units_mV = $&vgs_2"
echo "vgs_0p52nA_8units_mV = $&vgs_8"
echo "vgs_0p52nA_16units_mV = $&vgs_16"
echo "vgs_0p52nA_n3d_mV = $&vgs_n3d"
echo "vgs_9p4nA_8units_mV = $&vgs_8_high"
echo "two_ut_85C_mV = $&thermal_2"
echo "three_ut_85C_mV = $&thermal_3"
.endc

.end
