"""Typed cell descriptions."""

from dataclasses import dataclass, field

from topkern.process import MOS_FINGER_WIDTH_UM, MOS_LENGTH_UM

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


class DescriptionError(ValueError):
    """A cell description that cannot be built."""


def _on_grid(value, step):
    return abs(round(value / step) * step - value) < 1e-9


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float
    l: float
    fingers: int
    d: str
    g: str
    s: str
    b: str

    def __post_init__(self):
        if self.kind not in MODELS:
            raise DescriptionError(f"device {self.name}: kind {self.kind!r} is not nmos or pmos")
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise DescriptionError(f"device {self.name}: fingers must be a whole number of at least 1")
        low, high = MOS_LENGTH_UM
        if not low <= self.l <= high:
            raise DescriptionError(
                f"device {self.name}: L = {self.l} um lies outside the model range {low} um to {high} um")
        low, high = MOS_FINGER_WIDTH_UM
        if not low <= self.finger_w <= high:
            raise DescriptionError(
                f"device {self.name}: finger width W/fingers = {self.finger_w:.4g} um lies outside "
                f"the model range {low} um to {high} um")

        # Keep half a gate on the 5 nm layout grid
        if not _on_grid(self.l, 0.01):
            raise DescriptionError(f"device {self.name}: L = {self.l} um is not on the 10 nm grid")
        if not _on_grid(self.finger_w, 0.005):
            raise DescriptionError(
                f"device {self.name}: finger width {self.finger_w:.4g} um is not on the 5 nm grid")

    @property
    def finger_w(self):
        return self.w / self.fingers

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def nets(self):
        return {"d": self.d, "g": self.g, "s": self.s, "b": self.b}

    @property
    def area_um2(self):
        return self.w * self.l


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    meaning: str = ""


@dataclass(frozen=True)
class Unit:
    """A slice of a device's fingers at one place in a row, or a dummy like it."""

    device: str
    fingers: int = 1
    dummy: bool = False
    short: bool = False     # a dummy of a stack row, drawn short on its own active


@dataclass
class Row:
    """A row of units; a flipped row is drawn upside down on the gate bar of the row below it, which is its
    partner in a pair of one gate net."""

    kind: str
    units: list
    name: str = ""
    flip: bool = False


@dataclass
class Group:
    """Devices that match, with the pattern they are placed in."""

    name: str
    devices: list
    pattern: str


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    rows: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    supplies: tuple = ("vdd", "vss")
    arrays: list = field(default_factory=list)
    arrangements: list = field(default_factory=list)   # other sets of arrays the placer may choose from

    def __post_init__(self):
        names = [device.name for device in self.devices]
        doubles = sorted({name for name in names if names.count(name) > 1})
        if doubles:
            raise DescriptionError(f"cell {self.name}: device names used twice: {', '.join(doubles)}")
        self.by_name = {device.name: device for device in self.devices}

    def device(self, name):
        try:
            return self.by_name[name]
        except KeyError:
            raise DescriptionError(f"cell {self.name}: no device named {name}") from None

    def nets(self):
        found = []
        for device in self.devices:
            for net in device.nets.values():
                if net not in found:
                    found.append(net)
        return found

    def check(self):
        """Refuse a description whose ports, nets or rows do not agree."""
        nets = set(self.nets())
        for port in self.ports:
            if port.name not in nets:
                raise DescriptionError(f"cell {self.name}: port {port.name} reaches no device")

        # Every device finger placed exactly once, in a row of its own kind
        placed = {device.name: 0 for device in self.devices}
        for row in self.rows:
            for unit in row.units:
                device = self.device(unit.device)
                if device.kind != row.kind:
                    raise DescriptionError(
                        f"cell {self.name}: {device.kind} device {device.name} placed in a {row.kind} row")
                if not unit.dummy:
                    placed[unit.device] += unit.fingers
        if self.rows:
            for name, count in placed.items():
                if count != self.device(name).fingers:
                    raise DescriptionError(
                        f"cell {self.name}: device {name} has {self.device(name).fingers} fingers "
                        f"but {count} are placed")

        # Matched devices share L and finger width
        for group in self.groups:
            shapes = {(self.device(name).l, self.device(name).finger_w) for name in group.devices}
            if len(shapes) > 1:
                raise DescriptionError(
                    f"cell {self.name}: group {group.name} mixes lengths or finger widths")
        return self
