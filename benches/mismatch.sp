* Mismatch, kernel 1 of gabor_row16 in one mismatch sample
* topkern.mismatch_run fills the next line as the kernels runner does; the models of the
* header that sign-off writes for the sample carry its mismatch and its seed
{kernel}

* Supplies, sources, the row and its readout
.include kernels_row.inc

.end
