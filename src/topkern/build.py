"""View builds."""

import os
from pathlib import Path

from topkern.benches import engine_op_dense_deck, engine_op_include
from topkern.cells import bias, engine, row
from topkern.views.layout import draw, write_gds
from topkern.views.lef import abstract
from topkern.views.row_layout import abstract_row, draw_row, write_row_gds
from topkern.views.spice import netlist

# Cells and the records their views are built from
CELLS = {
    engine.NAME: (engine.describe, engine.RECORD),
    bias.NAME: (bias.describe, bias.RECORD),
    engine.DENSE_NAME: (engine.describe_dense, engine.DENSE_RECORD),
}

# Cells built of placed cells, with the cells they place
ROWS = {
    row.NAME: (row.describe, [engine.NAME, bias.NAME]),
}


def _write(path, text):
    """Replace a file in one step, so a failed build leaves the old one."""
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".new")
    temporary.write_text(text)
    os.replace(temporary, path)


def _write_views(name, spice, lef, write_layout, out, commit):
    """Write a cell's netlist, LEF and GDS under out, and the netlist and LEF in the project too on commit."""
    _write(out / "cells" / f"{name}.spice", spice)
    _write(out / "lef" / f"{name}.lef", lef)
    gds = out / "gds" / f"{name}.gds"
    temporary = gds.with_name(gds.stem + ".new.gds")
    write_layout(temporary)
    os.replace(temporary, gds)
    if commit:
        _write(Path("cells") / f"{name}.spice", spice)
        _write(Path("lef") / f"{name}.lef", lef)


def make_views(name):
    """Describe a cell and return its netlist, drawing and LEF."""
    describe, record = CELLS[name]
    cell = describe(record)
    drawing = draw(cell)
    return cell, netlist(cell, str(record)), drawing, abstract(cell, drawing, str(record))


def build(names=None, out=Path("build"), commit=False, report=print):
    """Build the views of the named cells (every cell by default)."""
    known = list(CELLS) + list(ROWS)
    names = list(names or known)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise KeyError(f"no cell named {', '.join(unknown)}; the cells are {', '.join(known)}")

    # Draw the placed cells of every row too
    drawn = [name for name in CELLS if name in names or any(name in ROWS[r][1] for r in names if r in ROWS)]

    # Describe and draw every cell before anything is written
    made = {}
    for name in drawn:
        report(f"drawing {name}")
        made[name] = make_views(name)
    rows = {}
    for name in names:
        if name in ROWS:
            describe, placed = ROWS[name]
            report(f"drawing {name} from {', '.join(placed)}")
            cell = describe()
            drawing = draw_row(cell, {p: made[p][2] for p in placed})
            rows[name] = (cell, row.netlist(cell, "the row description"), drawing,
                          abstract_row(cell, drawing, "the row description"))

    for name, (cell, spice, drawing, lef) in made.items():
        if name not in names:
            continue
        _write_views(name, spice, lef, lambda path: write_gds(drawing, path), out, commit)
        if name == engine.NAME:
            include = engine_op_include(cell)
            _write(out / "design" / "engine_op.inc", include)
            if commit:
                _write(Path("design") / "engine_op.inc", include)
        if name == engine.DENSE_NAME:
            # Write the dense engine's operating-point bench, scaled to its sizes, for make engine-op-dense
            record_cell = made[engine.NAME][0] if engine.NAME in made else engine.describe(engine.RECORD)
            _write(out / "design" / "engine_op_dense.inc",
                   engine_op_include(cell, engine.DENSE_RECORD, record_cell=record_cell))
            _write(out / "benches" / "engine_op_dense.sp",
                   engine_op_dense_deck(Path("benches/engine_op.sp").read_text()))
        report(f"wrote {name}: {drawing.width / 1000:.2f} um x {drawing.height / 1000:.2f} um, "
               f"{len(cell.devices)} devices")

    for name, (cell, spice, drawing, lef) in rows.items():
        _write_views(name, spice, lef, lambda path: write_row_gds(drawing, path), out, commit)
        report(f"wrote {name}: {drawing.width / 1000:.2f} um x {drawing.height / 1000:.2f} um, "
               f"{len(cell.instances)} instances")
    return made
