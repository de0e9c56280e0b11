* NMOS mirror in one kit mismatch sample
* python -m topkern.mirror_mc fills the braces: the kit's mismatch models, the seed, and the diode's and
* copy's units, each unit an instance of its own so that it draws its own mismatch
{models}
.option seed={seed}
.options itl1=100 itl2=50
.temp {temp}

* Input current into the diode, the copy's drain held at a fixed voltage
iin 0 in {current}n
{diode}
vcopy out 0 {drain}
{copy}

.control
op
let copy_na = -1e9 * i(vcopy)
echo "copy_na = $&copy_na"
echo "in_v = $&v(in)"
.endc
.end
