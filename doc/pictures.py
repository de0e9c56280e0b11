"""Pictures of the drawn arrays for the layout report."""

import os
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
    ("array_dense_n1_n3.png", engine.DENSE_RECORD, engine.DENSE_NAME, ["N1L", "N1D", "N1R", "N3SA", "N3D", "N3SB"]),
]


def render(gds, png, box=None):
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
    view.save_image(str(png), 900, 600 if box else 700)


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
        box = None
        if devices:
            points = [point for device in devices for point in drawing.fingers[device]]
            xs, ys = [x for x, _ in points], [y for _, y in points]
            box = (min(xs) - 6000, min(ys) - 9000, max(xs) + 6000, max(ys) + 2000)
        render(gds, IMAGES / name, box)
        print(f"wrote {IMAGES / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
