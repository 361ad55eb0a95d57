import shutil
from pathlib import Path

import pytest

from rodmin import benches, spice
from rodmin.benches import BACKGROUND, Case, INPUTS, LAYERS, MICRO, chain, opposing, schedule, select_cases
from rodmin.picker import least

ROOT = Path(__file__).resolve().parents[1]
ORDER = chain(select_cases())
ROWS = schedule(ORDER)


def test_every_position_family_current_and_split_is_there():
    names = {case.name for case in ORDER}
    assert len(names) == len(ORDER) == 6 * INPUTS
    for position in range(INPUTS):
        for label in ("1ua", "18ua"):
            assert {f"first_{position}_{label}", f"second_{position}_{label}_up"} <= names
        tied = "1ua" if position % 2 == 0 else "18ua"
        assert f"ties_{position}_{tied}" in names
        assert f"second_{position ^ 3}_{tied}_down" in names
    for label in ("1ua", "18ua"):
        assert sum(name.endswith(f"_{label}_down") for name in names) == INPUTS // 2


def test_each_case_picks_its_loser():
    for case, row in zip(ORDER, ROWS[1:]):
        assert least(row) == [case.loser], case.name


def test_chain_leaves_the_runner_up_selected_and_the_loser_at_twenty():
    for previous, row, case in zip(ROWS, ROWS[1:], ORDER):
        before = least(previous)[0]
        assert row[before] == pytest.approx(1.1 * case.current, rel=2e-3), case.name
        assert previous[case.loser] >= 0.99 * BACKGROUND, case.name


def test_first_family_meets_a_runner_up_at_every_layer():
    for case, row in zip(ORDER, ROWS[1:]):
        if case.family in ("first", "ties"):
            for layer in range(1, LAYERS + 1):
                assert min(row[leaf] for leaf in opposing(case.loser, layer)) == pytest.approx(1.1 * case.current)


def test_second_family_ties_the_runner_up_pair_beside_an_early_sibling():
    for case, row in zip(ORDER, ROWS[1:]):
        if case.family == "second":
            pair = sorted(row[leaf] for leaf in opposing(case.loser, 2))
            assert row[case.loser ^ 1] == BACKGROUND
            assert pair[1] / pair[0] == pytest.approx(1.001, rel=2e-6)
            assert min(pair) == pytest.approx(1.1 * case.current * (1 if case.split > 0 else 0.999))


def test_ties_hold_every_other_input_at_exactly_twenty():
    for case, row in zip(ORDER, ROWS[1:]):
        others = [value for leaf, value in enumerate(row) if value > 1.1 * case.current * 1.002]
        if case.family == "ties":
            assert set(others) == {BACKGROUND}
        else:
            assert len(set(others)) == len(others)


def test_fine_steps_cover_each_ties_case_only():
    deck = small_select(ORDER)
    source = deck[deck.index("VSTEP"):deck.index(".control")]
    found = {int(part.split("*")[0]) for part in source.split("first + ")[1:]}
    assert found == {index for index, case in enumerate(ORDER, 1) if case.family == "ties"}
    assert source.count("period + 150n}") == len(found)


def test_a_second_case_that_cannot_follow_its_leader_fails():
    leader = Case("first_0_1ua", "first", 0, MICRO)
    with pytest.raises(ValueError, match="cannot follow"):
        chain([(leader, Case("second_1_1ua_up", "second", 1, MICRO, 1))])


def test_next_loser_as_the_only_runner_up_fails():
    case = Case("first_0_1ua", "first", 0, MICRO)
    with pytest.raises(ValueError, match="only runner-up"):
        benches.currents(case, None, 1)


def test_committed_decks_are_the_generated_ones(tmp_path):
    benches.main([str(tmp_path)])
    for name in benches.DECKS:
        assert (ROOT / "benches" / "tree16" / name).read_text() == (tmp_path / name).read_text(), name


# The judging of each deck, run on stand-ins for tree16 built from ideal sources

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

PORTS = " ".join([f"IN{index}" for index in range(INPUTS)] + [f"WIN{index}" for index in range(INPUTS)]
                 + ["RESET", "VDD", "VSS"])


def stand_in(win, nodes=""):
    """tree16 whose WIN is high where win says, and whose IN and inner nodes follow nodes."""
    lines = [f".subckt tree16 {PORTS}"]
    lines += [f"VW{index} WIN{index} VSS {{vdd * {1 if index in win else 0}}}" for index in range(INPUTS)]
    return "\n".join(lines + [nodes, ".ends tree16"])


def run(deck, cell, names, read=700):
    title, rest = deck.split("\n", 1)
    typical = spice.corners()["tt"]
    header = f"{spice.models(typical)}\n.param vdd=3.3 reset_high_ns=5 t_read_ns={read}\n"
    return spice.run(f"{title}\n{header}{cell}\n{rest}", names)


def small_select(order):
    return benches.select_deck("selection on a stand-in", order, "t_read_ns", benches.SELECT_LEAD, "1n")


@needs_ngspice
@pytest.mark.parametrize("win", [{0}, {2}, set(), set(range(INPUTS))])
def test_select_counts_every_case_not_one_hot_on_its_loser(win):
    order = ORDER[:6]
    right = sum(win == {case.loser} for case in order)
    assert 0 < right < len(order) or len(win) != 1
    found = run(small_select(order), stand_in(win), ["errors"], read=50)
    assert found["errors"] == len(order) - right


@needs_ngspice
def test_select_without_the_tree_fails():
    with pytest.raises(spice.SpiceError):
        run(small_select(ORDER[:2]), "", ["errors"], read=50)


def windowed(right, wrong, window_ns):
    """tree16 whose WIN is high on right inside window_ns and on wrong outside it."""
    begin, end = window_ns
    lines = [f".subckt tree16 {PORTS}"]
    for index in range(INPUTS):
        inside, outside = (1 if index == right else 0), (1 if index == wrong else 0)
        lines.append(f"VW{index} WIN{index} VSS PWL(0 {{vdd * {outside}}} {begin}n {{vdd * {outside}}} "
                     f"{begin + 0.1}n {{vdd * {inside}}} {end}n {{vdd * {inside}}} {end + 0.1}n {{vdd * {outside}}})")
    return "\n".join(lines + [".ends tree16"])


# With t_read at 50 ns the warm-up of select_low reads 50 ns and takes 1 + 50 + 500 + 0.2 + 5 ns, so its case is
# sampled 0.05 + 500 ns after that, at 1056.25 ns, where the stand-in below is right only from 1050 ns to 1060 ns.
@needs_ngspice
@pytest.mark.parametrize("window, errors", [((1050, 1060), 0), ((1060, 1070), 1), ((1040, 1050), 1)])
def test_select_low_samples_its_case_after_the_short_warm_up(window, errors):
    deck = benches.DECKS["select_low.sp"]()
    case = benches.low_cases()[0]
    found = run(deck, windowed(case.loser, 8, window), ["errors"], read=50)
    assert found["errors"] == errors


def settled_nodes(rise_ns):
    """IN and inner nodes: the settle loser's path at 20 mV, the rest ramping from 0 V to VDD over 1 ns starting
    rise_ns after each RESET fall of the settle deck."""
    period = 150 + 20 + 0.2 + 5
    selected = benches.path(benches.SETTLE_LOSER)
    lines = []
    for node in [f"IN{index}" for index in range(INPUTS)] + benches.inner_nodes():
        if node in selected:
            lines.append(f"V{node} {node} VSS 0.02")
            continue
        points = ["0 0"]
        for index in range(4):
            start = 1 + index * period + 0.05 + rise_ns
            points.append(f"{start:.4f}n 0 {start + 1:.4f}n {{vdd}} {start + period - rise_ns - 1.5:.4f}n {{vdd}} "
                          f"{start + period - rise_ns - 1:.4f}n 0")
        lines.append(f"V{node} {node} VSS PWL({' '.join(points)})")
    return "\n".join(lines)


@needs_ngspice
def test_settle_reads_the_last_crossing_of_the_rail():
    found = run(benches.settle_deck(), stand_in({benches.SETTLE_LOSER}, settled_nodes(40)), ["settle_ns"])
    assert found["settle_ns"] == pytest.approx(40 + 0.95, abs=0.1)


@needs_ngspice
def test_settle_of_a_wrong_pick_is_the_window():
    found = run(benches.settle_deck(), stand_in({0}, settled_nodes(40)), ["settle_ns"])
    assert found["settle_ns"] == benches.SETTLE_WINDOW_NS


@needs_ngspice
def test_drop_is_the_largest_step_down_the_selected_path():
    levels = dict(zip(benches.path(benches.SETTLE_LOSER), (0.1, 0.07, 0.03, 0.01)))
    nodes = "\n".join(f"V{node} {node} VSS {levels.get(node, 3.3)}"
                      for node in [f"IN{index}" for index in range(INPUTS)] + benches.inner_nodes())
    found = run(benches.drop_deck(), stand_in({benches.SETTLE_LOSER}, nodes), ["layer_drop_v"])
    assert found["layer_drop_v"] == pytest.approx(0.04, abs=1e-9)
