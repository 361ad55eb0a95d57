"""Draw one cell of rodmin.cells into a GDS: klayout -zz -r rodmin/layout/draw.py -rd cell=NAME -rd output=PATH."""

import math
from dataclasses import dataclass
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from rodmin import cells  # noqa: E402
from rodmin.layout.primitives import (  # noqa: E402
    BAR_TO_ACTIV, CLEARANCE, CONTACT, CONTACT_PITCH, GATE_CONTACT_DROP, GATE_OVERLAP, GRID, LAYERS, METAL2_SPACE,
    NWELL_OVER_TAP, PAD, POLY_OVER_CONTACT, TAP, TAPS, THICK_OXIDE_OVER, TRACK, TRACK_PITCH, TRACK_RISE, WIRE, Drawn,
    Sheet, Track, fold, folded_row, guard_ring, label_pins, mirror, pair_row, place_device, snap, unit_array,
)
from rodmin.layout.logic import draw_logic  # noqa: E402


DUMMIES = ("MD1", "MD2")

# Dummy's outer strip to the reset device's drain strip: the diffusion space with room for the booster input's
# Metal2 end beside the OUT track
RESET_OFFSET = TAP + 0.3

# Metal2 under a via stack runs this far along its track, for the Metal2 minimum area
STACK_PAD = 0.6

# Booster devices fold into fingers no wider than this. At the provisional sizes it keeps the booster within the
# height of the lta's pair ring without folding MP.
BOOSTER_FINGER = 1.2

# OUT's Metal3 pad in the gap of the VDD line runs this long along y, for the Metal3 minimum area
OUT_LANDING = 0.47

# Metal1 of a strip that no track takes runs at least this far up, for the Metal1 minimum area of 0.09 um2
LONE_STRIP = 0.5


def other_side(device, net):
    return device.source if net == device.drain else device.drain


def draw_booster(layout, description, offset=0.0):
    """The keeper booster with IN, RST and VSS on its left edge, which faces the pair, and S on its right edge. The
    IN pin sits offset above the cell's vertical middle, or as near to it as MK's input strip reaches."""
    sheet = Sheet(layout.create_cell(description.name))
    low, high, switch, pullup = (description.device(name) for name in ("MN", "MP", "MS", "MK"))
    supply, ground = high.bulk, low.bulk
    if low.kind != "nmos" or any(device.kind != "pmos" or device.bulk != supply for device in (high, switch, pullup)):
        raise ValueError(f"{description.name}: MN must be an nmos, and MP, MS and MK pmos devices on the bulk {supply}")
    if low.source != ground:
        raise ValueError(f"{description.name}: MN must source into its bulk {ground}")
    if (low.gate, low.drain) != (high.gate, high.drain):
        raise ValueError(f"{description.name}: MN and MP must share their gate and drain as one inverter")
    sense, output = high.gate, high.drain
    if high.source != supply or supply not in (switch.drain, switch.source):
        raise ValueError(f"{description.name}: MP and MS must source from {supply}")
    keep = other_side(switch, supply)
    if {pullup.drain, pullup.source} != {sense, keep} or pullup.gate != output:
        raise ValueError(f"{description.name}: MK must pull {sense} up from {keep} under the gate {output}")

    # Folding
    # Each device takes the orientation that lets it share a strip with the device before it, or else the one
    # that offers the next device a strip to share.
    fingers = {device.name: fold(device.w, BOOSTER_FINGER) for device in (low, high, switch, pullup)}
    parts, previous = [], None
    for device, near, far in ((pullup, sense, keep), (switch, keep, supply), (high, supply, output)):
        count = fingers[device.name]
        finger = device.w / count
        if previous is not None and previous[0] == near and math.isclose(previous[1], finger):
            left = near
        else:
            left = far if count % 2 == 0 else near
        parts.append((device, count, left))
        previous = (left if count % 2 == 0 else ({near, far} - {left}).pop(), finger)
    row = folded_row(sheet, parts, 0, 0)
    placed = {part.device.name: part for part in row}
    strips = {}
    for part in row:
        for x, net in part.strips:
            strips.setdefault(x, (net, min(other.placed.finger for other in row
                                            if other.placed.left <= x <= other.placed.right) / 2))

    # Track levels
    # IN runs below the row and S above it, RST one pitch under IN, and KEEP one pitch over S when its strips
    # are not one shared strip.
    height = max(device.w / fingers[device.name] for device in (low, high, switch, pullup))
    gate_y = -GATE_CONTACT_DROP
    reset_y = snap(gate_y - TRACK_PITCH)
    output_y = snap(height + GATE_CONTACT_DROP)
    keeps = sorted(x for x, (net, _) in strips.items() if net == keep)
    keep_y = snap(output_y + TRACK_PITCH) if len(keeps) > 1 else None
    reach = CONTACT / 2 + POLY_OVER_CONTACT
    vias = {sense: [], output: [], keep: []}

    # Strips to their levels
    for x, (net, middle) in strips.items():
        if net == sense:
            sheet.wire("Metal1", x, middle, x, gate_y, WIRE)
            sheet.via1(x, gate_y)
            vias[sense].append(x)
        elif net == output:
            sheet.wire("Metal1", x, middle, x, output_y, WIRE)
            sheet.via1(x, output_y)
            vias[output].append(x)
        elif net == keep and keep_y is not None:
            sheet.wire("Metal1", x, middle, x, keep_y, WIRE)
            sheet.via1(x, keep_y)
            vias[keep].append(x)
        elif net == keep:
            # The PCell's strip metal alone is under the Metal1 minimum area on fingers under 0.57 um.
            sheet.box("Metal1", x - WIRE / 2, 0, x + WIRE / 2, max(2 * middle, LONE_STRIP))

    # MK's gate contact above the row, over an input strip, which runs down only
    pull = placed[pullup.name]
    gates = pull.placed.gates
    contact_x = next(x for x, net in pull.strips if net == sense)
    sheet.box("GatPoly", min(gates[0].left, contact_x - reach), pull.placed.finger + BAR_TO_ACTIV,
              max(gates[-1].right, contact_x + reach), output_y + reach)
    sheet.poly_contact(contact_x, output_y, (PAD, PAD))
    sheet.via1(contact_x, output_y)
    vias[output].append(contact_x)

    # Gate contacts of MS and MP below the row, where none of their strips runs
    contacts = {}
    for device in (switch, high):
        gates = placed[device.name].placed.gates
        x = snap(gates[0].center().x)
        sheet.box("GatPoly", min(gates[0].left, x - reach), gate_y - reach, max(gates[-1].right, x + reach),
                  -BAR_TO_ACTIV)
        sheet.poly_contact(x, gate_y, (PAD, PAD))
        contacts[device.name] = x
    reset_x = contacts[switch.name]
    sheet.wire("Metal1", reset_x, gate_y, reset_x, reset_y, WIRE)
    sheet.via1(reset_x, reset_y)
    sheet.via1(contacts[high.name], gate_y)
    vias[sense].append(contacts[high.name])

    # Closed ntap ring, supply strips up to it
    inside = sheet.extent("Activ", "GatPoly", "Metal1").enlarged(CLEARANCE, CLEARANCE)
    ring = guard_ring(sheet, inside, "ntap")
    for x, (net, middle) in strips.items():
        if net == supply:
            sheet.wire("Metal1", x, middle, x, ring.inner.top, WIRE)

    # MN beyond the well in a ptap ring of its own, the ring's spare width all on its far side
    start = snap(ring.bound.right + NWELL_OVER_TAP + TAP)
    count = fingers[low.name]
    first = snap(start + CLEARANCE + PAD / 2)
    tied = folded_row(sheet, [(low, count, output)], first, 0)[0]
    gates = tied.placed.gates
    sheet.box("GatPoly", min(gates[0].left, first - reach), gate_y - reach, max(gates[-1].right, first + reach),
              -BAR_TO_ACTIV)
    sheet.poly_contact(first, gate_y, (PAD, PAD))
    sheet.via1(first, gate_y)
    vias[sense].append(first)
    for x, net in tied.strips:
        if net == output:
            sheet.wire("Metal1", x, tied.placed.finger / 2, x, output_y, WIRE)
            sheet.via1(x, output_y)
            vias[output].append(x)
    end = snap(max(tied.placed.right, tied.placed.strips[-1] + PAD / 2) + CLEARANCE)
    spare = -round((end - start + TAP) / GRID) % round(CONTACT_PITCH / GRID)
    tie = guard_ring(sheet, db.DBox(start, inside.bottom, snap(end + spare * GRID), inside.top), "ptap")
    for x, net in tied.strips:
        if net == ground:
            sheet.wire("Metal1", x, tied.placed.finger / 2, x, tie.inner.bottom, WIRE)
    outline = db.DBox(ring.bound.left, ring.bound.bottom, tie.outer.right + THICK_OXIDE_OVER, ring.bound.top)

    # IN pin on MK's first input strip, nearest to the asked height that the strip reaches
    pin_x = min(vias[sense])
    lowest, highest = gate_y, snap(pull.placed.finger - PAD / 2)
    pin_y = snap(min(max(outline.center().y + offset, lowest), highest))
    sheet.wire("Metal2", pin_x, gate_y, pin_x, pin_y, PAD)
    if pin_y - gate_y >= TRACK_PITCH - 1e-6:
        sheet.via1(pin_x, pin_y)
        sheet.wire("Metal1", pin_x, gate_y, pin_x, pin_y, PAD)

    # Tracks
    supply_y = ring.centre.top
    sheet.via1(tie.centre.left, supply_y, lower=False)
    tracks = [Track(sense, "Metal2", gate_y, min(vias[sense]) - PAD / 2, max(vias[sense]) + PAD / 2),
              Track(output, "Metal2", output_y, min(vias[output]) - PAD / 2, outline.right)]
    if keep_y is not None:
        tracks.append(Track(keep, "Metal2", keep_y, min(vias[keep]) - PAD / 2, max(vias[keep]) + PAD / 2))
    tracks += [Track(switch.gate, "Metal2", reset_y, outline.left, reset_x + PAD / 2),
               Track(ground, "Metal2", supply_y, outline.left, tie.centre.left + PAD / 2),
               Track(sense, "Metal2", pin_y, outline.left, pin_x + PAD / 2)]
    for track in tracks:
        track.draw(sheet)

    # Pins
    pins = {sense: ("Metal2", outline.left, pin_y), switch.gate: ("Metal2", outline.left, reset_y),
            ground: ("Metal2", outline.left, supply_y), output: ("Metal2", outline.right, output_y),
            supply: ("Metal1", ring.centre.center().x, ring.centre.bottom)}
    sheet.cover_thick_oxide()
    label_pins(sheet, description, pins, outline)
    devices = {name: part.placed for name, part in placed.items()}
    devices[low.name] = tied.placed
    return Drawn(sheet.cell, pins, outline, ring, devices)


def booster_x(shift, side, x):
    """Where x of a booster lands in the lta cell. Its pins face the pair, so the left booster is mirrored."""
    return snap(shift - x if side == "left" else shift + x)


def free_level(drawn, y, x):
    """The level nearest to y where a via stack on the ring wall at x, with its Metal2 run STACK_PAD inwards to the
    right, keeps the Metal2 space from the drawn cell's own Metal2."""
    layout = drawn.cell.layout()
    metal = db.Region(drawn.cell.begin_shapes_rec(layout.layer(*LAYERS["Metal2"])))
    low, high = drawn.ring.centre.bottom + PAD, drawn.ring.centre.top - PAD
    for step in range(round((high - low) / GRID) + 1):
        for level in (snap(y + step * GRID), snap(y - step * GRID)):
            stack = db.DBox(x - PAD / 2, level - TRACK / 2, x + STACK_PAD + TRACK / 2, level + TRACK / 2)
            clearance = stack.enlarged(METAL2_SPACE - 0.001, METAL2_SPACE - 0.001)
            if low <= level <= high and (metal & db.Region(clearance.to_itype(layout.dbu))).is_empty():
                return level
    raise ValueError(f"{drawn.cell.name}: no free level on the ring wall at {x} um for a via stack")


@dataclass
class LtaAccess:
    """Where the tiler reaches a drawn lta cell, in the cell's own um. Each input is reached from below on its own
    gate track, and its Metal4 runs on up to the higher of the two gate tracks, so that both inputs cross RST and
    each other's track once. OUT rises through the gap in the VDD line, RST is reached from below at the middle,
    VDD on the booster walls between the two Metal3 lines and VSS on the ring's bottom side."""
    cell: db.Cell
    inputs: dict
    stub: float
    out: tuple
    reset: tuple
    walls: list
    supply: tuple
    ground: tuple
    boosters: dict
    outline: db.DBox


def draw_lta(layout, description):
    return draw_lta_access(layout, description).cell


def draw_lta_access(layout, description):
    sheet = Sheet(layout.create_cell(description.name))
    first, second, left_reset, right_reset = (description.device(name) for name in ("M1", "M2", "M3", "M4"))
    dummies = [device for device in description.devices if device.name in DUMMIES]
    ground = first.bulk

    # Matched pair row
    # Each input has one track next to the row and one further out, and each passes OUT and RST once.
    above, below = [first.drain, first.source, second.drain], [first.gate, None, second.gate]
    row = pair_row(sheet, first, second, dummies, above=above, below=below)
    rise = row.track(first.source, "above")

    # Reset devices at the two ends, drains on the vertical joins of the inputs
    gate_row = -GATE_CONTACT_DROP
    reset_y = row.levels["below"][below.index(None)]
    joins, resets = {}, []
    for side, device, reset in (("left", first, left_reset), ("right", second, right_reset)):
        sign = -1 if side == "left" else 1
        edge = row.left if side == "left" else row.right
        x = snap(edge + sign * RESET_OFFSET)
        placed = place_device(sheet, reset.name, reset.kind, reset.w / reset.fingers, reset.l, 1, x, 0,
                              anchor=-1 if side == "left" else 0)
        # Gate contact under the source strip, away from the input join
        gate = placed.gates[0]
        gate_x = placed.strips[0] if side == "left" else placed.strips[-1]
        reach = CONTACT / 2 + POLY_OVER_CONTACT
        sheet.box("GatPoly", min(gate.left, gate_x - reach), gate_row - reach, max(gate.right, gate_x + reach),
                  gate.bottom + GATE_OVERLAP)
        sheet.poly_contact(gate_x, gate_row)
        sheet.wire("Metal1", gate_x, gate_row, gate_x, reset_y, WIRE)
        sheet.via1(gate_x, reset_y)
        sheet.wire("Metal2", gate_x - STACK_PAD / 2, reset_y, gate_x + STACK_PAD / 2, reset_y, TRACK)
        sheet.via2(gate_x, reset_y)
        joins[device.drain] = x
        resets.append((placed, sign))

    # Input joins: drain track above to gate track below
    # Both joins span all track levels and all input tracks run from join to join. INA and INB then have the same
    # length beside RST and OUT and the same crossings, which the reset edge needs to within a few hundredths of fF.
    span = (min(joins.values()) - PAD / 2, max(joins.values()) + PAD / 2)
    top, bottom = row.levels["above"][-1], row.levels["below"][-1]
    for net, x in joins.items():
        high, low = row.track(net, "above"), row.track(net, "below")
        for track in (high, low):
            track.left, track.right = span
            sheet.via1(x, track.y)
        sheet.wire("Metal1", x, bottom, x, top, WIRE)
        for end in (top, bottom):
            sheet.square("Metal1", x, end, PAD)
    for track in row.above + row.below:
        track.draw(sheet)

    # Closed ptap ring, dummy gates and reset sources tied to it
    inside = sheet.extent("Activ", "GatPoly", "Metal1")
    ring = guard_ring(sheet, inside.enlarged(CLEARANCE, CLEARANCE), "ptap")
    for net, x, y in row.ties:
        if net != ground:
            raise ValueError(f"dummy gates tie to the {ground} ring, not to {net}")
        sheet.wire("Metal1", x, y, x, ring.inner.bottom, WIRE)
    for placed, sign in resets:
        strip = placed.strips[0] if sign < 0 else placed.strips[-1]
        wall = ring.inner.left if sign < 0 else ring.inner.right
        sheet.wire("Metal1", strip, placed.y + placed.height / 2, wall, placed.y + placed.height / 2, CONTACT)

    # Boosters on both sides, the left one mirrored, each centred on the pair ring
    entry = snap(row.top / 2)
    if min(row.levels["above"][0] - entry, entry - row.levels["below"][0]) < TRACK_PITCH - 1e-6:
        raise ValueError(f"the pair row is too low at {row.top} um for the booster inputs to enter between its tracks")
    booster = draw_booster(layout, description.instances[0].cell, entry - ring.centre.center().y)
    pins = booster.pins
    lift = snap(entry - pins["IN"][2])
    placements = []
    for instance, side in zip(description.instances, ("left", "right")):
        if side == "left":
            shift = snap(ring.outer.left - NWELL_OVER_TAP + booster.outline.left)
            sheet.place(booster.cell, shift, lift, mirror=True)
        else:
            shift = snap(ring.outer.right + NWELL_OVER_TAP - booster.outline.left)
            sheet.place(booster.cell, shift, lift)
        where = {port: (booster_x(shift, side, x), lift + y) for port, (_, x, y) in pins.items()}
        placements.append((instance, side, where, shift))

    # Booster pins to the pair
    # RST crosses in Metal3 over the free level between the gate tracks. In Metal2 beside both gate tracks it put
    # about 5 fF on each input, and its falling edge pulled the inputs to -0.5 V.
    reset_net = left_reset.gate
    ends = []
    for instance, side, where, shift in placements:
        nets = instance.nets
        sign = -1 if side == "left" else 1
        input_x, input_y = where["IN"]
        join = joins[nets["IN"]]
        sheet.wire("Metal2", input_x, input_y, join, input_y, TRACK)
        sheet.via1(join, input_y)
        reset_x, reset_pin = where["RST"]
        reset_x = snap(reset_x + sign * TRACK / 2)
        sheet.wire("Metal2", reset_x, reset_pin, reset_x, reset_y, TRACK)
        sheet.via2(reset_x, reset_y)
        ends.append(reset_x)

        # Booster ground to the pair ring's wall, down to its corner where the booster stands higher
        ground_x, ground_y = where["VSS"]
        wall = ring.centre.left if sign < 0 else ring.centre.right
        level = min(ground_y, ring.centre.top)
        sheet.wire("Metal2", ground_x, ground_y, wall, ground_y, TRACK)
        sheet.wire("Metal2", wall, ground_y, wall, level, TRACK)
        sheet.via1(wall, level, lower=False)
    sheet.wire("Metal3", min(ends), reset_y, max(ends), reset_y, TRACK)

    # Supply across the pair in Metal3
    # The pair's tracks are symmetric about the middle of the row, with INA on one side where INB is on the other.
    # Every crossing keeps to that symmetry, or the extraction loads one input more. VDD runs over the OUT track,
    # which mirrors RST's free level, and over the middle of the row, and both booster walls take it on a via stack
    # at a free level nearby. The line over the middle shields the upper tracks from RST. Without it the extracted
    # cell had 0.029 fF more from RST on INA than on INB, and 0.024 fF more from VDD on INB.
    over_out = rise.y
    if not math.isclose(reset_y + over_out, 2 * entry, abs_tol=1e-6):
        raise ValueError(f"RST at {reset_y} um and OUT at {over_out} um are not symmetric about the row's middle")
    crossings = (over_out, entry)
    wall = booster.ring.centre.left
    level = snap(lift + free_level(booster, over_out - lift, wall))
    ends = []
    for instance, side, where, shift in placements:
        x, inward = booster_x(shift, side, wall), booster_x(shift, side, wall + STACK_PAD)
        sheet.wire("Metal2", inward, level, x, level, TRACK)
        sheet.via1(x, level, lower=False)
        sheet.via2(x, level)
        sheet.wire("Metal3", x, min(level, *crossings), x, max(level, *crossings), TRACK)
        ends.append(x)
    # The line over OUT parts at the middle, where OUT rises through a via stack to the tiler's Metal4. The gap
    # sits on the cell's axis, so both inputs keep the same crossings.
    middle = snap((row.left + row.right) / 2)
    gap = snap(PAD / 2 + METAL2_SPACE + TRACK / 2)
    sheet.wire("Metal3", min(ends), over_out, middle - gap, over_out, TRACK)
    sheet.wire("Metal3", middle + gap, over_out, max(ends), over_out, TRACK)
    sheet.wire("Metal3", min(ends), entry, max(ends), entry, TRACK)
    sheet.via2(middle, over_out)
    sheet.box("Metal3", middle - PAD / 2, over_out - OUT_LANDING / 2, middle + PAD / 2, over_out + OUT_LANDING / 2)

    # Ports
    # SA and SB leave at the two outer edges, as far from the other input as the cell allows.
    booster_nets = description.instances[0].nets
    labels = {
        first.drain: ("Metal2", joins[first.drain], row.track(first.drain, "above").y),
        second.drain: ("Metal2", joins[second.drain], row.track(second.drain, "above").y),
        first.source: ("Metal2", middle, rise.y),
        reset_net: ("Metal3", middle, reset_y),
        booster_nets["VDD"]: ("Metal3", middle, entry),
        ground: ("Metal1", middle, ring.centre.bottom),
    }
    for instance, side, where, shift in placements:
        x, y = where["S"]
        labels[instance.nets["S"]] = ("Metal2", x + (TRACK / 2 if side == "left" else -TRACK / 2), y)
    sheet.cover_thick_oxide()
    for port in description.ports:
        layer, x, y = labels[port]
        sheet.label(layer, port, x, y)
    inputs = {net: (joins[net], row.track(net, "below").y) for net in joins}
    walls = sorted(ends)
    return LtaAccess(sheet.cell, inputs, max(y for _, y in inputs.values()), (middle, over_out), (middle, reset_y),
                     walls, (entry, over_out), (ring.outer.left, ring.outer.right, ring.centre.bottom),
                     {instance.nets["S"]: labels[instance.nets["S"]][1:] for instance, *_ in placements},
                     sheet.cell.dbbox())


def draw_mirror(layout, description):
    sheet = Sheet(layout.create_cell(description.name))
    group = description.matched[0]
    diode, output = (description.device(name) for name in group.devices)
    drawn = mirror(sheet, diode, output, [description.device(name) for name in group.dummies])
    if drawn.ring.tap != group.ring:
        raise ValueError(f"{description.name}: drawn in a {drawn.ring.tap} ring, declared {group.ring}")
    sheet.cover_thick_oxide()
    label_pins(sheet, description, drawn.pins, drawn.outline)
    return sheet.cell


# Metal1 space between the drain line of one array row and the source line of the next
ROW_GAP = 0.25


def draw_unit(layout, name, device, tied):
    """One unit device: its gates joined below with a contact under the first drain strip, its source strips down to
    a source line as wide as the cell, and its drain strips up to a drain line. A tied cell also joins its drain line
    and its gate to the source. Returns the cell, its gate and drain pins and the height of its source line."""
    if device.fingers % 2:
        raise ValueError(f"{device.name}: a unit needs an even finger count so that both outer strips are sources")
    sheet = Sheet(layout.create_cell(name))
    placed = place_device(sheet, device.name, device.kind, device.w / device.fingers, device.l, device.fingers,
                          TAP / 2, 0)
    frame = sheet.cell.dbbox()
    sources, drains = placed.strips[0::2], placed.strips[1::2]
    contact_y = -GATE_CONTACT_DROP
    source_y = snap(contact_y - TRACK_PITCH)
    drain_y = snap(placed.height + TRACK_RISE)
    middle = placed.height / 2

    # Gates
    sheet.box("GatPoly", placed.gates[0].left, contact_y - CONTACT / 2 - POLY_OVER_CONTACT, placed.gates[-1].right,
              -BAR_TO_ACTIV)
    gate_x = drains[0]
    sheet.poly_contact(gate_x, contact_y, (PAD, PAD))

    # Source line
    sheet.wire("Metal1", frame.left + WIRE / 2, source_y, frame.right - WIRE / 2, source_y, WIRE)
    for strip in sources:
        sheet.wire("Metal1", strip, middle, strip, source_y, WIRE)

    # Drain line
    last = sources[-1] if tied else drains[-1]
    sheet.wire("Metal1", drains[0], drain_y, last, drain_y, WIRE)
    for strip in drains + ([sources[-1]] if tied else []):
        sheet.wire("Metal1", strip, middle, strip, drain_y, WIRE)
    if tied:
        sheet.wire("Metal1", gate_x, contact_y, gate_x, source_y, WIRE)
    return sheet.cell, {"gate": (gate_x, contact_y), "drain": (drains[0], drain_y), "source": source_y}


def draw_unit_array(layout, description):
    sheet = Sheet(layout.create_cell(description.name))
    rows, columns = cells.ARRAY["rows"], cells.ARRAY["columns"]
    live = [description.device(f"MU{row}_{column}") for row in range(rows) for column in range(columns)]
    dummies = [device for device in description.devices if device not in live]
    if len(dummies) != (rows + 2) * (columns + 2) - rows * columns:
        raise ValueError(f"{description.name}: {len(dummies)} dummies do not ring {rows} by {columns} units")
    unit = live[0]
    for device in live + dummies:
        if (device.kind, device.w, device.l, device.fingers) != (unit.kind, unit.w, unit.l, unit.fingers):
            raise ValueError(f"{description.name}: {device.name} differs from the unit {unit.name}")
    ground = unit.source
    if any({device.source, device.bulk} != {ground} for device in live) or any(
            set(device.nets) != {ground} for device in dummies):
        raise ValueError(f"{description.name}: units must source into {ground} and dummies be tied to it")
    bias = {device.gate for device in live}
    if len(bias) != 1:
        raise ValueError(f"{description.name}: the units' gates are on {sorted(bias)}, not on one bias net")
    bias = bias.pop()

    # Cells on the pitch
    unit_cell, pins = draw_unit(layout, f"{description.name}_unit", unit, tied=False)
    dummy_cell, _ = draw_unit(layout, f"{description.name}_dummy", unit, tied=True)
    frame = unit_cell.dbbox()
    array = unit_array(sheet, unit_cell, rows, columns, (frame.width(), frame.height() + ROW_GAP), dummy_cell)

    # Row lines and bias tracks
    # Each row's drain track runs right to the outline, and its gate track runs left over the dummy column, where
    # one Metal2 riser joins the gate tracks of all rows.
    gate_x, gate_y = pins["gate"]
    drain_x, drain_y = pins["drain"]
    riser = snap(array.dummies[(0, -1)].x + gate_x)
    drain_tracks, gate_levels = {}, []
    for row in range(rows):
        nets = {description.device(f"MU{row}_{column}").drain for column in range(columns)}
        if len(nets) != 1:
            raise ValueError(f"{description.name}: row {row} drains into {sorted(nets)}, not one row line")
        shifts = [array.live[(row, column)] for column in range(columns)]
        for shift in shifts:
            sheet.via1(shift.x + drain_x, shift.y + drain_y)
            sheet.via1(shift.x + gate_x, shift.y + gate_y)
        level = snap(shifts[0].y + gate_y)
        sheet.wire("Metal2", riser, level, shifts[-1].x + gate_x, level, TRACK)
        gate_levels.append(level)
        net = nets.pop()
        drain_tracks[net] = Track(net, "Metal2", snap(shifts[0].y + drain_y), shifts[0].x + drain_x - PAD / 2, 0)
    sheet.wire("Metal2", riser, min(gate_levels), riser, max(gate_levels), TRACK)

    # Closed ptap ring, source lines tied to it at both sides
    inside = sheet.extent("Activ", "GatPoly", "Metal1")
    ring = guard_ring(sheet, inside.enlarged(CLEARANCE, CLEARANCE), TAPS[unit.kind])
    for row in range(-1, rows + 1):
        level = array.dummies[(row, -1)].y + pins["source"]
        sheet.wire("Metal1", ring.inner.left, level, array.box.left, level, WIRE)
        sheet.wire("Metal1", array.box.right, level, ring.inner.right, level, WIRE)

    # Pins
    outline = ring.bound
    found = {bias: ("Metal2", riser, snap(sum(gate_levels) / len(gate_levels))),
             ground: ("Metal1", ring.centre.left, ring.centre.center().y)}
    for net, track in drain_tracks.items():
        track.right = outline.right
        track.draw(sheet)
        found[net] = ("Metal2", outline.right, track.y)
    sheet.cover_thick_oxide()
    label_pins(sheet, description, found, outline)
    return sheet.cell


def draw_tapped(sheet, device, x):
    """One device from x in a closed ring of the tap its kind needs: source tied to the ring, drain and gate on
    Metal2 tracks out to the ring's right edge. Returns the ring and the pins."""
    if device.fingers != 1:
        raise ValueError(f"{device.name}: a ring test device has one finger")
    placed = place_device(sheet, device.name, device.kind, device.w, device.l, 1, x + TAP / 2, 0)
    source, drain = placed.strips
    gate = placed.gates[0]
    gate_x, gate_y = snap(gate.center().x), -GATE_CONTACT_DROP
    drain_y = snap(placed.height + TRACK_RISE)

    sheet.box("GatPoly", gate.left, gate_y - CONTACT / 2 - POLY_OVER_CONTACT, gate.right, gate.bottom + GATE_OVERLAP)
    sheet.poly_contact(gate_x, gate_y, (PAD, PAD))
    sheet.via1(gate_x, gate_y)
    sheet.wire("Metal1", drain, placed.height / 2, drain, drain_y, WIRE)
    sheet.via1(drain, drain_y)

    inside = db.DBox(placed.left, gate_y - PAD / 2, max(placed.right, drain + PAD / 2), drain_y + PAD / 2)
    ring = guard_ring(sheet, inside.enlarged(CLEARANCE, CLEARANCE), TAPS[device.kind])
    sheet.wire("Metal1", ring.inner.left, placed.height / 2, source, placed.height / 2, CONTACT)
    edge = ring.bound.right
    sheet.wire("Metal2", gate_x - PAD / 2, gate_y, edge, gate_y, TRACK)
    sheet.wire("Metal2", drain - PAD / 2, drain_y, edge, drain_y, TRACK)
    pins = {device.gate: ("Metal2", edge, gate_y), device.drain: ("Metal2", edge, drain_y),
            device.source: ("Metal1", ring.centre.left, ring.centre.center().y)}
    return ring, pins


def draw_guard_rings(layout, description):
    sheet = Sheet(layout.create_cell(description.name))
    kinds = sorted(device.kind for device in description.devices)
    if kinds != ["nmos", "pmos"]:
        raise ValueError(f"{description.name}: one nmos and one pmos, not {kinds}")
    for device in description.devices:
        if device.source != device.bulk:
            raise ValueError(f"{description.name}.{device.name}: the source must be the ring's net {device.bulk}")
    nmos, pmos = (next(device for device in description.devices if device.kind == kind) for kind in ("nmos", "pmos"))

    # NMOS ring, then PMOS ring to its right
    # The PMOS ring may grow by half a contact pitch on its left, and its well must stay NWELL_OVER_TAP clear of the
    # ptap ring.
    ring, pins = draw_tapped(sheet, nmos, 0.0)
    start = ring.outer.right + NWELL_OVER_TAP + NWELL_OVER_TAP + TAP + CLEARANCE + CONTACT_PITCH / 2
    _, more = draw_tapped(sheet, pmos, start)
    pins.update(more)
    sheet.cover_thick_oxide()
    for port in description.ports:
        layer, x, y = pins[port]
        sheet.label(layer, port, x - TRACK / 2 if layer == "Metal2" else x, y)
    return sheet.cell


def draw_row_cell(layout, description):
    return draw_logic(layout, description).cell


DRAWERS = {"lta": draw_lta, "mirror_pmos": draw_mirror, "mirror_nmos": draw_mirror,
           "unit_array": draw_unit_array, "guard_rings": draw_guard_rings, **dict.fromkeys(cells.LOGIC, draw_row_cell)}


def draw_tree(layout, description):
    from rodmin.layout import logic, tree

    kinds = {instance.cell.name: instance.cell for instance in description.instances}
    lta = draw_lta_access(layout, kinds.pop("lta"))
    drawn = {name: logic.draw_logic(layout, cell) for name, cell in kinds.items()}
    return tree.draw_tree16(layout, description, lta, drawn)


def main(name, output):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    description = cells.build(name)
    if name == "booster":
        top = draw_booster(layout, description).cell
    elif name == "tree16":
        top = draw_tree(layout, description)
    elif name in DRAWERS:
        top = DRAWERS[name](layout, description)
    else:
        raise SystemExit(f"draw.py draws booster and {', '.join(DRAWERS)}, not {name}")
    for index in list(layout.each_top_cell()):
        if index != top.cell_index():
            layout.delete_cell(index)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(output)
    print(f"{name}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um written to {output}")


if __name__ == "__main__":
    main(globals()["cell"], globals()["output"])
