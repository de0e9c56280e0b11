"""Matched arrays and their packing into rows."""

from dataclasses import dataclass

from topkern.cells.base import DescriptionError, Row, Unit


@dataclass
class Array:
    """One matched group (or a set of cascodes) drawn as rows of units with a dummy at each row end."""

    name: str
    kind: str
    rows: list
    paired: bool = False    # rows in pairs, the upper one of each flipped onto the lower one's gate bar


def unit_size(counts, rows):
    """Fingers per unit: two where every device's fingers split evenly into two-finger units per row."""
    return 2 if all(count % (2 * rows) == 0 for count in counts.values()) else 1


def centroid_row(counts):
    """A symmetric order of units, counts[name] of each: half of each on the left, mirrored on the right.

    A device with an odd count puts its odd unit in the middle, so only one device may have one.
    """
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise DescriptionError(f"array of {', '.join(counts)}: more than one device ({', '.join(odd)}) has an "
                               "odd number of units in a row, so the row has no common centroid")
    left = interleave({name: count // 2 for name, count in counts.items()})
    return left + odd + left[::-1]


def interleave(counts):
    """Units of each device in turn, counts[name] of each."""
    left = dict(counts)
    order = []
    while any(left.values()):
        for name in counts:
            if left[name]:
                order.append(name)
                left[name] -= 1
    return order


def matched_array(name, kind, devices, rows):
    """Rows of a matched group with a common centroid.

    Two rows hold each device's fingers half and half, the second row the first reversed, so every
    device's centroid falls on the array's centre; one row is symmetric about its middle. Two-finger
    units, which share their drain, are used where the finger counts allow.
    """
    fingers = {device.name: device.fingers for device in devices}
    if rows == 2 and any(count % 2 for count in fingers.values()):
        rows = 1
    for size in (2, 1):
        if any(count % (size * rows) for count in fingers.values()):
            continue
        per_row = {device: count // (size * rows) for device, count in fingers.items()}
        if rows == 2:
            first = interleave(per_row)
        elif sum(count % 2 for count in per_row.values()) > 1:
            continue
        else:
            first = centroid_row(per_row)
        orders = [first, first[::-1]][:rows]
        return Array(name, kind, [[Unit(device, size) for device in order] for order in orders])
    raise DescriptionError(f"array {name}: the finger counts {fingers} give no common-centroid order")


def single_array(name, kind, devices):
    """One row of whole devices, each its own unit, such as the cascodes."""
    return Array(name, kind, [[Unit(device.name, device.fingers) for device in devices]])


def with_dummies(units, short=False):
    """A row of units with a one-finger dummy of the end device at each end; a short one on its own active
    for a row of stacks."""
    return [Unit(units[0].device, 1, dummy=True, short=short)] + list(units) + [
        Unit(units[-1].device, 1, dummy=True, short=short)]


def join(row, segment, alike):
    """A row with a segment added on its right; where the dummies that meet are alike, one serves both."""
    if row and segment and row[-1].dummy and segment[0].dummy and alike(row[-1].device, segment[0].device):
        return row + segment[1:]
    return row + segment


def pack(arrays, width, columns_of, alike=lambda first, second: False):
    """Rows of the cell: each array's rows go beside those of earlier arrays where they fit the width.

    columns_of(units) gives the drawn width of a row of units in routing columns; width is the target in
    columns. An array of several rows takes the lowest run of as many consecutive rows of its kind that
    are equally wide and all have room, so that its rows stay aligned in the left-aligned rows of the
    placer, or new rows on top; NMOS and PMOS never share a row. alike(first, second) tells whether two
    devices' fingers have one length and width, so that one dummy between their arrays serves both. A
    paired array takes rows of its own, every second one flipped onto the gate bar of the one below.
    """
    rows = []
    kinds = []
    flips = []
    locked = []
    for array in arrays:
        segments = [with_dummies(units, short=array.paired) for units in array.rows]
        count = len(segments)

        # Give a paired array rows of its own, or those of an earlier paired array of as many rows where it
        # fits beside them, so that its flipped rows share a gate bar with the rows below them
        if array.paired:
            starts = [i for i in range(len(rows)) if locked[i] == (i, count)]
            for start in starts:
                run = range(start, start + count)
                if kinds[start] == array.kind and all(
                        columns_of(rows[i] + segments[i - start]) + 2 <= width for i in run):
                    for i in run:
                        rows[i] = rows[i] + segments[i - start]
                    break
            else:
                first = len(rows)
                rows += segments
                kinds += [array.kind] * count
                flips += [index % 2 == 1 for index in range(count)]
                locked += [(first, count)] * count
            continue
        for start in range(len(rows) - count + 1):
            run = range(start, start + count)
            # Keep the rows of one array aligned: they go beside rows that are equally wide
            if all(locked[i] is None for i in run) and all(kinds[i] == array.kind for i in run) and all(
                    columns_of(join(rows[i], segments[i - start], alike)) <= width for i in run) and len(
                    {columns_of(rows[i]) for i in run}) == 1:
                for i in run:
                    rows[i] = join(rows[i], segments[i - start], alike)
                break
        else:
            rows += segments
            kinds += [array.kind] * count
            flips += [False] * count
            locked += [None] * count
    return [Row(kind, units, flip=flip) for kind, units, flip in zip(kinds, rows, flips)]
