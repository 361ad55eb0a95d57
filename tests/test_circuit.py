import pytest

from rodmin import cells
from rodmin.circuit import Cell, Device, Instance, netlist, subcircuit

SIZES = {
    "pair": {"w": 2.0, "l": 1.0, "fingers": 4},
    "reset": {"w": 0.6, "l": 0.45},
    "keeper_inverter": {"nmos": {"w": 0.6, "l": 0.45}, "pmos": {"w": 1.1, "l": 0.45}},
    "keeper_switch": {"w": 0.5, "l": 0.45},
    "keeper_pullup": {"w": 0.75, "l": 0.45},
    "row_mirror": {"w": 8.0, "l": 4.0, "fingers": 4},
    "bias_mirror": {"w": 2.0, "l": 4.0, "fingers": 4},
    "unit_device": {"w": 2.0, "l": 4.0, "fingers": 4},
    "logic": {"nmos": {"w": 0.6, "l": 0.45}, "pmos": {"w": 1.2, "l": 0.45}},
    "driver": {"nmos": {"w": 2.0, "l": 0.45}, "pmos": {"w": 4.0, "l": 0.45}},
    "release_pullup": {"w": 0.5, "l": 2.0},
    "delay_load": {"w": 2.0, "l": 2.0},
    "release_loads": {"layer1": 1, "layer2": 2, "layer3": 3},
}


def lines(text):
    return [line.split() for line in text.splitlines() if line and not line.startswith("*")]


def test_lta_pair_is_cross_coupled():
    found = {words[0]: words for words in lines(subcircuit(cells.build("lta", SIZES)))}
    assert found["XM1"][1:5] == ["INA", "INB", "OUT", "VSS"]
    assert found["XM2"][1:5] == ["INB", "INA", "OUT", "VSS"]
    assert found["XM1"][5] == "sg13_hv_nmos"
    assert "w=2u" in found["XM1"] and "l=1u" in found["XM1"] and "ng=4" in found["XM1"]


def test_booster_is_an_inverter_and_a_switched_pull_up():
    found = {words[0]: words for words in lines(subcircuit(cells.build("booster", SIZES)))}
    assert found["XMN"][1:6] == ["S", "IN", "VSS", "VSS", "sg13_hv_nmos"]
    assert found["XMP"][1:6] == ["S", "IN", "VDD", "VDD", "sg13_hv_pmos"]
    assert found["XMS"][1:6] == ["KEEP", "RST", "VDD", "VDD", "sg13_hv_pmos"]
    assert found["XMK"][1:6] == ["IN", "S", "KEEP", "VDD", "sg13_hv_pmos"]
    assert "w=1.1u" in found["XMP"] and "w=0.5u" in found["XMS"] and "w=0.75u" in found["XMK"]


def test_boosters_sit_on_both_inputs():
    found = {words[0]: words for words in lines(subcircuit(cells.build("lta", SIZES)))}
    assert found["XBA"] == ["XBA", "INA", "RST", "SA", "VDD", "VSS", "booster"]
    assert found["XBB"] == ["XBB", "INB", "RST", "SB", "VDD", "VSS", "booster"]


def test_netlist_puts_subcells_first():
    text = netlist(cells.build("lta", SIZES))
    assert text.index(".subckt booster") < text.index(".subckt lta")
    assert text.count(".subckt booster") == 1


def test_sizes_follow_the_description():
    wider = {**SIZES, "pair": {"w": 3.0, "l": 1.0, "fingers": 4}}
    assert "w=3u" in subcircuit(cells.build("lta", wider))


def test_unknown_cell_fails():
    with pytest.raises(KeyError):
        cells.build("nokit_cell", SIZES)


def test_missing_size_fails():
    with pytest.raises(KeyError):
        cells.build("lta", {"pair": SIZES["pair"]})


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cells.load_sizes(tmp_path / "sizes.json")


def test_bad_device_fails():
    cell = Cell("bad", ["A"], devices=[Device("M1", "nmos", "A", "A", "A", "A", 0.0, 1.0)])
    with pytest.raises(ValueError):
        subcircuit(cell)
    cell = Cell("bad", ["A"], devices=[Device("M1", "resistor", "A", "A", "A", "A", 1.0, 1.0)])
    with pytest.raises(ValueError):
        subcircuit(cell)


def test_instance_ports_must_match():
    boost = cells.build("booster", SIZES)
    cell = Cell("bad", ["IN"], instances=[Instance("B", boost, {"IN": "IN"})])
    with pytest.raises(ValueError):
        subcircuit(cell)


def test_repeated_names_fail():
    device = Device("M1", "nmos", "A", "A", "A", "A", 1.0, 1.0)
    with pytest.raises(ValueError):
        subcircuit(Cell("bad", ["A"], devices=[device, device]))


def test_netlist_has_no_multiplier():
    for name in cells.CELLS:
        for words in lines(netlist(cells.build(name, SIZES))):
            assert not any(word.lower().startswith("m=") for word in words), words


def test_instance_refuses_a_multiplier():
    boost = cells.build("booster", SIZES)
    nets = {port: port for port in boost.ports}
    with pytest.raises(ValueError, match="not a net name"):
        Instance("B", boost, nets | {"VSS": "VSS m=2"})
    with pytest.raises(TypeError):
        Instance("B", boost, nets, m=2)


def test_device_refuses_a_garbled_net():
    with pytest.raises(ValueError, match="not a net name"):
        Device("M1", "nmos", "A m=2", "A", "A", "A", 1.0, 1.0)


def test_lta_declares_its_matched_pair():
    cell = cells.build("lta", SIZES)
    assert [(group.devices, group.dummies, group.ring) for group in cell.matched] == [
        (("M1", "M2"), ("MD1", "MD2"), "ptap")]
    assert cells.build("booster", SIZES).matched == []


def test_matched_row_naming_an_absent_device_fails():
    from rodmin.circuit import Matched
    cell = cells.build("lta", SIZES)
    cell.matched = [Matched(("M1", "M9"), ("MD1", "MD2"), "ptap")]
    with pytest.raises(ValueError, match="M9"):
        subcircuit(cell)
    cell.matched = [Matched(("M1", "M2"), ("MD1", "MD2"), "nokit")]
    with pytest.raises(ValueError):
        subcircuit(cell)


@pytest.mark.parametrize("name, kind, supply, ring, key", [
    ("mirror_pmos", "sg13_hv_pmos", "VDD", "ntap", "row_mirror"),
    ("mirror_nmos", "sg13_hv_nmos", "VSS", "ptap", "bias_mirror"),
])
def test_mirror_cells(name, kind, supply, ring, key):
    cell = cells.build(name, SIZES)
    found = {words[0]: words for words in lines(subcircuit(cell))}
    diode, output = cell.matched[0].devices
    assert found["X" + diode][1:6] == ["IN", "IN", supply, supply, kind]
    assert found["X" + output][1:6] == ["OUT", "IN", supply, supply, kind]
    for dummy in cell.matched[0].dummies:
        assert found["X" + dummy][1:6] == [supply] * 4 + [kind]
    assert cell.matched[0].ring == ring
    size = SIZES[key]
    assert f"w={size['w']:g}u" in found["X" + diode] and f"ng={size['fingers']}" in found["X" + diode]


def test_unit_array_cell():
    cell = cells.build("unit_array", SIZES)
    rows, columns = cells.ARRAY["rows"], cells.ARRAY["columns"]
    found = {words[0]: words for words in lines(subcircuit(cell))}
    live = [words for name, words in found.items() if name.startswith("XMU")]
    dummies = [words for name, words in found.items() if name.startswith("XMD")]
    assert len(live) == rows * columns
    assert len(dummies) == (rows + 2) * (columns + 2) - rows * columns
    assert sorted(words[1] for words in live) == sorted(f"ML{row}" for row in range(rows) for _ in range(columns))
    assert {tuple(words[2:5]) for words in live} == {("VBN", "VSS", "VSS")}
    assert {tuple(words[1:5]) for words in dummies} == {("VSS",) * 4}


def test_guard_rings_cell():
    found = {words[0]: words for words in lines(subcircuit(cells.build("guard_rings", SIZES)))}
    assert found["XMN"][1:6] == ["NDRAIN", "NGATE", "VSS", "VSS", "sg13_hv_nmos"]
    assert found["XMP"][1:6] == ["PDRAIN", "PGATE", "VDD", "VDD", "sg13_hv_pmos"]


@pytest.mark.parametrize("name, key", [("mirror_pmos", "row_mirror"), ("mirror_nmos", "bias_mirror"),
                                       ("unit_array", "unit_device")])
def test_primitive_cell_without_its_size_fails(name, key):
    with pytest.raises(KeyError):
        cells.build(name, {other: size for other, size in SIZES.items() if other != key})
