import pytest

from rodmin import cells, sizing, spice


@pytest.fixture(scope="module")
def sizes():
    return cells.load_sizes()


@pytest.fixture(scope="module")
def corners():
    return spice.corners()


def offset(sizes, corner, fault=None, current=5e-6, low=0.5, high=2.5, steps=12):
    """Trip of INB over INA in percent, by bisection inside one ngspice run."""
    mirrors = sizing.fixture(current, current).replace(f"IRB RB 0 {current:.6g}", f"IRB RB 0 {{{current:.6g}*ratio}}")
    body = "\n".join([sizing.cell_under_test(sizes, sizes["vref_layer1"], fault),
                      "VRST RST 0 PULSE({vdd} 0 1n 0.1n 0.1n 1 2)", mirrors, ".param ratio=1"])
    control = f"""
let low = {low}
let high = {high}
let step = 0
while step lt {steps}
  let middle = (low + high) / 2
  alterparam ratio = $&middle
  reset
  tran 0.02n 30n
  let final = length(v(ina)) - 1
  let selects_a = v(ina)[final] lt v(inb)[final]
  set selects_a = $&selects_a
  destroy all
  if $selects_a
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_pct = 100 * ((low + high) / 2 - 1)
print offset_pct
"""
    return spice.run(spice.deck("* offset of the LTA cell", corner, body, control), ["offset_pct"])["offset_pct"]


# equations and kit

def test_regeneration_condition_of_the_paper():
    assert sizing.regeneration_condition() == pytest.approx(2 * (1 / 30) * 0.0258, rel=1e-9)
    assert sizing.regeneration_condition() == pytest.approx(0.0017, abs=0.00005)


def test_kit_sigma_vth_of_hv_nmos():
    assert sizing.kit_sigma_vth() == pytest.approx(0.007)


def test_garbled_mismatch_file_raises(tmp_path):
    garbled = tmp_path / "mismatch.lib"
    garbled.write_text(".param sg13g2_hv_nmos_delvto_mm = seven\n")
    with pytest.raises(ValueError):
        sizing.kit_mismatch(garbled)
    garbled.write_text(".param sg13g2_hv_nmos_delvto_mm = 0.007\n.parm broken\n")
    with pytest.raises(ValueError, match="unparsed"):
        sizing.kit_mismatch(garbled)
    garbled.write_text(".param sg13g2_hv_nmos_delvto_mm = 0.007\n")
    with pytest.raises(ValueError, match="gives no"):
        sizing.kit_mismatch(garbled)


def test_missing_mismatch_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        sizing.kit_mismatch(tmp_path / "absent.lib")


def test_pair_meets_its_offset_share(sizes):
    study = sizes["study"]
    pair = sizes["pair"]
    assert pair["fingers"] == 4
    assert pair["w"] * pair["l"] >= study["pair_area_min_um2"]
    assert study["offset_sigma_predicted"] <= study["offset_budget"]["target"]


def test_vref_meets_every_bound(sizes):
    for rows in sizes["study"]["vref_bound"].values():
        for row in rows.values():
            assert row["bound_v"] < sizes["vref_layer1"]
    for share in sizes["study"]["booster_share_near_vdd"].values():
        assert share > 0.1


# predictions against ngspice

def test_decision_voltage_against_a_diode_connected_pair_device(sizes, corners):
    corner = corners["tt"]
    pair = sizes["pair"]
    body = "\n".join([f"XM1 D D 0 0 sg13_hv_nmos w={pair['w']}u l={pair['l']}u ng={pair['fingers']}",
                      f"ID 0 D {sizing.DECISION_CURRENT:g}"])
    diode = spice.run(spice.deck("* diode", corner, body, "op\nlet vd = v(d)\nprint vd"), ["vd"])["vd"]
    assert sizes["study"]["decision_voltage_v"]["tt"] == pytest.approx(diode, rel=0.3)


def test_drop_against_the_cell(sizes, corners):
    corner = corners["ss_hot"]
    body = "\n".join([sizing.cell_under_test(sizes, sizes["vref_layer1"]), "VRST RST 0 0",
                      "VB INB 0 {vdd}", "IA 0 INA 20u"])
    cell = spice.run(spice.deck("* drop", corner, body, "op\nlet drop = v(ina)\nprint drop"), ["drop"])["drop"]
    assert sizes["study"]["drop_v"]["ss_hot"]["20ua"] == pytest.approx(cell, rel=0.25)


def test_tail_current_splits_in_the_booster_pair(sizes, corners):
    corner = corners["tt"]
    both_on = sizing.booster_tail(sizes, corner, vref=0.0, node=0.0)
    tail = sizes["study"]["booster_tail"]["tt"]["itail_ua"] * 1e-6
    assert both_on["inode"] == pytest.approx(tail / 2, rel=0.15)


def test_node_capacitance_against_the_charging_slope(sizes, corners):
    corner = corners["tt"]
    predicted = sizing.node_capacitances(sizes, corner, [0.4])[0]["INB"]
    body = "\n".join([sizing.cell_under_test(sizes, sizes["vref_layer1"]),
                      "VRST RST 0 PULSE({vdd} 0 1n 0.1n 0.1n 1 2)", "IA 0 INA 5u", "IB 0 INB 5u"])
    control = """tran 0.005n 6n
meas tran start when v(inb)=0.3 rise=1
meas tran end when v(inb)=0.5 rise=1
let charging = 5e-6 * (end - start) / 0.2
print charging
"""
    charging = spice.run(spice.deck("* node charging", corner, body, control), ["charging"])["charging"]
    assert predicted == pytest.approx(charging, rel=0.25)
    assert sizes["study"]["node_capacitance_ff"]["INB"] * 1e-15 == pytest.approx(charging, rel=0.35)


def test_pair_double_width_shift(sizes, corners):
    corner = corners["tt"]
    clean = offset(sizes, corner)
    faulty = offset(sizes, corner, "pair_double_width")
    predicted = sizes["study"]["pair_double_width"]["bench"]["shift_pct"]
    assert abs(clean) < 1
    assert faulty - clean > 1
    assert 0.5 < (faulty - clean) / predicted < 2


def test_reset_settles_within_the_reset_high_time(sizes, corners):
    settled = sizing.reset_time(sizes, corners["ss_cold"], sizes["vref_layer1"])["settled"]
    assert 0 < settled * 1e9 < sizes["reset_high_ns"] / sizing.RESET_MARGIN * 1.2
