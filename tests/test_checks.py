import json
import subprocess
import sys
from pathlib import Path

import pytest

from rodmin import cells
from rodmin.checks import matching
from rodmin.circuit import Cell, Device, Instance, Matched

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import matching_layouts as cases  # noqa: E402

BUILD = ROOT / "build"


def run(gds, cell="lta", sizes=None):
    passed, lines = matching.check(str(gds), cell, str(sizes) if sizes else None)
    return passed, "\n".join(lines)


@pytest.fixture(scope="module")
def built():
    for name in ("gds/lta.gds", "gds/booster.gds", "sizes.json"):
        assert (BUILD / name).is_file(), f"build/{name} is missing: run make all first"
    pair = json.loads((BUILD / "sizes.json").read_text())["pair"]
    return round(pair["l"] * 1000), round(pair["w"] / pair["fingers"] * 1000)


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    return cases.write_sizes(tmp_path_factory.mktemp("sizes") / "sizes.json")


def edited(tmp_path, built, change):
    return cases.edit_lta(BUILD / "gds" / "lta.gds", tmp_path / f"{change}.gds", change, *built)


def drawn(tmp_path, file="case", **options):
    return cases.draw_small(tmp_path / f"{file}.gds", **options)


# Drawn cells

def test_clean_lta_passes(built):
    passed, text = run(BUILD / "gds" / "lta.gds")
    assert passed, text
    assert "10 gates, dummies MD1 and MD2, ptap ring closed" in text
    assert "worst contact spacing 0.360 um" in text
    assert text.endswith("lta: matching PASS")


def test_booster_has_no_matched_row(built):
    passed, text = run(BUILD / "gds" / "booster.gds", "booster")
    assert passed, text
    assert "booster: no matched row declared" in text


# Dummies

@pytest.mark.parametrize("side, dummy, other", [("left", "MD1", "right"), ("right", "MD2", "left")])
def test_lta_without_one_dummy_names_its_side(tmp_path, built, side, dummy, other):
    passed, text = run(edited(tmp_path, built, f"{side}_dummy"))
    assert not passed
    assert f"{side} dummy {dummy} missing" in text
    assert f"{other} dummy" not in text
    assert "9 gates" in text


@pytest.mark.parametrize("order, side", [("AABBBBAAD", "left"), ("DAABBBBAA", "right"), ("AABBBBAA", "left")])
def test_small_row_without_dummies(tmp_path, small, order, side):
    passed, text = run(drawn(tmp_path, order=order), sizes=small)
    assert not passed
    assert f"{side} dummy" in text and "missing" in text


def test_row_along_y_names_the_bottom_dummy(tmp_path, small):
    passed, text = run(drawn(tmp_path, "along_y", rotate=True), sizes=small)
    assert passed, text
    passed, text = run(drawn(tmp_path, "along_y_bare", order="AABBBBAAD", rotate=True), sizes=small)
    assert not passed
    assert "bottom dummy MD1 missing" in text and "top dummy" not in text


def test_untied_dummies_fail(tmp_path, small):
    passed, text = run(drawn(tmp_path, tied=False), sizes=small)
    assert not passed
    assert "left dummy MD1 has its gate off the ptap ring" in text
    assert "right dummy MD2 has its gate off the ptap ring" in text


def test_extra_gate_between_dummies_fails(tmp_path, small):
    passed, text = run(drawn(tmp_path, order="DAABBBBAAAD", rings=({"grow": 1},)), sizes=small)
    assert not passed
    assert "the row has 9 gates between its ends, where M1 and M2 have 8" in text


@pytest.mark.xfail(reason="a dummy on its own diffusion beside the row is not recognised; the check looks for "
                          "dummies only on the row's diffusion", strict=True)
def test_dummies_on_their_own_diffusion_pass(tmp_path, small):
    passed, text = run(drawn(tmp_path, apart=("left", "right")), sizes=small)
    assert passed, text


def lta_with_dummy(sizes, name, **size):
    cell = cells.lta(sizes)
    dummy = cell.device(name)
    for key, value in size.items():
        setattr(dummy, key, value)
    return cell


@pytest.mark.parametrize("length, passes", [(0.5, True), (0.501, True), (0.502, False), (0.505, False), (0.75, False)])
def test_dummy_length_against_the_pair_unit(tmp_path, small, monkeypatch, length, passes):
    monkeypatch.setitem(cells.CELLS, "lta", lambda sizes: lta_with_dummy(sizes, "MD2", l=length))
    passed, text = run(drawn(tmp_path, ends={"right": length}), sizes=small)
    assert passed == passes, text
    if not passes:
        assert f"dummy MD2 has 1 gate of {length:.4g} um by 0.3 um, where the pair's unit is one gate of 0.5 um " \
               "by 0.3 um" in text
        assert "dummy MD1 has" not in text


@pytest.mark.parametrize("name, size, says", [
    ("MD1", {"w": 0.35}, "dummy MD1 has 1 gate of 0.5 um by 0.35 um"),
    ("MD2", {"w": 0.6, "fingers": 2}, "dummy MD2 has 2 gates of 0.5 um by 0.3 um"),
    ("MD1", {"l": 0.45}, "dummy MD1 has 1 gate of 0.45 um by 0.3 um"),
])
def test_dummy_width_fingers_and_shorter_length_fail(small, name, size, says):
    description = lta_with_dummy(cells.load_sizes(small), name, **size)
    problems = matching.unlike_dummies(description, description.matched[0], 0.001)
    assert len(problems) == 1 and says in problems[0]


# Ring

def test_small_clean_row_passes(tmp_path, small):
    passed, text = run(drawn(tmp_path), sizes=small)
    assert passed, text
    assert "76 ring contacts, worst contact spacing 0.360 um" in text


def test_lta_ring_gap_of_one_pitch_fails(tmp_path, built):
    passed, text = run(edited(tmp_path, built, "ring_gap"))
    assert not passed
    assert "ptap ring open" in text
    assert "the ptap ring diffusion has a gap of 0.360 x 0.300 um" in text
    assert "the ptap ring Metal1 has a gap of 0.360 x 0.300 um" in text
    assert "the ptap ring contacts are 0.720 um apart" in text


def test_lta_ring_metal_gap_fails(tmp_path, built):
    passed, text = run(edited(tmp_path, built, "ring_metal_gap"))
    assert not passed
    assert "ptap ring closed" in text
    assert "the ptap ring Metal1 has a gap of 0.360 x 0.300 um" in text
    assert "diffusion has a gap" not in text


@pytest.mark.parametrize("change", ["ring_contact", "ring_corner"])
def test_lta_ring_with_one_contact_left_out_fails(tmp_path, built, change):
    passed, text = run(edited(tmp_path, built, change))
    assert not passed
    assert "155 ring contacts, worst contact spacing 0.720 um" in text
    assert "the ptap ring contacts are 0.720 um apart" in text


def test_lta_ring_without_implant_is_not_ptap(tmp_path, built):
    passed, text = run(edited(tmp_path, built, "ring_implant"))
    assert not passed
    assert "no ptap ring around the row (the closed diffusion ring around it is not ptap)" in text


def test_ntap_ring_where_ptap_is_declared_fails(tmp_path, small):
    passed, text = run(drawn(tmp_path, rings=({"tap": "ntap"},)), sizes=small)
    assert not passed
    assert "no ptap ring around the row" in text


def test_row_without_ring_fails(tmp_path, small):
    passed, text = run(drawn(tmp_path, rings=()), sizes=small)
    assert not passed
    assert "no ptap ring around the row" in text


def test_small_ring_gap_of_one_pitch_fails(tmp_path, small):
    gap = (cases.RING_LAYERS, (3.0, -2.0, 3.36, -1.0))
    passed, text = run(drawn(tmp_path, rings=({"gaps": [gap]},)), sizes=small)
    assert not passed
    assert "the ptap ring diffusion has a gap of 0.360 x 0.300 um at (3.180, -1.600)" in text


@pytest.mark.parametrize("pitch, passes", [(0.355, True), (0.359, True), (0.36, True), (0.361, False), (0.365, False)])
def test_contact_pitch_limit(tmp_path, small, pitch, passes):
    passed, text = run(drawn(tmp_path, rings=({"pitch": pitch},)), sizes=small)
    assert passed == passes, text
    assert f"worst contact spacing {pitch:.3f} um" in text


@pytest.mark.parametrize("shift, where", [({5: 0.02, 15: 0.04}, "(4.040, -1.600)"),
                                          ({5: 0.04, 15: 0.02}, "(0.440, -1.600)")])
def test_worst_contact_spacing_in_both_orders(tmp_path, small, shift, where):
    passed, text = run(drawn(tmp_path, rings=({"shift": shift},)), sizes=small)
    assert not passed
    assert "worst contact spacing 0.400 um" in text
    assert f"the ptap ring contacts are 0.400 um apart at {where}" in text


@pytest.mark.parametrize("inner_first", [True, False])
@pytest.mark.parametrize("bad, passes", [("inner", False), ("outer", True)])
def test_innermost_closed_ring_is_judged(tmp_path, small, inner_first, bad, passes):
    wide = {"shift": {5: 0.04}}
    inner = {"grow": 0, **(wide if bad == "inner" else {})}
    outer = {"grow": 3, **(wide if bad == "outer" else {})}
    rings = (inner, outer) if inner_first else (outer, inner)
    passed, text = run(drawn(tmp_path, rings=rings), sizes=small)
    assert passed == passes, text
    assert "76 ring contacts" in text


@pytest.mark.parametrize("inner_side, outer_side", [("left", "right"), ("right", "left")])
def test_innermost_open_ring_is_judged(tmp_path, small, inner_side, outer_side):
    inner_cuts = {"left": (-1.5, 0.0, -0.9, 0.3), "right": (8.9, 0.0, 9.6, 0.3)}
    outer_cuts = {"left": (-2.6, 0.0, -2.0, 0.3), "right": (10.0, 0.0, 10.6, 0.3)}
    rings = ({"gaps": [(("Activ",), inner_cuts[inner_side])]},
             {"grow": 3, "gaps": [(("Activ",), outer_cuts[outer_side])]})
    passed, text = run(drawn(tmp_path, rings=rings), sizes=small)
    assert not passed
    where = "(-1.200, 0.150)" if inner_side == "left" else "(9.240, 0.150)"
    assert f"the ptap ring diffusion has a gap of 0.300 x 0.300 um at {where}" in text
    assert text.count("diffusion has a gap") == 1


def pmos_pair(sizes, tap):
    pair = sizes["pair"]
    finger = pair["w"] / pair["fingers"]
    return Cell("pmos_pair", ["A", "B", "S", "VDD"], devices=[
        Device("M1", "pmos", "A", "B", "S", "VDD", pair["w"], pair["l"], pair["fingers"]),
        Device("M2", "pmos", "B", "A", "S", "VDD", pair["w"], pair["l"], pair["fingers"]),
        Device("MD1", "pmos", "S", "VDD", "S", "VDD", finger, pair["l"]),
        Device("MD2", "pmos", "S", "VDD", "S", "VDD", finger, pair["l"]),
    ], matched=[Matched(("M1", "M2"), ("MD1", "MD2"), tap)])


@pytest.mark.parametrize("declared, says", [
    ("ntap", "10 gates, dummies MD1 and MD2, ntap ring closed, 76 ring contacts"),
    ("ptap", "no ptap ring around the row (the closed diffusion ring around it is not ptap)"),
])
def test_pmos_row_in_an_ntap_ring(tmp_path, small, monkeypatch, declared, says):
    monkeypatch.setitem(cells.CELLS, "pmos_pair", lambda sizes: pmos_pair(sizes, declared))
    passed, text = run(drawn(tmp_path, cell="pmos_pair", rings=({"tap": "ntap"},), well=True), "pmos_pair", small)
    assert passed == (declared == "ntap"), text
    assert says in text


def test_nmos_declaration_does_not_take_a_pmos_row(tmp_path, small):
    passed, text = run(drawn(tmp_path, rings=({"tap": "ntap"},), well=True), sizes=small)
    assert not passed
    assert "no matched row M1/M2 found: no nmos diffusion" in text


# Rows in instances

def lta_instances(sizes, count, name="pair_top"):
    cell = cells.lta(sizes)
    nets = {port: port for port in cell.ports}
    return Cell(name, cell.ports, instances=[Instance(f"A{index}", cell, dict(nets)) for index in range(1, count + 1)])


def declare(monkeypatch, count):
    monkeypatch.setitem(cells.CELLS, "pair_top", lambda sizes: lta_instances(sizes, count))
    monkeypatch.setitem(cells.CELLS, "chip", lambda sizes: Cell("chip", ["VSS"], instances=[
        Instance("T", lta_instances(sizes, count), {port: "VSS" for port in cells.lta(sizes).ports})]))


def test_tree16_declares_a_row_in_each_lta_instance(sizes):
    paths = [item.where for item in matching.declared(cells.tree16(sizes))]
    assert paths == [f"C{layer}_{index}" for layer in range(1, 5) for index in range(2 ** (4 - layer))]


def test_two_instances_pass(tmp_path, small, monkeypatch):
    declare(monkeypatch, 2)
    passed, text = run(cases.draw_instances(tmp_path / "two.gds"), "pair_top", small)
    assert passed, text
    assert "pair_top: A1: row M1/M2 at (0.000, 0.000) to (8.300, 0.300): 10 gates, dummies MD1 and MD2" in text
    assert "pair_top: A2: row M1/M2 at (20.000, 0.000) to (28.300, 0.300): 10 gates, dummies MD1 and MD2" in text
    assert text.endswith("pair_top: 2 of 2 matched rows found\npair_top: matching PASS")


def test_two_drawn_lta_instances_pass(tmp_path, built, monkeypatch):
    declare(monkeypatch, 2)
    passed, text = run(cases.place_lta(BUILD / "gds" / "lta.gds", tmp_path / "two_lta.gds", 2), "pair_top")
    assert passed, text
    assert text.count("10 gates, dummies MD1 and MD2, ptap ring closed, 156 ring contacts") == 2
    assert "pair_top: A2: row M1/M2 at (49.850, 0.000)" in text
    assert "2 of 2 matched rows found" in text


@pytest.mark.parametrize("index, name, other", [(0, "A1", "A2"), (1, "A2", "A1")])
def test_instance_without_a_dummy_is_named(tmp_path, small, monkeypatch, index, name, other):
    declare(monkeypatch, 2)
    gds = cases.draw_instances(tmp_path / "dummy.gds", changes={index: {"order": "DAABBBBAA"}})
    passed, text = run(gds, "pair_top", small)
    assert not passed
    assert f"pair_top: FAIL {name}: row M1/M2: right dummy MD2 missing" in text
    assert f"FAIL {other}" not in text
    assert "2 of 2 matched rows found" in text


def test_instance_declared_but_not_drawn_fails(tmp_path, small, monkeypatch):
    declare(monkeypatch, 3)
    passed, text = run(cases.draw_instances(tmp_path / "short.gds"), "pair_top", small)
    assert not passed
    assert "pair_top: 2 of 3 matched rows found" in text
    assert "FAIL pair_top has 2 drawn instances of lta, where the description has 3" in text
    assert "FAIL A3: no matched row M1/M2 found" in text
    assert text.endswith("matching FAIL, 2 problems")


def test_instance_drawn_without_its_row_is_named(tmp_path, small, monkeypatch):
    declare(monkeypatch, 2)
    passed, text = run(cases.draw_instances(tmp_path / "bare.gds", changes={0: {"order": ""}}), "pair_top", small)
    assert not passed
    assert "FAIL A1: no matched row M1/M2 found: no nmos diffusion inside its lta instance" in text
    assert "pair_top: A2: row M1/M2 at (20.000, 0.000)" in text
    assert "1 of 2 matched rows found" in text


def test_two_instances_on_one_row_count_it_once(tmp_path, small, monkeypatch):
    declare(monkeypatch, 2)
    passed, text = run(cases.draw_instances(tmp_path / "stacked.gds", spacing=0.0), "pair_top", small)
    assert not passed
    assert "1 of 2 matched rows found" in text
    assert text.count("no matched row M1/M2 found") == 1


def test_rows_in_a_deeper_instance_are_named_by_path(tmp_path, small, monkeypatch):
    declare(monkeypatch, 2)
    passed, text = run(cases.draw_instances(tmp_path / "deep.gds", parent="chip"), "chip", small)
    assert passed, text
    assert "chip: T.A1: row M1/M2 at (5.000, 3.000)" in text
    assert "chip: T.A2: row M1/M2 at (25.000, 3.000)" in text
    assert "chip: 2 of 2 matched rows found" in text


def test_instances_drawn_flat_are_taken_in_order(tmp_path, small, monkeypatch):
    declare(monkeypatch, 2)
    gds = cases.draw_instances(tmp_path / "flat.gds", changes={1: {"order": "DAABBBBAA"}}, flat=True)
    passed, text = run(gds, "pair_top", small)
    assert not passed
    assert "FAIL A2: row M1/M2: right dummy MD2 missing" in text
    assert "FAIL A1" not in text and "drawn instances" not in text


@pytest.mark.parametrize("content, says", [(None, "the file is missing"), (b"", "unreadable"),
                                           (b"\x00\x06\x00\x02\x02\x58garbled" * 40, "unreadable")])
def test_instances_in_a_garbled_or_missing_file_fail(tmp_path, small, monkeypatch, content, says):
    declare(monkeypatch, 2)
    path = tmp_path / "instances.gds"
    if content is not None:
        path.write_bytes(content)
    passed, text = run(path, "pair_top", small)
    assert not passed
    assert says in text and "matched rows found" not in text


# Inputs that cannot be checked

def test_missing_file_fails(tmp_path, small):
    passed, text = run(tmp_path / "absent.gds", sizes=small)
    assert not passed and "the file is missing" in text


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02\x02\x58garbled" * 40, b"not a layout\n" * 40, "truncated"])
def test_garbled_file_fails(tmp_path, small, content):
    path = tmp_path / "garbled.gds"
    if content == "truncated":
        whole = drawn(tmp_path, "whole").read_bytes()
        content = whole[: len(whole) // 2]
    path.write_bytes(content)
    passed, text = run(path, sizes=small)
    assert not passed
    assert "unreadable" in text


def test_absent_top_cell_fails(tmp_path, small):
    passed, text = run(drawn(tmp_path, cell="other"), sizes=small)
    assert not passed and "top cell lta absent (top cells: other)" in text


def test_layout_without_pair_fails(tmp_path, small):
    passed, text = run(drawn(tmp_path, order=""), sizes=small)
    assert not passed
    assert "no matched row M1/M2 found" in text


def test_unknown_cell_fails(tmp_path, small):
    passed, text = run(drawn(tmp_path), "nokit_cell", sizes=small)
    assert not passed and "no cell 'nokit_cell'" in text


def test_missing_sizes_fail(tmp_path):
    passed, text = run(drawn(tmp_path), sizes=tmp_path / "sizes.json")
    assert not passed and "sizes.json is missing" in text


def test_command_line_exit_status(tmp_path, small):
    command = [sys.executable, "-m", "rodmin.checks.matching"]
    good = subprocess.run(command + [str(drawn(tmp_path, "good")), "lta", "--sizes", str(small)],
                          capture_output=True, text=True, cwd=ROOT)
    assert good.returncode == 0, good.stdout + good.stderr
    bad = subprocess.run(command + [str(drawn(tmp_path, "bad", order="AABBBBAAD")), "lta", "--sizes", str(small)],
                         capture_output=True, text=True, cwd=ROOT)
    assert bad.returncode == 1 and bad.stdout.rstrip().endswith("lta: matching FAIL, 1 problem")
    usage = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert usage.returncode != 0
