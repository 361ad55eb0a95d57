import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from rodmin import cells
from rodmin.layout.logic import ROW_HEIGHT, SITE
from rodmin.layout.primitives import ACTIV_SPACE, TAP, fold

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

pytestmark = pytest.mark.skipif(shutil.which("klayout") is None or not KIT.is_dir(),
                                reason="klayout or the IHP SG13G2 kit is not installed")

SIZES = {
    "pair": {"w": 3.0, "l": 1.5, "fingers": 4},
    "reset": {"w": 0.6, "l": 0.45},
    "keeper_inverter": {"nmos": {"w": 0.6, "l": 0.45}, "pmos": {"w": 1.2, "l": 0.45}},
    "keeper_switch": {"w": 1.0, "l": 0.45},
    "keeper_pullup": {"w": 1.0, "l": 0.45},
    "row_mirror": {"w": 8.0, "l": 4.0, "fingers": 4},
    "bias_mirror": {"w": 2.0, "l": 4.0, "fingers": 4},
    "unit_device": {"w": 2.0, "l": 4.0, "fingers": 4},
    "logic": {"nmos": {"w": 0.6, "l": 0.45}, "pmos": {"w": 1.2, "l": 0.45}},
    "driver": {"nmos": {"w": 2.0, "l": 0.45}, "pmos": {"w": 4.0, "l": 0.45}},
    "release_pullup": {"w": 0.5, "l": 2.0},
    "delay_load": {"w": 2.0, "l": 2.0},
}

# Runs inside klayout, where the kit's PCells are, and prints what the tests compare.
PROBE = """
import json, sys
sys.path.insert(0, ROOT)
import klayout.db as db
from rodmin import cells
from rodmin.layout import primitives as p
from rodmin.circuit import Device
from rodmin.layout.draw import BOOSTER_FINGER, DRAWERS, DUMMIES, draw_booster, draw_lta, draw_unit
from rodmin.layout import logic as row

def fresh():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout

def merged(cell, name):
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*p.LAYERS[name]))).merged()
    return [{"holes": polygon.holes(), "box": list(polygon.bbox().to_dtype(0.001).to_s().replace(";", ",").split(","))}
            for polygon in region.each()]

def ring_facts(tap):
    layout = fresh()
    sheet = p.Sheet(layout.create_cell("ring"))
    ring = p.guard_ring(sheet, db.DBox(0, 0, 5.0, 3.1), tap)
    return {"activ": merged(sheet.cell, "Activ"), "metal": merged(sheet.cell, "Metal1"),
            "implant": merged(sheet.cell, "pSD"), "well": merged(sheet.cell, "NWell"),
            "contacts": ring.contacts, "centre": [ring.centre.left, ring.centre.bottom, ring.centre.right, ring.centre.top],
            "outer": [ring.outer.left, ring.outer.bottom, ring.outer.right, ring.outer.top]}

def row_facts(sizes, double):
    description = cells.build("lta", sizes)
    first, second = description.device("M1"), description.device("M2")
    if double:
        first.w *= 2
    dummies = [device for device in description.devices if device.name in DUMMIES]
    layout = fresh()
    sheet = p.Sheet(layout.create_cell("row"))
    row = p.pair_row(sheet, first, second, dummies)
    gates = db.Region(sheet.cell.begin_shapes_rec(layout.layer(*p.LAYERS["GatPoly"]))) & \\
        db.Region(sheet.cell.begin_shapes_rec(layout.layer(*p.LAYERS["Activ"])))
    contacts = db.Region(sheet.cell.begin_shapes_rec(layout.layer(*p.LAYERS["Cont"])))
    return {"channels": sorted(round(polygon.bbox().center().x * 0.001, 3) for polygon in gates.merged().each()),
            "units": [[part.name, [round(box.center().x, 3) for box in part.gates], part.height] for part in row.units],
            "dummies": [[round(box.center().x, 3) for box in part.gates] for part in row.dummies],
            "contact_sizes": sorted({(polygon.bbox().width(), polygon.bbox().height(), polygon.num_points())
                                     for polygon in contacts.merged().each()}),
            "above": [track.net for track in row.above], "below": [track.net for track in row.below]}

def lta_facts(sizes):
    layout = fresh()
    description = cells.build("lta", sizes)
    top = draw_lta(layout, description)
    texts = [shape.text for index in layout.layer_indexes() for shape in top.shapes(index).each()
             if shape.is_text() and layout.get_info(index).datatype == p.LABEL]
    labels = sorted({text.string for text in texts})
    places = {text.string: [round(text.x * 0.001, 3), round(text.y * 0.001, 3)] for text in texts}
    box = top.dbbox()
    taps = (region(top, "Activ") & region(top, "pSD")).merged()
    ring = max((polygon.bbox() for polygon in taps.each() if polygon.holes() == 1), key=db.Box.area).to_dtype(0.001)
    pair = description.device("M1")
    rows = [box for box in channels_of(top) if round(box[2] - box[0], 3) == pair.l]
    # the line over OUT is parted at the middle for OUT's via stack, so the pieces on one level are added up
    spans = {}
    for shape in top.shapes(layout.layer(*p.LAYERS["Metal3"])).each():
        level = round(shape.dbox.center().y, 3)
        spans[level] = spans.get(level, 0.0) + shape.dbox.width()
    crossings = [level for level, width in spans.items() if width > ring.width()]
    boosters = [[[round(value, 3) for value in (box.left, box.bottom, box.right, box.top)],
                 instance.dcplx_trans.is_mirror()]
                for instance, box in ((instance, instance.dbbox()) for instance in top.each_inst())
                if instance.cell.name == "booster"]
    return {"labels": labels, "places": places, "edges": [box.left, box.right],
            "box": [box.width(), box.height()], "crossings": crossings,
            "row_middle": round(sum(box[1] + box[3] for box in rows) / 2 / len(rows), 3),
            "ring_middle": round(ring.center().x, 3), "boosters": boosters}

# gates as (left, bottom, right, top), each the overlap of GatPoly and Activ
def channels_of(cell):
    gates = (region(cell, "GatPoly") & region(cell, "Activ")).merged()
    return [[round(value * 0.001, 3) for value in (box.left, box.bottom, box.right, box.top)]
            for box in (polygon.bbox() for polygon in gates.each())]

def booster_facts(sizes, widths=()):
    description = cells.build("booster", sizes)
    for name, width in widths:
        description.device(name).w = width
    layout = fresh()
    drawn = draw_booster(layout, description)
    cell = drawn.cell
    gates = region(cell, "GatPoly") & region(cell, "Activ")
    well, implant = region(cell, "NWell"), region(cell, "pSD")
    devices = {}
    for name, placed in drawn.devices.items():
        found = [box for box in channels_of(cell) if placed.left < (box[0] + box[2]) / 2 < placed.right]
        devices[name] = {"w": round(sum(box[3] - box[1] for box in found), 3), "fingers": len(found),
                         "l": sorted({round(box[2] - box[0], 3) for box in found})}
    ties = ((region(cell, "Activ") & implant) - well).merged()
    nmos = (gates - implant).merged()
    around = [polygon.holes() for polygon in ties.each()
              if polygon.holes() and (nmos - db.Region(db.Polygon(list(polygon.each_point_hole(0))))).is_empty()]
    outline = drawn.outline
    return {"devices": devices, "wells": [polygon.holes() for polygon in well.each()],
            "pmos_outside_well": not ((gates & implant) - well).is_empty(),
            "nmos_in_well": not (nmos & well).is_empty(), "ring": ring_of(cell, drawn.ring),
            "ties": [polygon.holes() for polygon in ties.each()], "nmos_in_tie": around == [1],
            "labels": labels_of(cell), "pins": {net: [x, y] for net, (_, x, y) in drawn.pins.items()},
            "outline": [outline.left, outline.bottom, outline.right, outline.top]}

def booster_refusal(sizes):
    description = cells.build("booster", sizes)
    description.device("MK").drain = "ELSEWHERE"
    layout = fresh()
    return refused(lambda: draw_booster(layout, description))

# the sizes that the sizing study may choose, a planted fault and the finger limit
BOOSTER_CASES = {"provisional": (), "inverter_nmos_doubled": (("MN", 1.2),), "inverter_pmos_narrow": (("MP", 0.8),),
                 "inverter_pmos_wide": (("MP", 2.0),), "keeper_narrow": (("MS", 0.5), ("MK", 0.5)),
                 "keeper_wide": (("MS", 3.0), ("MK", 3.0)), "pmos_at_limit": (("MP", BOOSTER_FINGER),),
                 "pmos_past_limit": (("MP", round(BOOSTER_FINGER + 0.02, 2)),)}

# a shared strip, a part apart for its net and a part apart for its finger width
def folding_facts():
    layout = fresh()
    sheet = p.Sheet(layout.create_cell("folded"))
    parts = [(Device("MA", "pmos", "X", "G", "Y", "VDD", 1.0, 0.5), 1, "X"),
             (Device("MB", "pmos", "Y", "G", "Z", "VDD", 2.0, 0.5), 2, "Y"),
             (Device("MC", "pmos", "W", "G", "Y", "VDD", 1.0, 0.5), 1, "W"),
             (Device("MD", "pmos", "Y", "G", "V", "VDD", 1.5, 0.5), 1, "Y")]
    row = p.folded_row(sheet, parts, 0, 0)
    return {"strips": [part.placed.strips for part in row], "nets": [part.nets for part in row]}

def labels_of(cell):
    layout = cell.layout()
    return sorted({shape.text.string for index in layout.layer_indexes() for shape in cell.shapes(index).each()
                   if shape.is_text() and layout.get_info(index).datatype == p.LABEL})

def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*p.LAYERS[name]))).merged()

def whole(box):
    return db.Box(*(round(value / 0.001) for value in (box.left, box.bottom, box.right, box.top)))

# closed pieces of the ring's diffusion and metal, and the contacts on it
def ring_of(cell, ring):
    found = {}
    band = db.Region(whole(ring.outer)) - db.Region(whole(ring.inner))
    for name in ("Activ", "Metal1"):
        pieces = (region(cell, name) & band).merged()
        found[name] = [polygon.holes() for polygon in pieces.each()]
        found[name + "_full"] = (band - region(cell, name)).is_empty()
    found["contacts"] = sorted([round(box.center().x * 0.001, 3), round(box.center().y * 0.001, 3)]
                               for box in (polygon.bbox() for polygon in (region(cell, "Cont") & band).each()))
    found["centre"] = [ring.centre.left, ring.centre.bottom, ring.centre.right, ring.centre.top]
    return found

# whether two points lie on one merged piece of a layer
def touches(cell, name, first, second):
    for polygon in region(cell, name).each():
        inside = [polygon.inside(db.Point(round(x / 0.001), round(y / 0.001))) for x, y in (first, second)]
        if all(inside):
            return True
    return False

def mirror_facts(sizes, name):
    description = cells.build(name, sizes)
    group = description.matched[0]
    layout = fresh()
    sheet = p.Sheet(layout.create_cell(name))
    drawn = p.mirror(sheet, *(description.device(device) for device in group.devices),
                     [description.device(device) for device in group.dummies])
    channels = sorted(round(polygon.bbox().center().x * 0.001, 3)
                      for polygon in (region(sheet.cell, "GatPoly") & region(sheet.cell, "Activ")).each())
    ring_point = (drawn.ring.centre.left, drawn.ring.centre.bottom)
    top = fresh()
    cell = DRAWERS[name](top, description)
    return {"units": [[part.name, [round(box.center().x, 3) for box in part.gates]] for part in drawn.row.units],
            "dummies": [[part.name, [round(box.center().x, 3) for box in part.gates]] for part in drawn.row.dummies],
            "channels": channels, "tap": drawn.ring.tap, "ring": ring_of(sheet.cell, drawn.ring),
            "well": [polygon.holes() for polygon in region(sheet.cell, "NWell").each()],
            "ties": [touches(sheet.cell, "Metal1", (x, y), ring_point) for _, x, y in drawn.row.ties],
            "labels": labels_of(cell)}

def array_facts(sizes):
    description = cells.build("unit_array", sizes)
    unit = description.device("MU0_0")
    layout = fresh()
    sheet = p.Sheet(layout.create_cell("array"))
    live, _ = draw_unit(layout, "live", unit, tied=False)
    dummy, _ = draw_unit(layout, "dummy", unit, tied=True)
    frame = live.dbbox()
    array = p.unit_array(sheet, live, 3, 5, (frame.width(), frame.height() + 0.25), dummy)
    placed = {"live": [], "dummy": []}
    for instance in sheet.cell.each_inst():
        box = instance.dbbox()
        placed["live" if instance.cell.name == "live" else "dummy"].append([box.left, box.bottom, box.right, box.top])
    top = fresh()
    cell = DRAWERS["unit_array"](top, description)
    return {"live": sorted(list(key) for key in array.live), "dummies": sorted(list(key) for key in array.dummies),
            "placed": placed, "box": [array.box.left, array.box.bottom, array.box.right, array.box.top],
            "channels": (region(cell, "GatPoly") & region(cell, "Activ")).count(),
            "activ_holes": [polygon.holes() for polygon in region(cell, "Activ").each() if polygon.holes()],
            "labels": labels_of(cell)}

def refused(action):
    try:
        action()
    except ValueError as error:
        return str(error)
    return None

def refusals(sizes):
    layout = fresh()
    sheet = p.Sheet(layout.create_cell("refused"))
    size = sizes["row_mirror"]
    def pmos(name, drain, gate, w=size["w"], fingers=size["fingers"]):
        return Device(name, "pmos", drain, gate, "VDD", "VDD", w, size["l"], fingers)
    dummies = [Device(name, "pmos", "VDD", "VDD", "VDD", "VDD", size["w"] / size["fingers"], size["l"])
               for name in ("MD1", "MD2")]
    live, _ = draw_unit(layout, "live", cells.build("unit_array", sizes).device("MU0_0"), tied=False)
    frame = live.dbbox()
    pitch = (frame.width(), frame.height() + 0.25)
    other = layout.create_cell("other")
    p.Sheet(other).box("Metal1", 0, 0, 1, 1)
    return {
        "wider_output": refused(lambda: p.mirror(sheet, pmos("MP1", "IN", "IN"), pmos("MP2", "OUT", "IN", w=2 * size["w"]), dummies)),
        "fingers": refused(lambda: p.mirror(sheet, pmos("MP1", "IN", "IN", fingers=2), pmos("MP2", "OUT", "IN", fingers=2), dummies)),
        "no_diode": refused(lambda: p.mirror(sheet, pmos("MP1", "IN", "BIAS"), pmos("MP2", "OUT", "BIAS"), dummies)),
        "one_dummy": refused(lambda: p.mirror(sheet, pmos("MP1", "IN", "IN"), pmos("MP2", "OUT", "IN"), dummies[:1])),
        "dummy_on_signal": refused(lambda: p.mirror(sheet, pmos("MP1", "IN", "IN"), pmos("MP2", "OUT", "IN"),
                                                    [dummies[0], pmos("MD2", "VDD", "IN", w=dummies[1].w, fingers=1)])),
        "no_rows": refused(lambda: p.unit_array(sheet, live, 0, 4, pitch)),
        "negative_columns": refused(lambda: p.unit_array(sheet, live, 2, -1, pitch)),
        "half_row": refused(lambda: p.unit_array(sheet, live, 2.5, 4, pitch)),
        "narrow_pitch": refused(lambda: p.unit_array(sheet, live, 2, 4, (frame.width() - 0.01, pitch[1]))),
        "low_pitch": refused(lambda: p.unit_array(sheet, live, 2, 4, (pitch[0], frame.height() - 0.01))),
        "other_dummy": refused(lambda: p.unit_array(sheet, live, 2, 4, pitch, other)),
        "exact_pitch": refused(lambda: p.unit_array(p.Sheet(layout.create_cell("exact")), live, 1, 1, (frame.width(), frame.height()))),
    }

def guard_facts(sizes):
    layout = fresh()
    cell = DRAWERS["guard_rings"](layout, cells.build("guard_rings", sizes))
    return {"activ_holes": sorted(polygon.holes() for polygon in region(cell, "Activ").each()),
            "wells": [polygon.holes() for polygon in region(cell, "NWell").each()],
            "implant_rings": [polygon.holes() for polygon in region(cell, "pSD").each() if polygon.holes()],
            "labels": labels_of(cell)}

# Via2 and every layer above it
UPPER = {29, 30, 49, 50, 66, 67, 125, 126, 133, 134}

# each row cell's outline, pins, upper layers and labels, and how each Metal2 pin pad stands among the Metal2
def logic_facts(sizes):
    found = {}
    for name in cells.LOGIC:
        layout = fresh()
        description = cells.build(name, sizes)
        drawn = row.draw_logic(layout, description)
        cell, outline = drawn.cell, drawn.outline
        upper = [layout.get_info(index).layer for index in layout.layer_indexes()
                 if layout.get_info(index).layer in UPPER and not cell.bbox_per_layer(index).empty()]
        metal2 = region(cell, "Metal2")
        pads = {}
        for net, (layer, x, y) in drawn.pins.items():
            if layer != "Metal2":
                continue
            square = whole(db.DBox(x - p.PAD / 2, y - p.PAD / 2, x + p.PAD / 2, y + p.PAD / 2))
            pad = metal2.interacting(db.Region(square))
            pads[net] = {"pieces": pad.count(), "covered": (db.Region(square) - pad).is_empty(),
                         "clear": pad.separation_check(metal2 - pad, 210).is_empty()}
        width, top, half = outline.width(), outline.top, row.RAIL_WIDTH / 2
        spans = {"rails": [(0, -half, width, half), (0, top - half, width, top + half)],
                 "well": [(0, row.PMOS_BOTTOM, width, top)], "oxide": [(0, 0, width, top)]}
        layers = {"rails": "Metal1", "well": "NWell", "oxide": "ThickGateOx"}
        texts = {shape.text.string: [layout.get_info(index).layer, round(shape.text.x * 0.001, 3),
                                     round(shape.text.y * 0.001, 3)]
                 for index in layout.layer_indexes() for shape in cell.shapes(index).each()
                 if shape.is_text() and layout.get_info(index).datatype == p.LABEL}
        found[name] = {"outline": [outline.left, outline.bottom, outline.right, outline.top],
                       "pins": {net: list(pin) for net, pin in drawn.pins.items()}, "ports": description.ports,
                       "upper": upper, "pads": pads, "labels": texts,
                       "spans": {key: all((db.Region(whole(db.DBox(*box))) - region(cell, layers[key])).is_empty()
                                          for box in boxes) for key, boxes in spans.items()}}
    return found

# a NAND4 whose series node between MNB and MNC is broken
def logic_refusal(sizes):
    description = cells.build("logic_nand4", sizes)
    description.device("MNB").source = "N5"
    return refused(lambda: row.draw_logic(fresh(), description))

print("FACTS " + json.dumps({"ptap": ring_facts("ptap"), "ntap": ring_facts("ntap"),
                             "row": row_facts(SIZES, False), "wide": row_facts(SIZES, True), "lta": lta_facts(SIZES),
                             "mirror_pmos": mirror_facts(SIZES, "mirror_pmos"),
                             "mirror_nmos": mirror_facts(SIZES, "mirror_nmos"),
                             "array": array_facts(SIZES), "refused": refusals(SIZES), "guard_rings": guard_facts(SIZES),
                             "boosters": {case: booster_facts(SIZES, widths) for case, widths in BOOSTER_CASES.items()},
                             "booster_limit": BOOSTER_FINGER,
                             "booster_refused": booster_refusal(SIZES), "folding": folding_facts(),
                             "logic": logic_facts(SIZES), "logic_refused": logic_refusal(SIZES)}))
"""


@pytest.fixture(scope="module")
def facts(tmp_path_factory):
    script = tmp_path_factory.mktemp("layout") / "probe.py"
    script.write_text(f"ROOT = {str(ROOT)!r}\nSIZES = {SIZES!r}\n" + PROBE)
    done = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True,
                          env=os.environ | {"KLAYOUT_PATH": str(KIT)})
    found = [line for line in done.stdout.splitlines() if line.startswith("FACTS ")]
    assert found, done.stdout + done.stderr
    return json.loads(found[0][len("FACTS "):])


@pytest.mark.parametrize("tap", ["ptap", "ntap"])
def test_ring_is_closed(facts, tap):
    ring = facts[tap]
    assert len(ring["activ"]) == 1 and ring["activ"][0]["holes"] == 1
    assert len(ring["metal"]) == 1 and ring["metal"][0]["holes"] == 1


def test_ring_contacts_on_fixed_pitch(facts):
    ring = facts["ptap"]
    left, bottom, right, top = ring["centre"]
    contacts = {(round(x, 3), round(y, 3)) for x, y in ring["contacts"]}
    for corner in [(left, bottom), (left, top), (right, bottom), (right, top)]:
        assert (round(corner[0], 3), round(corner[1], 3)) in contacts
    along_bottom = sorted(x for x, y in contacts if y == round(bottom, 3))
    steps = {round(b - a, 3) for a, b in zip(along_bottom, along_bottom[1:])}
    assert steps == {0.36}
    assert all(x in (round(left, 3), round(right, 3)) or y in (round(bottom, 3), round(top, 3)) for x, y in contacts)


def test_ring_implant_and_well(facts):
    assert len(facts["ptap"]["implant"]) == 1 and facts["ptap"]["implant"][0]["holes"] == 1
    assert facts["ptap"]["well"] == []
    assert facts["ntap"]["implant"] == []
    assert len(facts["ntap"]["well"]) == 1 and facts["ntap"]["well"][0]["holes"] == 0


def test_row_has_dummies_at_both_ends(facts):
    row = facts["row"]
    channels = row["channels"]
    assert len(channels) == 2 * SIZES["pair"]["fingers"] + 2
    assert row["dummies"][0] == [channels[0]] and row["dummies"][1] == [channels[-1]]


def test_row_is_common_centroid(facts):
    units = facts["row"]["units"]
    assert [name for name, _, _ in units] == ["M1", "M2", "M2", "M1"]
    centre = {name: [] for name, _, _ in units}
    for name, gates, _ in units:
        centre[name] += gates
    first, second = (sum(gates) / len(gates) for gates in centre.values())
    assert first == pytest.approx(second, abs=0.001)


def test_row_tracks(facts):
    assert facts["row"]["above"] == ["OUT", "INA", "INB"]
    assert facts["row"]["below"] == ["INB", "INA"]


def test_wider_first_device_still_draws(facts):
    wide = facts["wide"]
    heights = {name: height for name, _, height in wide["units"]}
    assert heights["M1"] == pytest.approx(2 * heights["M2"])
    assert len(wide["channels"]) == 2 * SIZES["pair"]["fingers"] + 2
    assert wide["contact_sizes"] == [[160, 160, 4]]


def test_lta_labels_every_port(facts):
    assert facts["lta"]["labels"] == sorted(["INA", "INB", "OUT", "RST", "SA", "SB", "VDD", "VSS"])


def test_lta_keeper_outputs_leave_at_the_outer_edges(facts):
    lta = facts["lta"]
    left, right = lta["edges"]
    assert lta["places"]["SA"][0] == pytest.approx(left, abs=0.2)
    assert lta["places"]["SB"][0] == pytest.approx(right, abs=0.2)
    assert lta["places"]["SA"][1] == lta["places"]["SB"][1]


def test_lta_boosters_are_mirror_images(facts):
    lta = facts["lta"]
    (left, left_mirrored), (right, right_mirrored) = sorted(lta["boosters"])
    assert left_mirrored != right_mirrored
    middle = lta["ring_middle"]
    assert left[0] + right[2] == pytest.approx(2 * middle) and left[2] + right[0] == pytest.approx(2 * middle)
    assert (left[1], left[3]) == (right[1], right[3])


def test_lta_crossings_lie_symmetric_about_the_row(facts):
    lta = facts["lta"]
    levels = sorted(lta["crossings"])
    assert len(levels) == 3
    assert sorted(round(2 * lta["row_middle"] - level, 3) for level in levels) == levels


# Booster

DEVICES = {"MN": ("keeper_inverter", "nmos"), "MP": ("keeper_inverter", "pmos"), "MS": ("keeper_switch",),
           "MK": ("keeper_pullup",)}
CASES = ["provisional", "inverter_nmos_doubled", "inverter_pmos_narrow", "inverter_pmos_wide", "keeper_narrow",
         "keeper_wide", "pmos_at_limit", "pmos_past_limit"]


def size_of(name):
    size = SIZES
    for key in DEVICES[name]:
        size = size[key]
    return size


def drawn_widths(case):
    return {name: device["w"] for name, device in case["devices"].items()}


def test_booster_devices_take_their_sizes_from_the_description(facts):
    devices = facts["boosters"]["provisional"]["devices"]
    for name in DEVICES:
        size = size_of(name)
        assert devices[name]["w"] == pytest.approx(size["w"]) and devices[name]["l"] == [size["l"]]


@pytest.mark.parametrize("case, changed", [("inverter_nmos_doubled", {"MN": 1.2}), ("inverter_pmos_narrow", {"MP": 0.8}),
                                           ("inverter_pmos_wide", {"MP": 2.0}),
                                           ("keeper_narrow", {"MS": 0.5, "MK": 0.5}),
                                           ("keeper_wide", {"MS": 3.0, "MK": 3.0})])
def test_booster_draws_each_size_the_study_may_choose(facts, case, changed):
    wanted = {name: changed.get(name, size_of(name)["w"]) for name in DEVICES}
    assert drawn_widths(facts["boosters"][case]) == pytest.approx(wanted)


def test_booster_folds_a_device_just_past_the_finger_limit(facts):
    limit = facts["booster_limit"]
    at, past = facts["boosters"]["pmos_at_limit"]["devices"]["MP"], facts["boosters"]["pmos_past_limit"]["devices"]["MP"]
    assert at["fingers"] == 1 and at["w"] == pytest.approx(limit)
    assert past["fingers"] == 2 and past["w"] == pytest.approx(limit + 0.02)


@pytest.mark.parametrize("case", CASES)
def test_booster_pmos_sit_in_one_well_inside_a_closed_ntap_ring(facts, case):
    booster = facts["boosters"][case]
    assert booster["wells"] == [0]
    assert not booster["pmos_outside_well"]
    ring = booster["ring"]
    assert ring["Activ"] == [1] and ring["Activ_full"]
    assert ring["Metal1"] == [1] and ring["Metal1_full"]


@pytest.mark.parametrize("case", CASES)
def test_booster_nmos_sits_outside_the_well_in_a_closed_ptap_ring(facts, case):
    booster = facts["boosters"][case]
    assert not booster["nmos_in_well"]
    assert booster["ties"] == [1] and booster["nmos_in_tie"]


def test_booster_labels_every_port(facts):
    assert facts["boosters"]["provisional"]["labels"] == sorted(["IN", "RST", "S", "VDD", "VSS"])


def test_booster_pins_face_the_pair_and_s_leaves_on_the_far_side(facts):
    booster = facts["boosters"]["provisional"]
    left, _, right, _ = booster["outline"]
    for net in ("IN", "RST", "VSS"):
        assert booster["pins"][net][0] == pytest.approx(left)
    assert booster["pins"]["S"][0] == pytest.approx(right)


def test_booster_refuses_a_pullup_that_misses_the_input(facts):
    assert "MK must pull IN up from KEEP" in facts["booster_refused"]


def test_folded_row_shares_a_strip_only_for_one_net_and_one_finger_width(facts):
    strips, nets = facts["folding"]["strips"], facts["folding"]["nets"]
    assert nets == [["X", "Y"], ["Y", "Z", "Y"], ["W", "Y"], ["Y", "V"]]
    assert strips[1][0] == strips[0][-1]
    apart = TAP + ACTIV_SPACE
    assert strips[2][0] - strips[1][-1] == pytest.approx(apart)
    assert strips[3][0] - strips[2][-1] == pytest.approx(apart)


@pytest.mark.parametrize("width, finger, fingers", [(6.0, 1.0, 6), (3.0, 1.0, 3), (1.0, 1.0, 1), (1.0, 0.99, 2),
                                                    (5.5, 1.0, 10), (0.6, 0.3, 2), (0.3, 0.3, 1)])
def test_fold_takes_the_fewest_fingers(width, finger, fingers):
    assert fold(width, finger) == fingers


@pytest.mark.parametrize("width, finger", [(6.005, 1.0), (0.29, 1.0), (0.58, 0.29), (1.01, 1.0), (0.0, 1.0)])
def test_fold_refuses_widths_it_cannot_fold(width, finger):
    with pytest.raises(ValueError):
        fold(width, finger)


# Mirrors

MIRRORS = {"mirror_pmos": ("MP1", "MP2", "ntap", ["IN", "OUT", "VDD"]),
           "mirror_nmos": ("MN1", "MN2", "ptap", ["IN", "OUT", "VSS"])}


@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_row_is_common_centroid(facts, name):
    diode, output, _, _ = MIRRORS[name]
    units = facts[name]["units"]
    assert [unit for unit, _ in units] == [diode, output, output, diode]
    gates = {diode: [], output: []}
    for unit, centres in units:
        gates[unit] += centres
    first, second = (sum(centres) / len(centres) for centres in gates.values())
    assert first == pytest.approx(second, abs=0.001)


@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_row_has_tied_dummies_at_both_ends(facts, name):
    mirror = facts[name]
    channels = mirror["channels"]
    assert len(channels) == 2 * SIZES["row_mirror"]["fingers"] + 2
    assert [dummy for dummy, _ in mirror["dummies"]] == ["MD1", "MD2"]
    assert mirror["dummies"][0][1] == [channels[0]] and mirror["dummies"][1][1] == [channels[-1]]
    assert mirror["ties"] == [True, True]


@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_ring_is_closed_with_contacts_on_the_pitch(facts, name):
    mirror = facts[name]
    ring = mirror["ring"]
    assert mirror["tap"] == MIRRORS[name][2]
    assert ring["Activ"] == [1] and ring["Activ_full"]
    assert ring["Metal1"] == [1] and ring["Metal1_full"]
    left, bottom, right, top = (round(value, 3) for value in ring["centre"])
    contacts = {tuple(point) for point in ring["contacts"]}
    for corner in [(left, bottom), (left, top), (right, bottom), (right, top)]:
        assert corner in contacts
    for side, along in ((lambda x, y: y == bottom, 0), (lambda x, y: y == top, 0),
                        (lambda x, y: x == left, 1), (lambda x, y: x == right, 1)):
        line = sorted(point[along] for point in contacts if side(*point))
        assert {round(b - a, 3) for a, b in zip(line, line[1:])} == {0.36}
    assert all(x in (left, right) or y in (bottom, top) for x, y in contacts)


def test_mirror_wells(facts):
    assert facts["mirror_pmos"]["well"] == [0]
    assert facts["mirror_nmos"]["well"] == []


@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_labels_every_port(facts, name):
    assert facts[name]["labels"] == sorted(MIRRORS[name][3])


# Unit-cell array

def test_array_has_dummies_on_all_four_edges(facts):
    array = facts["array"]
    rows, columns = 3, 5
    edges = {(row, column) for row in range(-1, rows + 1) for column in range(-1, columns + 1)
             if row in (-1, rows) or column in (-1, columns)}
    assert {tuple(key) for key in array["dummies"]} == edges
    left, bottom, right, top = array["box"]
    dummies, live = array["placed"]["dummy"], array["placed"]["live"]
    for index, bound in ((0, left), (1, bottom), (2, right), (3, top)):
        assert any(box[index] == pytest.approx(bound) for box in dummies)
        assert all(box[index] != pytest.approx(bound) for box in live)


def test_array_has_the_expected_live_units(facts):
    array = facts["array"]
    assert array["live"] == [[row, column] for row in range(3) for column in range(5)]
    assert len(array["placed"]["live"]) == 15 and len(array["placed"]["dummy"]) == 5 * 7 - 15


def test_array_cells_sit_on_the_pitch(facts):
    boxes = facts["array"]["placed"]["live"] + facts["array"]["placed"]["dummy"]
    lefts = sorted({round(box[0], 3) for box in boxes})
    bottoms = sorted({round(box[1], 3) for box in boxes})
    assert len(lefts) == 7 and len(bottoms) == 5
    assert len({round(b - a, 3) for a, b in zip(lefts, lefts[1:])}) == 1
    assert len({round(b - a, 3) for a, b in zip(bottoms, bottoms[1:])}) == 1


def test_unit_array_cell(facts):
    array = facts["array"]
    rows, columns, fingers = 2, 4, SIZES["unit_device"]["fingers"]
    assert array["channels"] == (rows + 2) * (columns + 2) * fingers
    assert array["activ_holes"] == [1]
    assert array["labels"] == ["ML0", "ML1", "VBN", "VSS"]


# Refusals

@pytest.mark.parametrize("case", ["wider_output", "fingers", "no_diode", "one_dummy", "dummy_on_signal", "no_rows",
                                  "negative_columns", "half_row", "narrow_pitch", "low_pitch", "other_dummy"])
def test_wrong_size_or_count_is_refused(facts, case):
    assert facts["refused"][case]


def test_pitch_equal_to_the_cell_is_taken(facts):
    assert facts["refused"]["exact_pitch"] is None


# Guard ring test cell

def test_guard_rings_cell(facts):
    guard = facts["guard_rings"]
    assert [holes for holes in guard["activ_holes"] if holes] == [1, 1]
    assert guard["wells"] == [0]
    assert guard["implant_rings"] == [1]
    assert guard["labels"] == sorted(["NDRAIN", "NGATE", "PDRAIN", "PGATE", "VDD", "VSS"])


# Row cells

RAILS = ("VDD", "VSS")


@pytest.mark.parametrize("name", cells.LOGIC)
def test_row_cell_is_one_row_high_and_whole_sites_wide(facts, name):
    left, bottom, right, top = facts["logic"][name]["outline"]
    assert (left, bottom) == (0, 0)
    assert top == pytest.approx(ROW_HEIGHT)
    assert right / SITE == pytest.approx(round(right / SITE), abs=1e-6) and right > 0


@pytest.mark.parametrize("name", cells.LOGIC)
def test_row_cell_has_a_pin_inside_its_outline_for_each_port(facts, name):
    cell = facts["logic"][name]
    _, _, right, top = cell["outline"]
    assert sorted(cell["pins"]) == sorted(cell["ports"])
    for net, (layer, x, y) in cell["pins"].items():
        assert layer == ("Metal1" if net in RAILS else "Metal2")
        assert 0 < x < right and 0 <= y <= top
        if net in RAILS:
            assert y == pytest.approx(0 if net == "VSS" else top)


@pytest.mark.parametrize("name", cells.LOGIC)
def test_row_cell_draws_nothing_from_via2_up(facts, name):
    assert facts["logic"][name]["upper"] == []


@pytest.mark.parametrize("name", cells.LOGIC)
def test_row_cell_pin_pads_stand_apart_from_other_metal2(facts, name):
    for net, pad in facts["logic"][name]["pads"].items():
        assert pad == {"pieces": 1, "covered": True, "clear": True}, net


@pytest.mark.parametrize("name", cells.LOGIC)
def test_row_cell_pins_stand_on_distinct_x(facts, name):
    xs = [x for net, (_, x, _) in facts["logic"][name]["pins"].items() if net not in RAILS]
    assert len(set(xs)) == len(xs)


@pytest.mark.parametrize("name", cells.LOGIC)
def test_row_cell_labels_each_port_on_its_pin(facts, name):
    cell = facts["logic"][name]
    numbers = {"Metal1": 8, "Metal2": 10}
    assert sorted(cell["labels"]) == sorted(cell["ports"])
    for net, (layer, x, y) in cell["pins"].items():
        number, label_x, label_y = cell["labels"][net]
        assert number == numbers[layer]
        assert (label_x, label_y) == (pytest.approx(x), pytest.approx(y))


@pytest.mark.parametrize("name", cells.LOGIC)
def test_row_cell_rails_well_and_oxide_span_its_width(facts, name):
    assert facts["logic"][name]["spans"] == {"rails": True, "well": True, "oxide": True}


def test_row_cell_with_a_broken_stack_is_refused(facts):
    assert "net N5 ends at MNB's source alone" in facts["logic_refused"]
