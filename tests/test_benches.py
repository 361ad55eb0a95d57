import shutil
from pathlib import Path

import pytest

from rodmin import spice

ROOT = Path(__file__).resolve().parents[1]
MIRROR = ROOT / "benches" / "primitives" / "mirror.sp"
FIGURES = ["row_2ua_pct", "row_20ua_pct", "bias_2ua_pct", "bias_20ua_pct"]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# Ideal stand-ins for the two mirrors: each copies its input current times gain into its output.
STAND_INS = """
.param gain={gain}
.subckt mirror_pmos IN OUT VDD
VSENSE VDD IN 0
FCOPY VDD OUT VSENSE {{gain}}
.ends
.subckt mirror_nmos IN OUT VSS
VSENSE IN VSS 0
FCOPY OUT VSS VSENSE {{gain}}
.ends
"""


def run_mirror_bench(gain, cells=True):
    title, rest = MIRROR.read_text().split("\n", 1)
    extra = ".param vdd=3.3\n" + (STAND_INS.format(gain=gain) if cells else "")
    return spice.run(f"{title}\n{extra}{rest}", FIGURES)


@pytest.mark.parametrize("gain, error", [(1.011, 1.1), (0.989, -1.1), (1.021, 2.1), (0.979, -2.1)])
def test_mirror_bench_reads_the_ratio_error_with_its_sign(gain, error):
    found = run_mirror_bench(gain)
    for name in FIGURES:
        assert found[name] == pytest.approx(error, abs=1e-6), name


def test_mirror_bench_without_the_cells_fails():
    with pytest.raises(spice.SpiceError):
        run_mirror_bench(1.0, cells=False)


# knee post script of the booster bench

def knee_script():
    import importlib.util
    spec = importlib.util.spec_from_file_location("knee", ROOT / "benches" / "lta" / "knee.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_sizes(path, rows):
    import json
    path.write_text(json.dumps({"study": {"selected_node_v": rows}}))
    return path


PEAKS = {"tt": {"layer1": {"1ua": 0.70, "20ua": 1.10}, "layer2": {"1ua": 0.69, "20ua": 1.07}}}


def test_knee_margin_is_the_least_over_layers_and_currents(tmp_path):
    knee = knee_script()
    peaks = knee.selected_peaks(write_sizes(tmp_path / "sizes.json", PEAKS), "tt")
    assert knee.knee_margin({"knee_1ua_v": 1.00, "knee_20ua_v": 1.20}, peaks) == pytest.approx(0.10)
    assert knee.knee_margin({"knee_1ua_v": 0.75, "knee_20ua_v": 1.20}, peaks) == pytest.approx(0.05)


def test_knee_margin_goes_negative_below_a_selected_node(tmp_path):
    knee = knee_script()
    peaks = knee.selected_peaks(write_sizes(tmp_path / "sizes.json", PEAKS), "tt")
    assert knee.knee_margin({"knee_1ua_v": 1.00, "knee_20ua_v": 1.09}, peaks) == pytest.approx(-0.01)


def test_knee_margin_of_an_aliased_crossing(tmp_path):
    import json
    knee = knee_script()
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps({"study": {"selected_node_v": PEAKS, "corner_aliases": {"tt_rc_bcs": "tt"}}}))
    assert knee.selected_peaks(path, "tt_rc_bcs") == knee.selected_peaks(path, "tt")


def test_knee_log_with_both_figures_is_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("threshold_v = 1.4\nknee_1ua_v = 1.2\nknee_20ua_v = 1.35\n")
    assert knee_script().read_knees(log) == {"knee_1ua_v": 1.2, "knee_20ua_v": 1.35}


@pytest.mark.parametrize("text", ["knee_1ua_v = 1.2\n", "knee_1ua_v = 1.2\nknee_20ua_v = failed\n", ""])
def test_knee_log_missing_or_garbled_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        knee_script().read_knees(log)


def test_knee_script_fails_without_its_inputs(tmp_path):
    knee = knee_script()
    with pytest.raises(OSError):
        knee.read_knees(tmp_path / "absent.log")
    with pytest.raises(ValueError, match="unknown"):
        knee.selected_peaks(write_sizes(tmp_path / "sizes.json", PEAKS), "unknown")
    with pytest.raises(ValueError):
        knee.knee_margin({"knee_1ua_v": 1.0, "knee_20ua_v": 1.2}, {})


# The study's window at tt is 4 x 10 mV of sigma plus 5 mV of error.
KNEES = {"tt": {"knee_v": {"1ua": 1.20, "20ua": 1.30}, "sigma_v": 0.010, "error_v": 0.005, "window_v": 0.045}}


def write_knees(path, rows=KNEES, aliases=None):
    import json
    path.write_text(json.dumps({"study": {"knee": rows, "corner_aliases": aliases or {}}}))
    return path


@pytest.mark.parametrize("knee_1ua, knee_20ua, passes", [
    (1.2449, 1.30, True), (1.2451, 1.30, False), (1.1551, 1.30, True), (1.1549, 1.30, False),
    (1.20, 1.3449, True), (1.20, 1.3451, False), (1.20, 1.2551, True), (1.20, 1.2549, False),
])
def test_knee_window_limit_on_each_side(tmp_path, knee_1ua, knee_20ua, passes):
    knee = knee_script()
    study = knee.study_knee(write_knees(tmp_path / "sizes.json"), "tt")
    _, ratio = knee.knee_shift({"knee_1ua_v": knee_1ua, "knee_20ua_v": knee_20ua}, study)
    assert (ratio <= 1) == passes


@pytest.mark.parametrize("knee_1ua, knee_20ua, shift", [
    (1.23, 1.29, 0.03), (1.21, 1.27, -0.03), (1.17, 1.31, -0.03), (1.19, 1.33, 0.03),
])
def test_knee_shift_takes_the_current_furthest_off_in_either_order(tmp_path, knee_1ua, knee_20ua, shift):
    knee = knee_script()
    study = knee.study_knee(write_knees(tmp_path / "sizes.json"), "tt")
    found, ratio = knee.knee_shift({"knee_1ua_v": knee_1ua, "knee_20ua_v": knee_20ua}, study)
    assert found == pytest.approx(shift)
    assert ratio == pytest.approx(0.03 / 0.045)


def test_knee_window_of_an_aliased_crossing(tmp_path):
    knee = knee_script()
    path = write_knees(tmp_path / "sizes.json", aliases={"tt_rc_bcs": "tt"})
    assert knee.study_knee(path, "tt_rc_bcs") == knee.study_knee(path, "tt")


def test_knee_window_without_its_corner_fails(tmp_path):
    with pytest.raises(ValueError, match="ss_hot"):
        knee_script().study_knee(write_knees(tmp_path / "sizes.json"), "ss_hot")


@pytest.mark.parametrize("row", [
    {"knee_v": {"1ua": 1.2}, "window_v": 0.045},
    {"knee_v": {"1ua": 1.2, "20ua": 1.3}},
    {"knee_v": {"1ua": 1.2, "20ua": 1.3}, "window_v": "wide"},
    {"knee_v": {"1ua": 1.2, "20ua": 1.3}, "window_v": 0.0},
    {"knee_v": {"1ua": 1.2, "20ua": 1.3}, "window_v": -0.045},
])
def test_garbled_knee_row_fails(tmp_path, row):
    with pytest.raises((KeyError, ValueError)):
        knee_script().study_knee(write_knees(tmp_path / "sizes.json", {"tt": row}), "tt")


@pytest.mark.parametrize("text", ["", "{\"study\": ", "[1, 2]", "{\"study\": {\"knee\": [1]}}"])
def test_garbled_sizes_file_stops_the_script(tmp_path, monkeypatch, capsys, text):
    knee = knee_script()
    sizes = tmp_path / "sizes.json"
    sizes.write_text(text)
    log = tmp_path / "run.log"
    log.write_text("knee_1ua_v = 1.2\nknee_20ua_v = 1.3\n")
    monkeypatch.setattr(knee, "SIZES", sizes)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(SystemExit) as stop:
        knee.main([str(log)])
    assert str(stop.value).startswith("knee.py:")
    assert "knee_window_ratio" not in capsys.readouterr().out


def test_knee_script_prints_the_three_figures(tmp_path, monkeypatch, capsys):
    import json
    knee = knee_script()
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps({"study": {"knee": KNEES, "selected_node_v": PEAKS}}))
    log = tmp_path / "run.log"
    log.write_text("knee_1ua_v = 1.209\nknee_20ua_v = 1.30\n")
    monkeypatch.setattr(knee, "SIZES", sizes)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    knee.main([str(log)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["knee_margin_v"]) == pytest.approx(0.20)
    assert float(printed["knee_shift_v"]) == pytest.approx(0.009)
    assert float(printed["knee_window_ratio"]) == pytest.approx(0.2)


def test_knee_script_exits_non_zero_on_a_bad_log(tmp_path):
    import subprocess
    import sys
    log = tmp_path / "run.log"
    log.write_text("knee_1ua_v = 1.2\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "lta" / "knee.py"), str(log)],
                          env={"SIGNOFF_CORNER": "tt", "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "knee_20ua_v" in done.stderr
