"""Topkern command line."""

import argparse
import math
import sys
import tempfile
from pathlib import Path

from topkern.cells.base import DescriptionError
from topkern.design import RecordError
from topkern.post import PostError
from topkern.process import KitError
from topkern.settling import SettlingError


def figures(args):
    from topkern.build import make_views

    cell, _, drawing, _ = make_views("gabor_engine")
    gate = sum(device.area_um2 for device in cell.devices)
    print(f"gabor_engine.width_um = {drawing.width / 1000:.3f}")
    print(f"gabor_engine.height_um = {drawing.height / 1000:.3f}")
    print(f"gabor_engine.area_um2 = {drawing.area_um2:.1f}")
    print(f"gabor_engine.gate_area_um2 = {gate:.1f}")
    print(f"gabor_engine.devices = {len(cell.devices)}")


def taps(args):
    from topkern.kernel_bench import tap_differences
    from topkern.post import PostError

    try:
        worst = tap_differences(args.first, args.second)
    except PostError as error:
        print(f"topkern taps: {error}", file=sys.stderr)
        return 1
    print("kernel  pixel  first      second     difference")
    for suffix, (db, pixel, x, y) in worst.items():
        shown = "sign" if math.isinf(db) else f"{db:+.3f} dB"
        print(f"{suffix:6s}  {pixel:5d}  {x:+.6f}  {y:+.6f}  {shown}")
    return 0


def margins(args):
    from topkern import margins

    return margins.run(args)


def views(args):
    from topkern.build import build

    build(args.cells or None, out=Path(args.out), commit=args.commit)


def size(args):
    from topkern import sizing
    from topkern.process import load_kit

    if args.first:
        for path in (sizing.write_first(), sizing.write_first_bias()):
            print(f"wrote {path}")
        return 0
    try:
        study = sizing.optimise(load_kit())
    except sizing.SizingError as error:
        raise RecordError(str(error)) from None
    print(f"sizing: chose {study.style or 'the first rule'}, expected kernel-1 SNR {study.snr_db:.2f} dB at ff_cold")
    print(f"wrote {sizing.write_study(study)}")


def study(args):
    from topkern import kernel, mismatch, sizing
    from topkern.process import load_kit

    with tempfile.TemporaryDirectory() as folder:
        first = kernel.engine_sizes(sizing.write_first(Path(folder) / "engine.toml"))
    kit = load_kit()
    mismatch.study_tables(kernel.engine_sizes(args.record), kit, first=first, samples=args.samples)
    sizing.area_table(kit, sizing.Style(args.finger, args.mirror_wl, args.pmos_l, args.core_l))


def settle(args):
    from topkern import kernel, settling
    from topkern.kernel_bench import CALIBRATION, read_calibration

    sizes = kernel.engine_sizes(args.record)
    wiring = settling.wiring_from_netlist(args.netlist) if args.netlist else None
    source = f"wiring of {args.netlist}" if args.netlist else "the wiring estimate"
    print(f"settling of the row model at {args.temp:g} C with {source}")
    for tag, entry in read_calibration(CALIBRATION, ("k1", "k2", "k3", "k4")).items():
        coef = kernel.coefficients(entry["lambda"], entry["omega"], entry["c"])
        for name, pixel in (("impulse", kernel.CENTRE), ("uniform", None)):
            value = settling.model_settling_us(coef, sizes, args.temp, ib_na=entry["ib_ref_na"], pixel=pixel,
                                               wiring=wiring)
            print(f"settle_{tag}_{name}_us = {value:.2f}")


def kernel(args):
    from topkern import kernel

    kernel.command(args)


def finite(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def calibrate(args):
    from topkern import calibration

    try:
        calibration.calibrate(attempts=args.attempts)
    except calibration.CalibrationError as error:
        raise RecordError(str(error)) from None
    print(f"wrote {calibration.CALIBRATION}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="topkern")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("views", help="build netlists, GDS and LEF of the cells")
    command.add_argument("cells", nargs="*")
    command.add_argument("--out", default="build")
    command.add_argument("--commit", action="store_true",
                         help="also write the committed netlists in cells/ and LEFs in lef/")
    command.set_defaults(run=views)

    command = commands.add_parser("size", help="run the sizing study and write the engine's sizing record")
    command.add_argument("--first", action="store_true", help="apply the first sizing rule instead")
    command.set_defaults(run=size)

    command = commands.add_parser("study", help="print the mismatch model's tables for the sizing record")
    command.add_argument("--record", default="design/engine.toml")
    command.add_argument("--samples", type=int, default=30)
    command.add_argument("--finger", type=finite, default=1.5, help="finger width target of the area table, um")
    command.add_argument("--mirror-wl", type=finite, default=0.06)
    command.add_argument("--pmos-l", type=finite, default=4.0)
    command.add_argument("--core-l", type=finite, default=4.0)
    command.set_defaults(run=study)

    command = commands.add_parser("settle", help="print the row model's settling times")
    command.add_argument("--record", default="design/engine.toml")
    command.add_argument("--netlist", help="extracted row whose wiring capacitance the model takes")
    command.add_argument("--temp", type=finite, default=27.0, help="temperature in C")
    command.set_defaults(run=settle)

    command = commands.add_parser("kernel", help="derive a kernel's coefficients and reference currents")
    command.add_argument("--lambda", dest="lam", metavar="LAMBDA", type=finite, help="decay per pixel")
    command.add_argument("--omega", type=finite, help="spatial frequency in rad per pixel")
    command.add_argument("--c", type=finite, help="kernel gain C")
    command.add_argument("--paper", action="store_true",
                         help="the paper's kernels 1 to 4 and the plus-sign case")
    floor = command.add_mutually_exclusive_group()
    floor.add_argument("--floor-na", type=finite, help="output floor for Ib in nA (default 2)")
    floor.add_argument("--sigma-from-sizing", action="store_true",
                       help="take the floor from the static sigma of the sizing record at ff_cold")
    command.add_argument("--record", help="engine sizing record (default design/engine.toml)")
    command.add_argument("--out", help="TOML file for the reference currents")
    command.set_defaults(run=kernel)

    command = commands.add_parser("calibrate", help="fit the reference ratios on the schematic row at tt")
    command.add_argument("--attempts", type=int, default=10)
    command.set_defaults(run=calibrate)

    command = commands.add_parser("figures", help="print the engine's drawn figures")
    command.set_defaults(run=figures)

    command = commands.add_parser("taps", help="compare the kernel taps of two kernels runs")
    command.add_argument("first", help="log of the first run, such as the extracted row's command.log")
    command.add_argument("second", help="log of the run it is compared with")
    command.set_defaults(run=taps)

    from topkern.margins import DESCRIPTION, arguments

    command = commands.add_parser("margins", help=DESCRIPTION)
    arguments(command)
    command.set_defaults(run=margins)

    args = parser.parse_args(argv)
    try:
        result = args.run(args)
    except (RecordError, DescriptionError, KitError, KeyError, SettlingError, PostError) as error:
        message = error.args[0] if error.args else str(error)
        print(f"topkern {args.command}: {message}", file=sys.stderr)
        return 1
    return result or 0


if __name__ == "__main__":
    sys.exit(main())
