import inspect
from pathlib import Path

import pytest

from rodmin import spice


def divider(corner):
    return spice.deck("* divider", corner, "VDUT VDD 0 {vdd}\nR1 VDD MID 1k\nR2 MID 0 2k",
                      "op\nlet middle = v(mid)\nprint middle")


def test_corners_are_the_locked_ones():
    found = spice.corners()
    assert set(found) == {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}
    assert (found["ss_cold"].process, found["ss_cold"].vdd, found["ss_cold"].temp) == ("ss", 3.0, -40)


def test_run_reads_printed_results():
    corner = spice.corners()["ss_cold"]
    assert spice.run(divider(corner), ["middle"])["middle"] == pytest.approx(2.0, rel=1e-6)


def test_run_fails_on_a_missing_result():
    with pytest.raises(spice.SpiceError, match="printed no"):
        spice.run(divider(spice.corners()["tt"]), ["middle", "absent"])


def test_run_fails_on_an_unparsed_result():
    with pytest.raises(spice.SpiceError, match="unparsed"):
        spice.parse("middle = garbage\n", ["middle"])


def test_run_fails_without_ngspice(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(divider(spice.corners()["tt"]), ["middle"])


def test_wrong_kit_has_no_models(monkeypatch):
    monkeypatch.setattr(spice, "KIT", "nokit")
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.models(spice.corners()["tt"])


def test_runs_have_no_wall_clock_limit():
    assert "timeout" not in inspect.signature(spice.run).parameters
    for source in Path(spice.__file__).parent.rglob("*.py"):
        assert "timeout" not in source.read_text(), source
