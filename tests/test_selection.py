import pytest

from rodmin import selection
from rodmin.selection import RunError, errors_of, summary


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
