"""Mismatch testbench runner."""

import os
import sys
from pathlib import Path

from topkern.kernel_bench import CALIBRATION, mismatch_sample, read_calibration, snr_floor
from topkern.kernels_run import one_kernel, spiceinit
from topkern.post import PostError

DECK = Path("benches/mismatch.sp")
TAG = "k1"


def main(argv=None, report=None):
    report = report or (lambda text: print(text, file=sys.stderr, flush=True))
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    floor_text = os.environ.get("SIGNOFF_SNR_FLOOR_DB")
    if not (folder and header and netlist):
        print("topkern.mismatch_run: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2

    # Refuse a bad floor before any simulation
    try:
        snr_floor(floor_text)
        entry = read_calibration(CALIBRATION, (TAG,))[TAG]
    except PostError as error:
        print(f"topkern.mismatch_run: {error}", file=sys.stderr)
        return 2

    try:
        spiceinit(folder)
        report(f"mismatch: sample seed {os.environ.get('SIGNOFF_SEED') or 'none'} at "
               f"{os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}")
        one_kernel(TAG, entry, folder, header, netlist, report, deck=DECK)
        figures = mismatch_sample(folder, entry, floor_text, TAG)
    except (PostError, OSError, ValueError) as error:
        print(f"topkern.mismatch_run: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
