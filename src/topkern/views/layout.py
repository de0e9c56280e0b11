"""Cell layout from a description."""

import dataclasses
import math
from dataclasses import dataclass, field

from topkern.process import load_kit
from topkern.views.route import M2, M3, RouteError, Router

# Layers of the kit (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "prBoundary": (189, 0),
}

def kit_rule_nm(rules, name, power=1):
    """A rule of the kit's tech JSON, in nm (power 1) or nm2 (power 2)."""
    if name not in rules:
        raise KeyError(f"the kit's tech JSON has no layout rule {name}")
    return int(round(rules[name] * 1000 ** power))


def ceil_to(value, step):
    return int(math.ceil(value / step)) * step


# Rule values from the kit's tech JSON (topkern.process), in nm
RULES = load_kit().rules
WIRE = kit_rule_nm(RULES, "Mn_a")                 # Metal2 and Metal3 width
WIRE_SPACE = kit_rule_nm(RULES, "Mn_b")
VIA = kit_rule_nm(RULES, "V1_a")                  # Via1 and Via2 size (Vn.a is equal)
VIA_ENDCAP = kit_rule_nm(RULES, "V1_c1")          # metal endcap over a via (Vn.c1 is equal)
VIA_ENCLOSURE = kit_rule_nm(RULES, "V1_c")
CONT = kit_rule_nm(RULES, "Cnt_a")
CONT_SPACE = kit_rule_nm(RULES, "Cnt_b")
CONT_ACTIV = kit_rule_nm(RULES, "Cnt_c")
CONT_POLY = kit_rule_nm(RULES, "Cnt_d")           # gate poly enclosure of a contact
CONT_GATE = kit_rule_nm(RULES, "Cnt_f")
GATE_ENDCAP = kit_rule_nm(RULES, "Gat_c")
GATE_SPACE = kit_rule_nm(RULES, "Gat_b")          # gate to gate over the uncontacted diffusion of a stack
METAL1_SPACE = kit_rule_nm(RULES, "M1_b")
MIN_METAL_AREA = kit_rule_nm(RULES, "Mn_d", 2)    # nm2
MIN_METAL1_AREA = kit_rule_nm(RULES, "M1_d", 2)   # nm2
LATCHUP = kit_rule_nm(RULES, "LU_a")              # farthest active from a tie of its well (LU.b is equal)

# Drawn sizes in nm, each built from the rules above
PAD = VIA + 2 * VIA_ENDCAP                        # via pad with its endcap on every side
PITCH = ceil_to(PAD + WIRE_SPACE, 50)             # routing grid, Metal2 columns and Metal3 rows
STRIP = VIA + 2 * VIA_ENCLOSURE                   # source and drain Metal1 over a Via1
BAR = PAD                                         # gate Metal1 bar, a via pad high
GATE_BAR_HALF = ceil_to(MIN_METAL1_AREA / BAR, 10) // 2   # half the least gate bar length
POLY_BAR = CONT + 2 * CONT_POLY                   # gate poly bar around its contacts
TOP_TO_BAR = BAR // 2 + METAL1_SPACE - 20         # active top to gate bar centre; strips end 20 below the top
SD_MIN = 2 * CONT_GATE + CONT
SD_EDGE = CONT // 2 + CONT_ACTIV                  # active edge beyond a strip's centre
PSD_OVER_TIE = kit_rule_nm(RULES, "pSD_c1")       # pSD enclosure of a substrate tie's active
WELL_OVER_TIE = kit_rule_nm(RULES, "NW_e")        # NWell enclosure of a well tie's active

# Drawing choices in nm, each above the rule it serves
TIE = 240                                         # half the height of a tie's active
TIE_END = 350                                     # tie active short of the cell's side
WELL_BELOW = 560                                  # NWell below the lowest PMOS active, NW.c 310 and pSD


WIDENINGS = 3           # times the placer widens a cell that the router cannot finish


class RoomError(RuntimeError):
    """A routed net with no room left for its metal."""


def snap(value, step=5):
    return int(round(value / step)) * step


@dataclass
class Box:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int
    net: str = ""

    @property
    def area(self):
        return (self.x2 - self.x1) * (self.y2 - self.y1)


@dataclass
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass
class Drawing:
    name: str
    boxes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    width: int = 0
    height: int = 0
    fingers: dict = field(default_factory=dict)
    units: dict = field(default_factory=dict)
    gates: dict = field(default_factory=dict)      # each real gate's centre x, y on its active and area

    def add(self, layer, x1, y1, x2, y2, net=""):
        self.boxes.append(Box(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net))

    def wire(self, layer, x1, y1, x2, y2, net):
        """Add a wire between two grid points, ends included."""
        half = WIRE // 2
        self.add(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, net)

    @property
    def area_um2(self):
        return self.width * self.height / 1e6


def finger_pitch(length_nm):
    """Strip-to-strip pitch, a whole number of routing columns."""
    return int(math.ceil((length_nm + SD_MIN) / PITCH)) * PITCH


def unit_columns(device, fingers):
    return fingers * finger_pitch(round(device.l * 1000)) // PITCH


# Length of a stack row's end dummy, which sits on its own active: it gives the end unit a gate at the same
# spacing as the next part's gate gives the inner units, within the poly's optical reach; a full-length
# dummy would cost a unit of row length at each end (drawing choice, Layout report)
STACK_DUMMY_L_UM = 1.0


def dummy_device(device, unit):
    """The device a dummy is drawn as: its end device, or a short copy of it for a stack row."""
    if unit.short:
        return dataclasses.replace(device, l=STACK_DUMMY_L_UM)
    return device


def entry_columns(entry):
    if "stack" in entry:
        return stack_columns(entry["stack"])
    return unit_columns(entry["device"], entry["unit"].fingers)


def aligned(lower, upper):
    """Plans of a pair of rows on one gate bar, each entry at one column in both: an entry shares its left
    strip only where it does so in both rows, so that the two rows' gate bars meet only their own net."""
    shapes = [[(entry_columns(entry), entry["dummy"], entry["nets"]["g"]) for entry in plan] for plan in (lower, upper)]
    if shapes[0] != shapes[1]:
        raise RuntimeError("a pair of rows on one gate bar must hold entries of equal widths and gate nets in the "
                           "same order")
    found = []
    for plan in (lower, upper):
        columns = 0
        entries = [dict(entry) for entry in plan]
        for k, entry in enumerate(entries):
            entry["shares"] = lower[k]["shares"] and upper[k]["shares"]
            if k > 0 and not entry["shares"]:
                columns += 2
            entry["column"] = columns
            columns += entry_columns(entry)
        found.append((entries, columns))
    return found


def stack_columns(devices):
    """Routing columns between the two end strips of units in series drawn as one stack."""
    span = sum(round(device.l * 1000) for device in devices) + (len(devices) - 1) * GATE_SPACE
    return int(math.ceil((span + SD_MIN) / PITCH))


class Placer:
    """Draws the rows of a cell and wires them on the routing grid."""

    def __init__(self, cell, margin_columns=2, row_gap=300, rail=600):
        self.cell = cell
        self.margin = margin_columns
        self.row_gap = row_gap
        self.rail = rail
        self.drawing = Drawing(cell.name)
        self.pins = {}
        self.blocked = set()
        self.flipped = False
        self._inner = None

    def add_pin(self, net, nodes):
        if nodes:
            self.pins.setdefault(net, []).append(sorted(set(nodes)))

    # Device units

    def draw_unit(self, device, fingers, column, bar_row, nets, shares_left=False, dummy=False):
        """Draw one unit with its first strip on a column and its gate bar on a row.

        nets gives the net of each strip from the left and the gate's net. A unit that shares its left
        strip with the unit before draws neither that strip nor its pins. A dummy has every terminal on
        its rail, its strips joined to its gate bar.
        """
        length = round(device.l * 1000)
        pitch = finger_pitch(length)
        x0 = column * PITCH
        strips = [x0 + k * pitch for k in range(fingers + 1)]
        gates = [(device.name, x0 + k * pitch + pitch // 2, length) for k in range(fingers)]
        return self.draw_gates(device, gates, strips, bar_row, nets, shares_left, dummy)

    def draw_stack(self, devices, column, bar_row, nets, shares_left=False):
        """Draw units in series as one stack: one active, contacted only at its two ends.

        Neighbouring units share an uncontacted diffusion at the kit's gate spacing, and their gates join
        in one poly bar above the active, so no gate bar crosses it.
        """
        lengths = [round(device.l * 1000) for device in devices]
        x0 = column * PITCH
        x1 = x0 + stack_columns(devices) * PITCH
        span = sum(lengths) + (len(devices) - 1) * GATE_SPACE
        left = x0 + (x1 - x0 - span) // 2
        left = snap(left, 5)
        gates = []
        for device, length in zip(devices, lengths):
            gates.append((device.name, left + length // 2, length))
            left += length + GATE_SPACE
        return self.draw_gates(devices[0], gates, [x0, x1], bar_row, nets, shares_left, False)

    def draw_gates(self, device, gates, strips, bar_row, nets, shares_left, dummy):
        """Draw an active between its outer strips with gates (name, centre, length) across it; in a flipped
        row, mirror the drawing and its pins about the gate bar."""
        d = self.drawing
        boxes = len(d.boxes)
        pins = {net: len(found) for net, found in self.pins.items()}
        units = {name: len(found) for name, found in d.units.items()}
        extent = self.draw_gates_below(device, gates, strips, bar_row, nets, shares_left, dummy)
        if not self.flipped:
            return extent
        bar_y = bar_row * PITCH
        for box in d.boxes[boxes:]:
            box.y1, box.y2 = 2 * bar_y - box.y2, 2 * bar_y - box.y1
        for net, found in self.pins.items():
            for index in range(pins.get(net, 0), len(found)):
                found[index] = sorted((column, 2 * bar_row - row) for column, row in found[index])
        for name, found in d.units.items():
            for index in range(units.get(name, 0), len(found)):
                x1, y1, x2, y2 = found[index]
                found[index] = (x1, 2 * bar_y - y2, x2, 2 * bar_y - y1)
        bottom, top, left, right = extent
        return 2 * bar_y - top, 2 * bar_y - bottom, left, right

    def draw_gates_below(self, device, gates, strips, bar_row, nets, shares_left, dummy):
        """Draw an active below its gate bar between its outer strips, with gates (name, centre, length)."""
        d = self.drawing
        width = round(device.finger_w * 1000)
        bar_y = bar_row * PITCH
        top = bar_y - TOP_TO_BAR
        bottom = top - width
        strip_nets = nets["strips"]

        # Diffusion and gates
        d.add("Activ", strips[0] - SD_EDGE, bottom, strips[-1] + SD_EDGE, top)
        for _, centre, length in gates:
            d.add("GatPoly", centre - length // 2, bottom - GATE_ENDCAP, centre + length // 2, bar_y)
        first_gate, last_gate = gates[0], gates[-1]
        d.add("GatPoly", min(first_gate[1] - first_gate[2] // 2, first_gate[1] - POLY_BAR // 2),
              bar_y - POLY_BAR // 2,
              max(last_gate[1] + last_gate[2] // 2, last_gate[1] + POLY_BAR // 2),
              bar_y + POLY_BAR // 2)
        centres = [centre for _, centre, _ in gates]
        for centre in centres:
            d.add("Cont", centre - CONT // 2, bar_y - CONT // 2, centre + CONT // 2, bar_y + CONT // 2)
        if not dummy:
            middle = bar_y + TOP_TO_BAR + width // 2 if self.flipped else bottom + width // 2
            for name, centre, length in gates:
                d.fingers.setdefault(name, []).append((centre, bar_y))
                d.gates.setdefault(name, []).append((centre, middle, length * width))
        for name in dict.fromkeys(name for name, _, _ in gates):
            d.units.setdefault(name, []).append((strips[0] - SD_EDGE, bottom - GATE_ENDCAP,
                                                 strips[-1] + SD_EDGE, bar_y + POLY_BAR // 2))

        # Keep a real unit's gate bar inside its outer strips, so that abutted units' bars stay apart
        inner = [x for x in range(strips[0] + PITCH, strips[-1], PITCH)]
        if dummy:
            bar_left, bar_right = strips[0] - STRIP // 2, strips[-1] + STRIP // 2
            inner = list(range(strips[0], strips[-1] + 1, PITCH))
        else:
            bar_left = min(centres[0] - GATE_BAR_HALF, *(x - BAR // 2 for x in inner))
            bar_right = max(centres[-1] + GATE_BAR_HALF, *(x + BAR // 2 for x in inner))
        d.add("Metal1", bar_left, bar_y - BAR // 2, bar_right, bar_y + BAR // 2, nets["g"])
        self.add_pin(nets["g"], [(x // PITCH, bar_row) for x in inner])

        # Source and drain strips
        count = max(1, (width - 2 * CONT_ACTIV + CONT_SPACE) // (CONT + CONT_SPACE))
        span = count * CONT + (count - 1) * CONT_SPACE
        first = snap(bottom + (width - span) / 2)
        strip_top = top - 20
        strip_bottom = min(first - 50, bar_y - PITCH - PAD // 2 - 50, strip_top - snap(MIN_METAL1_AREA / STRIP + 5))
        for k, x in enumerate(strips):
            if k == 0 and shares_left:
                continue
            net = strip_nets[k]
            d.add("Metal1", x - STRIP // 2, strip_bottom, x + STRIP // 2, bar_y if dummy else strip_top, net)
            for m in range(count):
                y = first + m * (CONT + CONT_SPACE)
                d.add("Cont", x - CONT // 2, y, x + CONT // 2, y + CONT)
            nodes = []
            row = bar_row - 1
            while row * PITCH - PAD // 2 >= strip_bottom and row * PITCH + PAD // 2 <= top - 20:
                nodes.append((x // PITCH, row))
                row -= 1
            self.add_pin(net, nodes)
        return bottom, top, strips[0] - SD_EDGE, strips[-1] + SD_EDGE

    # Rows

    def row_plan(self, row):
        """Orientation, strip nets and abutment of each unit of a row, and the row's width in columns.

        A unit abuts the one before, sharing a strip, where the strip's net and the finger width agree;
        a unit of an odd number of fingers may turn round for that. A dummy has every terminal on its rail,
        so it shares a strip only with a unit whose edge strip is on the rail.
        """
        def edges(device, fingers, flip):
            names = ["s" if k % 2 == 0 else "d" for k in range(fingers + 1)]
            if flip:
                names.reverse()
            return [device.nets[name] for name in names]

        units = row.units
        devices = [self.cell.device(unit.device) for unit in units]
        real = [i for i, unit in enumerate(units) if not unit.dummy]

        # Turn each real unit so that its left strip meets the right strip of the real unit before
        strip_nets = {}
        previous = None
        for position, i in enumerate(real):
            device, fingers = devices[i], units[i].fingers
            options = [edges(device, fingers, False)]
            if fingers % 2:
                options.append(edges(device, fingers, True))
            chosen = next((o for o in options if previous is not None and o[0] == previous[0]
                           and device.finger_w == previous[1]), None)
            if chosen is None and position + 1 < len(real):
                after = devices[real[position + 1]]
                lefts = {after.nets["s"], after.nets["d"]}
                chosen = next((o for o in options if o[-1] in lefts), None)
            chosen = chosen or options[0]
            strip_nets[i] = chosen
            previous = (chosen[-1], device.finger_w)

        plan = []
        for i, unit in enumerate(units):
            device = devices[i]
            if unit.dummy:
                rail = "vss" if device.kind == "nmos" else "vdd"
                nets = {"strips": [rail] * (unit.fingers + 1), "g": rail}
                if unit.short:
                    device = dummy_device(device, unit)
                plan.append({"unit": unit, "device": device, "nets": nets, "dummy": True})
            else:
                plan.append({"unit": unit, "device": device,
                             "nets": {"strips": strip_nets[i], "g": device.nets["g"]}, "dummy": False})
        plan = self.stacks(plan)
        columns = 0
        for k, entry in enumerate(plan):
            entry["shares"] = k > 0 and plan[k - 1]["nets"]["strips"][-1] == entry["nets"]["strips"][0] \
                and plan[k - 1]["device"].finger_w == entry["device"].finger_w \
                and not entry["unit"].short and not plan[k - 1]["unit"].short
            if k > 0 and not entry["shares"]:
                columns += 2
            entry["column"] = columns
            columns += entry_columns(entry)
        return plan, columns

    def inner_nets(self):
        """Nets that join one unit's drain to the next unit's source of a device in series and reach
        nothing else, so that the two may share an uncontacted diffusion."""
        if self._inner is None:
            touches = {}
            for device in self.cell.devices:
                for terminal, net in device.nets.items():
                    touches.setdefault(net, []).append(terminal)
            ports = {port.name for port in self.cell.ports}
            self._inner = {net for net, terminals in touches.items()
                           if sorted(terminals) == ["d", "s"] and net not in ports
                           and net not in self.cell.supplies}
        return self._inner

    def stacks(self, plan):
        """The plan with each run of one-finger units in series, joined by inner nets, as one stack entry."""
        inner = self.inner_nets()
        merged = []
        for entry in plan:
            last = merged[-1] if merged else None
            joined = [device.name for device in last.get("stack", [last["device"]])] if last else []
            if last is not None and not entry["dummy"] and not last["dummy"] and entry["unit"].fingers == 1 \
                    and last["unit"].fingers == 1 and entry["device"].name not in joined \
                    and last["nets"]["strips"][-1] == entry["nets"]["strips"][0] \
                    and entry["nets"]["strips"][0] in inner and last["nets"]["g"] == entry["nets"]["g"] \
                    and last["device"].finger_w == entry["device"].finger_w:
                last.setdefault("stack", [last["device"]]).append(entry["device"])
                last["nets"] = {"strips": [last["nets"]["strips"][0], entry["nets"]["strips"][-1]],
                                "g": last["nets"]["g"]}
                continue
            merged.append(dict(entry))
        return merged

    def row_width_columns(self, row):
        return self.row_plan(row)[1]

    def row_plans(self):
        """The plan of every row of the cell; a flipped row and its partner below share their columns."""
        plans = [self.row_plan(row) for row in self.cell.rows]
        for index, row in enumerate(self.cell.rows):
            if row.flip:
                if index == 0 or self.cell.rows[index - 1].flip:
                    raise RuntimeError(f"cell {self.cell.name}: a flipped row has no partner below it")
                plans[index - 1], plans[index] = aligned(plans[index - 1][0], plans[index][0])
        return plans

    def place(self):
        cell = self.cell
        self.drawing = d = Drawing(cell.name)
        self.pins = {}
        self.plans = self.row_plans()
        widest = max(columns for _, columns in self.plans)
        columns = widest + 2 * self.margin + 1
        x_left, x_right = 0, (columns - 1) * PITCH
        self.rails = {"vss": [], "vdd": []}

        # Bottom rail with substrate ties
        vss_row = 2
        extent = self.draw_rail("vss", vss_row, x_left, x_right, tie="ptap", port=True)

        # Track the last tie of each well, and the lowest PMOS active that waits for a tie above it
        substrate_tie = vss_row * PITCH + TIE
        well_tie = None
        waiting = math.inf
        after_rail = True
        previous_kind = "nmos"
        implants = []
        new_run = True

        for index, row in enumerate(cell.rows):
            # Draw a flipped row upside down on its partner's gate bar
            if row.flip:
                if row.kind != "nmos":
                    raise RuntimeError(f"cell {cell.name}: only NMOS rows are drawn in pairs")
                self.flipped = True
                self.draw_row(self.plans[index][0], bar_row)
                self.flipped = False
                extent = bar_row * PITCH + TOP_TO_BAR + self.tallest(row) + GATE_ENDCAP
                continue

            gap = self.row_gap if row.kind == previous_kind else 700
            if after_rail:
                gap = max(gap, 400)
            bar_row, top, bottom = self.row_position(row, extent, gap)

            # Reach up to the flipped partner's active, which needs the same substrate tie
            partner = index + 1 < len(cell.rows) and cell.rows[index + 1].flip
            reach = (lambda: bar_row * PITCH + TOP_TO_BAR + self.tallest(cell.rows[index + 1])) if partner \
                else (lambda: top)

            # Add a substrate tie rail under an NMOS row out of reach of the last one
            if row.kind == "nmos" and reach() - substrate_tie > LATCHUP:
                tie_row = self.rail_after(extent)
                extent = self.draw_rail("vss", tie_row, x_left, x_right, tie="ptap")
                substrate_tie = tie_row * PITCH + TIE
                bar_row, top, bottom = self.row_position(row, extent, max(gap, 400))
                if reach() - substrate_tie > LATCHUP:
                    raise RuntimeError(f"cell {cell.name}: an NMOS row is too tall to reach a substrate tie")

            # Add a well tie rail under a PMOS row when the next rail over it would come too late
            if row.kind == "pmos":
                lowest = waiting
                if well_tie is None or top - well_tie > LATCHUP:
                    lowest = min(waiting, bottom)
                next_tie = self.rail_after(bar_row * PITCH + POLY_BAR // 2) * PITCH - TIE
                if waiting < math.inf and next_tie - lowest > LATCHUP:
                    tie_row = self.rail_after(extent)
                    extent = self.draw_rail("vdd", tie_row, x_left, x_right, tie="ntap")
                    well_tie = tie_row * PITCH + TIE
                    lowest = math.inf
                    new_run = True
                    bar_row, top, bottom = self.row_position(row, extent, max(gap, 400))
                    if top - well_tie > LATCHUP:
                        raise RuntimeError(f"cell {cell.name}: a PMOS row is too tall to reach a well tie")
                waiting = lowest

            self.draw_row(self.plans[index][0], bar_row)

            # Extend the implant of the current run of PMOS rows
            if row.kind == "pmos":
                if new_run:
                    implants.append([bottom, bar_row * PITCH])
                    new_run = False
                implants[-1] = [min(implants[-1][0], bottom), bar_row * PITCH]
            extent = bar_row * PITCH + POLY_BAR // 2
            previous_kind = row.kind
            after_rail = False

        # Top rail with well ties
        vdd_row = self.rail_after(extent)
        if vdd_row * PITCH - TIE - waiting > LATCHUP:
            raise RuntimeError(f"cell {cell.name}: a PMOS row is out of reach of the top well ties")
        self.draw_rail("vdd", vdd_row, x_left, x_right, tie="ntap", port=True)
        height = (vdd_row + 2) * PITCH

        # Implant each run of PMOS rows apart from the well ties, and cover them all with one well
        for low, high in implants:
            d.add("pSD", x_left, low - 300, x_right, high + POLY_BAR // 2 + 300)
        if implants:
            d.add("NWell", x_left, implants[0][0] - WELL_BELOW, x_right, vdd_row * PITCH + TIE + WELL_OVER_TIE + 10)
        d.width = x_right - x_left
        d.height = height
        self.columns = columns
        self.rows = vdd_row + 2
        return d

    def tallest(self, row):
        """Widest finger of a row in nm."""
        return max(round(self.cell.device(unit.device).finger_w * 1000) for unit in row.units)

    def row_position(self, row, extent, gap):
        """Gate bar row, active top and lowest active bottom of a row placed above extent."""
        tallest = self.tallest(row)
        lowest = extent + gap + GATE_ENDCAP + tallest + TOP_TO_BAR
        bar_row = int(math.ceil(lowest / PITCH))
        top = bar_row * PITCH - TOP_TO_BAR
        return bar_row, top, top - tallest

    def rail_after(self, extent):
        """Grid row of a rail placed above extent."""
        return int(math.ceil((extent + 900 + self.rail // 2) / PITCH))

    def draw_row(self, plan, bar_row):
        # Align rows on the left, so that the rows of one array stay above each other
        column = self.margin
        for entry in plan:
            if "stack" in entry:
                self.draw_stack(entry["stack"], column + entry["column"], bar_row, entry["nets"],
                                shares_left=entry["shares"])
                continue
            self.draw_unit(entry["device"], entry["unit"].fingers, column + entry["column"], bar_row,
                           entry["nets"], shares_left=entry["shares"], dummy=entry["dummy"])

    def draw_rail(self, net, row, x_left, x_right, tie, port=False):
        """Draw a supply rail over a row of ties and return the top of its drawing."""
        d = self.drawing
        y = row * PITCH
        half = self.rail // 2
        d.add("Metal1", x_left, y - half, x_right, y + half, net)
        d.add("Activ", x_left + TIE_END, y - TIE, x_right - TIE_END, y + TIE)
        if tie == "ptap":
            d.add("pSD", x_left + TIE_END - PSD_OVER_TIE, y - TIE - PSD_OVER_TIE,
                  x_right - TIE_END + PSD_OVER_TIE, y + TIE + PSD_OVER_TIE)
        x = x_left + TIE_END + CONT_ACTIV
        while x + CONT <= x_right - TIE_END - CONT_ACTIV:
            d.add("Cont", x, y - CONT // 2, x + CONT, y + CONT // 2)
            x += 2 * CONT + 40
        self.add_pin(net, [(column, row) for column in range(1, (x_right // PITCH))])
        self.rails[net].append(row)
        if port:
            d.pins[net] = Box("Metal1.pin", x_left, y - half, x_right, y + half, net)
            d.labels.append(Label("Metal1.text", net, (x_left + x_right) // 2, y))
        return y + half + 270

    # Wiring

    def wire(self, passes=40, widenings=WIDENINGS):
        """Route the placed cell; where a lone via pad finds no room to reach the minimum metal area, route it
        again with a stub on every lone pad inside the negotiation; where the grid still has no room, place
        it again two columns wider a side."""
        for attempt in range(widenings + 1):
            for stubs in (False, True):
                try:
                    return self.route_nets(passes, stubs)
                except RoomError:
                    self.place()
                    if stubs and attempt == widenings:
                        raise
                except RouteError:
                    if attempt == widenings:
                        raise
                    break
            self.margin += 2
            self.place()

    def route_nets(self, passes, stubs=False):
        cell = self.cell
        ports = {port.name for port in cell.ports}
        nets = {}
        for net, pins in self.pins.items():
            if len(pins) > 1 or (net in ports and net not in cell.supplies):
                nets[net] = pins
        # Supply rails join their pins along the rail; each rail is one pin
        for net in cell.supplies:
            if net in nets:
                rails = []
                for rail_row in self.rails[net]:
                    on_rail = [pin for pin in nets[net] if all(r == rail_row for _, r in pin)]
                    rails.append(sorted(set().union(*map(set, on_rail))))
                others = [pin for pin in nets[net]
                          if not any(all(r == rail_row for _, r in pin) for rail_row in self.rails[net])]
                nets[net] = rails + others
        router = Router(self.columns, self.rows, stubs=stubs)
        needs = {net for net in ports if net not in cell.supplies}
        routes = router.route(nets, needs_m3=needs, passes=passes)
        self.routes = routes
        self.draw_routes(routes)
        return routes

    def draw_routes(self, routes):
        d = self.drawing
        occupied = {}
        for route in routes.values():
            for node in route.nodes:
                occupied[node] = route.net

        for route in routes.values():
            for layer_index, layer in ((M2, "Metal2"), (M3, "Metal3")):
                nodes = {n for n in route.nodes if n[0] == layer_index}
                segments = [e for e in route.edges if e[0][0] == layer_index and e[1][0] == layer_index]
                for a, b in segments:
                    x1, y1 = a[1] * PITCH, a[2] * PITCH
                    x2, y2 = b[1] * PITCH, b[2] * PITCH
                    d.wire(layer, x1, y1, x2, y2, route.net)
                for node in nodes:
                    x, y = node[1] * PITCH, node[2] * PITCH
                    has_via = node in route.via1 or (
                        tuple(sorted(((M2, node[1], node[2]), (M3, node[1], node[2])))) in route.edges)
                    if has_via:
                        d.add(layer, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2, route.net)

            for node in route.via1:
                x, y = node[1] * PITCH, node[2] * PITCH
                d.add("Via1", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2, route.net)
            for a, b in route.edges:
                if a[0] != b[0]:
                    x, y = a[1] * PITCH, a[2] * PITCH
                    d.add("Via2", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2, route.net)

            self.fix_small_metal(route, occupied)

        # Name the inner nets on Metal1, so that extraction keeps them apart
        ports = {port.name for port in self.cell.ports}
        for route in routes.values():
            if route.net not in ports and route.via1:
                node = min(route.via1)
                d.labels.append(Label("Metal1.text", route.net, node[1] * PITCH, node[2] * PITCH))

        # Label the ports on Metal3, each in a column of its own where the route allows, so that a cell
        # that places this one can drop a Metal4 wire onto every pin without crossing another
        columns = set()
        for port in self.cell.ports:
            if port.name in self.cell.supplies:
                continue
            route = routes[port.name]
            nodes = sorted(n for n in route.nodes if n[0] == M3)
            node = next((n for n in nodes if n[1] not in columns), nodes[0])
            columns.add(node[1])
            x, y = node[1] * PITCH, node[2] * PITCH
            box = Box("Metal3.pin", x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, y + WIRE // 2, port.name)
            d.pins[port.name] = box
            d.labels.append(Label("Metal3.text", port.name, x, y))

    def fix_small_metal(self, route, occupied):
        """Stretch a lone via pad along its layer to reach the minimum metal area."""
        d = self.drawing
        for layer_index, layer in ((M2, "Metal2"), (M3, "Metal3")):
            nodes = {n for n in route.nodes if n[0] == layer_index}
            for node in nodes:
                linked = any(node in edge and edge[0][0] == edge[1][0] == layer_index
                             for edge in route.edges)
                if linked:
                    continue
                # Prefer the layer's own direction, then a short jog across it
                steps = [(0, 1), (0, -1), (1, 0), (-1, 0)]
                if layer_index == M3:
                    steps = steps[2:] + steps[:2]
                for step in steps:
                    other = (layer_index, node[1] + step[0], node[2] + step[1])
                    if other not in occupied and 0 <= other[1] < self.columns and 0 <= other[2] < self.rows:
                        occupied[other] = route.net
                        x1, y1 = node[1] * PITCH, node[2] * PITCH
                        x2, y2 = other[1] * PITCH, other[2] * PITCH
                        d.wire(layer, x1, y1, x2, y2, route.net)
                        route.nodes.add(other)
                        route.edges.add((node, other) if node < other else (other, node))
                        break
                else:
                    raise RoomError(f"net {route.net}: no room to widen a lone pad on {layer}")


WIDTH_STEPS = 9          # widths tried for the packing of a cell's arrays, from the widest array up


def choose_rows(cell, steps=WIDTH_STEPS):
    """Pack the cell's arrays into rows at the width, of those tried, that gives the smallest placed box."""
    from topkern.cells.arrays import pack, with_dummies
    from topkern.cells.base import Row

    probe = Placer(cell)

    def columns_of(units):
        return probe.row_plan(Row("nmos", units))[1]

    def alike(first, second):
        a, b = cell.device(first), cell.device(second)
        return (a.kind, a.l, a.finger_w) == (b.kind, b.l, b.finger_w)

    best = None
    for arrays in cell.arrangements or [cell.arrays]:
        least = max(columns_of(with_dummies(units, array.paired)) for array in arrays for units in array.rows)
        for step in range(steps):
            width = int(least * (1 + 0.25 * step))
            cell.rows = pack(arrays, width, columns_of, alike)
            placer = Placer(cell.check())
            placer.place()
            area = placer.drawing.width * placer.drawing.height
            if best is None or area < best[0]:
                best = (area, width, arrays)
    cell.arrays = best[2]
    cell.rows = pack(cell.arrays, best[1], columns_of, alike)
    return cell.check()


def draw(cell, passes=40):
    if cell.arrays:
        choose_rows(cell)
    placer = Placer(cell.check())
    placer.place()
    placer.wire(passes=passes)
    drawing = placer.drawing
    drawing.add("prBoundary", 0, 0, drawing.width, drawing.height)
    return drawing


def insert_shapes(layout, cell, drawing):
    """Put a drawing's boxes, pins and labels into a KLayout cell, each drawn layer merged."""
    import klayout.db as db

    for box in drawing.boxes + list(drawing.pins.values()):
        layer = layout.layer(*LAYERS[box.layer])
        cell.shapes(layer).insert(db.Box(box.x1, box.y1, box.x2, box.y2))
    for label in drawing.labels:
        layer = layout.layer(*LAYERS[label.layer])
        cell.shapes(layer).insert(db.Text(label.text, db.Trans(label.x, label.y)))

    # Merge each drawn layer so that the checks see clean polygons
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 0 and not cell.shapes(index).is_empty():
            region = db.Region(cell.shapes(index))
            region.merge()
            cell.shapes(index).clear()
            cell.shapes(index).insert(region)


def write_gds(drawing, path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    insert_shapes(layout, layout.create_cell(drawing.name), drawing)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
