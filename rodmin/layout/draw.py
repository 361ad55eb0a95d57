"""Draw one cell of rodmin.cells into a GDS: klayout -zz -r rodmin/layout/draw.py -rd cell=NAME -rd output=PATH."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from rodmin import cells  # noqa: E402
from rodmin.layout.primitives import (  # noqa: E402
    BAR_TO_ACTIV, CLEARANCE, CONTACT, CONTACT_PITCH, GATE_CONTACT_DROP, GATE_OVERLAP, GRID, LAYERS, METAL1_SPACE,
    METAL2_SPACE, NWELL_OVER_TAP, PAD, POLY_OVER_CONTACT, TAP, TAPS, TRACK, TRACK_PITCH, TRACK_RISE, WIRE, Sheet, Track,
    fold, folded_row, guard_ring, mirror, pair_row, place_device, snap, unit_array,
)


DUMMIES = ("MD1", "MD2")

# Dummy's outer strip to the reset device's drain strip: the diffusion space with room for the booster input's
# Metal2 end beside the OUT track
RESET_OFFSET = TAP + 0.3

# Metal2 under a via stack runs this far along its track, for the Metal2 minimum area
STACK_PAD = 0.6

# The Metal2 of a lone via stack runs this far past its pad, for the same minimum area of 0.144 um2
STACK_STUB = 0.16


@dataclass
class Drawn:
    """A drawn cell, its pins (net: (layer, x, y)), its outline and its ring."""
    cell: db.Cell
    pins: dict
    outline: db.DBox
    ring: object


def run_out(sheet, tracks, edge):
    """Run each track out to the cell edge at x = edge, on whichever side it lies: {net: (layer, x, y)} of the track
    ends."""
    pins = {}
    for track in tracks:
        if edge < track.left:
            track.left = edge
        else:
            track.right = edge
        track.draw(sheet)
        pins[track.net] = (track.layer, edge, track.y)
    return pins


def other_side(device, net):
    return device.source if net == device.drain else device.drain


def tie_close_pads(sheet, xs, y):
    """Join the Metal1 pads of neighbouring vias on one track that stand closer than the Metal1 space allows."""
    for left, right in zip(xs, xs[1:]):
        if right - left < PAD + METAL1_SPACE:
            sheet.wire("Metal1", left, y, right, y, PAD)


def draw_booster(layout, description):
    sheet = Sheet(layout.create_cell(description.name))
    dump, feed, switch, tail = devices = [description.device(name) for name in ("M5", "M6", "M7", "M8")]
    supply = tail.bulk
    if any(device.kind != "pmos" or device.bulk != supply for device in devices):
        raise ValueError(f"{description.name}: M5 to M8 must be pmos devices on the bulk {supply}")
    common = {dump.drain, dump.source} & {feed.drain, feed.source} & {switch.drain, switch.source}
    if len(common) != 1:
        raise ValueError(f"{description.name}: M5, M6 and M7 must share one tail net")
    common = common.pop()
    between = other_side(switch, common)
    if supply not in (tail.drain, tail.source) or other_side(tail, supply) != between:
        raise ValueError(f"{description.name}: M8 must run from {supply} into {between}, the far side of M7")
    ground, fed = other_side(dump, common), other_side(feed, common)
    if fed != dump.gate:
        raise ValueError(f"{description.name}: M6 must feed {dump.gate}, the gate of M5, not {fed}")

    # Every device is folded to fingers no wider than the narrowest device, so that neighbours share their strips.
    finger = min(device.w / device.fingers for device in devices)
    fingers = {device.name: fold(device.w, finger) for device in devices}

    # Feed, switch and tail in the lower row
    lower = folded_row(sheet, [(feed, fingers[feed.name], fed), (switch, fingers[switch.name], common),
                               (tail, fingers[tail.name], between)], 0, 0)
    strips = {}
    for part in lower:
        for x, net in part.strips:
            strips.setdefault(x, (net, min(other.placed.finger for other in lower
                                            if other.placed.left <= x <= other.placed.right) / 2))
    source_y = snap(max(part.placed.finger for part in lower) + TRACK_RISE)
    tail_y = snap(source_y + TRACK_PITCH)
    input_y = snap(tail_y + TRACK_PITCH)

    # Input device in the upper row, its first tail strip over the lower row's
    anchor = min(x for x, (net, _) in strips.items() if net == common)
    upper = folded_row(sheet, [(dump, fingers[dump.name], common)], anchor, snap(input_y + GATE_CONTACT_DROP))[0]
    upper_middle = upper.placed.y + upper.placed.finger / 2
    ground_y = snap(upper.placed.y + upper.placed.finger + TRACK_RISE)

    # Strips to their levels
    # Tail and source cross between the rows on Metal2 tracks, and the feed's output rises to the input level.
    levels = {fed: input_y, common: tail_y, between: source_y}
    vias = {net: set() for net in (fed, common, between, ground)}
    for x, (net, middle) in strips.items():
        if net in levels:
            sheet.wire("Metal1", x, middle, x, levels[net], WIRE)
            vias[net].add(x)
    for x, net in upper.strips:
        sheet.wire("Metal1", x, upper_middle, x, ground_y if net == ground else tail_y, WIRE)
        vias[net].add(x)

    # Input gate contact under the first ground strip of the upper row
    reach = CONTACT / 2 + POLY_OVER_CONTACT
    gates, contact_x = upper.placed.gates, upper.placed.strips[1]
    sheet.box("GatPoly", min(gates[0].left, contact_x - reach), input_y - reach,
              max(gates[-1].right, contact_x + reach), upper.placed.y - BAR_TO_ACTIV)
    sheet.poly_contact(contact_x, input_y, (PAD, PAD))
    vias[fed].add(contact_x)

    tracks = {}
    for net, y in ((fed, input_y), (ground, ground_y), (common, tail_y), (between, source_y)):
        xs = sorted(vias[net])
        if len(xs) < 2 and net in (common, between):
            continue
        for x in xs:
            sheet.via1(x, y)
        tie_close_pads(sheet, xs, y)
        tracks[net] = Track(net, "Metal2", y, xs[0] - PAD / 2, xs[-1] + PAD / 2)

    # Gate contacts below the lower row
    # A device with supply strips, which run down to the ring, takes its contact on one of its other strips.
    contact_y = -GATE_CONTACT_DROP
    contacts = {}
    for part in lower:
        gates = part.placed.gates
        if supply in part.nets:
            free = [x for x, net in part.strips[1:] if net != supply]
            x = free[0] if free else snap(gates[0].center().x)
            nearest = min(abs(x - strip) for strip, net in part.strips if net == supply)
            if nearest < PAD / 2 + WIRE / 2 + METAL1_SPACE - 1e-6:
                raise ValueError(f"{part.device.name}: its gate contact is {nearest:.3f} um from a supply strip")
        else:
            x = snap(gates[0].center().x)
        sheet.box("GatPoly", min(gates[0].left, x - reach), contact_y - reach, max(gates[-1].right, x + reach),
                  part.placed.y - BAR_TO_ACTIV)
        sheet.poly_contact(x, contact_y, (PAD, PAD))
        contacts[part.device.name] = x

    # RST on a track out to the pin edge, BIAS and VREF in via stacks past the switch
    # The lta cell takes BIAS and VREF up in Metal3 from their stacks, VREF two pitches further in, so that its Metal3
    # can cross above BIAS. VREF comes from a reference of high impedance and reaches its stack one level below the RST
    # track. Run beside the RST track across the booster it took 2 fF from it, and RST's falling edge pulled VREF
    # down by 0.34 V.
    reset_x = contacts[switch.name]
    sheet.via1(reset_x, contact_y)
    tracks[switch.gate] = Track(switch.gate, "Metal2", contact_y, reset_x - PAD / 2, reset_x + PAD / 2)
    bias_x, feed_x = contacts[tail.name], contacts[feed.name]
    if not feed_x < reset_x < bias_x:
        raise ValueError(f"{description.name}: gate contacts of M6, M7 and M8 out of order")
    sheet.via1(bias_x, contact_y)
    sheet.wire("Metal2", bias_x, contact_y, bias_x, contact_y + STACK_STUB, TRACK)
    reference_x, reference_y = snap(bias_x + 2 * TRACK_PITCH), snap(contact_y - TRACK_PITCH)
    sheet.wire("Metal1", feed_x, contact_y, feed_x, reference_y, WIRE)
    sheet.via1(feed_x, reference_y)
    sheet.wire("Metal2", feed_x, reference_y, reference_x, reference_y, TRACK)
    stacks = {tail.gate: ("Metal2", bias_x, contact_y), feed.gate: ("Metal2", reference_x, reference_y)}

    # Closed ntap ring, supply strips down to it
    inside = sheet.extent("Activ", "GatPoly", "Metal1", "Metal2")
    ring = guard_ring(sheet, inside.enlarged(CLEARANCE, CLEARANCE), "ntap")
    for x, (net, middle) in strips.items():
        if net == supply:
            sheet.wire("Metal1", x, middle, x, ring.inner.bottom, WIRE)

    # Pins at the edge on the feed's side
    outline = ring.bound
    for net in (common, between):
        if net in tracks:
            tracks.pop(net).draw(sheet)
    pins = run_out(sheet, tracks.values(), outline.left)
    pins.update(stacks)
    pins[supply] = ("Metal1", ring.centre.right, ring.centre.center().y)
    sheet.cover_thick_oxide()
    for port in description.ports:
        layer, x, y = pins[port]
        sheet.label(layer, port, x + TRACK / 2 if math.isclose(x, outline.left) else x, y)
    return Drawn(sheet.cell, pins, outline, ring)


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


def draw_lta(layout, description):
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

    # Boosters on both sides, the right one mirrored
    booster = draw_booster(layout, description.instances[0].cell)
    pins = booster.pins
    reset_net = left_reset.gate
    entry = snap(row.top / 2)
    if min(row.levels["above"][0] - entry, entry - row.levels["below"][0]) < TRACK_PITCH - 1e-6:
        raise ValueError(f"the pair row is too low at {row.top} um for the booster inputs to enter between its tracks")
    lift = snap(entry - pins["IN"][2])
    gap = NWELL_OVER_TAP
    placements = {}
    for instance, side in zip(description.instances, ("left", "right")):
        if side == "left":
            shift = snap(ring.outer.left - gap + booster.outline.left)
            sheet.place(booster.cell, shift, lift, mirror=True)
        else:
            shift = snap(ring.outer.right + gap - booster.outline.left)
            sheet.place(booster.cell, shift, lift)
        where = {port: (booster_x(shift, side, x), lift + y) for port, (_, x, y) in pins.items()}
        placements[instance.name] = (instance, side, where, shift)

    # Booster pins to the pair
    # RST crosses in Metal3 over the free level between the gate tracks. In Metal2 beside both gate tracks it put
    # about 5 fF on each input, and its falling edge pulled the inputs to -0.5 V.
    reset = Track(reset_net, "Metal3", reset_y, 0, 0)
    ends = []
    for instance, side, where, shift in placements.values():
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
        ground_x, ground_y = where["VSS"]
        wall = ring.centre.left if sign < 0 else ring.centre.right
        sheet.wire("Metal2", ground_x, ground_y, wall, ground_y, TRACK)
        sheet.via1(wall, ground_y, lower=False)
        ends.append(reset_x)
    reset.left, reset.right = min(ends) - PAD / 2, max(ends) + PAD / 2
    reset.draw(sheet)

    # Bias, reference and supply across the pair in Metal3
    # The pair's tracks are symmetric about the middle of the row, with INA on one side where INB is on the other.
    # Every crossing keeps to that symmetry, or the extraction loads one input more: BIAS runs over the middle of the
    # row, VREF over the OUT track, which mirrors RST's free level, and VDD over both walls of the pair ring. Lines
    # below the ring alone put 0.15 fF more on INA and moved offset_nominal by -0.87 %. The line over the middle of
    # the row takes most of RST's coupling, and BIAS, held by a diode, recovers from it sooner than VREF.
    over_out = rise.y
    if not math.isclose(reset_y + over_out, 2 * entry, abs_tol=1e-6):
        raise ValueError(f"RST at {reset_y} um and OUT at {over_out} um are not symmetric about the row's middle")
    supply_top = snap(lift + booster.ring.centre.top)
    supply_bottom = snap(2 * entry - supply_top)
    crossings = {"BIAS": entry, "VREF": over_out, "VDD": supply_top}
    wall = booster.ring.centre.left
    tie = free_level(booster, supply_bottom - lift, wall)
    ends = {port: [] for port in ("VREF", "BIAS", "VDD", "wall")}
    for instance, side, where, shift in placements.values():
        for port in ("VREF", "BIAS"):
            x, y = where[port]
            sheet.via2(x, y)
            sheet.wire("Metal3", x, y, x, crossings[port], TRACK)
            ends[port].append(x)
        x = booster_x(shift, side, booster.ring.centre.center().x)
        sheet.wire("Metal2", x - STACK_PAD / 2, supply_top, x + STACK_PAD / 2, supply_top, TRACK)
        sheet.via1(x, supply_top)
        sheet.via2(x, supply_top)
        ends["VDD"].append(x)
        x, inward = booster_x(shift, side, wall), booster_x(shift, side, wall + STACK_PAD)
        sheet.wire("Metal2", inward, lift + tie, x, lift + tie, TRACK)
        sheet.via1(x, lift + tie, lower=False)
        sheet.via2(x, lift + tie)
        sheet.wire("Metal3", x, lift + tie, x, supply_bottom, TRACK)
        ends["wall"].append(x)
    for port, y in crossings.items():
        left, right = sorted(ends[port])
        sheet.wire("Metal3", left, y, right, y, TRACK)
    left, right = sorted(ends["wall"])
    sheet.wire("Metal3", left, supply_bottom, right, supply_bottom, TRACK)

    # Ports
    booster_nets = description.instances[0].nets
    middle = snap((row.left + row.right) / 2)
    labels = {
        first.drain: ("Metal2", joins[first.drain], row.track(first.drain, "above").y),
        second.drain: ("Metal2", joins[second.drain], row.track(second.drain, "above").y),
        first.source: ("Metal2", middle, rise.y),
        reset_net: ("Metal3", middle, reset_y),
        booster_nets["VREF"]: ("Metal3", middle, crossings["VREF"]),
        booster_nets["BIAS"]: ("Metal3", middle, crossings["BIAS"]),
        booster_nets["VDD"]: ("Metal3", middle, supply_top),
        ground: ("Metal1", middle, ring.centre.bottom),
    }
    sheet.cover_thick_oxide()
    for port in description.ports:
        layer, x, y = labels[port]
        sheet.label(layer, port, x, y)
    return sheet.cell


def label_pins(sheet, description, pins, outline):
    """Label each port on its pin, moved half a track inside where the pin sits on the outline."""
    for port in description.ports:
        layer, x, y = pins[port]
        if math.isclose(x, outline.left):
            x += TRACK / 2
        elif math.isclose(x, outline.right):
            x -= TRACK / 2
        sheet.label(layer, port, x, y)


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


DRAWERS = {"lta": draw_lta, "mirror_pmos": draw_mirror, "mirror_nmos": draw_mirror,
           "unit_array": draw_unit_array, "guard_rings": draw_guard_rings}


def main(name, output):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    description = cells.build(name)
    if name == "booster":
        top = draw_booster(layout, description).cell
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
