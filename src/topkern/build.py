"""View builds."""

import os
from pathlib import Path

from topkern.benches import engine_op_include
from topkern.cells import bias, engine, row
from topkern.views.layout import draw, write_gds
from topkern.views.lef import abstract
from topkern.views.spice import netlist

# Cells and the records their views are built from
CELLS = {
    engine.NAME: (engine.describe, engine.RECORD),
    bias.NAME: (bias.describe, bias.RECORD),
}

# Cells with a netlist only, until they are laid out
NETLISTS = {
    row.NAME: (lambda: row.netlist(row.describe(), "the row description")),
}


def _write(path, text):
    """Replace a file in one step, so a failed build leaves the old one."""
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".new")
    temporary.write_text(text)
    os.replace(temporary, path)


def make_views(name):
    """Describe a cell and return its netlist, drawing and LEF."""
    describe, record = CELLS[name]
    cell = describe(record)
    drawing = draw(cell)
    return cell, netlist(cell, str(record)), drawing, abstract(cell, drawing, str(record))


def build(names=None, out=Path("build"), commit=False, report=print):
    """Build the views of the named cells (every cell by default)."""
    names = list(names or list(CELLS) + list(NETLISTS))
    known = list(CELLS) + list(NETLISTS)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise KeyError(f"no cell named {', '.join(unknown)}; the cells are {', '.join(known)}")
    netlists = {name: NETLISTS[name]() for name in names if name in NETLISTS}
    names = [name for name in names if name in CELLS]

    # Describe and draw every cell before anything is written
    made = {}
    for name in names:
        report(f"drawing {name}")
        made[name] = make_views(name)

    for name, (cell, spice, drawing, lef) in made.items():
        _write(out / "cells" / f"{name}.spice", spice)
        _write(out / "lef" / f"{name}.lef", lef)
        gds = out / "gds" / f"{name}.gds"
        temporary = gds.with_name(gds.stem + ".new.gds")
        write_gds(drawing, temporary)
        os.replace(temporary, gds)
        if commit:
            _write(Path("cells") / f"{name}.spice", spice)
            _write(Path("lef") / f"{name}.lef", lef)
        if name == engine.NAME:
            include = engine_op_include(cell)
            _write(out / "design" / "engine_op.inc", include)
            if commit:
                _write(Path("design") / "engine_op.inc", include)
        report(f"wrote {name}: {drawing.width / 1000:.2f} um x {drawing.height / 1000:.2f} um, "
               f"{len(cell.devices)} devices")

    for name, spice in netlists.items():
        _write(out / "cells" / f"{name}.spice", spice)
        if commit:
            _write(Path("cells") / f"{name}.spice", spice)
        report(f"wrote {name}: netlist only")
    return made
