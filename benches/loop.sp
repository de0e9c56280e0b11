* Servo loops, gabor_row16 driven at one core line's reference pin
* topkern.loop_run puts the models, the cells, one kernel's reference currents, the start values
* and the operating point and ac sweeps in place of the next line
{kernel}

* Supplies, sources, the row and its readout at kernel 1's background input
.include kernels_row.inc

* Small-signal currents drawn out of the reference pins, one pin at a time
iacr ir 0 dc 0 ac 0
iac1 i1 0 dc 0 ac 0
iac2 i2 0 dc 0 ac 0
iac3 i3 0 dc 0 ac 0

.end
