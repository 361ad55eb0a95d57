"""Matched rows of a drawn cell: end dummies and a closed guard ring, found from the geometry alone.

    python3 -m rodmin.checks.matching GDS CELL [--sizes build/sizes.json]
"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from rodmin import cells
from rodmin.layout.primitives import CONTACT_PITCH, LAYERS

# Layers above Metal3, used for connectivity only
UPPER = {
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]

# A row drawn along y is searched through a mirror on the diagonal, so that it lies along x.
FRAMES = [(db.Trans(), ("left", "right")), (db.Trans(db.Trans.M45), ("bottom", "top"))]


class CheckError(Exception):
    """The check cannot run on this input."""


def number(name):
    return LAYERS[name] if name in LAYERS else UPPER[name]


def inside_point(polygon):
    return polygon.decompose_trapezoids()[0].bbox().center()


class Geometry:
    """The flattened shapes of one cell and the nets that join them."""

    def __init__(self, layout, cell):
        layout.flatten(cell.cell_index(), -1, True)
        self.layout, self.cell, self.dbu = layout, cell, layout.dbu
        self.regions = {}
        for name in ("Activ", "GatPoly", "pSD", "NWell", *STACK):
            index = self.index(name)
            self.regions[name] = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        self.extract()

    def index(self, name):
        return self.layout.find_layer(db.LayerInfo(*number(name)))

    def __getitem__(self, name):
        return self.regions[name]

    # Nets through poly, diffusion, contacts, vias and metals
    def extract(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))

        def make(name):
            index = self.index(name)
            return l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)

        self.poly = make("GatPoly")
        self.diffusion = make("Activ") - self.poly
        l2n.register(self.diffusion, "diffusion")
        stack = [make(name) for name in STACK]
        self.metal1 = stack[1]
        for region in (self.poly, self.diffusion, *stack):
            l2n.connect(region)
        l2n.connect(self.poly, stack[0])
        l2n.connect(self.diffusion, stack[0])
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        l2n.extract_netlist()
        self.l2n = l2n

    def net(self, layer, point):
        found = self.l2n.probe_net(layer, db.DPoint(point.x * self.dbu, point.y * self.dbu))
        return found.cluster_id if found is not None else None

    def channels(self, kind):
        gates = (self["GatPoly"] & self["Activ"]).merged()
        return gates.interacting(self["NWell"]) if kind == "pmos" else gates.not_interacting(self["NWell"])

    def tap(self, kind):
        if kind == "ptap":
            return ((self["Activ"] & self["pSD"]) - self["NWell"]).merged()
        return ((self["Activ"] & self["NWell"]) - self["pSD"]).merged()

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def at(self, point):
        return f"({self.um(point.x)}, {self.um(point.y)})"

    def size(self, box):
        return f"{self.um(box.width())} x {self.um(box.height())} um"


def read(gds, name):
    """The layout and its top cell of the name, not yet flattened."""
    path = Path(gds)
    if not path.is_file():
        raise CheckError(f"{gds}: the file is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{gds}: unreadable ({str(error).splitlines()[0]})") from None
    tops = [cell.name for cell in layout.top_cells()]
    if name not in tops:
        raise CheckError(f"{gds}: top cell {name} absent (top cells: {', '.join(tops) or 'none'})")
    return layout, layout.cell(name)


# Rows

@dataclass
class Row:
    sides: tuple
    diffusion: db.Polygon
    channels: list
    box: db.Box = None

    def __post_init__(self):
        self.box = self.diffusion.bbox()


def find_rows(geometry, kind, unit, ends, count):
    """Diffusions of the kind that carry at least count gates of the unit size, each with its gates in row order.

    unit and ends (the dummies' sizes) are (length, width) of one gate in database units, length along the row."""
    channels = geometry.channels(kind)
    diffusions = geometry["Activ"].interacting(channels)
    rows, taken = [], set()
    for frame, sides in FRAMES:
        for diffusion in diffusions.each():
            gates = [polygon.bbox() for polygon in channels.interacting(db.Region(diffusion)).each()]
            seen = {box: box.transformed(frame) for box in gates}
            sized = [box for box in gates if any(close(shape(seen[box]), wanted) for wanted in (unit, *ends))]
            sized.sort(key=lambda box: seen[box].left)
            in_line = sized and max(seen[box].bottom for box in sized) < min(seen[box].top for box in sized)
            if in_line and sum(close(shape(seen[box]), unit) for box in sized) >= count and diffusion not in taken:
                taken.add(diffusion)
                rows.append(Row(sides, diffusion, [(box, shape(seen[box])) for box in sized]))
    return sorted(rows, key=lambda row: (row.box.bottom, row.box.left))


def gate_shape(device, dbu):
    return (round(device.l / dbu), round(device.w / device.fingers / dbu))


def shape(box):
    return (box.width(), box.height())


def close(found, wanted):
    return all(abs(a - b) <= 1 for a, b in zip(found, wanted))


# Rings

@dataclass
class Ring:
    tap: str
    outer: db.Box
    inner: db.Box
    closed: bool
    pieces: list = field(default_factory=list)

    @property
    def band(self):
        return db.Region(self.outer) - db.Region(self.inner)


def find_ring(geometry, around, tap):
    """The innermost closed ring of the tap around the box, else the smallest open piece whose extent holds it."""
    taps = geometry.tap(tap)
    enclosing = []
    for polygon in taps.each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if (db.Region(around) - db.Region(hole)).is_empty():
                enclosing.append((hole.area(), polygon, hole))
    if enclosing:
        _, polygon, hole = min(enclosing, key=lambda item: item[0])
        return Ring(tap, polygon.bbox(), hole.bbox(), True, [polygon])

    holding = [polygon for polygon in taps.each() if around.inside(polygon.bbox()) and around != polygon.bbox()]
    if not holding:
        return None
    polygon = min(holding, key=lambda item: item.bbox().area())
    outer = polygon.bbox()
    width = band_width(polygon, outer, around)
    if width is None:
        return Ring(tap, outer, outer, False, [polygon])
    return Ring(tap, outer, outer.enlarged(-width, -width), False, [polygon])


def band_width(polygon, outer, around):
    """Width of an open ring, taken where a line through the middle of the box crosses its first whole side."""
    middle = around.center()
    crossings = [
        (db.Box(outer.left, middle.y, around.left, middle.y + 1), lambda box: box.left == outer.left, db.Box.width),
        (db.Box(middle.x, outer.bottom, middle.x + 1, around.bottom), lambda box: box.bottom == outer.bottom,
         db.Box.height),
        (db.Box(around.right, middle.y, outer.right, middle.y + 1), lambda box: box.right == outer.right, db.Box.width),
        (db.Box(middle.x, around.top, middle.x + 1, outer.top), lambda box: box.top == outer.top, db.Box.height),
    ]
    for line, at_edge, measure in crossings:
        for piece in (db.Region(polygon) & db.Region(line)).each():
            if at_edge(piece.bbox()):
                return measure(piece.bbox())
    return None


def contact_spacing(geometry, ring):
    """Contacts inside the ring's band, in order round its centre line: (count, worst spacing, where)."""
    centres = [polygon.bbox().center() for polygon in geometry["Cont"].inside(ring.band).each()]
    left, right = (ring.outer.left + ring.inner.left) / 2, (ring.outer.right + ring.inner.right) / 2
    bottom, top = (ring.outer.bottom + ring.inner.bottom) / 2, (ring.outer.top + ring.inner.top) / 2
    width, height = right - left, top - bottom
    perimeter = 2 * (width + height)
    sides = [(0, (left, bottom), (1, 0), width), (width, (right, bottom), (0, 1), height),
             (width + height, (right, top), (-1, 0), width), (2 * width + height, (left, top), (0, -1), height)]

    # Distance round the centre line from the lower left corner, on the nearest side
    def along(point):
        offsets = []
        for start, (x, y), (dx, dy), _ in sides:
            away = abs(point.y - y) if dx else abs(point.x - x)
            offsets.append((away, start + (point.x - x) * dx + (point.y - y) * dy))
        return min(offsets)[1] % perimeter

    def point(distance):
        for start, (x, y), (dx, dy), length in sides:
            if distance <= start + length:
                return db.Point(round(x + dx * (distance - start)), round(y + dy * (distance - start)))
        return db.Point(round(left), round(bottom))

    positions = sorted(along(centre) for centre in centres)
    if not positions:
        return 0, None, None
    steps = [(after - before, before) for before, after in zip(positions, positions[1:])]
    steps.append((positions[0] + perimeter - positions[-1], positions[-1]))
    worst, start = max(steps)
    return len(positions), worst, point((start + worst / 2) % perimeter)


# One declared row

def check_row(geometry, description, group, row, pitch):
    """Problems of one found row, and the line that says what was found."""
    devices = [description.device(name) for name in group.devices]
    dummies = [description.device(name) for name in group.dummies]
    count = sum(device.fingers for device in devices)
    title = "/".join(group.devices)
    problems = []

    # End dummies
    nets = [geometry.net(geometry.poly, box.center()) for box, _ in row.channels]
    inner = set(nets[1:-1])
    present = {}
    for side, position, dummy in zip(row.sides, (0, -1), dummies):
        box, found = row.channels[position]
        if close(found, gate_shape(dummy, geometry.dbu)) and nets[position] not in inner:
            present[side] = (dummy, nets[position])
        else:
            problems.append(f"{side} dummy {dummy.name} missing: the end gate at {geometry.at(box.center())} "
                            f"shares its net with the row's own gates")
    core = len(row.channels) - len(present)
    if core != count:
        problems.append(f"the row has {core} gates between its ends, where {' and '.join(group.devices)} have {count}")

    # Guard ring
    ring = find_ring(geometry, row.box, group.ring)
    contacts, worst = 0, None
    if ring is None:
        problems.append(f"no {group.ring} ring around the row{other_ring(geometry, row.box, group.ring)}")
    else:
        if not ring.closed:
            gaps = list((ring.band - geometry.tap(group.ring)).each()) if ring.inner != ring.outer else []
            if not gaps:
                problems.append(f"the {group.ring} ring diffusion around the row is open")
            for gap in gaps:
                problems.append(f"the {group.ring} ring diffusion has a gap of {geometry.size(gap.bbox())} "
                                f"at {geometry.at(gap.bbox().center())}")
        if ring.inner != ring.outer:
            for gap in (ring.band - geometry["Metal1"]).each():
                problems.append(f"the {group.ring} ring Metal1 has a gap of {geometry.size(gap.bbox())} "
                                f"at {geometry.at(gap.bbox().center())}")
            contacts, worst, where = contact_spacing(geometry, ring)
            if contacts == 0:
                problems.append(f"the {group.ring} ring has no contacts")
            # The centre line can fall on a half database unit, so half a unit is allowed over the pitch.
            elif worst > pitch + 0.5:
                problems.append(f"the {group.ring} ring contacts are {geometry.um(worst)} um apart "
                                f"at {geometry.at(where)}, more than the pitch of {CONTACT_PITCH} um")

        # Dummy gates tied to the ring
        ring_nets = ring_net_ids(geometry, ring)
        for side, (dummy, net) in present.items():
            if net not in ring_nets:
                problems.append(f"{side} dummy {dummy.name} has its gate off the {group.ring} ring")

    state = "none" if ring is None else "closed" if ring.closed else "open"
    names = " and ".join(dummy.name for dummy, _ in present.values()) or "none"
    spacing = f"{geometry.um(worst)} um" if worst is not None else "none"
    found = (f"row {title} at {geometry.at(row.box.p1)} to {geometry.at(row.box.p2)}: {len(row.channels)} gates, "
             f"dummies {names}, {group.ring} ring {state}, {contacts} ring contacts, worst contact spacing {spacing}")
    return found, [f"row {title}: {problem}" for problem in problems]


def unlike_dummies(description, group, dbu):
    """Each end dummy must be one gate of the pair's unit, so that both ends of the row see the same neighbour."""
    first = description.device(group.devices[0])
    unit = gate_shape(first, dbu)
    problems = []
    for name in group.dummies:
        dummy = description.device(name)
        if dummy.fingers != 1 or not close(gate_shape(dummy, dbu), unit):
            gates = f"{dummy.fingers} gate{'s' if dummy.fingers > 1 else ''}"
            problems.append(f"row {'/'.join(group.devices)}: dummy {name} has {gates} of {dummy.l:.4g} um by "
                            f"{dummy.w / dummy.fingers:.4g} um, where the pair's unit is one gate of {first.l:.4g} um "
                            f"by {first.w / first.fingers:.4g} um")
    return problems


def ring_net_ids(geometry, ring):
    nets = {geometry.net(geometry.diffusion, inside_point(piece)) for piece in ring.pieces}
    if ring.inner != ring.outer:
        metal = geometry["Metal1"] & ring.band
        nets |= {geometry.net(geometry.metal1, inside_point(piece)) for piece in metal.each()}
    return nets - {None}


def other_ring(geometry, around, tap):
    for polygon in geometry["Activ"].each():
        for index in range(polygon.holes()):
            if (db.Region(around) - db.Region(db.Polygon(list(polygon.each_point_hole(index))))).is_empty():
                return f" (the closed diffusion ring around it is not {tap})"
    return ""


# Declared rows through the hierarchy

@dataclass
class Expected:
    path: tuple
    cell: object
    group: object

    @property
    def where(self):
        return ".".join(self.path)


def declared(cell, path=()):
    """Every matched row of the cell and of the instances below it, at any depth, in the order of the description."""
    cell.check()
    found = [Expected(path, cell, group) for group in cell.matched]
    for instance in cell.instances:
        found += declared(instance.cell, (*path, instance.name))
    return found


def placements(layout, top, description, expected):
    """Box in the top cell of each instance path that holds a declared row, where the GDS draws it as an instance of
    a cell of the described cell's name or a variant of it (lta$1), and the problems of the pairing.

    The instances of one cell are paired in the order of the description with its drawn instances from the bottom
    left, as the tiler places them."""
    holding = {item.path[:depth] for item in expected for depth in range(1, len(item.path) + 1)}
    boxes, problems = {}, []

    def walk(cell, drawn, trans, path):
        kinds = dict.fromkeys(instance.cell.name for instance in cell.instances if (*path, instance.name) in holding)
        for kind in kinds:
            placed = []
            for instance in drawn.each_inst():
                child = layout.cell(instance.cell_index)
                if child.name.split("$")[0] != kind:
                    continue
                for each in instance.cell_inst.each_cplx_trans():
                    whole = trans * each
                    placed.append((child.bbox().transformed(whole), whole, child))
            placed.sort(key=lambda item: (item[0].bottom, item[0].left))
            named = [instance for instance in cell.instances if instance.cell.name == kind]

            # No drawn instance at all is a cell drawn flat, whose rows are then taken in order.
            if placed and len(placed) != len(named):
                where = f"{'.'.join(path)}: " if path else ""
                problems.append(f"{where}{cell.name} has {len(placed)} drawn {instances(len(placed), kind)}, "
                                f"where the description has {len(named)}")
            for instance, (box, whole, child) in zip(named, placed):
                boxes[(*path, instance.name)] = box
                walk(instance.cell, child, whole, (*path, instance.name))

    walk(description, top, db.ICplxTrans(), ())
    return boxes, problems


def instances(count, kind):
    return f"instance{'s' if count != 1 else ''} of {kind}"


def missing(geometry, expected, box, count):
    first = expected.cell.device(expected.group.devices[0])
    gates = f"{count} gates of {first.l} um by {first.w / first.fingers} um"
    title = "/".join(expected.group.devices)
    if box is not None:
        return (f"no matched row {title} found: no {first.kind} diffusion inside its {expected.cell.name} instance "
                f"at {geometry.at(box.p1)} to {geometry.at(box.p2)} carries {gates}")
    if expected.path:
        return f"no matched row {title} found: no {first.kind} diffusion carries {gates} apart from the other rows"
    return f"no matched row {title} found: no {first.kind} diffusion carries {gates}"


# Whole cell

def check(gds, name, sizes=None):
    """(passed, lines) for one cell of one GDS file."""
    try:
        description = cells.build(name, cells.load_sizes(sizes) if sizes else None)
        expected = declared(description)
        layout, top = read(gds, name)
    except (CheckError, KeyError, FileNotFoundError, ValueError) as error:
        return False, [f"{name}: FAIL {error.args[0] if error.args else error}"]

    if not expected:
        return True, [f"{name}: no matched row declared, nothing to check", f"{name}: matching PASS"]

    boxes, paired = placements(layout, top, description, expected)
    geometry = Geometry(layout, top)
    pitch = CONTACT_PITCH / geometry.dbu
    searched, taken, results = {}, set(), {}

    # Placed instances take their rows first, so that a row taken in order is never one inside a placed instance.
    order = sorted(range(len(expected)), key=lambda index: expected[index].path not in boxes)
    for index in order:
        item = expected[index]
        devices = [item.cell.device(device) for device in item.group.devices]
        first = devices[0]
        unit = gate_shape(first, geometry.dbu)
        ends = tuple(gate_shape(item.cell.device(dummy), geometry.dbu) for dummy in item.group.dummies)
        count = sum(device.fingers for device in devices)
        key = (first.kind, unit, ends, count)
        if key not in searched:
            searched[key] = find_rows(geometry, first.kind, unit, list(ends), count)
        box = boxes.get(item.path)
        rows = [row for row in searched[key]
                if row.diffusion not in taken and (box is None or row.box.inside(box))]
        if not rows:
            results[index] = (None, [missing(geometry, item, box, count)])
            continue
        taken.add(rows[0].diffusion)
        found, failed = check_row(geometry, item.cell, item.group, rows[0], pitch)
        results[index] = (found, failed + unlike_dummies(item.cell, item.group, geometry.dbu))

    lines, problems = [], list(paired)
    for index, item in enumerate(expected):
        found, failed = results[index]
        where = f"{item.where}: " if item.path else ""
        if found is not None:
            lines.append(f"{name}: {where}{found}")
        problems += [f"{where}{problem}" for problem in failed]
    if any(item.path for item in expected):
        rows = sum(found is not None for found, _ in results.values())
        lines.append(f"{name}: {rows} of {len(expected)} matched rows found")
    lines += [f"{name}: FAIL {problem}" for problem in problems]
    lines.append(f"{name}: matching {verdict(problems)}")
    return not problems, lines


def verdict(problems):
    if not problems:
        return "PASS"
    return f"FAIL, {len(problems)} problem{'s' if len(problems) > 1 else ''}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rodmin.checks.matching")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--sizes", help="sizes file, build/sizes.json unless given")
    arguments = parser.parse_args(argv)
    passed, lines = check(arguments.gds, arguments.cell, arguments.sizes)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
