"""Pictures of the drawn arrays for the layout report."""

import os
import re
import sys
from pathlib import Path

from topkern.cells import engine
from topkern.views.layout import draw, write_gds

HERE = Path(__file__).parent
IMAGES = HERE / "images"
BUILD = Path("build/pictures")

# Pictures: file, record, cell name, devices whose fingers frame a close-up (none for the whole cell)
PICTURES = [
    ("engine.png", engine.RECORD, engine.NAME, None),
    ("engine_dense.png", engine.DENSE_RECORD, engine.DENSE_NAME, None),
    ("array_n1.png", engine.RECORD, engine.NAME, ["N1L", "N1D", "N1R"]),
    ("array_core.png", engine.RECORD, engine.NAME, ["MR", "M1", "M2", "M3"]),
    ("array_pr_p1.png", engine.RECORD, engine.NAME, ["PR", "PO", "P1", "P1C"]),
    ("array_dense_n1.png", engine.DENSE_RECORD, engine.DENSE_NAME, ["N1L", "N1D", "N1R"]),
    ("array_n3.png", engine.RECORD, engine.NAME, ["N3SA", "N3D", "N3SB"]),
]


# Picture width in pixels, the range of its height, and the margins of a close-up in nm
WIDTH_PX = 900
HEIGHT_PX = (240, 900)
MARGIN_NM = 1500
SCALE_BAR_PX = 60


def frame(units):
    """A box in nm around the drawn units of an array, wide enough at the bottom for the scale bar,
    and the picture's height in pixels for that box."""
    x1 = min(box[0] for box in units) - MARGIN_NM
    y1 = min(box[1] for box in units) - MARGIN_NM
    x2 = max(box[2] for box in units) + MARGIN_NM
    y2 = max(box[3] for box in units) + MARGIN_NM

    # Keep the scale bar below the array, then pad the shorter side to the picture's shape
    y1 -= SCALE_BAR_PX * (x2 - x1) / WIDTH_PX
    height_px = min(max(round(WIDTH_PX * (y2 - y1) / (x2 - x1)), HEIGHT_PX[0]), HEIGHT_PX[1])
    wanted = (x2 - x1) * height_px / WIDTH_PX
    if wanted > y2 - y1:
        y1 -= (wanted - (y2 - y1)) / 2
        y2 = y1 + wanted
    else:
        middle, half = (x1 + x2) / 2, (y2 - y1) * WIDTH_PX / height_px / 2
        x1, x2 = middle - half, middle + half
    return (x1, y1, x2, y2), height_px


def render(gds, png, box=None, height_px=700):
    """Draw a GDS with the kit's layer colours into a PNG, the whole cell or a box in nm."""
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    if box:
        view.zoom_box(db.DBox(*(value / 1000 for value in box)))
    else:
        view.zoom_fit()
    view.save_image(str(png), WIDTH_PX, height_px)


def main():
    if not os.environ.get("PDK_ROOT"):
        print("doc/pictures.py: PDK_ROOT is not set, so the kit's layer colours cannot be found", file=sys.stderr)
        return 1
    IMAGES.mkdir(exist_ok=True)
    BUILD.mkdir(parents=True, exist_ok=True)
    drawn = {}
    for name, record, cell_name, devices in PICTURES:
        if cell_name not in drawn:
            cell = engine.describe(record)
            cell.name = cell_name
            drawing = draw(cell)
            gds = BUILD / f"{cell_name}.gds"
            write_gds(drawing, gds)
            drawn[cell_name] = (drawing, gds)
        drawing, gds = drawn[cell_name]
        if devices:
            # Frame every unit of each device, its units in series included
            units = [box for device in devices for unit, boxes in drawing.units.items()
                     if unit == device or re.fullmatch(rf"{device}S[0-9]+", unit) for box in boxes]
            box, height_px = frame(units)
            render(gds, IMAGES / name, box, height_px)
        else:
            render(gds, IMAGES / name)
        print(f"wrote {IMAGES / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
