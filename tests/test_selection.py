import shutil
from pathlib import Path

import pytest

from rodmin import selection, spice
from rodmin.benches import INPUTS, RESET_EDGE, corner_order, schedule
from rodmin.picker import least
from rodmin.selection import RunError, errors_of, summary

ROOT = Path(__file__).resolve().parents[1]


def test_errors_and_the_cases_named_wrong():
    log = "wrong pick in first_3_1ua\nc1_w0 = 3.3\nwrong pick in level_9_1ua_tied\nerrors = 2\n"
    assert errors_of(log) == (2, ["first_3_1ua", "level_9_1ua_tied"])
    assert errors_of("errors = 0.000000e+00\n") == (0, [])


@pytest.mark.parametrize("log, reason", [
    ("c1_w0 = 3.3\n", "0 error counts"),
    ("errors = 0\nerrors = 0\n", "2 error counts"),
    ("errors = none\n", "unparsed"),
    ("errors = 1.5\nwrong pick in a\n", "no whole number"),
    ("errors = -1\n", "no whole number"),
    ("errors = 1\n", "1 errors counted but 0"),
    ("wrong pick in first_3_1ua\nerrors = 0\n", "0 errors counted but 1"),
])
def test_a_missing_or_garbled_count_fails(log, reason):
    with pytest.raises(RunError, match=reason):
        errors_of(log)


def test_a_corner_run_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RunError, match="SIGNOFF_CORNER is not set"):
        selection.corner("benches/tree16/select")


def test_a_corner_without_its_deck_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "nocorner")
    with pytest.raises(RunError, match="no select deck"):
        selection.corner(str(tmp_path / "select"))


def test_usage_and_a_failed_run_give_no_pass(monkeypatch, capsys):
    with pytest.raises(SystemExit):
        selection.main(["corners", "x"])
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert selection.main(["corner", "benches/tree16/select"]) == 2


def test_summary_counts_wrong_picks_and_names_a_run_that_stopped():
    results = {("tt", 0): (0, []), ("tt", 1): (2, ["ties_4_1ua", "first_0_18ua"]), ("ss_hot", 0): (1, ["second_2_1ua_up"])}
    failed = {("ss_hot", 1): RunError("ngspice stopped with code 1:\ntime step too small")}
    text = summary(results, failed, ["tt", "ss_hot"])
    assert "| tt | 2 | 32 | 2 | first_0_18ua, ties_4_1ua |" in text
    assert "| ss_hot | 1 | 16 | 1 | second_2_1ua_up |" in text
    assert "turn 1 at ss_hot did not run to the end: ngspice stopped with code 1:" in text


# The corner command on a stand-in tree16 whose WIN follows the expected winner of each comparison

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

PERIOD_NS = 50 + 60 + 2 * float(RESET_EDGE.removesuffix("n")) + 5
PORTS = " ".join([f"IN{index}" for index in range(INPUTS)] + [f"WIN{index}" for index in range(INPUTS)]
                 + ["RESET", "VDD", "VSS"])


def following(order, spoiled=None):
    """tree16 whose WIN is one-hot on each comparison's expected winner, or on input 0 in comparison spoiled."""
    rows = schedule(order)
    lines = [f".subckt tree16 {PORTS}"]
    for index in range(INPUTS):
        points = []
        for number, row in enumerate(rows):
            winner = least(row)[0] if number != spoiled else (0 if least(row)[0] != 0 else 1)
            level = "{vdd}" if winner == index else "0"
            begin = 1 + number * PERIOD_NS
            points.append(f"{begin + 1:.3f}n {level} {begin + PERIOD_NS - 1:.3f}n {level}")
        lines.append(f"VW{index} WIN{index} VSS PWL(0 0 {' '.join(points)})")
    return "\n".join(lines + [".ends tree16"])


def command_run(tmp_path, monkeypatch, netlist):
    typical = spice.corners()["ss_hot"]
    header = tmp_path / "header.spice"
    header.write_text(f"{spice.models(typical)}\n.param vdd=3.0 reset_high_ns=5 t_read_ns=50\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist)
    for name, value in (("SIGNOFF_CORNER", "ss_hot"), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", cells),
                        ("SIGNOFF_DIR", tmp_path / "run")):
        monkeypatch.setenv(name, str(value))
    selection.corner(str(ROOT / "benches" / "tree16" / "select"))


@needs_ngspice
def test_the_corner_command_passes_a_tree_that_follows_every_case(tmp_path, monkeypatch, capsys):
    command_run(tmp_path, monkeypatch, following(corner_order("ss_hot")))
    assert errors_of(capsys.readouterr().out) == (0, [])


@needs_ngspice
def test_the_corner_command_counts_one_wrong_comparison(tmp_path, monkeypatch, capsys):
    order = corner_order("ss_hot")
    command_run(tmp_path, monkeypatch, following(order, spoiled=7))
    assert errors_of(capsys.readouterr().out) == (1, [order[6].name])


@needs_ngspice
def test_the_corner_command_without_a_tree_fails(tmp_path, monkeypatch):
    with pytest.raises(RunError):
        command_run(tmp_path, monkeypatch, "")
