"""Reusable layout primitives for IHP SG13G2, drawn around the kit's hv PCells."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from rodmin.circuit import micron

LIBRARY = "SG13_dev"
PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
LABEL = 25
GRID = 0.005

# Design rules used by the primitives
CONTACT = 0.16
CONTACT_PITCH = 0.36
ACTIV_OVER_CONTACT = 0.07
POLY_OVER_CONTACT = 0.07
POLY_ENDCAP = 0.18
POLY_SPACE = 0.25
METAL1_ENDCAP = 0.05
METAL1_SPACE = 0.18
METAL2_SPACE = 0.21
ACTIV_SPACE = 0.21
VIA = 0.19
PAD = 0.31
WIRE = 0.2
TRACK = PAD
TRACK_PITCH = 0.52
TAP = CONTACT + 2 * ACTIV_OVER_CONTACT
PSD_OVER_TAP = 0.03
NWELL_OVER_TAP = 0.62
THICK_OXIDE_OVER = 0.34
CLEARANCE = 0.25

# Gate contact row below a device row, and first track above it
GATE_CONTACT_DROP = 0.35
TRACK_RISE = 0.35

# Poly added to a PCell's gate overlaps it by this much, and a gate bar stops this far short of the diffusion
GATE_OVERLAP = 0.01
BAR_TO_ACTIV = 0.1


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Sheet:
    """Shapes in um on one cell of a layout."""

    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, left, bottom, right, top):
        left, right = sorted((snap(left), snap(right)))
        bottom, top = sorted((snap(bottom), snap(top)))
        shape = db.DBox(left, bottom, right, top)
        self.cell.shapes(self.layer(name)).insert(shape)
        return shape

    def square(self, name, x, y, size):
        return self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, name, x1, y1, x2, y2, width=WIRE):
        """A straight horizontal or vertical wire between two points, with square ends of half its width."""
        half = width / 2
        return self.box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def poly_contact(self, x, y, pad=(CONTACT, CONTACT + 2 * METAL1_ENDCAP)):
        self.square("Cont", x, y, CONTACT)
        self.square("GatPoly", x, y, CONTACT + 2 * POLY_OVER_CONTACT)
        return self.box("Metal1", x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)

    def via1(self, x, y, lower=True):
        """Via1 with pads; leave the Metal1 pad out where the via lands inside a wider Metal1 such as a ring."""
        self.square("Via1", x, y, VIA)
        if lower:
            self.square("Metal1", x, y, PAD)
        return self.square("Metal2", x, y, PAD)

    def via(self, level, x, y):
        """Via<level> between Metal<level> and Metal<level + 1>, with pads on both."""
        self.square(f"Via{level}", x, y, VIA)
        self.square(f"Metal{level}", x, y, PAD)
        return self.square(f"Metal{level + 1}", x, y, PAD)

    def via2(self, x, y):
        return self.via(2, x, y)

    def via3(self, x, y):
        return self.via(3, x, y)

    def via4(self, x, y):
        return self.via(4, x, y)

    def label(self, name, text, x, y):
        number, _ = LAYERS[name]
        self.cell.shapes(self.layout.layer(number, LABEL)).insert(db.DText(text, snap(x), snap(y)))

    def place(self, child, x, y, mirror=False):
        """Place child at (x, y), mirrored left to right if asked."""
        transform = db.DCplxTrans(1.0, 180.0 if mirror else 0.0, mirror, db.DVector(snap(x), snap(y)))
        return self.cell.insert(db.DCellInstArray(child.cell_index(), transform))

    def extent(self, *names):
        """The bounding box of the named layers, over the whole hierarchy below the cell."""
        found = db.DBox()
        for name in names:
            found += self.cell.dbbox_per_layer(self.layer(name))
        return found

    def cover_thick_oxide(self):
        """One ThickGateOx box over every hv device and tap of the cell, so that no oxide edge falls between them."""
        self.box("ThickGateOx", *_edges(self.extent("Activ", "GatPoly").enlarged(THICK_OXIDE_OVER, THICK_OXIDE_OVER)))


def _edges(box):
    return box.left, box.bottom, box.right, box.top


# Drawn cells

@dataclass
class Drawn:
    """A drawn cell, its pins (net: (layer, x, y)), its outline, its ring and its placed devices by name."""
    cell: db.Cell
    pins: dict
    outline: db.DBox
    ring: object
    devices: dict


def label_pins(sheet, description, pins, outline):
    """Label each port on its pin, moved half a track inside where the pin sits on the outline."""
    for port in description.ports:
        layer, x, y = pins[port]
        if math.isclose(x, outline.left):
            x += TRACK / 2
        elif math.isclose(x, outline.right):
            x -= TRACK / 2
        sheet.label(layer, port, x, y)


# Kit devices

@dataclass
class Placed:
    """One PCell instance: its strips (diffusion contact columns, absolute x) and gates (absolute boxes)."""
    name: str
    finger: float
    length: float
    y: float
    strips: list
    gates: list

    @property
    def height(self):
        return self.finger

    @property
    def left(self):
        return self.strips[0] - TAP / 2

    @property
    def right(self):
        return self.strips[-1] + TAP / 2


def device_cell(layout, kind, finger, length, fingers=1):
    """The kit PCell for fingers of width finger; the PCell's w is the total over all fingers."""
    steps = finger / 0.01
    if finger < 0.3 - 1e-9 or abs(steps - round(steps)) > 1e-6:
        # The PCell leaves contacts out of such fingers without any warning.
        raise ValueError(f"finger width {finger} um is under 0.3 um or off the 10 nm grid")
    params = {"w": micron(finger * fingers), "l": micron(length), "ng": str(fingers)}
    cell = layout.create_cell(PCELLS[kind], LIBRARY, params)
    if cell is None:
        raise RuntimeError(f"the library {LIBRARY} has no PCell {PCELLS[kind]}: is KLAYOUT_PATH set?")
    return cell


def _pcell_geometry(cell):
    layout = cell.layout()
    contacts = cell.shapes(layout.layer(*LAYERS["Cont"]))
    strips = sorted({round(shape.dbox.center().x, 3) for shape in contacts.each()})
    gates = sorted((shape.dbox for shape in cell.shapes(layout.layer(*LAYERS["GatPoly"])).each()), key=lambda box: box.left)
    return strips, gates


def place_device(sheet, name, kind, finger, length, fingers, x, y, anchor=0):
    """Place a PCell with the centre of its strip number anchor at x and the bottom of its diffusion at y."""
    cell = device_cell(sheet.layout, kind, finger, length, fingers)
    strips, gates = _pcell_geometry(cell)
    origin = snap(x - strips[anchor])
    sheet.place(cell, origin, y)
    return Placed(name, finger, length, y, [round(origin + strip, 3) for strip in strips],
                  [box.moved(origin, y) for box in gates])


def chain(sheet, parts, x, y):
    """Place (name, kind, finger, length, fingers) parts left to right. Neighbours of equal finger width share
    their common strip; others are set apart by the diffusion space."""
    placed = []
    for name, kind, finger, length, fingers in parts:
        if placed and math.isclose(placed[-1].finger, finger):
            start = placed[-1].strips[-1]
        elif placed:
            start = placed[-1].right + ACTIV_SPACE + TAP / 2
        else:
            start = x
        placed.append(place_device(sheet, name, kind, finger, length, fingers, start, y))
    return placed


# Folded devices

def fold(width, finger):
    """The fewest fingers that make up width, none wider than finger, each on the 10 nm grid and at least 0.3 um."""
    steps = round(width / 0.01)
    if steps < 1 or abs(width / 0.01 - steps) > 1e-6:
        raise ValueError(f"width {width} um is off the 10 nm grid")
    for count in range(1, steps // 30 + 1):
        if steps % count == 0 and steps // count <= finger / 0.01 + 1e-6:
            return count
    raise ValueError(f"width {width} um does not fold into fingers of 0.3 um to {finger} um on the 10 nm grid")


@dataclass
class Folded:
    """One device drawn as a single PCell of several fingers, with the net of each of its strips, left to right."""
    device: object
    placed: Placed
    nets: list

    @property
    def strips(self):
        return list(zip(self.placed.strips, self.nets))


def folded_row(sheet, parts, x, y):
    """Place (device, fingers, left) parts left to right, left being the net of the part's first strip, with the
    bottom of their diffusion at y. A part shares its first strip with the part before it where the finger widths
    are equal and both strips carry one net, and otherwise starts a diffusion space further on."""
    row = []
    for device, fingers, left in parts:
        if left not in (device.drain, device.source):
            raise ValueError(f"{device.name} has no strip on {left}")
        right = device.source if left == device.drain else device.drain
        nets = [left if index % 2 == 0 else right for index in range(fingers + 1)]
        finger = device.w / fingers
        if row and math.isclose(row[-1].placed.finger, finger) and row[-1].nets[-1] == left:
            start = row[-1].placed.strips[-1]
        elif row:
            start = row[-1].placed.right + ACTIV_SPACE + TAP / 2
        else:
            start = x
        placed = place_device(sheet, device.name, device.kind, finger, device.l, fingers, start, y)
        row.append(Folded(device, placed, nets))
    return row


# Matched pair row

@dataclass
class Track:
    net: str
    layer: str
    y: float
    left: float
    right: float

    def draw(self, sheet):
        sheet.box(self.layer, self.left, self.y - TRACK / 2, self.right, self.y + TRACK / 2)


@dataclass
class PairRow:
    units: list
    dummies: list
    above: list
    below: list
    ties: list = field(default_factory=list)
    levels: dict = field(default_factory=dict)

    def track(self, net, side):
        return next(track for track in (self.above if side == "above" else self.below) if track.net == net)

    @property
    def parts(self):
        return self.dummies[:1] + self.units + self.dummies[1:]

    @property
    def top(self):
        return max(part.y + part.height for part in self.parts)

    @property
    def left(self):
        return self.parts[0].left

    @property
    def right(self):
        return self.parts[-1].right


def centroid_order(first, second):
    """Two-finger units of the two devices in ABBA groups, so that both centroids sit at the middle of the row."""
    if first.fingers != second.fingers or first.fingers % 4:
        raise ValueError(f"a common-centroid row needs equal finger counts that are multiples of 4, "
                         f"not {first.fingers} and {second.fingers}")
    return [first, second, second, first] * (first.fingers // 4)


def pair_row(sheet, first, second, dummies=(), x=0.0, y=0.0, above=None, below=None):
    """Common-centroid row of two devices that share their source, with the dummies (left, right) at its ends.

    Each unit is two fingers with its drain in the middle and the common source at both edges, so each drain net
    gets the same number of interior strips. A dummy shares the end unit's source strip. Gate contacts and one
    Metal2 track for each gate net lie below the row, and one Metal2 track for each strip net above it. The lists
    above and below order the tracks from the row outwards; None keeps a level free for the caller.

    Every strip and every gate contact runs its Metal1 out to the farthest track level, beyond its own via, so
    that each net crosses the tracks of the others the same number of times. The extracted lta cell needs its two
    inputs matched to a few hundredths of fF against the reset edge."""
    if first.kind != second.kind or first.source != second.source:
        raise ValueError(f"{first.name} and {second.name} must be of one kind with a common source")
    if len(dummies) not in (0, 2):
        raise ValueError("a pair row takes a dummy at each end or none")
    common = first.source
    units = centroid_order(first, second)
    for dummy in dummies:
        if common not in (dummy.drain, dummy.source):
            raise ValueError(f"dummy {dummy.name} must have {common} on one side to share the end strip")

    # Devices
    parts = [(unit.name, unit.kind, unit.w / unit.fingers, unit.l, 2) for unit in units]
    if dummies:
        ends = [(dummy.name, dummy.kind, dummy.w / dummy.fingers, dummy.l, 1) for dummy in dummies]
        parts = ends[:1] + parts + ends[1:]
    placed = chain(sheet, parts, x, y)
    if dummies:
        row = PairRow(placed[1:-1], [placed[0], placed[-1]], [], [])
    else:
        row = PairRow(placed, [], [], [])

    # Gate contacts below the row
    contact_y = y - GATE_CONTACT_DROP
    gate_nets = list(dict.fromkeys(below or [unit.gate for unit in units]))
    row.levels["below"] = [snap(contact_y - index * TRACK_PITCH) for index in range(len(gate_nets))]
    below = {net: level for net, level in zip(gate_nets, row.levels["below"]) if net is not None}
    missing = {unit.gate for unit in units} - set(below)
    if missing:
        raise ValueError(f"no track below the row for {sorted(missing)}")
    deepest = min(below.values())
    vias_below = {net: [] for net in below}
    for unit, device in zip(row.units, units):
        centre = unit.strips[1]
        sheet.box("GatPoly", unit.gates[0].left, contact_y - CONTACT / 2 - POLY_OVER_CONTACT,
                  unit.gates[-1].right, y - BAR_TO_ACTIV)
        sheet.poly_contact(centre, contact_y, (PAD, PAD))
        track_y = below[device.gate]
        if deepest != contact_y:
            sheet.wire("Metal1", centre, contact_y, centre, deepest, PAD)
        sheet.via1(centre, track_y)
        vias_below[device.gate].append(centre)
    for placed_dummy, dummy in zip(row.dummies, dummies):
        gate = placed_dummy.gates[0]
        centre = snap(gate.center().x)
        sheet.box("GatPoly", gate.left, contact_y - CONTACT / 2 - POLY_OVER_CONTACT, gate.right, gate.bottom + GATE_OVERLAP)
        sheet.poly_contact(centre, contact_y, (PAD, PAD))
        row.ties.append((dummy.gate, centre, contact_y))

    # Strips and tracks above the row
    strip_nets = []
    for unit, device in zip(row.units, units):
        strip_nets += [(unit.strips[0], common), (unit.strips[1], device.drain), (unit.strips[2], common)]
    for placed_dummy, dummy, outer in zip(row.dummies, dummies, (0, -1)):
        strip_nets.append((placed_dummy.strips[outer], ({dummy.drain, dummy.source} - {common} or {common}).pop()))
        strip_nets.append((placed_dummy.strips[-1 - outer], common))
    strips = {}
    for strip, net in strip_nets:
        strips.setdefault(round(strip, 3), net)
    above_nets = list(dict.fromkeys((above or [common, first.drain, second.drain]) + [net for _, net in strip_nets]))
    row.levels["above"] = [snap(row.top + TRACK_RISE + index * TRACK_PITCH) for index in range(len(above_nets))]
    above = {net: level for net, level in zip(above_nets, row.levels["above"]) if net is not None}
    highest = max(above.values())
    vias_above = {net: [] for net in above}
    for strip, net in sorted(strips.items()):
        middle = y + min(part.height for part in placed if part.left <= strip <= part.right) / 2
        sheet.wire("Metal1", strip, middle, strip, highest, WIRE)
        sheet.square("Metal1", strip, highest, PAD)
        sheet.via1(strip, above[net])
        vias_above[net].append(strip)

    row.above = [Track(net, "Metal2", above[net], min(xs) - PAD / 2, max(xs) + PAD / 2) for net, xs in vias_above.items() if xs]
    row.below = [Track(net, "Metal2", below[net], min(xs) - PAD / 2, max(xs) + PAD / 2) for net, xs in vias_below.items() if xs]
    return row


# Guard rings

@dataclass
class Ring:
    tap: str
    inner: db.DBox
    outer: db.DBox
    contacts: list

    @property
    def centre(self):
        return self.inner.enlarged(TAP / 2, TAP / 2)

    @property
    def bound(self):
        grow = NWELL_OVER_TAP if self.tap == "ntap" else PSD_OVER_TAP
        return self.outer.enlarged(grow, grow)


def _fit(low, high, pitch):
    """Widen [low, high] to the next whole number of pitches, evenly on the grid."""
    length = high - low
    grown = math.ceil(length / pitch - 1e-6) * pitch - length
    below = math.floor(grown / 2 / GRID + 1e-6) * GRID
    return snap(low - below), snap(high + grown - below)


def guard_ring(sheet, around, tap):
    """Closed ptap or ntap ring whose diffusion starts just outside around, with contacts on CONTACT_PITCH.

    The ring grows so that its centre line is a whole number of pitches on each side, which puts a contact in
    every corner. An ntap ring also draws the NWell over all that it encloses."""
    if tap not in ("ptap", "ntap"):
        raise ValueError(f"tap must be ptap or ntap, not {tap!r}")
    left, right = _fit(around.left - TAP / 2, around.right + TAP / 2, CONTACT_PITCH)
    bottom, top = _fit(around.bottom - TAP / 2, around.top + TAP / 2, CONTACT_PITCH)
    centre = db.DBox(left, bottom, right, top)
    inner, outer = centre.enlarged(-TAP / 2, -TAP / 2), centre.enlarged(TAP / 2, TAP / 2)

    # Diffusion and metal
    for name in ("Activ", "Metal1"):
        sheet.box(name, outer.left, outer.bottom, inner.left, outer.top)
        sheet.box(name, inner.right, outer.bottom, outer.right, outer.top)
        sheet.box(name, inner.left, outer.bottom, inner.right, inner.bottom)
        sheet.box(name, inner.left, inner.top, inner.right, outer.top)

    # Contacts
    contacts = []
    columns = round(centre.width() / CONTACT_PITCH)
    rows = round(centre.height() / CONTACT_PITCH)
    for index in range(columns + 1):
        x = centre.left + index * CONTACT_PITCH
        contacts += [(x, centre.bottom), (x, centre.top)]
    for index in range(1, rows):
        y = centre.bottom + index * CONTACT_PITCH
        contacts += [(centre.left, y), (centre.right, y)]
    for x, y in contacts:
        sheet.square("Cont", x, y, CONTACT)

    # Implant or well
    if tap == "ptap":
        wide, narrow = outer.enlarged(PSD_OVER_TAP, PSD_OVER_TAP), inner.enlarged(-PSD_OVER_TAP, -PSD_OVER_TAP)
        sheet.box("pSD", wide.left, wide.bottom, narrow.left, wide.top)
        sheet.box("pSD", narrow.right, wide.bottom, wide.right, wide.top)
        sheet.box("pSD", narrow.left, wide.bottom, narrow.right, narrow.bottom)
        sheet.box("pSD", narrow.left, narrow.top, narrow.right, wide.top)
    else:
        well = outer.enlarged(NWELL_OVER_TAP, NWELL_OVER_TAP)
        sheet.box("NWell", well.left, well.bottom, well.right, well.top)
    return Ring(tap, inner, outer, contacts)


# Mirror

TAPS = {"pmos": "ntap", "nmos": "ptap"}

# Diode join left of the row: the outer dummy strip's via pad, the Metal1 space and the join's own pad
JOIN_OFFSET = TRACK_PITCH


@dataclass
class Mirror:
    """A drawn mirror: its row, its ring and its pins (net: (layer, x, y) on the outline or the ring)."""
    row: PairRow
    ring: Ring
    pins: dict

    @property
    def outline(self):
        return self.ring.bound


def mirror(sheet, diode, output, dummies, x=0.0, y=0.0):
    """1:1 mirror of a diode device and an output device on a common source and a common gate.

    The two devices are drawn as a common-centroid pair row with the dummies at its ends, and the row sits in a
    closed ring of the tap that its kind needs (ntap for pmos, ptap for nmos), which is the common source net. The
    gate track below the row is joined to the diode's drain track left of the row. The dummies must have every
    terminal on the common source, and their gates are tied down to the ring."""
    supply = diode.source
    if diode.drain != diode.gate:
        raise ValueError(f"{diode.name} is not diode-connected: drain {diode.drain}, gate {diode.gate}")
    if output.gate != diode.gate or output.source != supply or output.kind != diode.kind:
        raise ValueError(f"{output.name} must share the kind, gate and source of {diode.name}")
    if output.drain in (diode.drain, supply):
        raise ValueError(f"{output.name} drains into {output.drain}, which is no output")
    if (output.w, output.l, output.fingers) != (diode.w, diode.l, diode.fingers):
        raise ValueError(f"a 1:1 mirror needs equal devices, not {diode.name} w={diode.w} l={diode.l} "
                         f"ng={diode.fingers} and {output.name} w={output.w} l={output.l} ng={output.fingers}")
    if {diode.bulk, output.bulk} != {supply}:
        raise ValueError(f"the bulk of {diode.name} and {output.name} must be the common source {supply}")
    if len(dummies) != 2:
        raise ValueError("a mirror takes a dummy at each end")
    for dummy in dummies:
        if set(dummy.nets) != {supply} or dummy.kind != diode.kind:
            raise ValueError(f"dummy {dummy.name} must be a {diode.kind} with every terminal on {supply}")
    tap = TAPS[diode.kind]

    # Row and diode join
    row = pair_row(sheet, diode, output, dummies, x, y, above=[supply, diode.drain, output.drain], below=[diode.gate])
    join = snap(row.parts[0].strips[0] - JOIN_OFFSET)
    drain, gate = row.track(diode.drain, "above"), row.track(diode.gate, "below")
    for track in (drain, gate):
        track.left = join - PAD / 2
        sheet.via1(join, track.y)
    sheet.wire("Metal1", join, gate.y, join, drain.y, WIRE)

    # Closed ring on the common source
    last = row.parts[-1].strips[-1]
    inside = db.DBox(join - PAD / 2, min(row.levels["below"]) - PAD / 2,
                     max(last + PAD / 2, row.right), max(row.levels["above"]) + PAD / 2)
    ring = guard_ring(sheet, inside.enlarged(CLEARANCE, CLEARANCE), tap)
    for net, tie_x, tie_y in row.ties:
        sheet.wire("Metal1", tie_x, tie_y, tie_x, ring.inner.bottom, WIRE)
    common = row.track(supply, "above")
    common.right = ring.centre.right
    sheet.via1(ring.centre.right, common.y, lower=False)

    # Pins at the outline
    outline = ring.bound
    drain.left = outline.left
    row.track(output.drain, "above").right = outline.right
    for track in row.above + row.below:
        track.draw(sheet)
    pins = {diode.drain: ("Metal2", outline.left, drain.y),
            output.drain: ("Metal2", outline.right, row.track(output.drain, "above").y),
            supply: ("Metal1", ring.centre.left, ring.centre.center().y)}
    return Mirror(row, ring, pins)


# Unit-cell array

@dataclass
class UnitArray:
    """Where each cell of an array sits: live[(row, column)] and dummies[(row, column)] are the displacements of
    the placed cells, so a pin of the unit at (x, y) in its own cell lies at that displacement plus (x, y). Live
    rows and columns count from 0; the dummy ring takes row and column -1 and rows and columns past the last."""
    live: dict
    dummies: dict
    box: db.DBox
    pitch: tuple


def unit_array(sheet, unit, rows, columns, pitch, dummy=None, x=0.0, y=0.0):
    """rows by columns of unit on a fixed pitch (width, height), inside a ring of dummy cells one cell deep.

    dummy is the cell placed at the edges, the unit itself if None, and it must have the unit's outline. Each cell
    is placed with the lower left corner of its bounding box on the pitch grid from (x, y)."""
    for name, count in (("rows", rows), ("columns", columns)):
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ValueError(f"an array needs a whole number of {name}, at least 1, not {count!r}")
    dummy = dummy if dummy is not None else unit
    frame = unit.dbbox()
    if frame.empty():
        raise ValueError(f"unit cell {unit.name} is empty")
    if dummy.dbbox() != frame:
        raise ValueError(f"dummy cell {dummy.name} {dummy.dbbox()} differs from unit cell {unit.name} {frame}")
    width, height = (snap(value) for value in pitch)
    if width < frame.width() - 1e-6 or height < frame.height() - 1e-6:
        raise ValueError(f"pitch {width} x {height} um is smaller than unit cell {unit.name} "
                         f"({frame.width():.3f} x {frame.height():.3f} um)")

    live, dummies = {}, {}
    for row in range(-1, rows + 1):
        for column in range(-1, columns + 1):
            shift = db.DVector(snap(x + (column + 1) * width - frame.left), snap(y + (row + 1) * height - frame.bottom))
            edge = row in (-1, rows) or column in (-1, columns)
            sheet.place(dummy if edge else unit, shift.x, shift.y)
            (dummies if edge else live)[(row, column)] = shift
    box = db.DBox(snap(x), snap(y), snap(x + (columns + 2) * width - (width - frame.width())),
                  snap(y + (rows + 2) * height - (height - frame.height())))
    return UnitArray(live, dummies, box, (width, height))
