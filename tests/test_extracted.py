import json
import math
from pathlib import Path

import pytest

from rodmin import extracted

CASES = Path(__file__).resolve().parent / "cases"

STUDY = {
    "pair_slope_tt": 1.5,
    "decision_voltage_v": {"tt": 0.8},
    "node_capacitance_ff": {"INA": 9.0, "INB": 10.0},
    "fixture_capacitance_ff": 1.0,
    "pair_double_width_change_ff": {"INA": 0.5, "INB": 6.0},
}


def read(name):
    return (CASES / name).read_text()


def test_couplings_of_one_subcircuit():
    found = extracted.couplings(read("extracted_lta.spice"), "lta")
    assert found[("INA", "RST")] == pytest.approx(1.5e-15)
    assert found[("INB", "RST")] == pytest.approx(3e-15)
    assert ("IN", "RST") not in found


def test_wiring_leaves_out_the_capacitor_between_the_inputs():
    wires = extracted.wiring(extracted.couplings(read("extracted_lta.spice"), "lta"))
    assert wires["INA"] == pytest.approx(5.5e-15)
    assert wires["INB"] == pytest.approx(4e-15)


def test_fault_shift_against_a_hand_calculation():
    wires = {"INA": 10e-15, "INB": 12e-15}
    drive = -1.5 * 0.025865 * math.log(2) / 0.8
    capacitance = 6.0 / (10.0 + 1.0 + 12.0) - 0.5 / (9.0 + 1.0 + 10.0)
    found = extracted.fault_shift(STUDY, wires)
    assert found["drive_pct"] == pytest.approx(100 * drive, rel=1e-3)
    assert found["capacitance_pct"] == pytest.approx(100 * capacitance, rel=1e-6)
    assert found["shift_pct"] == pytest.approx(100 * (drive + capacitance), rel=1e-3)


def test_fault_shift_grows_with_the_extra_capacitance_on_inb_only():
    swapped = dict(STUDY, pair_double_width_change_ff={"INA": 6.0, "INB": 0.5})
    wires = {"INA": 10e-15, "INB": 10e-15}
    assert extracted.fault_shift(STUDY, wires)["capacitance_pct"] > 0
    assert extracted.fault_shift(swapped, wires)["capacitance_pct"] < 0


@pytest.mark.parametrize("name, message", [
    ("extracted_garbled.spice", "not understood"),
    ("extracted_unclosed.spice", "no .ends"),
])
def test_unreadable_netlists_fail(name, message):
    with pytest.raises(extracted.ExtractionError, match=message):
        extracted.couplings(read(name), "lta")


def test_missing_subcircuit_fails():
    with pytest.raises(extracted.ExtractionError, match="no subcircuit"):
        extracted.couplings(read("extracted_lta.spice"), "tree16")


def test_input_without_wiring_fails():
    found = extracted.couplings(read("extracted_one_input.spice"), "lta")
    with pytest.raises(extracted.ExtractionError, match="INB"):
        extracted.wiring(found)


def test_subcircuit_without_capacitors_fails():
    with pytest.raises(extracted.ExtractionError, match="no wiring"):
        extracted.couplings(".subckt lta INA INB\nX1 a b c d m\n.ends lta\n", "lta")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        extracted.main([str(tmp_path / "lta.spice"), str(tmp_path / "sizes.json")])


def test_subnodes_of_a_resistive_net_add_to_their_net():
    wires = extracted.wiring(extracted.couplings(read("extracted_lta_rc.spice"), "lta"))
    assert wires["INA"] == pytest.approx(5.5e-15)
    assert wires["INB"] == pytest.approx(4e-15)


TREE = [extracted.TreeCell("C1_0", 1, "IN0", "IN1"), extracted.TreeCell("C2_0", 2, "N2_0", "N2_1")]
TREE_STUDY = {
    "path_capacitance_ff": {"tt": {"layer1": 11.0, "layer2": 48.0}, "ss_cold": {"layer1": 10.0, "layer2": 46.0}},
    "offset_budget": {"target": 0.01},
}
SHARE = 0.015
BOUND_PCT = 100 * (0.10 - 4 * math.sqrt(0.01**2 + 0.025**2 - 0.015**2))


def study_with(layer1=None, layer2=None):
    """The study with the least path capacitance of a layer, at ss_cold, set to the value given."""
    paths = {corner: dict(table) for corner, table in TREE_STUDY["path_capacitance_ff"].items()}
    for name, value in (("layer1", layer1), ("layer2", layer2)):
        if value is not None:
            paths["ss_cold"][name] = value
            paths["tt"][name] = value + 1
    return dict(TREE_STUDY, path_capacitance_ff=paths)


def tree_rows(study=TREE_STUDY, tree=TREE, text=None):
    return {row.cell.name: row for row in
            extracted.tree_balance(text or read("extracted_tree_two_cells.spice"), study, tree)}


def test_tree_cells_of_the_description(sizes):
    tree = extracted.tree_cells(sizes)
    assert [sum(cell.layer == layer for cell in tree) for layer in (1, 2, 3, 4)] == [8, 4, 2, 1]
    named = {cell.name: cell for cell in tree}
    assert (named["C1_0"].first, named["C1_0"].second) == ("IN0", "IN1")
    assert (named["C2_1"].first, named["C2_1"].second) == ("N2_2", "N2_3")
    assert (named["C4_0"].first, named["C4_0"].second) == ("N4_0", "N4_1")


def test_tree_wiring_against_the_hand_sums():
    rows = tree_rows()
    assert rows["C1_0"].first == pytest.approx(8.8e-15)
    assert rows["C1_0"].second == pytest.approx(7.5e-15)
    assert rows["C1_0"].difference == pytest.approx(-1.3e-15)
    assert rows["C2_0"].first == pytest.approx(14.0e-15)
    assert rows["C2_0"].second == pytest.approx(14.6e-15)
    assert rows["C2_0"].difference == pytest.approx(0.6e-15)


def test_tree_offset_at_the_least_path_against_a_hand_calculation():
    rows = tree_rows()
    assert rows["C1_0"].corner == rows["C2_0"].corner == "ss_cold"
    assert rows["C1_0"].offset_pct == pytest.approx(100 * -1.3 / (10.0 + 8.15), rel=1e-9)
    assert rows["C2_0"].offset_pct == pytest.approx(100 * 0.6 / (46.0 + 14.3), rel=1e-9)


def test_path_capacitance_at_a_corner_given():
    assert extracted.path_capacitance(TREE_STUDY, 2, "tt") == ("tt", pytest.approx(48e-15))


def test_offset_bound_against_a_hand_calculation():
    assert 100 * extracted.offset_bound(0.01, 0.015) == pytest.approx(10 - 4 * math.sqrt(5), rel=1e-12)
    assert extracted.offset_bound(0.015, 0.015) == pytest.approx(0, abs=1e-15)


def test_offset_bound_refuses_a_sigma_beyond_the_share():
    with pytest.raises(extracted.ExtractionError, match="do not fit"):
        extracted.offset_bound(0.02, 0.015)


def test_budget_share_from_the_lta_budget_row():
    assert extracted.budget_share() == pytest.approx(0.015)


@pytest.mark.parametrize("tree", [TREE, TREE[::-1]], ids=["layer1 first", "layer2 first"])
@pytest.mark.parametrize("layer1, worst", [(10.0, "C1_0"), (200.0, "C2_0")])
def test_the_largest_offset_is_judged_in_either_order(tree, layer1, worst):
    lines, passed = extracted.tree_report(read("extracted_tree_two_cells.spice"), study_with(layer1=layer1), tree,
                                          SHARE)
    rows = tree_rows(study_with(layer1=layer1), tree)
    assert abs(rows[worst].offset_pct) == max(abs(row.offset_pct) for row in rows.values())
    assert f"predicted offset: {rows[worst].offset_pct:+.2f} % at {worst}" in lines


def test_the_largest_offset_need_not_be_the_largest_difference():
    lines, _ = extracted.tree_report(read("extracted_tree_two_cells.spice"), study_with(layer1=200.0), TREE, SHARE)
    assert any(line.startswith("largest difference: C1_0") for line in lines)
    assert any(line.startswith("largest offset: C2_0") for line in lines)


@pytest.mark.parametrize("factor, verdict", [(1.01, "FAIL"), (0.99, "PASS")])
def test_offset_just_past_and_just_inside_the_bound(factor, verdict):
    node = 0.6 / (factor * BOUND_PCT / 100)
    study = study_with(layer1=1000.0, layer2=node - 14.3)
    lines, passed = extracted.tree_report(read("extracted_tree_two_cells.spice"), study, TREE, SHARE)
    assert tree_rows(study)["C2_0"].offset_pct == pytest.approx(factor * BOUND_PCT, rel=1e-9)
    assert any(line.startswith(f"bound: {BOUND_PCT:.2f} %") for line in lines)
    assert lines[-1] == f"tree16 input balance {verdict}"
    assert lines[-2] == f"cells outside the bound: {'none' if verdict == 'PASS' else 'C2_0'}"
    assert passed is (verdict == "PASS")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Cw9 n2_0 VSS 10e-15", "Cw9 n2_0 VSS 1O-15"), "not understood"),
    (lambda text: text.replace("Cw9 n2_0 VSS 10e-15", "Cw9 n2_0 VSS"), "not understood"),
    (lambda text: text.replace("Cw9 n2_0 VSS 10e-15", "Cw9 n2_0 VSS 10e-15 m=2"), "not understood"),
    (lambda text: text.replace("Cw9 n2_0 VSS 10e-15", "Cw9 n2_0 VSS\n+ 10e-15"), "not understood"),
    (lambda text: text.replace("Cw9 n2_0 VSS 10e-15", "Cw9 n2_0 VSS 1.0.0"), "not understood"),
    (lambda text: text.replace("Cw9 n2_0 VSS 10e-15", "Cw9 n2_0 VSS 10e-15\n+ m=2"), "continued"),
    (lambda text: text.replace("wb0__a_n120_40t0", "wb0__x_n120_40t0"), "node wb0__x_n120_40t0"),
    (lambda text: text.replace("Cw13 n2_1__label5xn0 rst2", "Cw13 n2_1__label5x rst2"), "node n2_1__label5x "),
    (lambda text: text.split(".ends")[0], "no .ends"),
    (lambda text: text[:text.index("Cw6")], "no .ends"),
    (lambda text: text.replace(".subckt tree16", ".subckt lta"), "no subcircuit tree16"),
    (lambda text: "", "no subcircuit tree16"),
])
def test_garbled_or_truncated_tree_netlists_fail(change, message):
    with pytest.raises(extracted.ExtractionError, match=message):
        tree_rows(text=change(read("extracted_tree_two_cells.spice")) or "\n")


def test_missing_cell_input_net_fails():
    tree = TREE + [extracted.TreeCell("C2_1", 2, "N2_2", "N2_3")]
    with pytest.raises(extracted.ExtractionError, match="C2_1: no wiring capacitance on n2_2, n2_3"):
        tree_rows(tree=tree)


@pytest.mark.parametrize("study, message", [
    ({"offset_budget": {"target": 0.01}}, "no path_capacitance_ff"),
    (dict(TREE_STUDY, path_capacitance_ff={"tt": {"layer1": 11.0}}), "no path_capacitance_ff.tt.layer2"),
    (dict(TREE_STUDY, path_capacitance_ff={"tt": {"layer1": 11.0, "layer2": 0.0}}), "layer 2 at tt is 0.0"),
    ({"path_capacitance_ff": TREE_STUDY["path_capacitance_ff"]}, "no offset_budget.target"),
])
def test_missing_study_keys_fail(study, message):
    with pytest.raises(extracted.ExtractionError, match=message):
        extracted.tree_report(read("extracted_tree_two_cells.spice"), study, TREE, SHARE)


def test_garbled_budget_row_fails(tmp_path):
    limits = tmp_path / "lta.toml"
    limits.write_text('[[spec]]\nname = "offset_sigma_budget"\nmin = 1.5\nunit = "%"\n')
    with pytest.raises(extracted.ExtractionError, match="offset_sigma_budget"):
        extracted.budget_share(limits)


def tree_files(tmp_path, study, text=None):
    netlist, sizes = tmp_path / "tree16.spice", tmp_path / "sizes.json"
    netlist.write_text(read("extracted_tree_two_cells.spice") if text is None else text)
    sizes.write_text(json.dumps({"study": study}))
    return [str(netlist), str(sizes)]


@pytest.fixture
def two_cells(monkeypatch):
    monkeypatch.setattr(extracted, "tree_cells", lambda sizes: TREE)


def test_tree_command_passes_inside_the_bound(tmp_path, two_cells, capsys):
    extracted.main(["tree16", *tree_files(tmp_path, study_with(layer1=1000.0, layer2=1000.0))])
    assert capsys.readouterr().out.splitlines()[-1] == "tree16 input balance PASS"


def test_tree_command_exits_non_zero_past_the_bound(tmp_path, two_cells, capsys):
    with pytest.raises(SystemExit) as stop:
        extracted.main(["tree16", *tree_files(tmp_path, TREE_STUDY)])
    assert stop.value.code == 1
    assert capsys.readouterr().out.splitlines()[-1] == "tree16 input balance FAIL"


@pytest.mark.parametrize("files, message", [
    (lambda paths: [paths[0] + ".gone", paths[1]], "missing"),
    (lambda paths: [paths[0], paths[1] + ".gone"], "missing"),
    (lambda paths: paths[:1], "usage"),
])
def test_tree_command_fails_without_its_files(tmp_path, two_cells, files, message):
    with pytest.raises(SystemExit, match=message):
        extracted.main(["tree16", *files(tree_files(tmp_path, TREE_STUDY))])


def test_tree_command_fails_on_a_truncated_netlist(tmp_path, two_cells):
    text = read("extracted_tree_two_cells.spice")
    with pytest.raises(SystemExit, match="no .ends"):
        extracted.main(["tree16", *tree_files(tmp_path, TREE_STUDY, text[:len(text) // 2])])


def test_tree_command_fails_on_garbled_sizes(tmp_path, two_cells):
    paths = tree_files(tmp_path, TREE_STUDY)
    Path(paths[1]).write_text('{"study": {"path_capacitance_ff": ')
    with pytest.raises(SystemExit):
        extracted.main(["tree16", *paths])
