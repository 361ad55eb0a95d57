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
