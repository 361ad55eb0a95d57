import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

pytestmark = pytest.mark.skipif(shutil.which("klayout") is None or not KIT.is_dir(),
                                reason="klayout or the IHP SG13G2 kit is not installed")

SIZES = {
    "pair": {"w": 3.0, "l": 1.5, "fingers": 4},
    "reset": {"w": 0.6, "l": 0.45},
    "booster_pair": {"w": 1.0, "l": 0.5},
    "booster_tail": {"w": 0.3, "l": 1.0},
}

# Runs inside klayout, where the kit's PCells are, and prints what the tests compare.
PROBE = """
import json, sys
sys.path.insert(0, ROOT)
import klayout.db as db
from rodmin import cells
from rodmin.layout import primitives as p
from rodmin.layout.draw import DUMMIES, draw_lta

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
    top = draw_lta(layout, cells.build("lta", sizes))
    labels = sorted({shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each()
                     if shape.is_text() and layout.get_info(index).datatype == p.LABEL})
    return {"labels": labels, "box": [top.dbbox().width(), top.dbbox().height()]}

print("FACTS " + json.dumps({"ptap": ring_facts("ptap"), "ntap": ring_facts("ntap"),
                             "row": row_facts(SIZES, False), "wide": row_facts(SIZES, True), "lta": lta_facts(SIZES)}))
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
    assert facts["lta"]["labels"] == sorted(["INA", "INB", "OUT", "RST", "VREF", "VDD", "VSS"])
