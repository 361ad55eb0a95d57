"""The tiler of tree16: lta cells in four rows, the stagger and WIN buffers in a logic row under each, and the
balanced wiring between them."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from rodmin import cells
from rodmin.layout import logic
from rodmin.layout.primitives import GRID, PAD, TRACK, TRACK_PITCH, Sheet, snap

# Centre distance of the layer-1 cells. The gap between two cells holds the booster output stacks of both and
# four Metal4 lines between them.
PITCH = 50.0

# Booster output stacks sit this far outside the lta outline
S_OUT = 0.6

# Vertical room in a channel
ROW_MARGIN = 0.8
TRACK_START = 1.0
ROW_SPACE = 1.0

# Power straps on Metal5: a row's VSS strap runs this far below its cells' outline, its VDD strap this far above
STRAP_OUT = 0.45
STRAP = 0.6
EDGE_STRAP = 2.0
EDGE_GAP = 3.0

# Metal4 lines that cross the rows in the middle gap, with the channels that each joins. Two lines share an x only
# where their channels do not overlap.
SPINES = {"ALL1_0": (-1.75, {1, 2}), "ALL1_1": (-0.9, {1, 2}), "RESET": (0.9, {1, 2, 3}), "ALL2_0": (1.75, {2, 3}),
          "RST4": (-0.9, {3, 4})}

# A via pad that no wire meets is drawn this long, for the minimum area of 0.144 um2 on Metal2 to Metal4
LANDING = 0.47

# A track runs this far past the last input line that it crosses. A reset tree branch that ended on a leaf's INB
# line put 0.1 fF more of RST1 on INA than on INB.
OVERHANG = 1.0

# Input and reset lines run this far past the higher gate track of the lta cell, so that both gate tracks are crossed
# through and not at a line's end
STUB_OVER = 0.5

# Logic cells keep their outline this far from an input line that passes through their row. A WIN buffer pushed
# beside a leaf's input line put 0.89 fF on that input alone.
KEEP_OUT = 2.0

# Logic cells keep each pin stack this far from a Metal4 line that passes through their row
PIN_CLEAR = TRACK_PITCH + 0.05


def landing(sheet, layer, x, y):
    sheet.box(layer, x - LANDING / 2, y - PAD / 2, x + LANDING / 2, y + PAD / 2)


def centre(layer, index):
    count = 2 ** (cells.LAYERS - layer)
    return snap((index - (count - 1) / 2) * PITCH * 2 ** (layer - 1))


def child_offset(layer):
    """Distance from a cell of this layer to each of its two children."""
    return PITCH * 2 ** (layer - 3)


@dataclass
class Net:
    """One net's terminals in one channel, (kind, x, y, owner) each, with a Metal4 line from each to the track."""
    name: str
    points: list = field(default_factory=list)
    track: float = None

    @property
    def span(self):
        xs = [point[1] for point in self.points]
        return min(xs), max(xs)


class Wiring:
    """Metal3 runs along x and Metal4 runs along y, recorded so that two nets never share a line."""

    def __init__(self, sheet):
        self.sheet = sheet
        self.lines = {"Metal3": [], "Metal4": []}

    def run(self, layer, net, x1, y1, x2, y2):
        if not math.isclose(x1, x2) and not math.isclose(y1, y2):
            raise ValueError(f"{net}: a run from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        box = db.DBox(min(x1, x2) - TRACK / 2, min(y1, y2) - TRACK / 2, max(x1, x2) + TRACK / 2,
                      max(y1, y2) + TRACK / 2)
        near = box.enlarged(0.2, 0.2)
        for other, drawn in self.lines[layer]:
            if other != net and near.overlaps(drawn):
                raise ValueError(f"{layer} of {net} at {box} runs into {other} at {drawn}")
        self.lines[layer].append((net, box))
        self.sheet.wire(layer, x1, y1, x2, y2, TRACK)

    def horizontal(self, net, y, x1, x2):
        self.run("Metal3", net, x1, y, x2, y)

    def vertical(self, net, x, y1, y2):
        self.run("Metal4", net, x, y1, x, y2)


def balanced(span, pairs):
    """Widen span until it covers both or neither of each pair of x positions, and then OVERHANG past every position
    that it covers near its ends, so that no line ends on top of an input line."""
    low, high = span
    changed = True
    while changed:
        changed = False
        for left, right in pairs:
            inside = [low - 1e-6 <= x <= high + 1e-6 for x in (left, right)]
            if inside[0] != inside[1]:
                low, high = min(low, left), max(high, right)
                changed = True
    covered = [x for pair in pairs for x in pair if low - 1e-6 <= x <= high + 1e-6]
    if covered:
        low, high = min(low, min(covered) - OVERHANG), max(high, max(covered) + OVERHANG)
    return low, high


def assign_tracks(nets, pairs, gap=1.0):
    """Each net on the lowest track free over its span, widened by balanced(); returns the number of tracks."""
    ends = []
    for net in sorted(nets, key=lambda net: balanced(net.span, pairs)):
        low, high = balanced(net.span, pairs)
        net.extent = (low, high)
        for index, end in enumerate(ends):
            if end + gap <= low:
                net.track, ends[index] = index, high
                break
        else:
            net.track = len(ends)
            ends.append(high)
    return len(ends)


def channel_of(name):
    """The channel, numbered as the lta row above it, whose logic row holds an instance of the stagger or a WIN
    buffer. The root's channel holds no logic, because the root's input lines run over most of it and any logic
    under one of them couples into that input alone, so the release chain of RST4 sits a channel lower."""
    kind, number = name[0], name[1:].split("_")[0]
    if kind in "UW":
        return 1
    if kind in "GHVD":
        return min(int(number), cells.LAYERS - 1)
    if kind in "EL":
        return min(int(number) + 1, cells.LAYERS - 1)
    raise ValueError(f"tree16: no channel for instance {name}")


def wanted_x(name):
    """Where a logic instance should sit along x."""
    kind, parts = name[0], name[1:].split("_")
    if kind == "W":
        leaf, stage = int(parts[0]), int(parts[1])
        side = -1 if leaf % 2 == 0 else 1
        return centre(1, leaf // 2) + side * (15.5 - 2.5 * (stage - 1))
    if kind == "G":
        return centre(int(parts[0]), int(parts[1]))
    if kind == "H":
        layer, index = int(parts[0]), int(parts[1])
        if layer == 1:
            return (-1 if index == 0 else 1) * PITCH
        return -2 * PITCH if layer == 2 else -8.0
    if kind == "U":
        return -9.0 + 2.5 * int(parts[0])
    if kind == "D" and parts[0] == "1":
        return 4.5
    # Release chain of each channel right of the middle, that of RST4 left of it
    top = parts[0] == str(cells.LAYERS - 1) if kind in "EL" else parts[0] == str(cells.LAYERS)
    shift = -46.0 if top else 0.0
    if kind == "E":
        return shift + 4.0
    if kind == "L":
        return shift + 10.0 + 2.0 * int(parts[1])
    if kind == "V":
        return shift + 16.0 + 3.0 * int(parts[1])
    if kind == "D":
        return shift + 24.0
    raise ValueError(f"tree16: no place for instance {name}")


def columns(pins):
    """The x of the Metal4 line that leaves each Metal2 pin of a logic cell ({port: (layer, x, y)}): the pin's own x,
    or as little to the right of it as keeps one line pitch from the column before, with a Metal3 jog on the pin's
    level."""
    found, last = {}, -math.inf
    for port, (layer, x, y) in sorted(pins.items(), key=lambda item: item[1][1]):
        if layer != "Metal2":
            continue
        found[port] = snap(max(x, last + TRACK_PITCH))
        last = found[port]
    return found


def mirrors(name):
    """The WIN buffers of the right input of each leaf cell are drawn mirrored, so that the logic beside a cell's
    two input lines is a mirror image too."""
    return name[0] == "W" and int(name[1:].split("_")[0]) % 2 == 1


def placed_pins(drawn, mirrored):
    width = drawn.outline.width()
    return {port: (layer, snap(width - x) if mirrored else x, y) for port, (layer, x, y) in drawn.pins.items()}


def place_row(requests, forbidden, pins_of, width_of, gap=1.0, inputs=()):
    """Left edges for one logic row: each instance as near its wanted x as the one before it allows, then moved right
    on the grid until none of its pins lies within PIN_CLEAR of a forbidden x and its outline keeps KEEP_OUT from
    every input line that passes through the row."""
    placed, right = {}, -math.inf
    for name, wanted in sorted(requests.items(), key=lambda item: item[1]):
        width = width_of(name)
        left = snap(max(wanted - width / 2, right + gap))
        for _ in range(4000):
            xs = [left + x for x in pins_of(name)]
            if all(abs(x - bad) >= PIN_CLEAR for x in xs for bad in forbidden) and not any(
                    left - KEEP_OUT < line < left + width + KEEP_OUT for line in inputs):
                break
            left = snap(left + 2 * GRID)
        else:
            raise ValueError(f"tree16: no place for {name} near {wanted} um clear of the Metal4 lines")
        placed[name] = left
        right = left + width
    return placed


def draw_tree16(layout, description, lta, logic_cells):
    """lta is the drawn lta cell with its access points (draw.LtaAccess), logic_cells the drawn logic cells by
    name."""
    sheet = Sheet(layout.create_cell(description.name))
    wiring = Wiring(sheet)
    layers = cells.LAYERS
    instances = {instance.name: instance for instance in description.instances}
    middle, out_y = lta.out
    outline = lta.outline
    half = outline.right - middle
    if not math.isclose(middle - outline.left, half, abs_tol=1e-6):
        raise ValueError("tree16: the lta outline is not centred on its OUT stack")
    ina, inb = (lta.inputs[net] for net in ("INA", "INB"))
    drop = {"INA": ina[0] - middle, "INB": inb[0] - middle}

    # Cells of the tree
    tree = {}
    for layer in range(1, layers + 1):
        for index in range(2 ** (layers - layer)):
            name = f"C{layer}_{index}"
            if instances[name].cell.name != "lta":
                raise ValueError(f"tree16: {name} is no lta cell")
            tree[name] = (layer, centre(layer, index))

    # Metal4 lines through each channel
    drops = {1: [(x + drop["INA"], x + drop["INB"]) for layer, x in tree.values() if layer == 1]}
    risers = {layer: [(x - child_offset(layer), x + child_offset(layer)) for level, x in tree.values()
                      if level == layer] for layer in range(2, layers + 1)}
    pairs = {1: drops[1], **risers}
    spans = {}
    for name, instance in instances.items():
        if name in tree:
            continue
        channel = channel_of(name)
        for net in instance.nets.values():
            spans.setdefault(net, set()).add(channel)
    through = {channel: set() for channel in range(1, layers + 1)}
    for net, (x, planned) in SPINES.items():
        if spans.get(net, set()) - planned:
            continue
        low, high = min(spans[net]), max(spans[net])
        if net == "RESET":
            low = 0
        for channel in range(1, layers + 1):
            if low <= channel <= high:
                through[channel].add(x)
    forbidden = {1: [x for pair in drops[1] for x in pair] + list(through[1])}
    for layer in range(2, layers + 1):
        forbidden[layer] = [x for pair in risers[layer] for x in pair] + list(through[layer])
    for layer in range(1, layers + 1):
        forbidden[layer].append(0.0)
        for level, x in tree.values():
            if level == layer:
                forbidden[layer] += [x - half - S_OUT, x + half + S_OUT]

    # Logic rows
    drawn = {name: logic_cells[instance.cell.name] for name, instance in instances.items() if name not in tree}
    mirrored = {name for name in drawn if mirrors(name)}
    pins = {name: placed_pins(drawn[name], name in mirrored) for name in drawn}
    origin = {}
    for channel in range(1, layers + 1):
        names = [name for name in drawn if channel_of(name) == channel]
        lines = [x for pair in pairs[channel] for x in pair]
        left = place_row({name: wanted_x(name) for name in names}, forbidden[channel],
                         lambda name: list(columns(pins[name]).values()),
                         lambda name: drawn[name].outline.width(), inputs=lines)
        origin.update({name: (x, channel) for name, x in left.items()})

    # Terminals of each net in each channel
    terminals, ties = {}, []
    for name, (x, channel) in origin.items():
        column = columns(pins[name])
        for port, net in instances[name].nets.items():
            layer, px, py = pins[name][port]
            if layer != "Metal2":
                continue
            if net in ("VDD", "VSS"):
                ties.append((net, snap(x + px), py, channel))
                continue
            terminals.setdefault((net, channel), []).append(("pin", snap(x + column[port]), py, snap(x + px)))
    for name, (layer, x) in tree.items():
        for port, net in instances[name].nets.items():
            if port in lta.boosters:
                side = -1 if lta.boosters[port][0] < middle else 1
                terminals.setdefault((net, layer), []).append(
                    ("s", snap(x + side * (half + S_OUT)), lta.boosters[port][1], name))
    reset_nets = {}
    for layer in range(1, layers + 1):
        found = {instances[name].nets["RST"] for name, (level, _) in tree.items() if level == layer}
        if len(found) != 1:
            raise ValueError(f"tree16: the cells of layer {layer} are on {sorted(found)}, not on one reset")
        reset_nets[layer] = found.pop()
        terminals.setdefault((reset_nets[layer], layer), []).append(("root", 0.0, None, None))

    # Nets in more than one channel cross the rows on a spine in the middle gap, or on a corridor left of the
    # tree where the description joins channels that the floor plan keeps apart (as a planted fault can).
    channels_of = {}
    for net, channel in terminals:
        channels_of.setdefault(net, set()).add(channel)
    spines = {}
    for net, found in sorted(channels_of.items()):
        if net in SPINES and found == SPINES[net][1]:
            spines[net] = SPINES[net][0]
        elif len(found) > 1:
            spines[net] = snap(centre(1, 0) - half - S_OUT - 2.0 - len(spines) * TRACK_PITCH)
        else:
            continue
        for channel in found:
            terminals[(net, channel)].append(("spine", spines[net], None, None))
    edge = {}
    for (net, channel), points in list(terminals.items()):
        if net.startswith("WIN"):
            edge[net] = terminals.pop((net, channel))[0]

    nets = {channel: [] for channel in range(1, layers + 1)}
    for (net, channel), points in terminals.items():
        if len(points) == 1 and points[0][0] == "s":
            continue
        if len(points) < 2:
            raise ValueError(f"tree16: {net} has one terminal in channel {channel}")
        nets[channel].append(Net(net, points))
    counts = {channel: assign_tracks(nets[channel], pairs[channel]) for channel in nets}

    # Heights
    height = logic.ROW_HEIGHT
    levels, rows = {}, {}
    base = 0.0
    filled = {channel for _, channel in origin.values()}
    for channel in range(1, layers + 1):
        row_y = base + ROW_MARGIN
        first = row_y + (height if channel in filled else 0.0) + TRACK_START
        general = [snap(first + index * TRACK_PITCH) for index in range(counts[channel])]
        reset = [snap(first + (counts[channel] + index) * TRACK_PITCH) for index in range(layers - channel)]
        top = first + (counts[channel] + layers - channel) * TRACK_PITCH
        entry = snap(top) if channel > 1 else None
        bottom = (entry if entry is not None else top - TRACK_PITCH) + ROW_SPACE
        rows[channel] = snap(bottom - outline.bottom)
        levels[channel] = {"row": snap(row_y), "general": general, "reset": reset, "entry": entry}
        base = rows[channel] + outline.top + STRAP_OUT + STRAP / 2 + 0.5

    # Cells
    for name, (layer, x) in tree.items():
        sheet.place(lta.cell, x - middle, rows[layer])
    for name, (x, channel) in origin.items():
        if name in mirrored:
            sheet.place(drawn[name].cell, x + drawn[name].outline.width(), levels[channel]["row"], mirror=True)
        else:
            sheet.place(drawn[name].cell, x, levels[channel]["row"])
    track_of = {(net.name, channel): levels[channel]["general"][net.track] for channel in nets for net in nets[channel]}

    # Inputs of layer 1 from the bottom edge, inputs above from the children's OUT
    for name, (layer, x) in tree.items():
        instance = instances[name]
        y = rows[layer]
        for port in ("INA", "INB"):
            net = instance.nets[port]
            px, py = x + drop[port], y + lta.inputs[port][1]
            if layer == 1:
                start = 0.0
                sheet.label("Metal4", net, px, start)
            else:
                side = -1 if port == "INA" else 1
                child = x + side * child_offset(layer)
                start = levels[layer]["entry"]
                below = rows[layer - 1] + out_y
                wiring.vertical(net, child, below, start)
                wiring.horizontal(net, start, child, px)
                sheet.via3(child, below)
                sheet.via3(child, start)
                sheet.via3(px, start)
                sheet.label("Metal4", net, child, start)
            wiring.vertical(net, px, start, y + lta.stub + STUB_OVER)
            sheet.via2(px, py)

            # A Metal3 pad at both gate-track levels on each input line, joined to the line but to no track at the
            # other level, so that both inputs see the same Metal3 beside RST, VDD and the ring. With a pad at its
            # own level alone, INA had 0.1 fF more to VSS and INB 0.14 fF more to VDD in every layer-1 cell.
            for _, level in lta.inputs.values():
                sheet.via3(px, y + level)
                landing(sheet, "Metal3", px, y + level)

    # Root OUT to VSS above the top row
    top = rows[layers] + outline.top + STRAP_OUT + 3 * STRAP
    root_x = tree[f"C{layers}_0"][1]
    wiring.vertical("VSS", root_x, rows[layers] + out_y, top)
    sheet.via3(root_x, rows[layers] + out_y)
    sheet.via4(root_x, top)

    # Reset trees
    reset_y = lta.reset[1]

    def to_cell(net, x, y, layer):
        wiring.vertical(net, x, y, rows[layer] + lta.stub + STUB_OVER)
        sheet.via3(x, y)
        sheet.via3(x, rows[layer] + reset_y)

    def split(net, layer, xs, level):
        y = levels[layer]["reset"][level]
        count = len(xs) // 2
        groups = (xs[:count], xs[count:])
        ends = [snap(sum(group) / len(group)) for group in groups]
        low, high = balanced((ends[0], ends[1]), pairs[layer])
        wiring.horizontal(net, y, low, high)
        for group, x in zip(groups, ends):
            if len(group) == 1:
                to_cell(net, x, y, layer)
            else:
                upper = levels[layer]["reset"][level + 1]
                wiring.vertical(net, x, y, upper)
                sheet.via3(x, y)
                sheet.via3(x, upper)
                split(net, layer, group, level + 1)

    for layer in range(1, layers + 1):
        net = reset_nets[layer]
        xs = sorted(x for level, x in tree.values() if level == layer)
        start = track_of[(net, layer)]
        if len(xs) == 1:
            to_cell(net, xs[0], start, layer)
            sheet.label("Metal4", net, xs[0], start)
            continue
        root = levels[layer]["reset"][0]
        wiring.vertical(net, 0.0, start, root)
        sheet.via3(0.0, root)
        sheet.label("Metal4", net, 0.0, root)
        split(net, layer, xs, 0)

    def jog(net, pin_x, column, y):
        sheet.via2(pin_x, y)
        landing(sheet, "Metal2", pin_x, y)
        landing(sheet, "Metal3", pin_x, y)
        if not math.isclose(pin_x, column):
            wiring.horizontal(net, y, pin_x, column)
        sheet.via3(column, y)

    # Nets of the channels
    for channel, found in nets.items():
        for net in found:
            y = track_of[(net.name, channel)]
            wiring.horizontal(net.name, y, *net.extent)
            for kind, x, py, owner in net.points:
                sheet.via3(x, y)
                if kind == "pin":
                    pin_y = levels[channel]["row"] + py
                    jog(net.name, owner, x, pin_y)
                    wiring.vertical(net.name, x, pin_y, y)
                elif kind == "s":
                    layer, cell_x = tree[owner]
                    pin_x, pin_y = cell_x - middle + lta.boosters[
                        next(port for port, name in instances[owner].nets.items() if name == net.name)][0], rows[layer] + py
                    sheet.wire("Metal2", pin_x, pin_y, x, pin_y, TRACK)
                    sheet.via2(x, pin_y)
                    sheet.via3(x, pin_y)
                    landing(sheet, "Metal3", x, pin_y)
                    wiring.vertical(net.name, x, pin_y, y)
            if net.name.startswith("X"):
                sheet.label("Metal3", net.name, net.extent[0], y)

    # Inputs tied to a rail, through Metal3 straight to that rail of their own row
    for net, x, py, channel in ties:
        row_y = levels[channel]["row"]
        pin_y, rail_y = row_y + py, row_y + (logic.ROW_HEIGHT if net == "VDD" else 0.0)
        sheet.via2(x, pin_y)
        landing(sheet, "Metal2", x, pin_y)
        wiring.run("Metal3", net, x, pin_y, x, rail_y)
        sheet.via2(x, rail_y)
        sheet.via1(x, rail_y, lower=False)
        landing(sheet, "Metal2", x, rail_y)

    # Spines
    for name, x in spines.items():
        ys = [track_of[(name, channel)] for channel in channels_of[name]]
        low = 0.0 if name == "RESET" else min(ys)
        wiring.vertical(name, x, low, max(ys))
        if name == "RESET":
            sheet.label("Metal4", name, x, low)

    # WIN outputs to the bottom edge
    for net, (kind, x, py, owner) in edge.items():
        pin_y = levels[1]["row"] + py
        jog(net, owner, x, pin_y)
        wiring.vertical(net, x, 0.0, pin_y)
        sheet.label("Metal4", net, x, 0.0)

    # Power
    extent = sheet.extent("Activ", "Metal1", "Metal2", "Metal3", "Metal4")
    west, east = snap(extent.left - EDGE_GAP), snap(extent.right + EDGE_GAP)
    summit = snap(top + STRAP)
    for x, net in ((west, "VDD"), (east, "VSS")):
        sheet.box("Metal5", x - EDGE_STRAP / 2, -TRACK / 2, x + EDGE_STRAP / 2, summit)
        sheet.label("Metal5", net, x, summit / 2)
    sheet.box("Metal5", root_x - TRACK / 2, top - STRAP / 2, east, top + STRAP / 2)
    for layer in range(1, layers + 1):
        y = rows[layer]
        xs = sorted(x for level, x in tree.values() if level == layer)
        supply_y, ground_y = snap(y + outline.top + STRAP_OUT), snap(y + outline.bottom - STRAP_OUT)
        wall_y = snap(y + sum(lta.supply) / 2)
        walls = [snap(x - middle + wall) for x in xs for wall in lta.walls]
        ground = [snap(x + side * 5.0) for x in xs for side in (-1, 1)]
        sheet.box("Metal5", west, supply_y - STRAP / 2, max(walls) + STRAP, supply_y + STRAP / 2)
        sheet.box("Metal5", min(ground) - STRAP, ground_y - STRAP / 2, east, ground_y + STRAP / 2)
        for x in walls:
            sheet.via3(x, wall_y)
            wiring.vertical("VDD", x, wall_y, supply_y)
            sheet.via4(x, supply_y)
        for x in ground:
            ring_y = y + lta.ground[2]
            sheet.via1(x, ring_y, lower=False)
            sheet.via2(x, ring_y)
            landing(sheet, "Metal2", x, ring_y)
            landing(sheet, "Metal3", x, ring_y)
            sheet.via3(x, ring_y)
            wiring.vertical("VSS", x, ground_y, ring_y)
            sheet.via4(x, ground_y)

    # Logic rails, wells and oxide along each row, joined to the edge straps
    bands = {}
    for cell in logic_cells.values():
        for layer_name in ("NWell", "ThickGateOx"):
            box = cell.cell.dbbox_per_layer(sheet.layer(layer_name))
            low, high = bands.get(layer_name, (box.bottom, box.top))
            bands[layer_name] = (min(low, box.bottom), max(high, box.top))
    for channel in range(1, layers + 1):
        row_y = levels[channel]["row"]
        placed = [(origin[name][0], origin[name][0] + drawn[name].outline.width()) for name in origin
                  if origin[name][1] == channel]
        if not placed:
            continue
        left, right = min(a for a, _ in placed), max(b for _, b in placed)
        for layer_name, (low, high) in bands.items():
            sheet.box(layer_name, left, row_y + low, right, row_y + high)
        half_rail = logic.RAIL_WIDTH / 2
        sheet.box("Metal1", west - PAD, row_y + height - half_rail, right, row_y + height + half_rail)
        sheet.box("Metal1", left, row_y - half_rail, east + PAD, row_y + half_rail)
        for x, y in ((west, row_y + height), (east, row_y)):
            sheet.via1(x, y, lower=False)
            sheet.via2(x, y)
            for layer_name in ("Metal2", "Metal3", "Metal4"):
                landing(sheet, layer_name, x, y)
            sheet.via3(x, y)
            sheet.via4(x, y)
    return sheet.cell
