"""Drawn-area model of a cell and gate area of its GDS."""

from pathlib import Path

from topkern.cells.base import DescriptionError
from topkern.views.layout import LAYERS, Placer, choose_rows

# The sizing study's bound on the engine's box, under the specification's 2000 um2
ENGINE_AREA_MAX_UM2 = 1900.0


class AreaError(DescriptionError):
    """A sizing whose drawn cell would not fit its area."""


def predicted_box(cell):
    """Width and height in um of the cell as the placer will draw it, without routing it.

    The router works on the grid that the placement leaves and never grows the box, so the placement
    alone gives the drawn size.
    """
    if cell.arrays:
        choose_rows(cell)
    placer = Placer(cell.check())
    placer.place()
    return placer.drawing.width / 1000, placer.drawing.height / 1000


def engine_box(record):
    """Predicted box of gabor_engine drawn from a sizing record."""
    from topkern.cells import engine

    return predicted_box(engine.describe(Path(record)))


def check_engine_area(record, limit_um2=ENGINE_AREA_MAX_UM2):
    """Refuse a sizing record whose engine would not fit limit_um2; return the predicted box."""
    width, height = engine_box(record)
    if width * height > limit_um2:
        raise AreaError(f"sizing record {record}: the engine would be drawn {width:.1f} um x {height:.1f} um = "
                        f"{width * height:.0f} um2, above {limit_um2:g} um2")
    return width, height


def gate_area_um2(gds, cell_name):
    """Gate area in um2 of a drawn cell: its active under gate poly, subcells included."""
    import klayout.db as db

    path = Path(gds)
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise DescriptionError(f"{path} holds no cell {cell_name}")
    regions = {}
    for name in ("Activ", "GatPoly"):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            raise DescriptionError(f"{path} has no {name} layer")
        regions[name] = db.Region(cell.begin_shapes_rec(index))
    return (regions["Activ"] & regions["GatPoly"]).area() * layout.dbu ** 2


def dummy_gate_um2(cell):
    """Gate area in um2 of the dummies in the cell's rows."""
    from topkern.views.layout import dummy_device

    total = 0.0
    for row in cell.rows:
        for unit in row.units:
            if unit.dummy:
                device = dummy_device(cell.device(unit.device), unit)
                total += unit.fingers * device.finger_w * device.l
    return total
