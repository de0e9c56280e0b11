* Kernels, gabor_row16 with the calibrated reference currents
* topkern.kernels_run puts the models, the cells, one kernel's reference currents,
* the start values from a lone engine and the sweep in place of the next line
{kernel}

* Supplies, sources, the row and its readout
.include kernels_row.inc

.end
