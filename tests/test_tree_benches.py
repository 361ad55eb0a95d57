import shutil
from pathlib import Path

import pytest

from rodmin import benches, spice
from rodmin.benches import (
    BACKGROUND, CORNER_ROTATIONS, Case, INPUTS, LAYERS, MICRO, ROTATION, TIE_SPLIT, chain, check, corner_order,
    each_position_once, opposing, rotation_cases, schedule, select_cases,
)
from rodmin.picker import least

ROOT = Path(__file__).resolve().parents[1]
ORDERS = {corner: corner_order(corner) for corner in CORNER_ROTATIONS}
ROWS = {corner: schedule(order) for corner, order in ORDERS.items()}
ORDER = ORDERS["tt"]
CHAINS = [(corner, case, previous, row, before) for corner, order in ORDERS.items()
          for case, previous, row, before in zip(order, ROWS[corner], ROWS[corner][1:], [None, *order])]


def kind(case):
    return case.family, case.current, case.split


def test_the_locked_corners_each_have_a_rotation():
    locked = spice.corners(ROOT / "signoff" / "tree16.limits.toml")
    assert set(locked) == set(CORNER_ROTATIONS)


@pytest.mark.parametrize("corner", CORNER_ROTATIONS)
def test_each_corner_judges_every_loser_position_once(corner):
    assert sorted(case.loser for case in ORDERS[corner]) == list(range(INPUTS))


@pytest.mark.parametrize("corner", CORNER_ROTATIONS)
def test_each_family_split_and_current_at_every_corner(corner):
    assert {kind(case) for case in ORDERS[corner]} == set(ROTATION)
    assert {case.current for case in ORDERS[corner]} == {1 * MICRO, 18 * MICRO}
    assert {case.family for case in ORDERS[corner]} == {"first", "second", "ties", "level"}


def test_every_corner_takes_its_own_rotation():
    families = {corner: {case.loser: kind(case) for case in order} for corner, order in ORDERS.items()}
    names = list(families)
    for first in range(len(names)):
        for second in range(first + 1, len(names)):
            assert families[names[first]] != families[names[second]]


def test_the_whole_list_is_every_position_in_every_family_and_each_turn_once():
    whole = select_cases()
    names = [case.name for case in whole]
    assert len(set(names)) == len(names) == INPUTS * len(ROTATION) == 160
    turns = [case.name for turn in range(len(ROTATION)) for case in rotation_cases(turn)]
    assert sorted(turns) == sorted(names)
    for turn in range(len(ROTATION)):
        assert len(chain(each_position_once(rotation_cases(turn)))) == INPUTS


@pytest.mark.parametrize("corner, case, previous, row, before", CHAINS)
def test_each_case_picks_its_loser(corner, case, previous, row, before):
    assert least(row) == [case.loser], case.name


@pytest.mark.parametrize("corner, case, previous, row, before", CHAINS)
def test_chain_leaves_the_runner_up_selected_and_the_loser_rejected(corner, case, previous, row, before):
    winner = least(previous)[0]
    assert row[winner] == pytest.approx(1.1 * case.current, rel=1e-9), case.name
    assert previous[case.loser] >= 1.09 * previous[winner], case.name
    if before is None or before.family != "level":
        assert previous[case.loser] >= 0.99 * BACKGROUND, case.name


@pytest.mark.parametrize("corner, case, previous, row, before", CHAINS)
def test_first_ties_and_level_meet_a_runner_up_at_every_layer(corner, case, previous, row, before):
    # Level steps climb by 0.1 % for each of the 15 others, so a subtree's least lies within 1.5 % of 1.1 times.
    spread = 0.015 if case.family == "level" else 1e-6
    if case.family != "second":
        for layer in range(1, LAYERS + 1):
            least_of_subtree = min(row[leaf] for leaf in opposing(case.loser, layer))
            assert 1.1 * case.current <= least_of_subtree * (1 + 1e-12) <= 1.1 * case.current * (1 + spread)


@pytest.mark.parametrize("corner, case, previous, row, before", CHAINS)
def test_second_family_ties_the_runner_up_pair_beside_an_early_sibling(corner, case, previous, row, before):
    if case.family == "second":
        pair = sorted(row[leaf] for leaf in opposing(case.loser, 2))
        assert row[case.loser ^ 1] == BACKGROUND
        assert pair[1] / pair[0] == pytest.approx(1.001, rel=2e-6)
        assert min(pair) == pytest.approx(1.1 * case.current * (1 if case.split > 0 else 0.999))


@pytest.mark.parametrize("corner, case, previous, row, before", CHAINS)
def test_ties_and_steps_of_the_others(corner, case, previous, row, before):
    others = sorted(value for leaf, value in enumerate(row) if leaf != case.loser)
    high = [value for value in others if value > 1.1 * case.current * (1 + 2 * TIE_SPLIT)]
    if case.family == "ties":
        assert set(high) == {BACKGROUND}
    elif case.family == "level" and case.split == 0:
        assert set(others) == {1.1 * case.current}
    elif case.family == "level":
        steps = [value / others[0] - 1 for value in others]
        assert steps == pytest.approx([rank * TIE_SPLIT for rank in range(INPUTS - 1)], abs=1e-12)
    else:
        assert len(set(high)) == len(high) > 0


def test_level_steps_put_the_last_winner_on_the_runner_up():
    case = Case("level_4_1ua_steps", "level", 4, MICRO, 1)
    row = benches.currents(case, 9, None)
    assert row[9] == 1.1 * MICRO
    assert all(value > row[9] for leaf, value in enumerate(row) if leaf not in (4, 9))


def test_fine_steps_cover_each_ties_case_only():
    deck = small_select(ORDER)
    source = deck[deck.index("VSTEP"):deck.index(".control")]
    found = {int(part.split("*")[0]) for part in source.split("first + ")[1:]}
    assert found == {index for index, case in enumerate(ORDER, 1) if case.family == "ties"}
    assert source.count("period + 150n}") == len(found)


def test_a_missing_or_doubled_position_fails():
    cases = rotation_cases(0)
    with pytest.raises(ValueError, match="each input once"):
        each_position_once(cases[1:])
    with pytest.raises(ValueError, match="each input once"):
        each_position_once([cases[1], *cases[1:]])


@pytest.mark.parametrize("garbled, reason", [
    (Case("third_0_1ua", "third", 0, MICRO), "no family"),
    (Case("second_0_1ua", "second", 0, MICRO, 0), "no split"),
    (Case("level_0_1ua", "level", 0, MICRO, -1), "no split"),
    (Case("first_16_1ua", "first", 16, MICRO), "no input"),
    (Case("first_-1_1ua", "first", -1, MICRO), "no input"),
    (Case("first_0_1ua", "first", 0, "1u"), "current"),
    (Case("first_0_18p2ua", "first", 0, 18.2 * MICRO), "current"),
    (Case("first_0_0ua", "first", 0, 0.0), "current"),
    (("first", 0, MICRO), "not a select case"),
])
def test_a_garbled_case_fails(garbled, reason):
    with pytest.raises(ValueError, match=reason):
        check(garbled)
    with pytest.raises(ValueError, match=reason):
        chain([*rotation_cases(0)[1:], garbled])


def test_the_highest_current_just_inside_the_background():
    check(Case("first_0_18ua", "first", 0, 18 * MICRO))
    lowest = min(benches.background(position) for position in range(INPUTS))
    check(Case("first_0_edge", "first", 0, 0.999 * lowest / 1.1))
    with pytest.raises(ValueError, match="current"):
        check(Case("first_0_edge", "first", 0, 1.001 * lowest / 1.1))


def test_an_unknown_corner_has_no_rotation():
    with pytest.raises(ValueError, match="no select rotation"):
        corner_order("nocorner")


def test_second_cases_that_no_case_can_lead_fail():
    # Each needs a case of its own runner-up pair before it, {2, 3} and {6, 7}.
    with pytest.raises(ValueError, match="cannot be chained"):
        chain([Case("second_1_1ua_up", "second", 1, MICRO, 1), Case("second_5_1ua_up", "second", 5, MICRO, 1)])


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


# With t_read at 50 ns the warm-up of select_low reads 50 ns and takes 1 + 50 + 500 + 2 + 5 ns with 1 ns edges, so
# its case is sampled 0.5 + 500 ns after that, at 1058.5 ns, where the stand-in below is right only from 1050 ns to
# 1060 ns.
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
    edge = float(benches.RESET_EDGE.removesuffix("n"))
    period = 150 + 20 + 2 * edge + 5
    selected = benches.path(benches.SETTLE_LOSER)
    lines = []
    for node in [f"IN{index}" for index in range(INPUTS)] + benches.inner_nodes():
        if node in selected:
            lines.append(f"V{node} {node} VSS 0.02")
            continue
        points = ["0 0"]
        for index in range(4):
            start = 1 + index * period + edge / 2 + rise_ns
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
