"""Row layout from the row description."""

from dataclasses import dataclass, field

from topkern.views.layout import RULES, Box, Drawing, Label, insert_shapes, kit_rule_nm

# Rule values from the kit's tech JSON in nm: Metal4 and Metal5 follow the Mn rules, Via3 and Via4 the Vn rules
WIRE = kit_rule_nm(RULES, "Mn_a")
SPACE = kit_rule_nm(RULES, "Mn_b")
VIA = kit_rule_nm(RULES, "Vn_a")
PAD = VIA + 2 * kit_rule_nm(RULES, "Vn_c1")   # via with its metal endcap on every side

# Drawing choices in nm
GRID = 500            # columns of Metal4 and rows of Metal5, the cells' routing pitch
TRACK_PITCH = 1000    # Metal5 tracks 1 um apart, two grid rows, to keep coupling between links low
STACK = 400           # Metal2 to Metal4 pad of a supply stack, above the minimum area of 0.144 um2
GAP = 2000            # room for the supply stacks between the bias block and the first engine, and after the last
EDGE = 500            # Metal5 tracks stop this far from the row's sides
PIN_LENGTH = 1000     # length of an edge pin along its wire

# Row ports that leave at an edge, by the instance port they come from
EXITS = {"s": "bottom", "out": "top", "ir": "top", "i1": "top", "i2": "top", "i3": "top", "ib": "top"}


class RowLayoutError(RuntimeError):
    """A row that cannot be drawn."""


@dataclass
class Placement:
    name: str
    cell: str
    x: int
    y: int
    drawing: object


@dataclass
class RowDrawing(Drawing):
    """A drawing that places other cells, with the Metal5 tracks of its nets."""

    placements: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)


class Occupancy:
    """Wires already drawn on one layer, as spans along grid lines."""

    def __init__(self):
        self.lines = {}

    def free(self, line, low, high, net):
        for other_low, other_high, other in self.lines.get(line, []):
            if other != net and low < other_high + SPACE and other_low < high + SPACE:
                return False
        return True

    def take(self, line, low, high, net):
        self.lines.setdefault(line, []).append((low, high, net))


def centre(box):
    return (box.x1 + box.x2) // 2, (box.y1 + box.y2) // 2


def place(row, drawings):
    """Put the bias block at the left and the engines on a pitch to its right, all on the rails at y = 0."""
    bias_name = next(i.cell for i in row.instances if not i.name.startswith("E"))
    bias_drawing = drawings[bias_name]
    placements = [Placement(i.name, i.cell, 0, 0, bias_drawing) for i in row.instances if i.cell == bias_name]
    x = bias_drawing.width + GAP
    for instance in row.instances:
        if instance.cell == bias_name:
            continue
        drawing = drawings[instance.cell]
        placements.append(Placement(instance.name, instance.cell, x, 0, drawing))
        x += drawing.width
    width = x + GAP
    height = max(p.drawing.height for p in placements)
    return placements, width, height


def pin_points(row, placements):
    """Every signal pin of every instance: net to a list of (instance, port, x, y)."""
    by_name = {p.name: p for p in placements}
    found = {}
    for instance in row.instances:
        placement = by_name[instance.name]
        for port, net in instance.nets.items():
            if port in row.supplies:
                continue
            box = placement.drawing.pins.get(port)
            if box is None:
                raise RowLayoutError(f"{row.name}: cell {instance.cell} has no drawn pin {port}")
            x, y = centre(box)
            found.setdefault(net, []).append((instance.name, port, placement.x + x, placement.y + y))
    return found


def link_spans(row, nets, placements):
    """Equal spans of the summing-node tracks, from the widest pattern of any pixel around its own engine."""
    origin = {p.name: p.x for p in placements}
    owners = {}
    for net, pins in nets.items():
        for name, port, _, _ in pins:
            if port == "s":
                owners[net] = name
    left = min(min(x for _, _, x, _ in nets[net]) - origin[owner] for net, owner in owners.items())
    right = max(max(x for _, _, x, _ in nets[net]) - origin[owner] for net, owner in owners.items())
    return {net: (origin[owner] + left, origin[owner] + right) for net, owner in owners.items()}


def draw_row(row, drawings):
    """Lay out a row: instances, Metal5 tracks over them, Metal4 drops to the pins, supply stacks and edge pins."""
    placements, width, height = place(row, drawings)
    d = RowDrawing(row.name, width=width, height=height, placements=placements)
    nets = pin_points(row, placements)
    ports = {port.name for port in row.ports}
    engine_top = min(p.drawing.height for p in placements)
    m4, m5 = Occupancy(), Occupancy()

    # Reserve each connected pin's Via3 pad
    def keep(net, pins):
        return len(pins) > 1 or net in ports or net in row.supplies

    for net, pins in nets.items():
        if keep(net, pins):
            for _, _, x, y in pins:
                m4.take(x, y - PAD // 2, y + PAD // 2, net)

    # Draw the edge exits of the row's ports first
    for net, pins in sorted(nets.items()):
        if net not in ports:
            continue
        for name, port, x, y in pins:
            side = EXITS.get(port)
            if side is None:
                continue
            end = 0 if side == "bottom" else height
            low, high = sorted((y, end))
            if not m4.free(x, low, high, net):
                raise RowLayoutError(f"{row.name}: the exit of {net} at x = {x / 1000} um is blocked")
            m4.take(x, low, high, net)
            d.add("Metal4", x - WIRE // 2, low, x + WIRE // 2, high, net)
            via(d, "Via3", x, y, net)
            pin_low = 0 if side == "bottom" else height - PIN_LENGTH
            box = Box("Metal4.pin", x - WIRE // 2, pin_low, x + WIRE // 2, pin_low + PIN_LENGTH, net)
            d.pins[net] = box
            d.labels.append(Label("Metal4.text", net, x, pin_low + PIN_LENGTH // 2))

    # Give every net with more than one pin, and each supply, a track
    spans = link_spans(row, nets, placements)
    full = (EDGE, width - EDGE)
    order = sorted(row.supplies, key=lambda n: n != "vss")
    order += sorted((n for n in nets if n not in spans and n not in row.supplies and len(nets[n]) > 1),
                    key=lambda n: (-len(nets[n]), n))
    order += sorted(spans, key=lambda n: int(n[1:]) if n[1:].isdigit() else n)
    rows = list(range(TRACK_PITCH, engine_top - TRACK_PITCH + 1, TRACK_PITCH))
    for net in order:
        pins = nets.get(net, [])
        if net in spans:
            span = spans[net]
        elif len(pins) >= len(placements) - 1 or net in row.supplies:
            span = full
        else:
            span = (min(x for _, _, x, _ in pins), max(x for _, _, x, _ in pins))
        # Fold only the equal spans of the links; the full tracks end inside the row
        limits = (EDGE, width - GAP - EDGE) if net in spans else (0, width)
        track(d, net, pins, span, rows, m4, m5, limits)

    # Join the supplies to the rails of the instances in both gaps
    gaps = [placements[0].drawing.width + GAP // 2, width - GAP // 2]
    for x in gaps:
        supply_stacks(d, x, placements, height)

    # Mark the supply and neg3 tracks as pins over their whole length
    for net in ports:
        if net in d.pins:
            continue
        if net not in d.tracks:
            raise RowLayoutError(f"{row.name}: port {net} has neither an exit nor a track")
        y, x1, x2 = d.tracks[net][0]
        d.pins[net] = Box("Metal5.pin", x1, y - WIRE // 2, x2, y + WIRE // 2, net)
        d.labels.append(Label("Metal5.text", net, x1 + PIN_LENGTH // 2, y))
    d.add("prBoundary", 0, 0, width, height)
    return d


def track(d, net, pins, span, rows, m4, m5, limits):
    """Find a Metal5 row for a net's span, drop Metal4 to each pin, and fold a span that passes a limit."""
    limit_left, limit_right = limits
    low, high = span
    side = "right" if high > limit_right else "left" if low < limit_left else None

    for y in rows:
        if not m5.free(y, max(low, limit_left) - PAD // 2, min(high, limit_right) + PAD // 2, net):
            continue
        # Skip a row level with a pin, whose drop would be a lone pad under the minimum metal area
        if any(py == y for _, _, _, py in pins):
            continue
        drops = [(x, min(y, py) - PAD // 2, max(y, py) + PAD // 2) for _, _, x, py in pins]
        if not all(m4.free(x, a, b, net) for x, a, b in drops):
            continue
        folded = fold_path(side, low, high, (limit_left, limit_right), y, rows, pins, net, m4, m5) \
            if side else None
        if side and folded is None:
            continue
        break
    else:
        raise RowLayoutError(f"row: no free Metal5 track for net {net}")

    # Draw the track and its drops
    if folded:
        x_jog, y2, a, b = folded
        low, high = (low, x_jog) if side == "right" else (x_jog, high)
    m5.take(y, low - PAD // 2, high + PAD // 2, net)
    d.add("Metal5", low - WIRE // 2, y - WIRE // 2, high + WIRE // 2, y + WIRE // 2, net)
    d.tracks.setdefault(net, []).append((y, low, high))
    for x, a_drop, b_drop in drops:
        m4.take(x, a_drop, b_drop, net)
        d.add("Metal4", x - WIRE // 2, a_drop + PAD // 2 - WIRE // 2, x + WIRE // 2,
              b_drop - PAD // 2 + WIRE // 2, net)
        via(d, "Via4", x, y, net)
    for _, _, x, py in pins:
        via(d, "Via3", x, py, net)
    if folded:
        m5.take(y2, a - PAD // 2, b + PAD // 2, net)
        m4.take(x_jog, min(y, y2) - PAD // 2, max(y, y2) + PAD // 2, net)
        d.add("Metal5", a - WIRE // 2, y2 - WIRE // 2, b + WIRE // 2, y2 + WIRE // 2, net)
        d.add("Metal4", x_jog - WIRE // 2, min(y, y2) - WIRE // 2, x_jog + WIRE // 2, max(y, y2) + WIRE // 2, net)
        via(d, "Via4", x_jog, y, net)
        via(d, "Via4", x_jog, y2, net)
        d.tracks[net].append((y2, a, b))


def fold_path(side, low, high, limits, y, rows, pins, net, m4, m5, columns=16):
    """Find a Metal4 jog and a second track that carry the part of a span past an end back along the row."""
    limit_left, limit_right = limits
    reach = [x for _, _, x, _ in pins]
    for k in range(columns):
        # Keep the jog beyond the last pin, so that the folded part adds load and no path
        x = limit_right - k * GRID if side == "right" else limit_left + k * GRID
        if (side == "right" and x < max(reach)) or (side == "left" and x > min(reach)):
            break
        a, b = (x - (high - x), x) if side == "right" else (x, x + (x - low))
        for y2 in rows:
            if y2 == y:
                continue
            if m5.free(y2, a - PAD // 2, b + PAD // 2, net) and \
                    m4.free(x, min(y, y2) - PAD // 2, max(y, y2) + PAD // 2, net):
                return x, y2, a, b
    return None


def via(d, layer, x, y, net):
    """Draw a via with its pads on the layers below and above."""
    below, above = {"Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}[layer]
    d.add(layer, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2, net)
    for metal in (below, above):
        d.add(metal, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2, net)


def supply_stacks(d, x, placements, height):
    """Bridge the neighbours' rails to the middle of a gap and stack vias from Metal1 to each supply track."""
    left, right = x - GAP // 2, x + GAP // 2
    rails = {"vdd": [], "vss": []}
    for placement in placements:
        if placement.x + placement.drawing.width == left:
            ends = (left, x)
        elif placement.x == right:
            ends = (x, right)
        else:
            continue
        for net in rails:
            box = placement.drawing.pins[net]
            rails[net].append((box.y1, box.y2))
            d.add("Metal1", ends[0], box.y1, ends[1], box.y2, net)
    if not rails["vdd"] or not rails["vss"]:
        raise RowLayoutError(f"row: the gap at x = {x / 1000} um has no neighbour whose rails it can join")
    vss_y = d.tracks["vss"][0][0]
    vdd_y = d.tracks["vdd"][0][0]
    if vss_y >= vdd_y:
        raise RowLayoutError("row: the vss track must lie below the vdd track for the supply straps")

    # Strap vss up from its lowest rail and vdd down from its highest rail, in the middle of the gap
    half = GAP // 4
    vss_rail = min(y1 for y1, _ in rails["vss"])
    vdd_rail = max(y2 for _, y2 in rails["vdd"])
    d.add("Metal1", x - half, vss_rail, x + half, vss_y + STACK // 2, "vss")
    d.add("Metal1", x - half, vdd_y - STACK // 2, x + half, vdd_rail, "vdd")
    for net, y in (("vss", vss_y), ("vdd", vdd_y)):
        for layer in ("Via1", "Via2", "Via3", "Via4"):
            d.add(layer, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2, net)
        for layer in ("Metal2", "Metal3", "Metal4"):
            d.add(layer, x - STACK // 2, y - STACK // 2, x + STACK // 2, y + STACK // 2, net)


def write_row_gds(row_drawing, path):
    """Write the row with each placed cell once and instances of it."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    for placement in row_drawing.placements:
        if placement.cell not in cells:
            cells[placement.cell] = layout.create_cell(placement.drawing.name)
            insert_shapes(layout, cells[placement.cell], placement.drawing)
    top = layout.create_cell(row_drawing.name)
    for placement in row_drawing.placements:
        top.insert(db.CellInstArray(cells[placement.cell].cell_index(), db.Trans(placement.x, placement.y)))
    insert_shapes(layout, top, row_drawing)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def abstract_row(row, d, source=""):
    """Return the row's LEF macro: its pins, Metal1 to Metal3 obstructed over the box, Metal4 and Metal5 as drawn."""
    import klayout.db as db

    from topkern.views.lef import DIRECTIONS, _um, obstruction

    lines = [f"# {row.name}",
             f"# Generated by topkern.views.row_layout{' from ' + source if source else ''}; "
             "rebuild it with make views, never edit it.",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {row.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {row.name} 0 0 ;",
             f"  SIZE {_um(d.width)} BY {_um(d.height)} ;", "  SYMMETRY X Y ;"]
    pins = {"Metal4": db.Region(), "Metal5": db.Region()}
    for port in row.ports:
        box = d.pins[port.name]
        metal = box.layer.split(".")[0]
        pins[metal].insert(db.Box(box.x1, box.y1, box.x2, box.y2))
        use = {"vdd": "POWER", "vss": "GROUND"}.get(port.name, "SIGNAL")
        lines += [f"  PIN {port.name}", f"    DIRECTION {DIRECTIONS[port.direction]} ;", f"    USE {use} ;",
                  "    PORT", f"      LAYER {metal} ;",
                  f"        RECT {_um(box.x1)} {_um(box.y1)} {_um(box.x2)} {_um(box.y2)} ;",
                  "    END", f"  END {port.name}"]
    lines.append("  OBS")
    for metal in ("Metal1", "Metal2", "Metal3"):
        lines += [f"    LAYER {metal} ;", f"      RECT 0.000 0.000 {_um(d.width)} {_um(d.height)} ;"]
    for metal in ("Metal4", "Metal5"):
        lines += obstruction(d.boxes, metal, pins[metal])
    lines += ["  END", f"END {row.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"

