"""Step response plots of the settling report."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from topkern import kernel  # noqa: E402
from topkern.kernel_bench import read_columns  # noqa: E402
from topkern.step_run import AFTER_US, STEP_AT_US  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
IMAGES = Path(__file__).parent / "images"


def plot(run, corner, tag="k1"):
    times, rows = read_columns(Path(run) / corner / f"step_{tag}_tran.txt")
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.2), sharey=False)
    for axis, start in zip(axes, (STEP_AT_US, STEP_AT_US + AFTER_US)):
        window = (times * 1e6 >= start - 5) & (times * 1e6 <= start + 60)
        for pixel in range(kernel.PIXELS):
            axis.plot(times[window] * 1e6 - start, rows[window, 1 + pixel] * 1e9, linewidth=0.8)
        axis.set_xlabel("time after the step (us)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("output current (nA)")
    axes[0].set_title(f"{corner}: pixel 8 from 10 nA to 15 nA", fontsize=9)
    axes[1].set_title(f"{corner}: every other pixel from 10 nA to 15 nA", fontsize=9)
    figure.tight_layout()
    IMAGES.mkdir(parents=True, exist_ok=True)
    path = IMAGES / f"step_{tag}_{corner}.png"
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def main(argv):
    if len(argv) != 2:
        print("usage: python doc/settling_plots.py RUN_FOLDER (such as build/signoff/gabor_row/spec/step)",
              file=sys.stderr)
        return 2
    for corner in CORNERS:
        plot(argv[1], corner)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
