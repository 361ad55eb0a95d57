"""Row cells of the reset stagger and the WIN buffers, drawn from their descriptions in rodmin.cells.

One function draws every cell of cells.LOGIC. The NMOS devices stand in a row over the VSS rail and the PMOS
devices in a row under the VDD rail, each device one kit PCell, folded into fingers no wider than FINGER. The wider
row is packed to share the most diffusion strips, and the other row is placed under or over it so that gates of
one net line up and join in poly across the channel between the rows. The remaining nets are joined by Metal1
risers at the strips and gate contacts and by short Metal2 jumpers, and each signal port gets a Metal2 pin pad.

Row interface
-------------
The cells form rows like a standard-cell library. The outline has its lower left corner at (0, 0), the height
ROW_HEIGHT and a width that is a whole number of SITE. VSS is a Metal1 rail along the bottom edge and VDD one along
the top edge, RAIL_WIDTH wide, centred on the edge and as long as the cell. Each cell ties itself: a ptap lies under
the VSS rail and an ntap under the VDD rail, both as long as the cell, with contacts at the middle of every site.

Cells abut left to right with touching outlines, in any order and beside themselves, and share their rails, ties,
NWell and ThickGateOx. Some layers reach past the outline so that a single cell passes the kit's rules and abutted
cells merge without an edge between them. Rows may also be stacked mirrored, sharing a rail.

| layer | past each side edge | past the top edge | past the bottom edge |
|---|---|---|---|
| NWell | BAND_PAST_SIDE | RAIL_WIDTH / 2 + NWELL_OVER_TAP | none |
| ThickGateOx | BAND_PAST_SIDE | RAIL_WIDTH / 2 + OXIDE_OVER_TAP | RAIL_WIDTH / 2 + OXIDE_OVER_TAP |
| pSD of the ptap | PSD_OVER_TAP | none | RAIL_WIDTH / 2 + PSD_OVER_TAP |
| pSD of a PMOS PCell | 0.07 at most, where the PMOS stands MARGIN from the edge | none | none |
| Activ and Metal1 of the ties and rails | none | RAIL_WIDTH / 2 | RAIL_WIDTH / 2 |

Each signal port is a Metal2 pad PAD wide and PIN_LENGTH tall over a Via1, centred on the point that Drawn.pins
gives as net: ("Metal2", x, y), and inside the outline. The tiler lands a Via2 and a Metal3 pad on it. The pins of
one cell stand on distinct x where the cell allows, at least PIN_PITCH apart if it can, so that a vertical Metal4
line reaches each from above or below. VDD and VSS are ("Metal1", x, y) on their rails. The cells draw no Metal3 or
higher layer, and no Metal2 but the pin pads and jumpers that keep METAL2_SPACE from every pin pad. Every port is
labelled on its pin.
"""

import itertools
import math
from dataclasses import dataclass, field
from functools import cached_property, lru_cache

import klayout.db as db

from rodmin.layout.primitives import (
    ACTIV_SPACE, BAR_TO_ACTIV, CONTACT, CONTACT_PITCH, GRID, METAL1_SPACE, METAL2_SPACE, NWELL_OVER_TAP, PAD,
    POLY_OVER_CONTACT, POLY_SPACE, PSD_OVER_TAP, TAP, VIA, Drawn, Sheet, _pcell_geometry, device_cell, fold,
    label_pins, place_device, snap,
)

GROUND, SUPPLY = "VSS", "VDD"

# Row
SITE = CONTACT_PITCH
RAIL_WIDTH = snap(TAP)
FINGER = 1.2
# A rail's centre to the nearest device diffusion. The ptap's pSD keeps 0.4 um from an NMOS gate, and a PMOS's
# own pSD, 0.4 um past its diffusion, keeps 0.03 um from the ntap. Both come to the same distance.
DIFFUSION_FROM_RAIL = 0.58
# Diffusion of either row to the NWell edge between them, inside ThickGateOx
WELL_TO_DIFFUSION = 0.62
CHANNEL = 2 * WELL_TO_DIFFUSION
ROW_HEIGHT = snap(2 * DIFFUSION_FROM_RAIL + 2 * FINGER + CHANNEL)
NMOS_BOTTOM = DIFFUSION_FROM_RAIL
PMOS_BOTTOM = snap(ROW_HEIGHT - DIFFUSION_FROM_RAIL - FINGER)

# Layers past the outline. The ntap runs to the side edges and the NWell must enclose it by NWELL_OVER_TAP, and the
# oxide goes as far, past a PMOS PCell's own oxide.
BAND_PAST_SIDE = NWELL_OVER_TAP
OXIDE_OVER_TAP = 0.27
PMOS_PSD_OVER_GATE = 0.4
PSD_TO_NTAP = 0.03

# Kit rules that the planning keeps
SPACES = {"Metal1": METAL1_SPACE, "Metal2": METAL2_SPACE, "GatPoly": POLY_SPACE, "Via1": 0.22, "Cont": 0.18}
POLY_TO_ACTIV = 0.07
CONTACT_TO_ACTIV = 0.14
ACTIV_TO_EDGE = ACTIV_SPACE / 2
METAL1_AREA = 0.09
METAL2_AREA = 0.144

# Pins. A pad PAD wide is made this long for the Metal2 minimum area.
PIN_LENGTH = 0.47
PIN_PITCH = PAD + METAL2_SPACE
# Diffusion to the side edges, so that a pin can stand on the outermost strip
MARGIN = max(ACTIV_TO_EDGE, snap(PAD / 2 + METAL2_SPACE / 2 - TAP / 2))

# Via1 landings, risers and jumpers
LANDING = snap(VIA + 0.02)
LANDING_LENGTH = PAD
JUMPER = snap(VIA + 0.01)
JUMPER_END = snap(VIA / 2 + 0.05)

# Gate contacts, the Metal1 pad long enough for the minimum area on its own
GATE_CONTACT = snap(CONTACT / 2 + CONTACT_TO_ACTIV)
CONTACT_PAD = (LANDING, 0.43)
POLY_PAD = CONTACT + 2 * POLY_OVER_CONTACT
STEP = 0.05
# A poly stub counts this share of its length against a Metal1 riser's
POLY_COST = 0.3

# Weights of the other row's placement. A gate joined in poly across the channel saves a contact and a jumper, a
# strip over one of its own net saves a jumper, and a strip near another one crowds the risers. Risers of one net
# less than a landing apart merge, and further apart they need the Metal1 space like any two.
JOINED_GATE = 4
FACING_STRIP = 1
CROWDED_STRIP = 1
CROWDING = 0.5
OVERHANG = 8


def nm(value):
    return round(value * 1000)


def rect(left, bottom, right, top):
    """A box in nm on the 5 nm grid."""
    return tuple(nm(snap(value)) for value in (min(left, right), min(bottom, top), max(left, right), max(bottom, top)))


def gap(first, second):
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return dx, dy


def corner_only(first, second):
    return (first[2] == second[0] or second[2] == first[0]) and (first[3] == second[1] or second[3] == first[1])


class Room:
    """Shapes of a cell being planned, by layer with the net of each, checked for spacing before anything is drawn.
    Shapes placed before any wiring are fixed. A gate contact is checked against them once, and against the wiring
    at each try."""

    def __init__(self, width):
        self.width = width
        self.shapes = {}
        self.fixed = {}

    def add(self, layer, box, net):
        self.shapes.setdefault(layer, []).append((box, net))

    def freeze(self):
        self.fixed = {layer: len(shapes) for layer, shapes in self.shapes.items()}

    def reset(self):
        for layer, shapes in self.shapes.items():
            del shapes[self.fixed.get(layer, 0):]

    def clear(self, layer, box, net, strict=False, wiring=False, more=()):
        """Whether box keeps the layer's space from every shape of another net, and from its own net's shapes unless
        it overlaps them, shares an edge with them or a shape of its net fills the gap. strict holds the space to
        the own net too, wiring checks against the wiring alone, and more are shapes of the layer not yet in the
        room."""
        space = nm(SPACES[layer])
        # The side edges keep half of each space, so that any two cells abut. Metal2 keeps it from the top and
        # bottom edges too, for rows stacked on a shared rail.
        keep = space // 2
        if box[0] < keep or box[2] > nm(self.width) - keep:
            return False
        if layer == "Metal2" and (box[1] < keep or box[3] > nm(ROW_HEIGHT) - keep):
            return False
        shapes = self.shapes.get(layer, [])
        return apart(box, net, shapes[self.fixed.get(layer, 0) if wiring else 0:] + list(more), space, strict)

    def away(self, layer, box, space):
        """Whether box keeps space from every shape on layer, whatever its net."""
        return apart(box, None, self.shapes.get(layer, []), nm(space), True)


def apart(box, net, shapes, space, strict):
    for other, owner in shapes:
        dx, dy = gap(box, other)
        if dx * dx + dy * dy >= space * space:
            continue
        if owner == net and not strict:
            if dx == 0 and dy == 0 and not corner_only(box, other):
                continue
            between = filling(box, other, dx, dy)
            if between is not None and any(other_net == net and covers(shape, between) for shape, other_net in shapes):
                continue
        return False
    return True


def filling(first, second, dx, dy):
    """The gap between two boxes that face each other across it, or None where they only meet at a corner."""
    if dx == 0 and dy > 0:
        low, high = sorted((first, second), key=lambda box: box[1])
        return (max(first[0], second[0]), low[3], min(first[2], second[2]), high[1])
    if dy == 0 and dx > 0:
        low, high = sorted((first, second), key=lambda box: box[0])
        return (low[2], max(first[1], second[1]), high[0], min(first[3], second[3]))
    return None


def covers(shape, box):
    return shape[0] <= box[0] and shape[1] <= box[1] and shape[2] >= box[2] and shape[3] >= box[3]


# Via1 and Cont keep their space to vias and contacts of their own net too
STRICT = ("Via1", "Cont")


@dataclass
class Plan:
    """New shapes of one attempt, (layer, box, net) each."""
    shapes: list = field(default_factory=list)

    def take(self, room, shapes, strict=(), wiring=False):
        """Add shapes if each fits the room, this plan and the shapes before it."""
        taken = list(self.shapes)
        for layer, box, net in shapes:
            firm = layer in strict or layer in STRICT
            own = [(other, owner) for other_layer, other, owner in taken if other_layer == layer]
            if not room.clear(layer, box, net, firm, wiring, own):
                return False
            taken.append((layer, box, net))
        self.shapes = taken
        return True


# Devices and rows

@dataclass
class Part:
    """One device as one PCell of fingers, with its strips and gates measured from its first strip, and the
    bottom and top of each gate's poly measured from the bottom of its diffusion."""
    device: object
    fingers: int
    strips: list
    gates: list
    ends: list

    @property
    def finger(self):
        return snap(self.device.w / self.fingers)

    def sides(self):
        device = self.device
        return [device.drain] if device.drain == device.source else [device.drain, device.source]

    def nets(self, left):
        device = self.device
        right = device.source if left == device.drain else device.drain
        return [left if index % 2 == 0 else right for index in range(self.fingers + 1)]


@dataclass
class Spot:
    """A part in its row: its first strip at x and the net of that strip."""
    part: Part
    left: str
    x: float

    @cached_property
    def strips(self):
        return [(snap(self.x + offset), net) for offset, net in zip(self.part.strips, self.part.nets(self.left))]

    @cached_property
    def gates(self):
        return [(snap(self.x + left), snap(self.x + right)) for left, right in self.part.gates]

    @cached_property
    def last(self):
        return snap(self.x + self.part.strips[-1])

    @cached_property
    def low(self):
        return snap(self.x - TAP / 2)

    @cached_property
    def high(self):
        return snap(self.last + TAP / 2)


def parts_of(layout, devices):
    parts = []
    for device in devices:
        fingers = fold(device.w, FINGER)
        cell = device_cell(layout, device.kind, snap(device.w / fingers), device.l, fingers)
        strips, gates = _pcell_geometry(cell)
        first = strips[0]
        parts.append(Part(device, fingers, [snap(strip - first) for strip in strips],
                          [(snap(box.left - first), snap(box.right - first)) for box in gates],
                          [(snap(box.bottom), snap(box.top)) for box in gates]))
    return parts


def shareable(before, part, left):
    if before is None or not math.isclose(before.part.finger, part.finger):
        return False
    return before.part.nets(before.left)[-1] == left


def packed(sequence):
    """Spots of (part, left) left to right, each sharing its first strip with the part before where it can."""
    spots = []
    for part, left in sequence:
        before = spots[-1] if spots else None
        if before is None:
            x = 0.0
        elif shareable(before, part, left):
            x = before.last
        else:
            x = snap(before.last + TAP + ACTIV_SPACE)
        spots.append(Spot(part, left, x))
    return spots


def tightest(parts, limit=4):
    """Up to limit orders of the parts, each part with the net of its first strip, that share the most strips."""
    count, full = len(parts), (1 << len(parts)) - 1

    def shares(last, right, index, left):
        return int(last is not None and math.isclose(parts[last].finger, parts[index].finger) and right == left)

    @lru_cache(maxsize=None)
    def most(used, last, right):
        if used == full:
            return 0
        return max(shares(last, right, index, left) + most(used | 1 << index, index, parts[index].nets(left)[-1])
                   for index in range(count) if not used >> index & 1 for left in parts[index].sides())

    found = []

    def walk(used, last, right, sequence):
        if len(found) >= limit:
            return
        if used == full:
            found.append(list(sequence))
            return
        aim = most(used, last, right)
        for index in range(count):
            if used >> index & 1:
                continue
            for left in parts[index].sides():
                step = shares(last, right, index, left)
                following = parts[index].nets(left)[-1]
                if step + most(used | 1 << index, index, following) == aim:
                    walk(used | 1 << index, index, following, sequence + [(parts[index], left)])

    walk(0, None, None, [])
    return [packed(sequence) for sequence in found]


def joinable(first, second):
    """Whether two gate spans overlap by a contact's width, enough to join them in poly straight across."""
    return min(first[1], second[1]) - max(first[0], second[0]) >= POLY_PAD - 1e-6


@dataclass
class Reference:
    """The packed row that the other row lines up with."""
    spots: list

    def __post_init__(self):
        self.gates, self.strips = {}, {}
        for spot in self.spots:
            for span in spot.gates:
                self.gates.setdefault(spot.part.device.gate, []).append(span)
            for x, net in spot.strips:
                self.strips.setdefault(net, set()).add(x)
        self.low = min(spot.low for spot in self.spots)
        self.high = max(spot.high for spot in self.spots)
        self.signal_strips = [(x, net) for net, xs in self.strips.items() if net not in (GROUND, SUPPLY) for x in xs]
        self.scored, self.lines = {}, {}

    def placed(self, part, left, x):
        """The spot and its score, each worked out once."""
        key = (id(part), left, x)
        if key not in self.scored:
            spot = Spot(part, left, x)
            self.scored[key] = (spot, self.score(spot))
        return self.scored[key]

    def offsets(self, part, left):
        """First-strip positions that line a gate of the part up with one of its net, or a strip with one of its."""
        key = (id(part), left)
        if key not in self.lines:
            self.lines[key] = self.lined_up(part, left)
        return self.lines[key]

    def lined_up(self, part, left):
        found = set()
        for low, high in part.gates:
            for other_low, other_high in self.gates.get(part.device.gate, ()):
                if math.isclose(high - low, other_high - other_low):
                    found.add(snap(other_low - low))
                    continue
                ends = sorted((other_low - low, other_high - high))
                found.update({snap(ends[0]), snap(ends[1]), snap((ends[0] + ends[1]) / 2)})
        for offset, net in zip(part.strips, part.nets(left)):
            if net not in (GROUND, SUPPLY):
                found.update(snap(x - offset) for x in self.strips.get(net, ()))
        return found

    def score(self, spot):
        """The placement weights that a spot of the other row earns against this row."""
        gain = 0.0
        gate = spot.part.device.gate
        for span in spot.gates:
            if any(joinable(span, other) for other in self.gates.get(gate, ())):
                gain += JOINED_GATE
        for x, net in spot.strips:
            if net in (GROUND, SUPPLY):
                continue
            if x in self.strips.get(net, ()):
                gain += FACING_STRIP
            gain -= CROWDED_STRIP * sum(1 for other, owner in self.signal_strips if abs(other - x) < CROWDING
                                        and not (owner == net and abs(other - x) < LANDING))
        return gain - OVERHANG * (max(0.0, self.low - spot.low) + max(0.0, spot.high - self.high))


def following(parts, reference, limit=5000):
    """The other row's parts placed one by one where they best line up with the reference, over every order and
    orientation up to limit of them."""
    best, tried = None, 0
    for order in itertools.permutations(parts):
        for lefts in itertools.product(*(part.sides() for part in order)):
            tried += 1
            if tried > limit:
                return best[2]
            spots, total = [], 0.0
            for part, left in zip(order, lefts):
                before = spots[-1] if spots else None
                if before is None:
                    start, share = None, None
                    choices = reference.offsets(part, left) | {reference.spots[0].x}
                else:
                    start = snap(before.last + TAP + ACTIV_SPACE)
                    share = before.last if shareable(before, part, left) else None
                    choices = {x for x in reference.offsets(part, left) if x >= start - 1e-6} | {start}
                    if share is not None:
                        choices.add(share)
                x = min(choices, key=lambda x: (-reference.placed(part, left, x)[1], x != share, x))
                spot, score = reference.placed(part, left, x)
                spots.append(spot)
                total += score
            span = spots[-1].high - spots[0].low
            if best is None or (total, -span) > (best[0], best[1]):
                best = (total, -span, spots)
    return best[2]


def arrange(layout, description):
    """Arrangements of the NMOS and the PMOS row as spots in the cell's own x, best first: the other row lined up
    with each packing of the wider row, and last both rows packed on their own."""
    rows = {kind: parts_of(layout, [device for device in description.devices if device.kind == kind])
            for kind in ("nmos", "pmos")}
    alone = {kind: tightest(parts, 1)[0] if parts else [] for kind, parts in rows.items()}
    widths = {kind: spots[-1].high - spots[0].low if spots else 0.0 for kind, spots in alone.items()}
    lead = "nmos" if widths["nmos"] >= widths["pmos"] else "pmos"
    other = "pmos" if lead == "nmos" else "nmos"
    found = []
    for packing in tightest(rows[lead], 2):
        reference = Reference(packing)
        placed = following(rows[other], reference) if rows[other] else []
        total = sum(reference.placed(spot.part, spot.left, spot.x)[1] for spot in placed)
        found.append((total, {lead: packing, other: placed}))
    found.sort(key=lambda item: -item[0])
    return [arrangement for _, arrangement in found] + [alone]


# Description checks

def check(description):
    """Refuse what the row cannot draw, and a net that no device closes."""
    name = description.name
    if not description.devices:
        raise ValueError(f"{name}: a row cell needs devices")
    terminals = {}
    for device in description.devices:
        if device.kind not in ("nmos", "pmos"):
            raise ValueError(f"{name}.{device.name}: a row cell holds nmos and pmos devices, not {device.kind}")
        bulk = GROUND if device.kind == "nmos" else SUPPLY
        if device.bulk != bulk:
            raise ValueError(f"{name}.{device.name}: the bulk of every {device.kind} in a row is {bulk}, "
                             f"not {device.bulk}")
        if device.gate in (GROUND, SUPPLY):
            raise ValueError(f"{name}.{device.name}: a gate on the rail {device.gate} is not drawn")
        wrong = SUPPLY if device.kind == "nmos" else GROUND
        if wrong in (device.drain, device.source):
            raise ValueError(f"{name}.{device.name}: the {device.kind} row does not reach the {wrong} rail")
        for role in ("drain", "gate", "source"):
            terminals.setdefault(getattr(device, role), []).append(f"{device.name}'s {role}")
    for port in description.ports:
        if port not in terminals and port not in (GROUND, SUPPLY):
            raise ValueError(f"{name}: port {port} is on no device")
    for net, ends in terminals.items():
        if net in (GROUND, SUPPLY) or net in description.ports:
            continue
        if len(ends) < 2:
            raise ValueError(f"{name}: net {net} ends at {ends[0]} alone, but an inner node must join two devices")
        if all(end.endswith("gate") for end in ends):
            raise ValueError(f"{name}: net {net} drives the gates of {', '.join(ends)}, and no device drives it")


# Wiring

class Unroutable(ValueError):
    """No wiring found for a cell at the width tried."""


@dataclass
class Column:
    """Metal1 of a net at x from low to high."""
    x: float
    low: float
    high: float


@dataclass
class Strip:
    net: str
    x: float
    low: float
    high: float


@dataclass
class Option:
    """A gate contact at (x, y) and the shapes that make it, or a pin's place and its own Metal1."""
    cost: float
    x: float
    y: float
    shapes: list


@dataclass
class Gate:
    """Gates joined in poly. Each span is (left, right, edge, end, direction, far): the gate's x, the edge of its
    diffusion and the end of its poly there, the way out of the diffusion (+1 up) and the farthest contact level."""
    net: str
    spans: list
    options: list = field(default_factory=list)
    contact: Option = None


@dataclass
class Reach:
    x: float
    cost: float
    column: Column
    gate: Gate = None
    option: Option = None


def landing(x, y, net):
    return ("Metal1", rect(x - LANDING / 2, y - LANDING_LENGTH / 2, x + LANDING / 2, y + LANDING_LENGTH / 2), net)


def riser(x, start, end, net):
    """Metal1 at x from start to end, with a whole landing around end."""
    low, high = min(start, end - LANDING_LENGTH / 2), max(start, end + LANDING_LENGTH / 2)
    return ("Metal1", rect(x - LANDING / 2, low, x + LANDING / 2, high), net)


def square(layer, x, y, size, net):
    return (layer, rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2), net)


def pin_pad(x, y, net):
    return ("Metal2", rect(x - PAD / 2, y - PIN_LENGTH / 2, x + PAD / 2, y + PIN_LENGTH / 2), net)


def contact_options(room, gate):
    """Every contact place on the gate's poly that the fixed shapes leave free, cheapest first. A contact sits on
    a stub of poly from the gate's end, GATE_CONTACT clear of the diffusion or further out."""
    found = []
    for left, right, edge, end, direction, far in gate.spans:
        if right - left >= 2 * POLY_PAD:
            count = int((right - left - POLY_PAD) / (2 * STEP) + 1e-6)
            xs = [snap(left + POLY_PAD / 2 + index * 2 * STEP) for index in range(count + 1)]
        else:
            xs = [snap((left + right) / 2)]
        level = snap(edge + direction * GATE_CONTACT)
        while (far - level) * direction >= -1e-6:
            for x in xs:
                shapes = [("GatPoly", rect(x - POLY_PAD / 2, end, x + POLY_PAD / 2, level), gate.net),
                          square("GatPoly", x, level, POLY_PAD, gate.net),
                          square("Cont", x, level, CONTACT, gate.net),
                          ("Metal1", rect(x - CONTACT_PAD[0] / 2, level - CONTACT_PAD[1] / 2, x + CONTACT_PAD[0] / 2,
                                          level + CONTACT_PAD[1] / 2), gate.net)]
                if not room.away("Activ", shapes[1][1], POLY_TO_ACTIV) or not room.away("Activ", shapes[2][1],
                                                                                        CONTACT_TO_ACTIV):
                    continue
                if all(room.clear(layer, box, net, layer in STRICT) for layer, box, net in shapes):
                    found.append(Option(POLY_COST * abs(level - end), x, level, shapes))
            level = snap(level + direction * STEP)
    found.sort(key=lambda option: option.cost)
    return found


def jumper_ends(left, right, width):
    """The ends of a jumper, lengthened for the Metal2 minimum area where it is short, within the side edges."""
    length = snap(METAL2_AREA / JUMPER)
    if right - left >= length:
        return left, right
    keep = METAL2_SPACE / 2
    start = snap(min(max(keep, (left + right - length) / 2), width - keep - length))
    return start, start + length


class Router:
    """Joins each net's strips and gates with Metal1 risers and one Metal2 jumper, and places the pins."""

    def __init__(self, room, strips, gates):
        self.room, self.strips, self.gates = room, strips, gates
        self.added = []
        self.columns = {net: [Column(strip.x, strip.low, strip.high) for strip in items]
                        for net, items in strips.items()}
        low, high = NMOS_BOTTOM, ROW_HEIGHT - DIFFUSION_FROM_RAIL
        count = int(round((high - low) / STEP))
        middle = ROW_HEIGHT / 2
        # Of levels that cost the same, a jumper takes the one farthest from the channel, which keeps the channel
        # for the gate contacts and the pins.
        self.levels = sorted((snap(low + index * STEP) for index in range(count + 1)), key=lambda y: -abs(y - middle))

    def commit(self, shapes):
        for layer, box, net in shapes:
            self.room.add(layer, box, net)
        self.added += shapes

    def reach_strip(self, strip, level, plan):
        if strip.low - 1e-6 <= level <= strip.high + 1e-6:
            shapes, cost = [landing(strip.x, level, strip.net)], 0.0
        elif level > strip.high:
            shapes, cost = [riser(strip.x, strip.high - STEP, level, strip.net)], level - strip.high
        else:
            shapes, cost = [riser(strip.x, strip.low + STEP, level, strip.net)], strip.low - level
        if not plan.take(self.room, shapes):
            return None
        return Reach(strip.x, cost, Column(strip.x, min(level, strip.low), max(level, strip.high)))

    def reach_gate(self, gate, level, plan):
        options = [gate.contact] if gate.contact is not None else gate.options
        slack = (CONTACT_PAD[1] - LANDING_LENGTH) / 2 + 1e-6
        for option in sorted(options, key=lambda option: option.cost + abs(option.y - level)):
            trial = Plan(plan.shapes)
            if gate.contact is None and not trial.take(self.room, option.shapes, wiring=True):
                continue
            wire = riser(option.x, option.y, level, gate.net)
            if abs(level - option.y) > slack and not trial.take(self.room, [wire]):
                continue
            plan.shapes = trial.shapes
            half = CONTACT_PAD[1] / 2
            column = Column(option.x, min(level, option.y - half), max(level, option.y + half))
            return Reach(option.x, option.cost + abs(level - option.y), column, gate, option)
        return None

    def route(self, net):
        strips, gates = self.strips.get(net, []), self.gates.get(net, [])
        best = None
        for level in self.levels:
            plan, reaches = Plan(), []
            for strip in strips:
                reach = self.reach_strip(strip, level, plan)
                if reach is None:
                    break
                reaches.append(reach)
            if len(reaches) < len(strips):
                continue
            for gate in gates:
                reach = self.reach_gate(gate, level, plan)
                if reach is None:
                    break
                reaches.append(reach)
            if len(reaches) < len(strips) + len(gates):
                continue
            cost = sum(reach.cost for reach in reaches)
            xs = sorted({reach.x for reach in reaches})
            # Reaches closer than a landing's width already overlap in Metal1 and share one via.
            vias = [x for index, x in enumerate(xs) if index == 0 or x - xs[index - 1] >= LANDING]
            if len(vias) > 1:
                left, right = jumper_ends(vias[0] - JUMPER_END, vias[-1] + JUMPER_END, self.room.width)
                jumper = ("Metal2", rect(left, level - JUMPER / 2, right, level + JUMPER / 2), net)
                if not plan.take(self.room, [jumper] + [square("Via1", x, level, VIA, net) for x in vias]):
                    continue
                cost += 0.1 * (right - left)
            if best is None or cost < best[0] - 1e-9:
                best = (cost, plan, reaches)
        if best is None:
            return False
        _, plan, reaches = best
        self.commit(plan.shapes)
        for reach in reaches:
            self.columns.setdefault(net, []).append(reach.column)
            if reach.gate is not None:
                reach.gate.contact = reach.option
        return True

    def pin_options(self, net):
        found = []
        for column in self.columns.get(net, []):
            low, high = snap(column.low - 2 * TAP), snap(column.high + 2 * TAP)
            for index in range(int(round((high - low) / STEP)) + 1):
                y = snap(low + index * STEP)
                shapes, cost = [landing(column.x, y, net)], 0.0
                if y > column.high:
                    shapes.append(riser(column.x, column.high - STEP, y, net))
                    cost = y - column.high
                elif y < column.low:
                    shapes.append(riser(column.x, column.low + STEP, y, net))
                    cost = column.low - y
                found.append((None, Option(cost, column.x, y, shapes)))
        # A pin may also stand on a contact of its own on the poly of a gate that is wired already.
        for gate in self.gates.get(net, []):
            found += [(gate, option) for option in gate.options]
        return found

    def pins(self, nets, placed=None):
        """A pin for each of the nets, on x distinct from each other and from the pins placed already where it can,
        or None where one finds no place."""
        options = {net: self.pin_options(net) for net in nets}
        placed = dict(placed or {})
        middle = ROW_HEIGHT / 2
        for net in sorted(nets, key=lambda net: len(options[net])):
            def rank(item):
                option = item[1]
                spread = min([PIN_PITCH] + [abs(option.x - x) for x, _ in placed.values()])
                return (-round(spread, 2), round(abs(option.y - middle), 1), option.cost, option.x)

            for gate, option in sorted(options[net], key=rank):
                plan = Plan()
                if gate is not None and not plan.take(self.room, option.shapes, wiring=True):
                    continue
                own = [] if gate is not None else option.shapes
                if not plan.take(self.room, own + [square("Via1", option.x, option.y, VIA, net)]):
                    continue
                if not plan.take(self.room, [pin_pad(option.x, option.y, net)], strict=("Metal2",)):
                    continue
                self.commit(plan.shapes)
                if gate is not None and gate.contact is None:
                    gate.contact = option
                placed[net] = (option.x, option.y)
                break
            else:
                return None
        return placed


# Cells

def fit(rows, extra):
    """The cell's width and the shift of the rows into it, the rows centred."""
    spots = rows["nmos"] + rows["pmos"]
    low, high = min(spot.low for spot in spots), max(spot.high for spot in spots)
    span = high - low
    sites = math.ceil((span + 2 * MARGIN) / SITE - 1e-6) + extra
    width = snap(sites * SITE)
    margin = math.floor((width - span) / 2 / GRID + 1e-6) * GRID
    return width, snap(margin - low)


def rails(width):
    return [("Metal1", rect(0, -RAIL_WIDTH / 2, width, RAIL_WIDTH / 2), GROUND),
            ("Metal1", rect(0, ROW_HEIGHT - RAIL_WIDTH / 2, width, ROW_HEIGHT + RAIL_WIDTH / 2), SUPPLY)]


@dataclass
class Placing:
    """One spot in the cell's own x: its row, the strip and gate positions, and its diffusion's bottom and top."""
    kind: str
    spot: Spot
    x: float
    bottom: float
    top: float

    @property
    def device(self):
        return self.spot.part.device

    def strips(self):
        part = self.spot.part
        return [(snap(self.x + offset), net) for offset, net in zip(part.strips, part.nets(self.spot.left))]

    def gates(self):
        """Each gate as (left, right, poly bottom, poly top)."""
        part = self.spot.part
        return [(snap(self.x + left), snap(self.x + right), snap(self.bottom + low), snap(self.bottom + high))
                for (left, right), (low, high) in zip(part.gates, part.ends)]

    def span(self, gate):
        """A contact span of the gate: out of the top of an NMOS, out of the bottom of a PMOS."""
        left, right, low, high = gate
        if self.kind == "nmos":
            return (left, right, self.top, high, 1, PMOS_BOTTOM - GATE_CONTACT)
        return (left, right, self.bottom, low, -1, NMOS_BOTTOM + FINGER + GATE_CONTACT)


def placings(rows, shift):
    found = []
    for kind, bottom in (("nmos", NMOS_BOTTOM), ("pmos", PMOS_BOTTOM)):
        for spot in rows[kind]:
            found.append(Placing(kind, spot, snap(spot.x + shift), bottom, snap(bottom + spot.part.finger)))
    return found


def fixed_shapes(room, places, width):
    """Put the rails, ties and PCells in the room, and give the strips by (row, x) and the rail taps of strips."""
    for layer, box, net in rails(width):
        room.add(layer, box, net)
    room.add("Activ", rect(0, -TAP / 2, width, TAP / 2), GROUND)
    room.add("Activ", rect(0, ROW_HEIGHT - TAP / 2, width, ROW_HEIGHT + TAP / 2), SUPPLY)
    strips = {}
    for place in places:
        last = place.x + place.spot.part.strips[-1]
        room.add("Activ", rect(place.x - TAP / 2, place.bottom, last + TAP / 2, place.top), None)
        for x, net in place.strips():
            room.add("Metal1", rect(x - CONTACT / 2, place.bottom, x + CONTACT / 2, place.top), net)
            strip = strips.setdefault((place.kind, x), Strip(net, x, place.bottom, place.top))
            strip.high = max(strip.high, place.top)
        for left, right, low, high in place.gates():
            room.add("GatPoly", rect(left, low, right, high), place.device.gate)

    taps = []
    for (kind, x), strip in strips.items():
        if kind == "nmos" and strip.net == GROUND:
            taps.append(("Metal1", rect(x - CONTACT / 2, 0, x + CONTACT / 2, strip.low + STEP), GROUND))
        elif kind == "pmos" and strip.net == SUPPLY:
            taps.append(("Metal1", rect(x - CONTACT / 2, strip.high - STEP, x + CONTACT / 2, ROW_HEIGHT), SUPPLY))
    for shape in taps:
        room.add(*shape)
    return strips, taps


def poly(room, places):
    """Bars that join a folded device's gates, and poly that joins an NMOS gate to a PMOS gate of its net straight
    across the channel. Returns the shapes and the gates, each group of joined gates once."""
    shapes, group = [], {}
    for index, place in enumerate(places):
        gates = place.gates()
        joined = Gate(place.device.gate, [place.span(gate) for gate in gates])
        for number in range(len(gates)):
            group[(index, number)] = joined
        if len(gates) > 1:
            if place.kind == "nmos":
                bar = rect(gates[0][0], place.top + BAR_TO_ACTIV, gates[-1][1], place.top + GATE_CONTACT + POLY_PAD / 2)
            else:
                bar = rect(gates[0][0], place.bottom - GATE_CONTACT - POLY_PAD / 2, gates[-1][1],
                           place.bottom - BAR_TO_ACTIV)
            shapes.append(("GatPoly", bar, place.device.gate))

    lower = [(index, number, gate) for index, place in enumerate(places) if place.kind == "nmos"
             for number, gate in enumerate(place.gates())]
    upper = [(index, number, gate) for index, place in enumerate(places) if place.kind == "pmos"
             for number, gate in enumerate(place.gates())]
    for index, number, (left, right, _, end) in lower:
        net = places[index].device.gate
        for other, other_number, (other_left, other_right, start, _) in upper:
            if places[other].device.gate != net:
                continue
            if not joinable((left, right), (other_left, other_right)):
                continue
            join = ("GatPoly", rect(max(left, other_left), end, min(right, other_right), start), net)
            if not room.clear(*join):
                continue
            shapes.append(join)
            first, second = group[(index, number)], group[(other, other_number)]
            if first is not second:
                first.spans += second.spans
                for key, value in group.items():
                    if value is second:
                        group[key] = first
    for shape in shapes:
        room.add(*shape)
    unique = []
    for gate in group.values():
        if all(gate is not other for other in unique):
            unique.append(gate)
    return shapes, unique


# Wiring is tried at up to this many sites more than the rows need
WIDER = 3


def plan_cell(description, places, width):
    """Everything the cell draws but its PCells and ties, as (layer, box, net), and its pins."""
    room = Room(width)
    strips, taps = fixed_shapes(room, places, width)
    bars, groups = poly(room, places)
    room.freeze()

    signal, gates = {}, {}
    for strip in strips.values():
        if strip.net not in (GROUND, SUPPLY):
            signal.setdefault(strip.net, []).append(strip)
    for gate in groups:
        gate.options = contact_options(room, gate)
        gates.setdefault(gate.net, []).append(gate)

    def parts(net):
        return len(signal.get(net, [])) + len(gates.get(net, []))

    wired = sorted((net for net in set(signal) | set(gates) if parts(net) > 1), key=lambda net: (-parts(net), net))
    ports = [port for port in description.ports if port not in (GROUND, SUPPLY)]
    # A net that finds no way goes first at the next try, until an order comes round again. Where the wiring leaves
    # a port no room for its pin, the inputs take their pins first, and then all ports.
    inputs = [port for port in ports if port in gates]
    for early in ([], inputs, ports):
        order, seen = list(wired), set()
        while tuple(order) not in seen:
            seen.add(tuple(order))
            room.reset()
            for gate in groups:
                gate.contact = None
            router = Router(room, signal, gates)
            pins = router.pins(early)
            if pins is None:
                break
            failed = next((net for net in order if not router.route(net)), None)
            if failed is not None:
                order = [failed] + [net for net in order if net != failed]
                continue
            pins = router.pins([port for port in ports if port not in early], pins)
            grown = small_metal(room, list(strips.values())) if pins is not None else None
            if grown is None:
                break
            return taps + bars + router.added + grown, pins
    raise Unroutable(f"{description.name}: no wiring found at a width of {width} um")


def small_metal(room, strips):
    """Metal1 that brings each piece under the minimum area up to it, grown out of the piece along one of its
    strips, or None where none can grow."""
    pieces = db.Region()
    for box, _ in room.shapes["Metal1"]:
        pieces.insert(db.Box(*box))
    added = []
    for piece in pieces.merged().each():
        short = METAL1_AREA * 1e6 - piece.area()
        if short <= 0:
            continue
        frame = piece.bbox()
        inside = [strip for strip in strips if frame.contains(db.Point(nm(strip.x), nm((strip.low + strip.high) / 2)))]
        length = snap(short / 1e6 / CONTACT + STEP)
        for strip in inside:
            top, bottom = frame.top / 1000, frame.bottom / 1000
            left, right = strip.x - CONTACT / 2, strip.x + CONTACT / 2
            grown = [("Metal1", rect(left, top - STEP, right, top + length), strip.net),
                     ("Metal1", rect(left, bottom - length, right, bottom + STEP), strip.net)]
            shape = next((shape for shape in grown if room.clear(*shape)), None)
            if shape is not None:
                room.add(*shape)
                added.append(shape)
                break
        else:
            return None
    return added


def planned(description, arrangements):
    """The width, the places, the shapes and the pins of the first arrangement that can be wired."""
    refusal = None
    for rows in arrangements:
        for extra in range(WIDER):
            width, shift = fit(rows, extra)
            places = placings(rows, shift)
            try:
                return (width, places, *plan_cell(description, places, width))
            except Unroutable as error:
                refusal = error
    raise refusal


def draw_logic(layout, description):
    """Draw one row cell of cells.LOGIC from its description, and return it as a Drawn."""
    check(description)
    width, places, shapes, pins = planned(description, arrange(layout, description))

    sheet = Sheet(layout.create_cell(description.name))
    devices = {}
    for place in places:
        part = place.spot.part
        devices[part.device.name] = place_device(sheet, part.device.name, part.device.kind, part.finger, part.device.l,
                                                 part.fingers, place.x, place.bottom)
    for layer, box, _ in shapes + rails(width):
        sheet.box(layer, *(value / 1000 for value in box))

    # Ties, wells and oxide
    for index in range(round(width / SITE)):
        x = snap((index + 0.5) * SITE)
        sheet.square("Cont", x, 0, CONTACT)
        sheet.square("Cont", x, ROW_HEIGHT, CONTACT)
    sheet.box("Activ", 0, -TAP / 2, width, TAP / 2)
    sheet.box("Activ", 0, ROW_HEIGHT - TAP / 2, width, ROW_HEIGHT + TAP / 2)
    sheet.box("pSD", -PSD_OVER_TAP, -TAP / 2 - PSD_OVER_TAP, width + PSD_OVER_TAP, TAP / 2 + PSD_OVER_TAP)
    sheet.box("pSD", 0, PMOS_BOTTOM - PMOS_PSD_OVER_GATE, width, ROW_HEIGHT - TAP / 2 - PSD_TO_NTAP)
    sheet.box("NWell", -BAND_PAST_SIDE, PMOS_BOTTOM - WELL_TO_DIFFUSION, width + BAND_PAST_SIDE,
              ROW_HEIGHT + TAP / 2 + NWELL_OVER_TAP)
    sheet.box("ThickGateOx", -BAND_PAST_SIDE, -TAP / 2 - OXIDE_OVER_TAP, width + BAND_PAST_SIDE,
              ROW_HEIGHT + TAP / 2 + OXIDE_OVER_TAP)

    # Pins
    # The rail pins take the site middle farthest from the signal pins, which leaves those x to the Metal4 lines.
    outline = db.DBox(0, 0, width, ROW_HEIGHT)
    found = {net: ("Metal2", x, y) for net, (x, y) in pins.items()}
    middles = [snap((index + 0.5) * SITE) for index in range(round(width / SITE))]
    rail_x = max(middles, key=lambda x: (round(min([width] + [abs(x - other) for other, _ in pins.values()]), 3),
                                         -abs(x - width / 2)))
    for net, y in ((GROUND, 0.0), (SUPPLY, ROW_HEIGHT)):
        if net in description.ports:
            found[net] = ("Metal1", rail_x, y)
    label_pins(sheet, description, found, outline)
    return Drawn(sheet.cell, found, outline, None, devices)
