import shutil
from pathlib import Path

import pytest

from rodmin import benches, cells, spice
from rodmin.circuit import Cell, Instance, netlist
from rodmin.sizing import tree16
from rodmin.sizing.corners import knee_row_margin

ROOT = Path(__file__).resolve().parents[1]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def test_tree16_has_its_cells_stagger_and_buffers(sizes):
    tree = cells.build("tree16", sizes)
    names = [instance.name for instance in tree.instances]
    assert sum(name.startswith("C") for name in names) == 15
    assert sum(name.startswith("W") for name in names) == 2 * cells.INPUTS
    loads = sum(name.startswith("L") for name in names)
    assert loads == sum(sizes["release_loads"].values())
    resets = {instance.nets["RST"] for instance in tree.instances if instance.name.startswith("C")}
    assert resets == {f"RST{layer}" for layer in range(1, cells.LAYERS + 1)}
    top = next(instance for instance in tree.instances if instance.name == "C4_0")
    assert top.nets["OUT"] == "VSS" and top.nets["RST"] == "RST4"


def test_win_is_buffered_from_the_leaf_booster_output(sizes):
    tree = cells.build("tree16", sizes)
    first = {instance.nets["A"]: instance.nets["Y"] for instance in tree.instances if instance.name.endswith("_1")
             and instance.name.startswith("W")}
    second = {instance.nets["A"]: instance.nets["Y"] for instance in tree.instances if instance.name.endswith("_2")
              and instance.name.startswith("W")}
    for index in range(cells.INPUTS):
        assert second[first[f"S_IN{index}"]] == f"WIN{index}"


def peaks(sizes, corner, loser):
    """Peak of each layer's selected node after the layer's release, first family with the loser at input 0."""
    # Every other input carries 1.2 times the loser, above the runner-ups, which is past the 20 uA range at 20 uA.
    currents = [1.2 * loser] * cells.INPUTS
    currents[0] = loser
    for layer in range(1, cells.LAYERS + 1):
        currents[benches.opposing(0, layer)[0]] = 1.1 * loser
    stop = 1.2e-6 if loser < 5e-6 else 300e-9
    control = [f"tran 0.2n {stop:.4g}"]
    names = []
    for layer, node in enumerate(benches.path(0), 1):
        probe = benches.probe(node)
        control += [f"meas tran released{layer} when v(xdut.rst{layer})={corner.vdd / 2:.6g} fall=1",
                    f"meas tran peak{layer} max {probe} from=$&released{layer} to={stop:.4g}", f"print peak{layer}"]
        names.append(f"peak{layer}")
    deck = tree16.tree_deck(sizes, corner, currents, [(0, True), (1e-9, True), (1.1e-9, False)],
                             "\n".join(control), "* selected-node peaks of tree16")
    return spice.run(deck, names)


@pytest.mark.parametrize("loser, name", [(1e-6, "1ua"), (20e-6, "20ua")])
def test_selected_node_peaks_stay_below_the_knee(sizes, corners, loser, name):
    figures = sizes["study"]
    corner_name = min(corners, key=lambda key: figures["knee"][key]["margin_v"])
    corner = corners[corner_name]
    found = peaks(sizes, corner, loser)
    knee = figures["knee"][corner_name]["knee_v"][name]
    for layer in range(1, cells.LAYERS + 1):
        peak = found[f"peak{layer}"]
        bound = figures["selected_node_v"][corner_name][f"layer{layer}"][name]
        assert peak <= bound, (layer, peak, bound)
        assert peak + knee_row_margin() <= knee, (layer, peak, knee)


def test_release_delay_against_the_release_chain_alone(sizes, corners):
    corner = corners["tt"]
    measured = sizes["study"]["release_measured_ns"]["tt"]["layer3"]
    small = cells.inverter("logic_inverter", sizes["logic"])
    strong = cells.inverter("driver_inverter", sizes["driver"])
    power = {"VDD": "VDD", "VSS": "VSS"}
    parts = [Instance("E", cells.release(sizes), {"A": "A", "B": "VSS", "RESET": "VSS", "X": "X", **power})]
    parts += [Instance(f"L{index}", cells.delay_load(sizes), {"X": "X", "VSS": "VSS"})
              for index in range(sizes["release_loads"]["layer3"])]
    parts += [Instance("V1", small, {"A": "X", "Y": "Q1", **power}), Instance("V2", small, {"A": "Q1", "Y": "Q2", **power}),
              Instance("D", strong, {"A": "Q2", "Y": "RST", **power})]
    parts.append(Instance("C", cells.lta(sizes), {"INA": "VSS", "INB": "VSS", "OUT": "VSS", "RST": "RST", "SA": "SA",
                                                  "SB": "SB", **power}))
    chain = Cell("chain", ["A", "RST", "VDD", "VSS"], instances=parts)
    body = "\n".join([netlist(chain), "XT A RST VDD 0 chain", "VDD VDD 0 {vdd}",
                      "VA A 0 PWL(0 {vdd} 5n {vdd} 5.05n 0)"])
    control = f"""tran 0.02n 40n
meas tran fell when v(rst)={corner.vdd / 2:.6g} fall=1
let delay = fell - 5.025e-9
print delay"""
    alone = spice.run(spice.deck("* release chain alone", corner, body, control), ["delay"])["delay"]
    assert measured * 1e-9 == pytest.approx(alone, rel=0.2)


def test_drop_bench_against_the_on_conductance(sizes, corners):
    corner = corners["tt"]
    title, rest = (ROOT / "benches" / "tree16" / "drop.sp").read_text().split("\n", 1)
    header = "\n".join([spice.models(corner), ".temp 27", ".param vdd=3.3", netlist(cells.build("tree16", sizes))])
    found = spice.run(f"{title}\n{header}\n{rest}", ["layer_drop_v"])
    assert found["layer_drop_v"] == pytest.approx(sizes["study"]["drop_v"]["tt"]["10ua"], rel=0.2)
