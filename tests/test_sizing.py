import math

import pytest

from rodmin import cells, spice
from rodmin.circuit import netlist
from rodmin.sizing import cell, conditions, corners as study_corners, decks, equations, keeper, kit, study, tree


def offset(sizes, corner, fault=None, current=5e-6, low=0.5, high=2.5, steps=12):
    """Trip of INB over INA in percent, by bisection inside one ngspice run."""
    mirrors = decks.pair_fixture(current, current).replace(f"IRINB RINB 0 {current:.6g}",
                                                           f"IRINB RINB 0 {{{current:.6g}*ratio}}")
    body = "\n".join([decks.cell_under_test(sizes, fault), "VRST RST 0 PULSE({vdd} 0 1n 0.1n 0.1n 1 2)", mirrors,
                      ".param ratio=1"])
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
    assert equations.regeneration_condition() == pytest.approx(2 * (1 / 30) * 0.0258, rel=1e-9)
    assert equations.regeneration_condition() == pytest.approx(0.0017, abs=0.00005)


def test_kit_sigma_vth_of_hv_nmos():
    assert kit.kit_sigma_vth() == pytest.approx(0.007)


def test_garbled_mismatch_file_raises(tmp_path):
    garbled = tmp_path / "mismatch.lib"
    garbled.write_text(".param sg13g2_hv_nmos_delvto_mm = seven\n")
    with pytest.raises(ValueError):
        kit.kit_mismatch(garbled)
    garbled.write_text(".param sg13g2_hv_nmos_delvto_mm = 0.007\n.parm broken\n")
    with pytest.raises(ValueError, match="unparsed"):
        kit.kit_mismatch(garbled)
    garbled.write_text(".param sg13g2_hv_nmos_delvto_mm = 0.007\n")
    with pytest.raises(ValueError, match="gives no"):
        kit.kit_mismatch(garbled)


def test_missing_mismatch_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit.kit_mismatch(tmp_path / "absent.lib")


def test_decision_time_by_hand():
    values = {equations.rejected_climb: 7e-9, equations.tied: 2e-9}
    assert float(equations.decision_time.subs(values)) == pytest.approx(9e-9, rel=1e-12)


def test_tied_regeneration_of_the_upper_layers_by_hand():
    # 1 ns on 10 fF and 2 ns on 40 fF is a power of one half, so 90 fF takes 2 ns * (90 / 40) ** 0.5 = 3 ns
    capacitances = {1: 10e-15, 2: 40e-15, 3: 90e-15}
    measured = {1: 1e-9, 2: 2e-9}
    assert tree.tied_regeneration(measured, capacitances, 3) == pytest.approx(3e-9, rel=1e-9)
    assert tree.tied_regeneration(measured, capacitances, 2) == 2e-9
    with pytest.raises(ValueError, match="layer 2"):
        tree.tied_regeneration({1: 2e-9, 2: 1e-9}, capacitances, 3)


def test_climb_time_by_hand():
    # 50 fF over 1.4 V at 10 uA is 7 ns with the keeper off, and a keeper of 10 uA above 0.7 V saves 1.75 ns
    off = ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0])
    assert tree.climb_time(off, 0.0, 1.4, 50e-15, 10e-6) == pytest.approx(7e-9, rel=1e-9)
    step = ([0.0, 0.7, 0.70001, 2.0], [0.0, 0.0, 10e-6, 10e-6])
    assert tree.climb_time(step, 0.0, 1.4, 50e-15, 10e-6) == pytest.approx(5.25e-9, rel=1e-3)


@pytest.mark.parametrize("low, high", [(-0.1, 1.0), (0.5, 2.5), (1.0, 0.5)])
def test_climb_outside_the_keeper_curve_fails(low, high):
    with pytest.raises(ValueError, match="curve"):
        tree.climb_time(([0.0, 1.0, 2.0], [0.0, 0.0, 0.0]), low, high, 50e-15, 10e-6)


def test_knee_sigma_by_hand():
    # gm 30 uS and 10 uS share a 10 mV NMOS and a 20 mV PMOS sigma as 0.75 and 0.25, and MK's 40 mV is divided by
    # a gain of 20
    values = {equations.gm_n: 30e-6, equations.gm_p: 10e-6, equations.gain: 20.0, equations.sigma_n: 0.010,
              equations.sigma_p: 0.020, equations.sigma_k: 0.040}
    inverter = math.hypot(0.75 * 0.010, 0.25 * 0.020)
    assert float(equations.knee_sigma_total.subs(values)) == pytest.approx(math.hypot(inverter, 0.002), rel=1e-9)


@pytest.mark.parametrize("low, high, error", [((1.001, 1.003), (1.1985, 1.2045), 0.007),
                                              ((1.0035, 0.9975), (1.201, 1.199), 0.0070)])
def test_knee_error_by_hand(low, high, error):
    # Each current's moves over the two rails add, the larger current's sum counts, and one 1 mV step is added.
    found = {"knee": {1e-6: 1.0, 20e-6: 1.2}}
    railed = [{"knee": {1e-6: low[index], 20e-6: high[index]}} for index in range(2)]
    assert keeper.knee_error(found, railed) == pytest.approx(error, abs=1e-12)


@pytest.mark.parametrize("knees, ratio", [({1e-6: 1.009, 20e-6: 1.2}, 0.2), ({1e-6: 1.0, 20e-6: 1.1775}, 0.5),
                                          ({1e-6: 0.9775, 20e-6: 1.209}, 0.5)])
def test_knee_window_ratio_by_hand(knees, ratio):
    row = {"knee_v": {"1ua": 1.0, "20ua": 1.2}, "window_v": 0.045}
    assert keeper.knee_window_ratio(knees, row) == pytest.approx(ratio, rel=1e-9)


def test_knee_with_an_unknown_rail_fails(sizes, corners):
    with pytest.raises(ValueError, match="nokit"):
        keeper.knee(sizes, corners["tt"], rail="nokit")


def test_elmore_delay_by_hand():
    # 1 k then 2 k from ground, with 10 fF and 20 fF: 1k * 10f + 3k * 20f = 70 ps
    assert equations.elmore_delay([1e3, 2e3], [10e-15, 20e-15]) == pytest.approx(70e-12, rel=1e-12)
    assert equations.elmore_delay([2e3, 1e3], [10e-15, 20e-15]) == pytest.approx(80e-12, rel=1e-12)


@pytest.mark.parametrize("resistances, capacitances", [([], []), ([1e3], [1e-15, 2e-15]), ([0.0], [1e-15]),
                                                       ([1e3], [-1e-15])])
def test_elmore_delay_of_a_garbled_ladder_fails(resistances, capacitances):
    with pytest.raises(ValueError):
        equations.elmore_delay(resistances, capacitances)


def test_drain_by_hand():
    # 10 fF swinging 2 V into 100 fF is 0.2 V, and 0.2 V falls to 2 mV in ln(100) time constants
    found = tree.drain({"capacitance": 10e-15, "swing": 2.0}, 100e-15, [1e3], [100e-15], 2e-3)
    assert found["step_v"] == pytest.approx(0.2, rel=1e-9)
    assert found["tau_s"] == pytest.approx(100e-12, rel=1e-9)
    assert found["drain_s"] == pytest.approx(100e-12 * math.log(100), rel=1e-9)
    small = tree.drain({"capacitance": 10e-15, "swing": 2.0}, 100e-15, [1e3], [100e-15], 0.5)
    assert small["drain_s"] == 0.0


def test_selected_ladder_runs_from_the_reset_device_to_the_leaf():
    nodes = {"leaf": 10e-15, "inner": 40e-15}
    resistances, ladder = tree.selected_ladder(3, nodes, 5e3, 3e3)
    assert resistances == [5e3, 3e3, 3e3, 3e3]
    assert ladder == [40e-15, 40e-15, 40e-15, 10e-15]
    assert tree.selected_ladder(1, nodes, 5e3, 3e3) == ([5e3, 3e3], [40e-15, 10e-15])


def test_settle_prediction_by_hand():
    decisions = {f"layer{k}": {"10ua_tie": 5.0 * k} for k in range(1, 5)}
    assert tree.settle_prediction(decisions, 4e-9, 2e-9) == pytest.approx(50e-9 + 12e-9 + 2e-9, rel=1e-12)


def test_timing_takes_the_longest_delay_in_either_order():
    decisions = {f"layer{k}": {"10ua_tie": 5.0} for k in range(1, 5)}
    for first, second in ((1e-9, 3e-9), (3e-9, 1e-9)):
        climbed = {"a": {"layer1": first, "layer2": 1e-9, "layer3": 1e-9, "last": 1e-9},
                   "b": {"layer1": 1e-9, "layer2": second, "layer3": 1e-9, "last": 2e-9}}
        drained = {name: {f"layer{k}": {"drain_ns": 0.2} for k in range(1, 4)} for name in climbed}
        _, delay, settle = tree_timing(climbed, drained, {"a": decisions, "b": decisions})
        assert delay == pytest.approx(3.5e-9)
        assert settle["b"] - settle["a"] == pytest.approx(1e-9)


def tree_timing(climbed, drained, decisions):
    return study.timing(climbed, drained, decisions)


def test_knee_margin_is_the_least_over_layers_and_currents():
    selected = {f"layer{k}": {"1ua": 0.6 - 0.01 * k, "20ua": 1.2 - 0.05 * k} for k in range(1, 5)}
    assert keeper.knee_margins({"knee": {1e-6: 1.0, 20e-6: 1.3}}, selected) == pytest.approx(0.15)
    assert keeper.knee_margins({"knee": {1e-6: 0.65, 20e-6: 1.3}}, selected) == pytest.approx(0.06)


def test_tree_run_refuses_release_times_out_of_order(sizes, corners):
    with pytest.raises(ValueError, match="release"):
        tree.tree_run(sizes, corners["tt"], 2, {0: 1e-6, 1: 1e-6, 2: 1e-6, 3: 1e-6}, [5e-9, 1e-9], 10e-9)
    with pytest.raises(ValueError, match="release"):
        tree.tree_run(sizes, corners["tt"], 2, {0: 1e-6, 1: 1e-6, 2: 1e-6, 3: 1e-6}, [1e-9], 10e-9)


def test_picked_leaves_need_a_low_node_and_a_high_output(corners):
    corner = corners["tt"]
    run = {"nodes": {"IN0": 0.05, "IN1": 3.3, "IN2": 0.04, "IN3": 3.3},
           "outputs": {"IN0": 3.3, "IN1": 0.0, "IN2": 0.0, "IN3": 0.0}}
    assert tree.picked(run, corner, 2) == [0]
    run["outputs"]["IN2"] = 3.3
    assert tree.picked(run, corner, 2) == [0, 2]


def test_bare_tree_joins_each_out_to_the_layer_above(sizes):
    found = decks.bare_tree(sizes, 2)
    nets = {instance.name: instance.nets for instance in found.instances}
    assert nets["C1_0"]["INA"] == "IN0" and nets["C1_0"]["OUT"] == "N2_0"
    assert nets["C1_1"]["INB"] == "IN3" and nets["C1_1"]["OUT"] == "N2_1"
    assert nets["C2_0"]["INA"] == "N2_0" and nets["C2_0"]["OUT"] == "VSS" and nets["C2_0"]["RST"] == "RST2"
    assert [instance.name for instance in decks.bare_tree(sizes, 4).instances].count("C4_0") == 1
    assert len(decks.bare_tree(sizes, 4).instances) == 15


def test_unknown_fault_fails(sizes):
    with pytest.raises(KeyError):
        decks.lta_cell(sizes, "nokit_fault")


def test_knee_row_missing_or_garbled_fails(tmp_path):
    config = tmp_path / "lta.toml"
    config.write_text('[[spec]]\nname = "offset_nominal"\nmin = -1\n')
    with pytest.raises(ValueError, match="knee_margin"):
        study_corners.knee_row_margin(config)
    config.write_text('[[spec]]\nname = "knee_margin"\nmax = 1\n')
    with pytest.raises(ValueError, match="knee_margin"):
        study_corners.knee_row_margin(config)
    config.write_text('[[spec]\nname = "knee_margin"\n')
    with pytest.raises(ValueError):
        study_corners.knee_row_margin(config)
    with pytest.raises(FileNotFoundError):
        study_corners.knee_row_margin(tmp_path / "absent.toml")


def test_study_corners_add_only_new_crossings(tmp_path, corners):
    crossings = tmp_path / "crossings.toml"
    crossings.write_text('[[corner]]\nname = "ss_cold_rc"\nprocess = "ss"\nvdd = 3.0\ntemp = -40\n'
                         '[[corner]]\nname = "sf_hot"\nprocess = "sf"\nvdd = 3.0\ntemp = 125\n')
    found = study_corners.study_corners(corners, crossings)
    assert list(found) == [*corners, "sf_hot"]
    assert study_corners.corner_aliases(corners, crossings) == {"ss_cold_rc": "ss_cold"}


def test_two_node_trip_follows_the_capacitance_in_both_orders():
    node = 10e-15
    values = (1.35, 0.0258, 0.765)
    assert abs(cell.two_node_trip(node, node, 1.0, *values)) < 0.01
    assert cell.two_node_trip(node, 1.1 * node, 1.0, *values) == pytest.approx(10.0, abs=1.0)
    assert cell.two_node_trip(1.1 * node, node, 1.0, *values) == pytest.approx(100 / 1.1 - 100, abs=1.0)
    assert cell.two_node_trip(node, node, 2.0, *values) < 0


def test_two_node_trip_that_never_decides_fails():
    with pytest.raises(ValueError, match="did not decide"):
        cell.two_node_trip(10e-15, 10e-15, 1.0, 1.35, 0.0258, 0.765, steps=10)


# the study's choices

def test_pair_meets_its_offset_share(sizes):
    figures = sizes["study"]
    pair = sizes["pair"]
    assert pair["fingers"] == 4
    assert pair["w"] * pair["l"] >= figures["pair_area_min_um2"]
    assert figures["offset_sigma_predicted"] <= figures["offset_budget"]["target"]


def test_regeneration_condition_with_the_kit(sizes):
    row = sizes["study"]["regeneration"]["tt"]
    expected = row["eta"] * row["lambda_pair"] * equations.thermal_voltage(27)
    assert row["condition_pair"] == pytest.approx(expected, rel=1e-9)
    assert 1 < row["eta"] < 2


def test_selected_nodes_fall_one_drop_a_layer(sizes):
    figures = sizes["study"]
    for name, drops in figures["drop_v"].items():
        rows = figures["selected_node_v"][name]
        for current, drop in (("1ua", drops["10ua"] / 10), ("20ua", drops["20ua"])):
            selected = [rows[f"layer{number}"][current] for number in range(1, 5)]
            steps = [upper - lower for upper, lower in zip(selected, selected[1:])]
            assert steps == pytest.approx([drop] * 3, rel=1e-6)


def test_knee_clears_every_selected_node_by_the_row_margin(sizes):
    figures = sizes["study"]
    assert set(figures["knee"]) == set(figures["selected_node_v"])
    for row in figures["knee"].values():
        assert row["margin_v"] >= figures["knee_margin_required_v"]


def test_knee_margin_of_the_row_covers_four_sigma(sizes):
    figures = sizes["study"]
    assert study_corners.knee_row_margin() == figures["knee_margin_required_v"]
    assert figures["knee_margin_required_v"] >= conditions.SIGMA_COUNT * figures["knee_sigma_v"]
    assert figures["knee_margin_required_v"] >= 0.025


def test_inverter_is_the_narrowest_that_clears_the_nodes(sizes, corners):
    figures = sizes["study"]
    narrower = round(sizes["keeper_inverter"]["pmos"]["w"] - conditions.INVERTER_WIDTH_STEP, 3)
    trial = dict(sizes, **keeper.keeper_sizes(narrower, sizes["keeper_switch"]["w"]))
    everywhere = study_corners.study_corners(corners)
    margins = [keeper.knee_margins(keeper.knee(trial, corner), figures["selected_node_v"][name])
               for name, corner in everywhere.items()]
    assert min(margins) < figures["knee_margin_required_v"]


def test_inverter_search_fails_past_its_range(sizes, corners, monkeypatch):
    monkeypatch.setattr(keeper, "INVERTER_WIDTHS", (0.4, 0.6))
    selected = {"tt": {f"layer{k}": {"1ua": 3.0, "20ua": 3.0} for k in range(1, 5)}}
    with pytest.raises(ValueError, match="inverter"):
        keeper.least_inverter(sizes, {"tt": corners["tt"]}, selected, 0.025)


def test_keeper_is_the_narrowest_that_settles_in_budget(sizes):
    figures = sizes["study"]
    chosen = sizes["keeper_pullup"]["w"]
    assert sizes["keeper_switch"]["w"] == chosen
    search = {float(width): value for width, value in figures["keeper_width_search_ns"].items()}
    budget = figures["settle_budget_ns"] if figures["settle_reserve_met"] else conditions.SETTLE_LIMIT * 1e9
    assert search[chosen] <= budget
    narrower = [width for width in search if width < chosen]
    if narrower:
        assert search[max(narrower)] > budget
    if not figures["settle_reserve_met"]:
        assert min(search.values()) > figures["settle_budget_ns"]
    for value in figures["settle_predicted_ns"].values():
        assert value <= conditions.SETTLE_LIMIT * 1e9


def test_release_delay_covers_every_layer(sizes):
    figures = sizes["study"]
    delay = figures["release_delay_ns"]
    assert sizes["release_delay_ns"] == pytest.approx(delay)
    longest = max(value for rows in figures["layer_delay_ns"].values() for value in rows.values())
    assert longest <= delay < longest + 0.5 + 1e-9


def test_decision_time_grows_with_the_layer_and_the_tie(sizes):
    for name, times in sizes["study"]["decision_ns"].items():
        for number in range(1, 5):
            rows = times[f"layer{number}"]
            assert rows["1ua_step"] > rows["5ua_step"] > rows["20ua_step"]
            assert rows["1ua_tie"] > rows["1ua_step"]
            assert 10 < rows["1ua_step"] / rows["20ua_step"] < 20
        assert times["layer4"]["1ua_step"] > times["layer3"]["1ua_step"] > times["layer1"]["1ua_step"]


def test_inverter_double_width_fails_the_knee_row(sizes):
    figures = sizes["study"]
    margins = figures["keeper_variants"]["inverter_double_width"]
    assert min(margins.values()) < figures["knee_margin_required_v"]
    for name, margin in margins.items():
        assert margin < figures["knee"][name]["margin_v"]


def test_inverter_long_nmos_leaves_the_knee_window(sizes):
    figures = sizes["study"]
    for name, ratio in figures["keeper_variant_knee_ratio"]["inverter_long_nmos"].items():
        assert ratio > 1, name
        assert figures["keeper_variants"]["inverter_long_nmos"][name] > figures["knee"][name]["margin_v"]


def test_knee_window_covers_four_sigma_and_the_error(sizes):
    for name, row in sizes["study"]["knee"].items():
        assert row["error_v"] >= conditions.KNEE_STEP
        assert row["window_v"] == pytest.approx(conditions.SIGMA_COUNT * row["sigma_v"] + row["error_v"]), name


def test_fault_slopes_share_the_gate_capacitance(sizes):
    slopes = sizes["study"]["pair_double_width_slopes_ff"]
    change = {side: slopes["fault"][side] - slopes["clean"][side] for side in ("INA", "INB")}
    assert change["INB"] > change["INA"] > 0


# predictions against ngspice

def test_decision_voltage_against_a_diode_connected_pair_device(sizes, corners):
    corner = corners["tt"]
    pair = sizes["pair"]
    body = "\n".join([f"XM1 D D 0 0 sg13_hv_nmos w={pair['w']}u l={pair['l']}u ng={pair['fingers']}",
                      f"ID 0 D {conditions.DECISION_CURRENT:g}"])
    diode = spice.run(spice.deck("* diode", corner, body, "op\nlet vd = v(d)\nprint vd"), ["vd"])["vd"]
    assert sizes["study"]["decision_voltage_v"]["tt"] == pytest.approx(diode, rel=0.3)


def test_drop_against_the_cell(sizes, corners):
    corner = corners["ss_hot"]
    body = "\n".join([decks.cell_under_test(sizes), "VRST RST 0 0", "VB INB 0 {vdd}", "IA 0 INA 20u"])
    found = spice.run(spice.deck("* drop", corner, body, "op\nlet drop = v(ina)\nprint drop"), ["drop"])["drop"]
    assert sizes["study"]["drop_v"]["ss_hot"]["20ua"] == pytest.approx(found, rel=0.25)


def test_node_capacitance_against_the_charging_slope(sizes, corners):
    corner = corners["tt"]
    predicted = cell.node_capacitances(sizes, corner, [0.4])[0]["INB"]
    body = "\n".join([decks.cell_under_test(sizes), "VRST RST 0 PULSE({vdd} 0 1n 0.1n 0.1n 1 2)", "IA 0 INA 5u",
                      "IB 0 INB 5u"])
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
    settled = cell.reset_time(sizes, corners["ss_cold"])["settled"]
    assert 0 < settled * 1e9 < sizes["reset_high_ns"] / conditions.RESET_MARGIN * 1.2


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
    slope = 0.01 / math.log(found["ig"] / found["i0"]) / equations.thermal_voltage(27)
    row = sizes["study"]["regeneration"]["tt"]
    assert row["lambda_pair"] == pytest.approx(lam, rel=0.2)
    assert row["eta"] == pytest.approx(slope, rel=0.1)


def test_inverter_threshold_against_the_square_law(sizes, corners):
    predicted = keeper.predicted_threshold(corners["tt"], sizes)
    assert predicted == pytest.approx(sizes["study"]["knee"]["tt"]["threshold_v"], abs=0.1)


def test_knee_sigma_against_a_shifted_threshold(sizes, corners):
    # MN's threshold raised by 20 mV moves the knee by its share gmn / (gmn + gmp) of that
    corner = corners["tt"]
    level = sizes["study"]["knee"]["tt"]["knee_v"]["20ua"]
    point = keeper.knee_point(sizes, corner, level)
    moved = keeper.knee(sizes, corner, shift=0.02)["knee"][20e-6] - level
    assert moved == pytest.approx(0.02 * point["gmn"] / (point["gmn"] + point["gmp"]), rel=0.25)


def test_knee_error_against_the_crossing_current(sizes, corners):
    # The inverter's crossing current through the VSS rail lifts MN's source, and the knee follows by MN's share
    # gmn / (gmn + gmp) of that drop.
    corner = corners["tt"]
    level = sizes["study"]["knee"]["tt"]["knee_v"]["20ua"]
    point = keeper.knee_point(sizes, corner, level)
    body = "\n".join([netlist(keeper.booster_cell(sizes)), "XB IN RST S VDD VSSB booster", "VDUT VDD 0 {vdd}",
                      "VRST RST 0 0", f"VIN IN 0 {level:.6g}", "VGROUND VSSB 0 0"])
    current = abs(spice.run(spice.deck("* crossing current", corner, body, "op\nlet id = i(vground)\nprint id"),
                            ["id"])["id"])
    moved = keeper.knee(sizes, corner, rail="VSS")["knee"][20e-6] - level
    drop = current * conditions.RAIL_RESISTANCE
    assert moved == pytest.approx(drop * point["gmn"] / (point["gmn"] + point["gmp"]), rel=0.25)


def test_climb_against_the_keeper_current(sizes, corners):
    # Each node of the path has its own keeper, so the path climbs on layer keepers and the input current.
    corner = corners["tt"]
    layer_number = 2
    figures = sizes["study"]
    knee_level = figures["knee"]["tt"]["knee_v"]["1ua"]
    rail = conditions.RAIL_FRACTION * corner.vdd
    drive = keeper.keeper_current(sizes, corner, knee_level, rail)
    capacitance = figures["path_capacitance_ff"]["tt"][f"layer{layer_number}"] * 1e-15
    predicted = capacitance * (rail - knee_level) / (layer_number * drive + 1e-6)
    assert figures["climb_ns"]["tt"][f"layer{layer_number}"] * 1e-9 == pytest.approx(predicted, rel=0.5)


def test_drain_against_a_climbing_sibling(sizes, corners):
    # A layer-2 cell whose INB carries 20 uA and climbs with its keeper, INA at 1 uA over a path of one cell, and
    # OUT held by a reset device of the layer above, as in the tree before RST3 falls. The predicted step takes all
    # the coupled charge at once, so it bounds the measured one from above.
    corner = corners["tt"]
    figures = sizes["study"]
    text, _ = decks.path_netlist(sizes, 2)
    reset = sizes["reset"]
    body = "\n".join([text.replace("XDUT A1 B1 0 RST", "XDUT A1 B1 OUT RST"), "VDUT VDD 0 {vdd}",
                      "VRST RST 0 PULSE({vdd} 0 1n 0.1n 0.1n 1 2)", "VR1 RJ1 0 {vdd}",
                      f"XMR OUT VDD 0 0 sg13_hv_nmos w={reset['w']}u l={reset['l']}u",
                      "IMR MR 0 1u", "XPM MR MR VDD VDD sg13_hv_pmos w=2u l=2u", "VMG MG MR 0", "IB 0 B1 20u"])
    allowed = figures["drain"]["tt"]["allowed_mv"] * 1e-3
    control = f"""tran 0.01n 60n
meas tran detected when v(sb1)={corner.vdd / 2:.6g} fall=1
meas tran railed when v(b1)={conditions.RAIL_FRACTION * corner.vdd:.6g} rise=1
meas tran final find v(a1) at=60n
meas tran before find v(a1) at=detected
meas tran peak max v(a1) from=detected to=60n
let excess = abs(v(a1) - final)
meas tran drained when excess={allowed:.6g} fall=last
let step = peak - before
let drain = drained - railed
print step
print drain
"""
    found = spice.run(spice.deck("* drain of the coupled charge", corner, body, control), ["step", "drain"])
    row = figures["drain"]["tt"]["layer2"]
    assert 0 < found["step"] < row["step_mv"] * 1e-3
    assert 2 / 3 < found["drain"] / (row["drain_ns"] * 1e-9) < 1.5


@pytest.fixture(scope="module")
def layer_two_tie(sizes, corners):
    return tree.layer_two(sizes, corners["tt"], 5e-6, conditions.SPLITS["tie"], release=20e-9)


def test_path_capacitance_against_the_charging_slope(sizes, layer_two_tie):
    predicted = sizes["study"]["path_capacitance_ff"]["tt"]["layer2"] * 1e-15
    assert predicted == pytest.approx(layer_two_tie["charged"], rel=0.25)


def test_decision_time_against_layer_two(sizes, corners):
    step = tree.layer_two(sizes, corners["tt"], 5e-6, conditions.SPLITS["step"], release=20e-9)
    predicted = sizes["study"]["decision_ns"]["tt"]["layer2"]["5ua_step"] * 1e-9
    assert step["decided"] == pytest.approx(predicted, rel=0.25)


def layer_three(sizes, corner, current, split, release=40e-9):
    """Eight inputs in three layers: the layer-3 inputs carry current and current * (1 + split) from IN0 and IN4,
    every other input twice the current. Layers 1 and 2 are released at 1 ns, layer 3 at release. Returns the
    time from release until the rejected layer-3 input's booster output falls."""
    currents = {index: 2 * current for index in range(8)}
    currents[0], currents[4] = current, current * (1 + split)
    stop = release + 3 * 130e-15 * 1.6 / current + 30e-9
    tree_cell, text = decks.tree_netlist(sizes, 3)
    lines = [text, f"XTREE {' '.join(port if port != 'VSS' else '0' for port in tree_cell.ports)} {tree_cell.name}",
             "VSUPPLY VDD 0 {vdd}", "VRST1 RST1 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)",
             "VRST2 RST2 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)",
             f"VRST3 RST3 0 PWL(0 {{vdd}} {release:.6g} {{vdd}} {release + 0.1e-9:.6g} 0)",
             decks.fixture({f"IN{index}": f"{value:.9g}" for index, value in currents.items()})]
    control = f"""tran {stop / 20000:.4g} {stop:.4g}
meas tran crossed when v(s_n3_1)={corner.vdd / 2:.6g} fall=1 from={release:.6g}
let decided = crossed - {release + 0.05e-9:.6g}
print decided"""
    return spice.run(spice.deck("* layer three", corner, "\n".join(lines), control), ["decided"])["decided"]


def test_tied_regeneration_of_layer_three_against_a_tree(sizes, corners):
    # Layer 3's regeneration is carried from layers 1 and 2, so a three-layer tree checks the power law.
    corner = corners["tt"]
    found = {name: layer_three(sizes, corner, 5e-6, conditions.SPLITS[name]) for name in ("step", "tie")}
    rows = sizes["study"]["decision_ns"]["tt"]["layer3"]
    assert found["step"] == pytest.approx(rows["5ua_step"] * 1e-9, rel=0.25)
    assert found["tie"] - found["step"] == pytest.approx((rows["5ua_tie"] - rows["5ua_step"]) * 1e-9, rel=0.3)


def test_decision_peak_against_layer_two(sizes, layer_two_tie):
    assert sizes["study"]["decision_peak_v"]["tt"]["5ua"] == pytest.approx(layer_two_tie["peak"], abs=0.1)
    assert layer_two_tie["rejected"] > conditions.RAIL_FRACTION * 3.3


def test_booster_gate_tied_off_stalls_below_the_rail(sizes, corners):
    corner = corners["tt"]
    faulty = tree.layer_two(sizes, corner, 10e-6, conditions.SPLITS["step"], fault="booster_gate_tied_off",
                            release=20e-9, stop=150e-9)
    predicted = sizes["study"]["booster_gate_tied_off"]["tt"]
    assert faulty["rejected"] == pytest.approx(predicted["stall_v"], abs=0.3)
    assert faulty["rejected"] < predicted["rail_v"]
    for row in sizes["study"]["booster_gate_tied_off"].values():
        assert row["stall_v"] < row["rail_v"]


def settle_case(sizes, corner):
    """16 inputs, the loser of 10 uA at input 5, every other input at 11 uA in 0.1 % steps in a scrambled order,
    and each layer released at the study's decision time with a tied sibling plus the release delay."""
    order = [7, 2, 12, 0, 9, 14, 4, 11, 1, 13, 6, 3, 10, 8, 5]
    others = [index for index in range(16) if index != 5]
    currents = {5: 10e-6}
    currents.update({index: 11e-6 * (1 + 0.001 * step) for index, step in zip(others, order)})
    figures = sizes["study"]
    releases, start = [], 1e-9
    for layer_number in range(1, 5):
        releases.append(start)
        start += 1e-9 * (figures["decision_ns"][corner.name][f"layer{layer_number}"]["10ua_tie"]
                         + figures["release_delay_ns"])
    return currents, releases


def test_settle_prediction_against_a_tree(sizes, corners):
    corner = corners["tt"]
    currents, releases = settle_case(sizes, corner)
    run = tree.tree_run(sizes, corner, 4, currents, releases, releases[0] + 150e-9)
    assert tree.picked(run, corner, 4) == [5]
    predicted = sizes["study"]["settle_predicted_ns"]["tt"] * 1e-9
    assert run["settle"] == pytest.approx(predicted, rel=0.25)


# first select family on a two-layer tree

def first_family(sizes, corner, loser):
    """Loser at input 0, 1.1 times it as its sibling and in the other cell, 20 uA beside that, and layer 2
    released at the study's decision time of layer 1 for a 10 % step plus the release delay."""
    figures = sizes["study"]
    name = f"{loser * 1e6:g}ua_step"
    release = 1e-9 + 1e-9 * (figures["decision_ns"][corner.name]["layer1"][name] + figures["release_delay_ns"])
    stop = release + 3e-9 * figures["decision_ns"][corner.name]["layer2"][name] + 30e-9
    currents = {0: loser, 1: 1.1 * loser, 2: 1.1 * loser, 3: 20e-6}
    return tree.tree_run(sizes, corner, 2, currents, [1e-9, release], stop)


# The study's layer-1 decision at ss_cold and 1 uA is 20 % short of a lone cell's (19.4 ns against 24.3 ns), so
# layer 2 is released before the cell of the loser and its 1.1 uA sibling has decided and drained.
SHORT_DECISION = pytest.mark.xfail(strict=True, reason="listed miss P19: layer 2 released early at ss_cold, 1 uA")


@pytest.mark.parametrize("loser", [1e-6, 5e-6, 18e-6])
@pytest.mark.parametrize("where", ["tt", "slowest", "ss_cold", "ss_hot", "ff_cold"])
def test_first_family_on_two_layers(request, sizes, corners, where, loser):
    name = sizes["study"]["slowest_corner"] if where == "slowest" else where
    if name == "ss_cold" and loser == 1e-6:
        request.applymarker(SHORT_DECISION)
    corner = corners[name]
    run = first_family(sizes, corner, loser)
    assert tree.picked(run, corner, 2) == [0]
