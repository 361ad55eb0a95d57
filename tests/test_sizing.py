import math

import pytest

from rodmin import cells, sizing, spice


@pytest.fixture(scope="module")
def sizes():
    return cells.load_sizes()


@pytest.fixture(scope="module")
def corners():
    return spice.corners()


def generated(sizes, name):
    return sizes["study"]["reference"][name]["vref_v"]


def offset(sizes, corner, fault=None, current=5e-6, low=0.5, high=2.5, steps=12):
    """Trip of INB over INA in percent, by bisection inside one ngspice run."""
    mirrors = sizing.fixture(current, current).replace(f"IRB RB 0 {current:.6g}", f"IRB RB 0 {{{current:.6g}*ratio}}")
    body = "\n".join([sizing.cell_under_test(sizes, generated(sizes, corner.name), fault),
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


def test_vref_meets_every_bound_with_the_knee_margin(sizes):
    study = sizes["study"]
    assert set(study["reference"]) == set(study["vref_bound"]) == set(study["knee"])
    for name, rows in study["vref_bound"].items():
        bound = max(row["bound_v"] for row in rows["layer1"].values())
        assert study["reference"][name]["vref_v"] >= bound + study["knee_margin_required_v"]
        assert study["knee"][name]["margin_v"] >= study["knee_margin_required_v"]
        assert study["knee"][name]["leak_pct"] < 100 * sizing.LEAK_FRACTION
        assert study["reference"][name]["booster_share_near_vdd"] > 0.5


def test_vref_bound_falls_one_drop_a_layer(sizes):
    study = sizes["study"]
    for name, drops in study["drop_v"].items():
        rows = study["vref_bound"][name]
        for current, drop in (("1ua", drops["10ua"] / 10), ("20ua", drops["20ua"])):
            selected = [rows[f"layer{number}"][current]["selected_v"] for number in range(1, 5)]
            steps = [upper - lower for upper, lower in zip(selected, selected[1:])]
            assert steps == pytest.approx([drop] * 3, rel=1e-6)


def test_knee_margin_of_the_row_covers_three_sigma(sizes):
    study = sizes["study"]
    assert sizing.knee_row_margin() == study["knee_margin_required_v"]
    assert study["knee_margin_required_v"] >= sizing.SIGMA_COUNT * study["knee_sigma"]["total_v"]


def test_knee_row_missing_or_garbled_fails(tmp_path):
    config = tmp_path / "lta.toml"
    config.write_text('[[spec]]\nname = "offset_nominal"\nmin = -1\n')
    with pytest.raises(ValueError, match="knee_margin"):
        sizing.knee_row_margin(config)
    config.write_text('[[spec]]\nname = "knee_margin"\nmax = 1\n')
    with pytest.raises(ValueError, match="knee_margin"):
        sizing.knee_row_margin(config)
    config.write_text('[[spec]\nname = "knee_margin"\n')
    with pytest.raises(ValueError):
        sizing.knee_row_margin(config)
    with pytest.raises(FileNotFoundError):
        sizing.knee_row_margin(tmp_path / "absent.toml")


def test_study_corners_add_only_new_crossings(tmp_path, corners):
    crossings = tmp_path / "crossings.toml"
    crossings.write_text('[[corner]]\nname = "ss_cold_rc"\nprocess = "ss"\nvdd = 3.0\ntemp = -40\n'
                         '[[corner]]\nname = "sf_hot"\nprocess = "sf"\nvdd = 3.0\ntemp = 125\n')
    found = sizing.study_corners(corners, crossings)
    assert list(found) == [*corners, "sf_hot"]
    assert sizing.corner_aliases(corners, crossings) == {"ss_cold_rc": "ss_cold"}


@pytest.mark.parametrize("ratio, expected", [(1.0, 0.0), (0.5, 2.0), (1 / 1.5, 0.75)])
def test_inversion_coefficient_by_hand(ratio, expected):
    assert sizing.inversion_coefficient(ratio) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("ratio", [0.0, -0.2, 1.01])
def test_inversion_coefficient_outside_its_range_fails(ratio):
    with pytest.raises(ValueError):
        sizing.inversion_coefficient(ratio)


def test_reference_load_by_hand():
    charges = {"a": {"vref_fall": -2.0, "vref_rise": 1.5, "vbias_fall": 1.0, "vbias_rise": -0.5},
               "b": {"vref_fall": -1.0, "vref_rise": 3.0, "vbias_fall": 0.5, "vbias_rise": -2.5}}
    references = {"a": {"standing_na": 100.0}, "b": {"standing_na": 200.0}}
    rows = sizing.reference_load(charges, references, boosters=10, dip=0.01)
    assert rows["a"]["vref_capacitor_pf"] == pytest.approx(2.0)
    assert rows["a"]["bias_capacitor_pf"] == pytest.approx(1.0)
    assert rows["a"]["recharge_ns"] == pytest.approx(200.0)
    assert rows["b"]["vref_capacitor_pf"] == pytest.approx(3.0)
    assert rows["b"]["bias_capacitor_pf"] == pytest.approx(2.5)
    assert rows["b"]["recharge_ns"] == pytest.approx(150.0)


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
    lengths = list(sizing.REFERENCE_LENGTHS)
    shorter = sizing.reference_sizes(lengths[lengths.index(sizes["reference"]["lower"]["l"]) - 1])
    everywhere = sizing.study_corners(corners)
    levels = {name: sizing.reference_output(dict(sizes, reference=shorter), corner)["vref"]
              for name, corner in everywhere.items()}
    assert any(levels[name] < study["reference"][name]["needed_v"] for name in everywhere)


def test_booster_input_is_the_narrowest_near_weak_inversion(sizes, corners, monkeypatch):
    widths = list(sizing.BOOSTER_INPUT_WIDTHS)
    chosen = sizes["booster_input"]["w"]
    assert all(row["excess"] <= sizing.KNEE_EXCESS for row in sizes["study"]["booster_input_choice"].values())
    monkeypatch.setattr(sizing, "BOOSTER_INPUT_WIDTHS", (widths[widths.index(chosen) - 1],))
    with pytest.raises(ValueError, match="M5"):
        sizing.least_booster_input(sizes, sizing.study_corners(corners))


def test_booster_variants_against_the_knee_row(sizes):
    study = sizes["study"]
    least = study["knee_margin_required_v"]
    assert min(study["booster_variants"]["m5_half"].values()) < least
    for variant in ("m5_double", "m6_half"):
        for name, margin in study["booster_variants"][variant].items():
            assert margin > study["knee"][name]["margin_v"]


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
    body = "\n".join([sizing.cell_under_test(sizes, generated(sizes, "ss_hot")), "VRST RST 0 0",
                      "VB INB 0 {vdd}", "IA 0 INA 20u"])
    cell = spice.run(spice.deck("* drop", corner, body, "op\nlet drop = v(ina)\nprint drop"), ["drop"])["drop"]
    assert sizes["study"]["drop_v"]["ss_hot"]["20ua"] == pytest.approx(cell, rel=0.25)


def test_tail_current_splits_in_the_booster_pair(sizes, corners):
    corner = corners["tt"]
    both_on = sizing.booster_tail(sizes, corner, vref=0.0, node=0.0)
    tail = sizes["study"]["reference"]["tt"]["itail_ua"] * 1e-6
    share = sizes["booster_feed"]["w"] / (sizes["booster_feed"]["w"] + sizes["booster_input"]["w"])
    assert both_on["inode"] == pytest.approx(tail * share, rel=0.15)


def test_node_capacitance_against_the_charging_slope(sizes, corners):
    corner = corners["tt"]
    predicted = sizing.node_capacitances(sizes, corner, [0.4])[0]["INB"]
    body = "\n".join([sizing.cell_under_test(sizes, generated(sizes, "tt")),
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
    settled = sizing.reset_time(sizes, corners["ss_cold"], generated(sizes, "ss_cold"))["settled"]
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


def test_reference_against_its_diode_alone(sizes, corners):
    corner = corners["tt"]
    found = sizing.reference_output(sizes, corner)
    lower = sizes["reference"]["lower"]
    body = "\n".join([f"XMB B B 0 0 sg13_hv_nmos w={lower['w']}u l={lower['l']}u", f"IB 0 B {found['leaker']:.6g}"])
    diode = spice.run(spice.deck("* reference diode", corner, body, "op\nlet diode = v(b)\nprint diode"), ["diode"])
    assert sizes["study"]["reference"]["tt"]["vref_v"] == pytest.approx(diode["diode"], abs=0.005)
    assert found["standing"] == pytest.approx(2 * found["leaker"], rel=0.3)


def test_knee_against_the_weak_inversion_pair(sizes, corners):
    corner = corners["tt"]
    current, bias = 0.1e-6, 5e-9
    found = sizing.knee(sizes, corner, 1.4, currents=(current,), bias=bias)

    # slope factor of M5 in place, carrying the whole tail with its source at the tail node
    diode = sizes["reference"]["tail_diode"]
    body = "\n".join([sizing.netlist(sizing.cells.build("booster", sizes)), f"IBIAS BIAS 0 {bias:g}",
                      f"XMT BIAS BIAS VDD VDD sg13_hv_pmos w={diode['w']}u l={diode['l']}u",
                      "XB 0 RST VREF BIAS VDD 0 booster", "VDUT VDD 0 {vdd}", "VREF VREF 0 1.4", "VRST RST 0 0"])
    control = "op\nlet ids = abs(@n.xb.xm5.nsg13_hv_pmos[ids])\nlet gm = @n.xb.xm5.nsg13_hv_pmos[gm]\nprint ids\nprint gm"
    point = spice.run(spice.deck("* booster slope in place", corner, body, control), ["ids", "gm"])
    temperature = sizing.thermal_voltage(corner.temp)
    slope = point["ids"] / (point["gm"] * temperature)

    ratio = sizes["booster_feed"]["w"] / sizes["booster_input"]["w"]
    law = sizing.weak_inversion_distance(slope, temperature, found["itail"], current, ratio)
    measured = found["vref"] - found["knee"][current]
    assert measured > 0
    assert measured == pytest.approx(law, abs=0.01)
    assert slope * temperature * math.log(2) > 0.02


def test_boost_time_against_the_booster_off(sizes, corners):
    corner = corners["tt"]
    vref = generated(sizes, "tt")
    on = sizes["study"]["boost_ns"]["tt"]["1ua"]
    off = sizing.boost_time(sizes, corner, 1e-6, vref, "booster_gate_tied_off")
    tail = sizes["study"]["reference"]["tt"]["itail_ua"]
    assert off / on == pytest.approx((1.1 + tail) / 1.1, rel=0.25)


def test_reference_charge_against_a_capacitor(sizes, corners):
    corner = corners["tt"]
    vref = generated(sizes, "tt")
    bias = spice.run(spice.deck("* bias", corner, sizing.generator(sizes), "op\nlet bias = v(bias)\nprint bias"),
                     ["bias"])["bias"]
    body = sizing.cell_under_test(sizes, vref, bias=bias).replace(f"VREF VREF 0 {vref:.6g}", "CREF VREF 0 1p")
    body = "\n".join([body, f".ic v(vref)={vref:.6g}", "VRST RST 0 PWL(0 {vdd} 5n {vdd} 5.1n 0)",
                      sizing.fixture(10e-6, 11e-6)])
    control = "tran 0.01n 40n\nmeas tran before find v(vref) at=4n\nmeas tran after find v(vref) at=35n\n" \
              "let step = after - before\nprint step"
    step = spice.run(spice.deck("* reference charge on a capacitor", corner, body, control), ["step"])["step"]
    drawn = sizes["study"]["reference_charge"]["tt"]["vref_fall"] * 2e-15
    assert step * 1e-12 == pytest.approx(-drawn, rel=0.2)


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


def test_sharp_booster_leaves_the_one_microamp_decision_alone(sizes, corners):
    corner = corners["tt"]
    vref = generated(sizes, "tt")
    times = {fault: sizing.layer_two(sizes, corner, 1e-6, sizing.SPLITS["step"], vref, fault=fault,
                                     release=60e-9)["decided"]
             for fault in (None, "booster_gate_tied_off")}
    predicted = sizes["study"]["decision_ns"]["tt"]["layer2"]["1ua_step"] * 1e-9
    assert times[None] == pytest.approx(times["booster_gate_tied_off"], rel=0.05)
    assert times[None] == pytest.approx(predicted, rel=0.2)


@pytest.mark.parametrize("current", ["1ua", "20ua"])
def test_leak_at_the_bound_against_the_booster(sizes, corners, current):
    study = sizes["study"]
    row = study["vref_bound"]["ss_cold"]["layer1"][current]
    leak = sizing.booster_tail(sizes, corners["ss_cold"], row["bound_v"], row["selected_v"])["inode"]
    expected = sizing.LEAK_FRACTION * float(current[:-2]) * 1e-6
    assert 0.5 < leak / expected < 2
