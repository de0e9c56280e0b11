* Step, gabor_row16 with the calibrated reference currents
* topkern.step_run puts the models, the cells, one kernel's reference currents, the start
* values and the DC sweep and transients in place of the next line
{kernel}

* Supplies, sources, the row and its readout
.include kernels_row.inc

.end
