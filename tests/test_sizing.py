import math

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
        for row in rows["layer1"].values():
            assert row["bound_v"] < sizes["vref_layer1"]
    for share in sizes["study"]["booster_share_near_vdd"].values():
        assert share > 0.1


def test_vref_bound_falls_one_drop_a_layer(sizes):
    study = sizes["study"]
    for rows in study["vref_bound"].values():
        for current in ("1ua", "20ua"):
            bounds = [rows[f"layer{number}"][current]["bound_v"] for number in range(1, 5)]
            steps = [upper - lower for upper, lower in zip(bounds, bounds[1:])]
            assert steps == pytest.approx([study["drop_max_v"]] * 3, rel=1e-9)


def test_regeneration_condition_with_the_kit(sizes):
    row = sizes["study"]["regeneration"]["tt"]
    expected = row["eta"] * row["lambda_pair"] * sizing.thermal_voltage(27)
    assert row["condition_pair"] == pytest.approx(expected, rel=1e-9)
    assert 1 < row["eta"] < 2


def test_reference_reaches_the_layer_one_bound(sizes):
    for row in sizes["study"]["reference"].values():
        assert row["vref_v"] >= row["needed_v"]
        assert 0 < row["idle_share"] < 1


def test_sense_threshold_clears_the_selected_nodes(sizes):
    for row in sizes["study"]["sense"].values():
        assert row["threshold_v"] >= row["lowest_v"]


def test_decision_time_scales_with_node_and_current(sizes):
    times = sizes["study"]["decision_ns"]["ss_cold"]
    for number in range(1, 5):
        rows = times[f"layer{number}"]
        assert rows["1ua_step"] == pytest.approx(20 * rows["20ua_step"], rel=1e-9)
        assert rows["1ua_tie"] > rows["1ua_step"]
    assert times["layer4"]["1ua_step"] > times["layer1"]["1ua_step"]


def test_decision_time_by_hand():
    # 50 fF to 1.4 V at 10 uA is 7 ns, and a 10 % split starts past the regeneration
    values = {sizing.node_c: 50e-15, sizing.threshold: 1.4, sizing.current: 10e-6, sizing.eta: 1.4,
              sizing.vt: 0.0258, sizing.split_symbol: 0.1, sizing.settle_v: 0.8}
    assert float(sizing.decision_time.subs(values)) == pytest.approx(7e-9, rel=1e-9)
    values[sizing.split_symbol] = 0.001
    regeneration = 50e-15 * 1.4 * 0.0258 / 10e-6 * math.log(1.4 * 0.0258 / (0.001 * 0.8))
    assert float(sizing.decision_time.subs(values)) == pytest.approx(7e-9 + regeneration, rel=1e-9)


def test_searches_fail_past_their_range(sizes, corners):
    tt = {"tt": corners["tt"]}
    with pytest.raises(ValueError, match="reference"):
        sizing.least_reference(sizes, tt, {"tt": 3.0})
    with pytest.raises(ValueError, match="sense"):
        sizing.least_sense(sizes, tt, {"tt": 3.0})


def test_chosen_sizes_are_the_least_that_meet(sizes, corners):
    study = sizes["study"]
    narrower = {"nmos": sizes["sense"]["nmos"],
                "pmos": {"w": round(sizes["sense"]["pmos"]["w"] - sizing.SENSE_WIDTH_STEP, 3),
                         "l": sizes["sense"]["pmos"]["l"]}}
    thresholds = {name: sizing.sense_threshold(dict(sizes, sense=narrower), corner) for name, corner in corners.items()}
    assert any(thresholds[name] < study["sense"][name]["lowest_v"] for name in corners)
    shorter = {**sizes["reference"], "lower": {**sizes["reference"]["lower"], "l": sizes["reference"]["lower"]["l"] - 1}}
    levels = {name: sizing.reference_output(dict(sizes, reference=shorter), corner)["vref"]
              for name, corner in corners.items()}
    assert any(levels[name] < study["reference"][name]["needed_v"] for name in corners)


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


def test_lambda_and_slope_against_finite_differences(sizes, corners):
    corner = corners["tt"]
    voltage = 0.5 * sizes["study"]["decision_voltage_v"]["tt"]
    pair = sizes["pair"]
    body = "\n".join([f"XM1 D G 0 0 sg13_hv_nmos w={pair['w']}u l={pair['l']}u ng={pair['fingers']}",
                      f"VD D 0 {voltage}", f"VG G 0 {voltage}"])
    control = []
    for name, drain, gate in (("i0", 0, 0), ("id", 0.02, 0), ("ig", 0, 0.01)):
        control += [f"alter VD dc={voltage + drain}", f"alter VG dc={voltage + gate}", "op",
                    f"let {name} = i(VD)", f"print {name}"]
    found = spice.run(spice.deck("* finite differences", corner, body, "\n".join(control)), ["i0", "id", "ig"])
    lam = (found["id"] - found["i0"]) / 0.02 / found["i0"]
    slope = 0.01 / math.log(found["ig"] / found["i0"]) / sizing.thermal_voltage(27)
    row = sizes["study"]["regeneration"]["tt"]
    assert row["lambda_pair"] == pytest.approx(lam, rel=0.2)
    assert row["eta"] == pytest.approx(slope, rel=0.1)


def test_sense_threshold_against_the_square_law(sizes):
    study = sizes["study"]
    assert study["sense_predicted_tt_v"] == pytest.approx(study["sense"]["tt"]["threshold_v"], abs=0.1)


def test_reference_against_its_diodes_alone(sizes, corners):
    corner = corners["tt"]
    row = sizes["study"]["reference"]["tt"]
    upper, lower = sizes["reference"]["upper"], sizes["reference"]["lower"]
    standing = row["standing_na"] * 1e-9
    body = "\n".join([f"XMB B B 0 0 sg13_hv_nmos w={lower['w']}u l={lower['l']}u", f"IB 0 B {standing:.6g}",
                      f"XMU U U S 0 sg13_hv_nmos w={upper['w']}u l={upper['l']}u", f"IU 0 U {standing:.6g}",
                      "VS S 0 0"])
    control = "op\nlet lower = v(b)\nalter VS dc=$&lower\nop\nlet both = v(u)\nprint both"
    both = spice.run(spice.deck("* reference diodes", corner, body, control), ["both"])["both"]
    assert row["vref_v"] == pytest.approx(both, abs=0.05)


@pytest.fixture(scope="module")
def layer_two_tie(sizes, corners):
    corner = corners["tt"]
    vref = sizes["study"]["reference"]["tt"]["vref_v"]
    return sizing.layer_two(sizes, corner, 5e-6, sizing.SPLITS["tie"], vref, release=20e-9)


def test_path_capacitance_against_the_charging_slope(sizes, layer_two_tie):
    predicted = sizes["study"]["path_capacitance_ff"]["tt"]["layer2"] * 1e-15
    assert predicted == pytest.approx(layer_two_tie["charged"], rel=0.25)


def test_decision_time_against_layer_two(sizes, layer_two_tie):
    predicted = sizes["study"]["decision_ns"]["tt"]["layer2"]["5ua_tie"] * 1e-9
    assert 0.5 < layer_two_tie["decided"] / predicted < 2


def test_decision_peak_against_layer_two(sizes, layer_two_tie):
    assert sizes["study"]["decision_peak_v"]["tt"]["5ua"] == pytest.approx(layer_two_tie["peak"], abs=0.1)
    assert layer_two_tie["rejected"] > sizing.RAIL_FRACTION * 3.3


def test_booster_gate_tied_off_stalls_below_the_rail(sizes, corners):
    corner = corners["tt"]
    faulty = sizing.layer_two(sizes, corner, 10e-6, sizing.SPLITS["step"], sizes["study"]["reference"]["tt"]["vref_v"],
                              fault="booster_gate_tied_off", release=20e-9, stop=150e-9)
    predicted = sizes["study"]["booster_gate_tied_off"]["tt"]
    assert faulty["rejected"] == pytest.approx(predicted["stall_v"], abs=0.3)
    assert faulty["rejected"] < predicted["rail_v"]
    for row in sizes["study"]["booster_gate_tied_off"].values():
        assert row["stall_v"] < row["rail_v"]


def test_two_node_trip_follows_the_capacitance_in_both_orders():
    node = 10e-15
    values = (1.35, 0.0258, 0.765)
    assert abs(sizing.two_node_trip(node, node, 1.0, *values)) < 0.01
    assert sizing.two_node_trip(node, 1.1 * node, 1.0, *values) == pytest.approx(10.0, abs=1.0)
    assert sizing.two_node_trip(1.1 * node, node, 1.0, *values) == pytest.approx(100 / 1.1 - 100, abs=1.0)
    assert sizing.two_node_trip(node, node, 2.0, *values) < 0


def test_two_node_trip_that_never_decides_fails():
    with pytest.raises(ValueError, match="did not decide"):
        sizing.two_node_trip(10e-15, 10e-15, 1.0, 1.35, 0.0258, 0.765, steps=10)


def test_fault_slopes_share_the_gate_capacitance(sizes):
    slopes = sizes["study"]["pair_double_width_slopes_ff"]
    change = {side: slopes["fault"][side] - slopes["clean"][side] for side in ("INA", "INB")}
    assert change["INB"] > change["INA"] > 0


@pytest.mark.xfail(strict=True, reason="the landed booster is soft (review case D1): its pair runs in strong "
                                       "inversion, so the leak at the bound is far above the weak-inversion term")
@pytest.mark.parametrize("current", ["1ua", "20ua"])
def test_leak_at_the_bound_against_the_booster(sizes, corners, current):
    study = sizes["study"]
    row = study["vref_bound"]["ss_cold"]["layer1"][current]
    selected = row["vdec_v"] + 3 * study["drop_max_v"]
    leak = sizing.booster_tail(sizes, corners["ss_cold"], row["bound_v"], selected)["inode"]
    expected = sizing.LEAK_FRACTION * float(current[:-2]) * 1e-6
    assert 0.5 < leak / expected < 2


def test_booster_leak_shortens_the_one_microamp_decision(sizes, corners):
    corner = corners["tt"]
    vref = sizes["study"]["reference"]["tt"]["vref_v"]
    times = {}
    for name, level, fault in (("reference", vref, None), ("lower", 1.6, None), ("off", vref, "booster_gate_tied_off")):
        times[name] = sizing.layer_two(sizes, corner, 1e-6, sizing.SPLITS["step"], level, fault=fault,
                                       release=60e-9)["decided"]
    predicted = sizes["study"]["decision_ns"]["tt"]["layer2"]["1ua_step"] * 1e-9
    assert times["lower"] < times["reference"] < times["off"]
    assert times["off"] == pytest.approx(predicted, rel=0.2)
