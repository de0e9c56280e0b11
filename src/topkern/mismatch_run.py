"""Mismatch testbench runner."""

import os
import sys
from pathlib import Path

from topkern.kernel_bench import CALIBRATION, mismatch_sample, read_calibration, snr_floor
from topkern.kernels_run import BenchInputError, one_kernel, run_bench, spiceinit
from topkern.post import PostError

DECK = Path("benches/mismatch.sp")
TAG = "k1"


def mismatch_bench(folder, header, netlist, report):
    floor_text = os.environ.get("SIGNOFF_SNR_FLOOR_DB")

    # Refuse a bad floor before any simulation
    try:
        snr_floor(floor_text)
        entry = read_calibration(CALIBRATION, (TAG,))[TAG]
    except PostError as error:
        raise BenchInputError(str(error)) from None

    spiceinit(folder)
    report(f"mismatch: sample seed {os.environ.get('SIGNOFF_SEED') or 'none'} at "
           f"{os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}")
    one_kernel(TAG, entry, folder, header, netlist, report, deck=DECK)
    return mismatch_sample(folder, entry, floor_text, TAG)


def main(argv=None, report=None):
    return run_bench("mismatch_run", mismatch_bench, report)


if __name__ == "__main__":
    sys.exit(main())
