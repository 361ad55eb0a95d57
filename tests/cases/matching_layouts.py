"""Layouts for the matching check's tests, written at test time because GDS is never committed.

Edited copies of the drawn lta cell, and small rows drawn here with the sizes of SMALL_SIZES, on their own or as
instances in a top cell.
"""

import json

import klayout.db as db

from rodmin.layout.primitives import CONTACT, CONTACT_PITCH, LAYERS, TAP

DRAWN = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")
RING_LAYERS = ("Activ", "Metal1", "Cont", "pSD")

SMALL_SIZES = {
    "pair": {"w": 1.2, "l": 0.5, "fingers": 4},
    "reset": {"w": 0.6, "l": 0.45},
    "keeper_inverter": {"nmos": {"w": 0.6, "l": 0.45}, "pmos": {"w": 1.2, "l": 0.45}},
    "keeper_switch": {"w": 1.0, "l": 0.45},
    "keeper_pullup": {"w": 1.0, "l": 0.45},
}

# Small row: 0.3 um fingers of 0.5 um length on a 0.8 um gate pitch
FINGER, LENGTH, STRIP = 0.3, 0.5, 0.3
PITCH = LENGTH + STRIP

# Centre line of the small ring, in contact pitches, and its lower left corner
COLUMNS, ROWS = 29, 9
CORNER = (-1.2, -1.6)


def write_sizes(path):
    path.write_text(json.dumps(SMALL_SIZES))
    return path


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def um(box, dbu=0.001):
    return db.Box(db.DBox(*box).to_itype(dbu))


# Edited copies of the drawn lta cell

def lta_ring(cell):
    """(outer, inner) of the closed ptap ring around the lta cell's pair row, in database units. Each booster
    has a smaller one around its NMOS."""
    taps = (region(cell, "Activ") & region(cell, "pSD")).merged()
    ring = max((polygon for polygon in taps.each() if polygon.holes() == 1), key=lambda polygon: polygon.bbox().area())
    return ring.bbox(), db.Polygon(list(ring.each_point_hole(0))).bbox()


def row_gates(cell, length, finger):
    """Gate boxes of the pair size, left to right."""
    gates = (region(cell, "GatPoly") & region(cell, "Activ")).merged()
    sized = [polygon.bbox() for polygon in gates.each()
             if (polygon.bbox().width(), polygon.bbox().height()) == (length, finger)]
    return sorted(sized, key=lambda box: box.left)


def remove_dummy(cell, side, length, finger):
    """Delete the kit device whose only gate is the row's end gate on that side."""
    gates = row_gates(cell, length, finger)
    end = (gates[0] if side == "left" else gates[-1]).center()
    for instance in list(cell.each_inst()):
        inner = (region(instance.cell, "GatPoly") & region(instance.cell, "Activ")).merged()
        if inner.count() == 1 and instance.bbox().contains(end):
            instance.delete()
            return
    raise LookupError(f"no single-gate device at the {side} end of the row")


def cut(cell, names, box):
    """Remove the cell's own shapes on the named layers inside box."""
    layout = cell.layout()
    for name in names:
        index = layout.layer(*LAYERS[name])
        kept = db.Region(cell.shapes(index)) - db.Region(box)
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)


def ring_contact(cell, where):
    """Centre of the ring contact at the middle of the top side, or at the lower left corner."""
    outer, inner = lta_ring(cell)
    y = (outer.top + inner.top) // 2 if where == "top" else (outer.bottom + inner.bottom) // 2
    band = db.Region(db.Box(outer.left, y - 1, outer.right, y + 1))
    contacts = sorted((polygon.bbox().center() for polygon in region(cell, "Cont").interacting(band).each()),
                      key=lambda point: point.x)
    return contacts[len(contacts) // 2] if where == "top" else contacts[0]


def edit_lta(source, target, change, length, finger):
    """Copy of the lta layout with one change; length and finger are the pair's gate size in database units."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell("lta")
    outer, inner = lta_ring(cell)
    pitch = round(CONTACT_PITCH / layout.dbu)
    if change in ("left_dummy", "right_dummy"):
        remove_dummy(cell, change.split("_")[0], length, finger)
    elif change == "ring_gap":
        middle = ring_contact(cell, "top")
        cut(cell, RING_LAYERS, db.Box(middle.x - pitch // 2, inner.top - 100, middle.x + pitch // 2, outer.top + 100))
    elif change == "ring_metal_gap":
        middle = ring_contact(cell, "top")
        cut(cell, ["Metal1"], db.Box(middle.x - pitch // 2, inner.top, middle.x + pitch // 2, outer.top))
    elif change in ("ring_contact", "ring_corner"):
        centre = ring_contact(cell, "top" if change == "ring_contact" else "corner")
        cut(cell, ["Cont"], db.Box(centre.x - 100, centre.y - 100, centre.x + 100, centre.y + 100))
    elif change == "ring_implant":
        cut(cell, ["pSD"], outer.enlarged(200, 200))
    elif change != "clean":
        raise ValueError(f"no change {change!r}")
    layout.write(str(target))
    return target


# Small drawn rows

def ring_shapes(grow=0, pitch=CONTACT_PITCH, shift=None, omit=(), tap="ptap", gaps=()):
    """One ring as {layer: Region}, grow pitches wider on every side than the innermost.

    shift moves bottom-side contacts along x by index, omit leaves contacts out by index (bottom side first,
    from the lower left corner), and gaps are (layers, box in um) cut out afterwards."""
    left, bottom = CORNER[0] - grow * pitch, CORNER[1] - grow * pitch
    right, top = left + (COLUMNS + 2 * grow) * pitch, bottom + (ROWS + 2 * grow) * pitch
    outer = (left - TAP / 2, bottom - TAP / 2, right + TAP / 2, top + TAP / 2)
    inner = (left + TAP / 2, bottom + TAP / 2, right - TAP / 2, top - TAP / 2)
    band = db.Region(um(outer)) - db.Region(um(inner))
    shapes = {"Activ": band.dup(), "Metal1": band.dup(), "Cont": db.Region(), "pSD": db.Region(), "NWell": db.Region()}

    columns, rows = COLUMNS + 2 * grow, ROWS + 2 * grow
    points = [(left + index * pitch, bottom) for index in range(columns + 1)]
    points += [(left + index * pitch, top) for index in range(columns + 1)]
    points += [(x, bottom + index * pitch) for index in range(1, rows) for x in (left, right)]
    for index, (x, y) in enumerate(points):
        if index in omit:
            continue
        x += (shift or {}).get(index, 0.0)
        shapes["Cont"].insert(um((x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)))

    if tap == "ptap":
        shapes["pSD"] = db.Region(db.Box(um(outer)).enlarged(30, 30)) - db.Region(db.Box(um(inner)).enlarged(-30, -30))
    else:
        well = db.Region(db.Box(um(outer)).enlarged(620, 620))
        shapes["NWell"] = well - db.Region(db.Box(um(inner)).enlarged(-150, -150))
    for names, box in gaps:
        for name in names:
            shapes[name] -= db.Region(um(box))
    return shapes, inner


def row_shapes(order, tie_bottom, tied=True, apart=(), ends=None):
    """Gates in the order given (D dummy, A and B the two devices) on one diffusion. A and D gates are contacted
    below the row and B gates above it, A and B gates are joined in Metal1, and each D gate is tied down to
    tie_bottom when tied. An end dummy named in apart ("left", "right") stands on its own diffusion, one diffusion
    space (0.21 um) beyond the row's. ends gives the gate length of an end dummy by side, LENGTH unless given."""
    shapes = {name: db.Region() for name in DRAWN}
    away = {0: -(0.21 + STRIP), len(order) - 1: 0.21 + STRIP}
    sides = {0: "left", len(order) - 1: "right"}
    contacted = []
    for index, kind in enumerate(order):
        x = index * PITCH + STRIP + (away[index] if sides.get(index) in apart else 0.0)
        length = (ends or {}).get(sides.get(index), LENGTH) if kind == "D" else LENGTH
        centre = x + length / 2
        below = kind in "AD"
        shapes["GatPoly"].insert(um((x, -0.75 if below else -0.18, x + length, 0.48 if below else 1.05)))
        y = -0.6 if below else 0.9
        shapes["Cont"].insert(um((centre - CONTACT / 2, y - CONTACT / 2, centre + CONTACT / 2, y + CONTACT / 2)))
        shapes["Metal1"].insert(um((centre - 0.1, y - 0.1, centre + 0.1, y + 0.1)))
        if kind == "D" and tied:
            shapes["Metal1"].insert(um((centre - 0.1, tie_bottom, centre + 0.1, y)))
        if sides.get(index) in apart:
            shapes["Activ"].insert(um((x - STRIP, 0, x + LENGTH + STRIP, FINGER)))
        contacted.append((kind, centre))
    for kind, y in (("A", -0.6), ("B", 0.9)):
        xs = [centre for each, centre in contacted if each == kind]
        if xs:
            shapes["Metal1"].insert(um((min(xs) - 0.1, y - 0.1, max(xs) + 0.1, y + 0.1)))

    first = 1 if "left" in apart else 0
    last = len(order) - 1 if "right" in apart else len(order)
    shapes["Activ"].insert(um((first * PITCH, 0, last * PITCH + STRIP, FINGER)))
    return shapes


def small_parts(order="DAABBBBAAD", rings=({},), tied=True, apart=(), well=False, ends=None):
    """Shapes of a small matched row inside the rings given (each a dict of ring_shapes options), as a list of
    {layer: Region}. Rings are drawn in the order of the list. With well, the row is PMOS, under pSD inside one
    NWell that also holds the rings."""
    innermost = min(rings, key=lambda ring: ring.get("grow", 0)) if rings else None
    tie_bottom = ring_shapes(**innermost)[1][1] if innermost is not None else -0.7
    parts = [row_shapes(order, tie_bottom, tied, apart, ends)] if order else []
    parts += [ring_shapes(**ring)[0] for ring in rings]
    if well and order:
        row = parts[0]["Activ"].bbox()
        reach = max([ring_shapes(**ring)[0]["Activ"].bbox() for ring in rings], key=db.Box.area, default=row)
        parts.append({"pSD": db.Region(row.enlarged(100, 100)), "NWell": db.Region(reach.enlarged(620, 620))})
    return parts


def insert(cell, parts, rotate=False):
    layout = cell.layout()
    for shapes in parts:
        for name, found in shapes.items():
            index = layout.layer(*LAYERS[name])
            cell.shapes(index).insert(found.transformed(db.Trans(db.Trans.R90)) if rotate else found)


def draw_small(target, order="DAABBBBAAD", rings=({},), tied=True, rotate=False, cell="lta", apart=(), well=False,
               ends=None):
    """A small matched row in a cell of the name given, written to target (options as small_parts)."""
    layout = db.Layout()
    layout.dbu = 0.001
    insert(layout.create_cell(cell), small_parts(order, rings, tied, apart, well, ends), rotate)
    layout.write(str(target))
    return target


# Small rows in sub-cell instances

# Instances of the small row cell stand this far apart along x, clear of each other's ring
SPACING = 20.0


def draw_instances(target, count=2, changes=None, cell="pair_top", child="lta", parent=None, spacing=SPACING,
                   flat=False):
    """count instances of the small row cell child, side by side along x in a top cell of the name given, written to
    target. changes gives small_parts options by instance index, and each changed instance gets a variant of the
    child cell of its own, named as KLayout names variants (lta$1). With parent, the top cell is placed once in a
    cell of that name, which becomes the top. With flat, the rows are drawn straight into the top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    plain = None
    for index in range(count):
        options = (changes or {}).get(index)
        shift = db.Trans(db.DTrans(spacing * index, 0.0).to_itype(layout.dbu))
        if flat:
            parts = small_parts(**(options or {}))
            insert(top, [{name: found.transformed(shift) for name, found in shapes.items()} for shapes in parts])
            continue
        if options is None:
            if plain is None:
                plain = layout.create_cell(child)
                insert(plain, small_parts())
            drawn = plain
        else:
            drawn = layout.create_cell(f"{child}${index + 1}")
            insert(drawn, small_parts(**options))
        top.insert(db.CellInstArray(drawn.cell_index(), shift))
    if parent is not None:
        outer = layout.create_cell(parent)
        outer.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Point(5000, 3000))))
    layout.write(str(target))
    return target


def place_lta(source, target, count, cell="pair_top", pitch=50.0):
    """count instances of the drawn lta cell along x in a top cell of the name given."""
    layout = db.Layout()
    layout.read(str(source))
    lta = layout.cell("lta")
    top = layout.create_cell(cell)
    for index in range(count):
        top.insert(db.CellInstArray(lta.cell_index(), db.Trans(db.DTrans(pitch * index, 0.0).to_itype(layout.dbu))))
    layout.write(str(target))
    return target
