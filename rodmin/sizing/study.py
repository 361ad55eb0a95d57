"""The sizing study, step by step, and the sizes and figures that it writes."""

import argparse
import json
import math
import os
import sys
import time
from functools import partial
from pathlib import Path

from rodmin import spice
from rodmin.sizing import cell, keeper, kit, pool, tree, tree16
from rodmin.sizing.conditions import (
    BOUND_CURRENTS, DECISION_CURRENT, DELAY_LOAD, DRIVER, DROP_CURRENTS, KEEPER_VARIANTS, KEEPER_WIDTHS, LAYERS,
    LOGIC, OFFSET_TARGET, PAIR_FINGERS, PAIR_SHARE, PROVISIONAL_KEEPER, RELEASE_PULLUP, RESET_MARGIN, SETTLE_CURRENT,
    SETTLE_LIMIT, SETTLE_RESERVE, SIGMA_COUNT, TIE_CURRENTS, TREE_CURRENTS,
)
from rodmin.sizing.corners import corner_aliases, knee_row_margin, study_corners
from rodmin.sizing.equations import (
    area, drop, eta, fault_capacitance, fault_drive, fault_shift, layer, node_change_a, node_change_b, offset_vth,
    regeneration_condition, selected_peak, thermal_voltage, vdec, vt, vth_area,
)

# The release delay is published on this grid.
DELAY_GRID = 0.5e-9


def first_sizes():
    return {"pair": {"w": 2.0, "l": 1.0, "fingers": PAIR_FINGERS}, "reset": {"w": 0.6, "l": 0.45},
            **keeper.keeper_sizes(PROVISIONAL_KEEPER["inverter_pmos"], PROVISIONAL_KEEPER["width"]),
            "row_mirror": {"w": 8.0, "l": 4.0, "fingers": 4}, "bias_mirror": {"w": 2.0, "l": 4.0, "fingers": 4},
            "unit_device": {"w": 2.0, "l": 4.0, "fingers": 4},
            "logic": LOGIC, "driver": DRIVER, "release_pullup": RELEASE_PULLUP, "delay_load": DELAY_LOAD,
            "release_loads": {f"layer{layer}": 0 for layer in range(1, LAYERS)}}


def size_pair(sizes, corners, mismatch, figures):
    """Pair from the offset budget at the lowest decision voltage of any corner."""
    sigma_area = mismatch["sg13g2_hv_nmos_delvto_mm"]
    drawn = dict(sizes["pair"])
    least_decision = min(pool.in_parallel(partial(cell.decision, sizes), corners.values()))
    least_area = cell.pair_area_for_offset(sigma_area, PAIR_SHARE * OFFSET_TARGET, least_decision)
    sizes["pair"] = cell.pair_for_area(least_area)
    pair = sizes["pair"]

    decisions = pool.by_key(lambda name: cell.decision(sizes, corners[name]), corners)
    capacitance_sigma = math.sqrt(2) * cell.gate_capacitance_mismatch(mismatch, pair)
    vth_sigma = float(offset_vth.subs({vth_area: sigma_area, area: pair["w"] * pair["l"],
                                       vdec: min(decisions.values())}))
    figures["sigma_vth_area_v_um"] = sigma_area
    figures["pair_drawn_before"] = drawn
    figures["pair_area_min_um2"] = least_area
    figures["sigma_vth_pair_mv"] = 1e3 * sigma_area / math.sqrt(pair["w"] * pair["l"])
    figures["decision_voltage_v"] = decisions
    figures["offset_budget"] = {
        "target": OFFSET_TARGET,
        "pair_vth": vth_sigma,
        "node_capacitance": capacitance_sigma,
        "reserve": math.sqrt(max(OFFSET_TARGET**2 - vth_sigma**2 - capacitance_sigma**2, 0.0)),
    }
    figures["offset_sigma_predicted"] = math.hypot(vth_sigma, capacitance_sigma)
    return decisions


def regeneration(sizes, corners, decisions, figures):
    """Equation 5 with the kit's slope factor and lambda, of the pair and of the bench mirror."""
    runs = {}
    for name, corner in corners.items():
        runs[name, "pair"] = partial(kit.pair_operating_point, sizes, corner, 0.5 * decisions[name])
        runs[name, "mirror"] = partial(kit.mirror_lambda, corner, DECISION_CURRENT, 0.5 * decisions[name])
    found = pool.together(runs)

    rows = {}
    for name, corner in corners.items():
        point, source = found[name, "pair"], found[name, "mirror"]
        temperature = thermal_voltage(corner.temp)
        rows[name] = {
            "eta": point["eta"], "lambda_pair": point["lambda"], "lambda_mirror": source,
            "condition_pair": regeneration_condition(point["eta"], point["lambda"], temperature),
            "condition_mirror": regeneration_condition(point["eta"], source, temperature),
        }
    figures["regeneration"] = rows
    figures["pair_slope_tt"] = rows["tt"]["eta"]
    figures["regeneration_kit"] = rows["tt"]["condition_pair"]


def conductances(sizes, corners, figures):
    """On-conductance of a conducting pair device and of a reset device, and the drop of a layer."""
    runs = {(name, key): partial(kit.on_conductance, sizes[device], corner)
            for name, corner in corners.items() for key, device in (("pair_s", "pair"), ("reset_s", "reset"))}
    values = pool.together(runs)
    found = {name: {key: values[name, key] for key in ("pair_s", "reset_s")} for name in corners}
    figures["drop_v"] = {name: {f"{round(value * 1e6)}ua": value / row["pair_s"] for value in DROP_CURRENTS}
                         for name, row in found.items()}
    figures["on_conductance_us"] = {name: {key: 1e6 * value for key, value in row.items()}
                                    for name, row in found.items()}
    figures["drop_max_v"] = max(row[f"{round(DROP_CURRENTS[-1] * 1e6)}ua"] for row in figures["drop_v"].values())
    return found


def selected_nodes(sizes, corners, everywhere, figures):
    """Decision peak of every current, and the highest selected-node voltage of each layer for 1 uA and 20 uA,
    at every corner of the study."""
    runs = {}
    for name, corner in everywhere.items():
        for value in TREE_CURRENTS if name in corners else BOUND_CURRENTS:
            runs[name, value] = partial(cell.decision, sizes, corner, value)
        runs[name, "conductance"] = partial(kit.on_conductance, sizes["pair"], corner)
    found = pool.together(runs)

    peaks, selected = {}, {}
    for name in everywhere:
        currents = TREE_CURRENTS if name in corners else BOUND_CURRENTS
        peaks[name] = {value: found[name, value] for value in currents}
        conductance = found[name, "conductance"]
        selected[name] = {}
        for layer_number in range(1, LAYERS + 1):
            rows = selected[name][f"layer{layer_number}"] = {}
            for value in BOUND_CURRENTS:
                rows[keeper.current_name(value)] = float(selected_peak.subs({
                    vdec: peaks[name][value], layer: layer_number, drop: value / conductance}))
    figures["decision_peak_v"] = {name: {keeper.current_name(key): value for key, value in rows.items()}
                                  for name, rows in peaks.items()}
    figures["selected_node_v"] = selected
    return peaks, selected


def size_inverter(sizes, everywhere, selected, mismatch, figures):
    """Inverter PMOS for the knee row's margin, then the knee, its sigma and its margin at every corner."""
    margin = knee_row_margin()
    width = keeper.least_inverter(sizes, everywhere, selected, margin)
    sizes.update(keeper.keeper_sizes(width, sizes["keeper_switch"]["w"]))
    figures["knee_margin_required_v"] = margin
    figures["knee"] = knee_table(sizes, everywhere, selected, mismatch)
    sigma = max(row["sigma_v"] for row in figures["knee"].values())
    figures["knee_sigma_v"] = sigma
    if SIGMA_COUNT * sigma > margin:
        raise ValueError(f"the knee row's margin of {margin} V is under {SIGMA_COUNT} sigma of the knee, {sigma:.4g} V")


def knee_table(sizes, everywhere, selected, mismatch):
    def measure(name):
        found = keeper.knee(sizes, everywhere[name])
        binding = BOUND_CURRENTS[-1]
        railed = [keeper.knee(sizes, everywhere[name], rail=rail) for rail in ("VDD", "VSS")]
        return found, railed, keeper.knee_point(sizes, everywhere[name], found["knee"][binding])

    measured = pool.by_key(measure, everywhere)
    rows = {}
    for name in everywhere:
        found, railed, point = measured[name]
        sigma, error = keeper.knee_mismatch(mismatch, sizes, point), keeper.knee_error(found, railed)
        rows[name] = {"knee_v": {keeper.current_name(value): level for value, level in found["knee"].items()},
                      "threshold_v": found["threshold"], "detection_v": found["detection"],
                      "margin_v": keeper.knee_margins(found, selected[name]), "sigma_v": sigma, "gain": point["gain"],
                      "error_v": error, "window_v": SIGMA_COUNT * sigma + error}
    return rows


def layers(sizes, corners, figures, currents=TREE_CURRENTS, tied=TIE_CURRENTS):
    """Path capacitance, rejected-path capacitance, tied regeneration and decision times of every layer at the
    locked corners, with a step for each of currents and with a tie for each of tied."""
    runs = {}
    for name, corner in corners.items():
        knee_row = figures["knee"][name]
        runs[name, "regeneration"] = partial(tree.measured_regeneration, sizes, corner, tied)
        runs[name, "capacitances"] = partial(tree.layer_capacitances, sizes, corner,
                                             figures["decision_voltage_v"][name])
        runs[name, "rejected"] = partial(tree.rejected_capacitances, sizes, corner, knee_row["detection_v"],
                                         figures["drop_v"][name][f"{round(DROP_CURRENTS[0] * 1e6)}ua"])
        runs[name, "curve"] = partial(keeper.keeper_curve, sizes, corner)
    found = pool.together(runs)

    capacitances, rejected, decisions, regenerations = {}, {}, {}, {}
    for name in corners:
        knee_row = figures["knee"][name]
        capacitances[name] = found[name, "capacitances"]
        rejected[name] = found[name, "rejected"]
        regenerations[name] = found[name, "regeneration"]
        decisions[name] = tree.decision_table(capacitances[name], rejected[name], found[name, "curve"],
                                              knee_row["detection_v"], currents, regenerations[name])
    figures["path_capacitance_ff"] = {name: {f"layer{k}": 1e15 * value for k, value in rows.items()}
                                      for name, rows in capacitances.items()}
    figures["rejected_capacitance_ff"] = {name: {f"layer{k}": 1e15 * value for k, value in rows.items()}
                                          for name, rows in rejected.items()}
    figures["tied_regeneration_ns"] = {name: {keeper.current_name(value): {f"layer{k}": 1e9 * time
                                                                           for k, time in row.items()}
                                              for value, row in rows.items()}
                                       for name, rows in regenerations.items()}
    figures["decision_ns"] = decisions
    return capacitances, decisions


def drains(sizes, corners, capacitances, conductance, peaks, figures):
    """Charge that each layer's rejected input couples into its selected path, and its drain time."""
    least = BOUND_CURRENTS[0]
    knees = {name: figures["knee"][name]["knee_v"][keeper.current_name(least)] for name in corners}
    selected = {name: figures["drop_v"][name][f"{round(DROP_CURRENTS[0] * 1e6)}ua"] for name in corners}
    coupling = pool.by_key(
        lambda name: tree.coupling_capacitance(sizes, corners[name], knees[name], selected[name]), corners)

    rows = {}
    for name, corner in corners.items():
        coupled = {"capacitance": coupling[name], "swing": corner.vdd - knees[name]}
        nodes = tree.node_capacitances_of_path(capacitances[name])
        allowed = tree.allowed_residual(peaks[name][least])
        rows[name] = {"coupling_ff": 1e15 * coupled["capacitance"], "allowed_mv": 1e3 * allowed}
        for layer_number in range(1, LAYERS):
            resistances, ladder = tree.selected_ladder(layer_number, nodes, 1 / conductance[name]["reset_s"],
                                                       1 / conductance[name]["pair_s"])
            found = tree.drain(coupled, sum(ladder), resistances, ladder, allowed)
            rows[name][f"layer{layer_number}"] = {"step_mv": 1e3 * found["step_v"], "tau_ns": 1e9 * found["tau_s"],
                                                  "drain_ns": 1e9 * found["drain_s"]}
    return rows


def climbs(sizes, corners):
    """Climb of each layer's rejected path at the least current, and of layer 4 at the settle current, in s."""
    runs = {}
    for name, corner in corners.items():
        for k in range(1, LAYERS):
            runs[name, f"layer{k}"] = partial(keeper.climb, sizes, corner, k, BOUND_CURRENTS[0])
        runs[name, "last"] = partial(keeper.climb, sizes, corner, LAYERS, SETTLE_CURRENT)
    found = pool.together(runs)
    return {name: {key: found[name, key]["climbed"] for key in [*(f"layer{k}" for k in range(1, LAYERS)), "last"]}
            for name in corners}


def timing(climbed, drained, decisions):
    """Release delay of the stagger, the largest over layers and corners on the delay grid, and the settle time
    that it predicts at each corner, in s."""
    delays = {name: {f"layer{k}": climbed[name][f"layer{k}"] + 1e-9 * drained[name][f"layer{k}"]["drain_ns"]
                     for k in range(1, LAYERS)} for name in climbed}
    delay = tree.ceiling(max(value for rows in delays.values() for value in rows.values()), DELAY_GRID)
    settle = {name: tree.settle_prediction(decisions[name], delay, climbed[name]["last"]) for name in climbed}
    return delays, delay, settle


def size_pullup(sizes, corners, capacitances, conductance, peaks, decisions, figures):
    """The narrowest switch and pull-up whose predicted settle time leaves SETTLE_RESERVE of the settle row at
    every corner, by bisection over KEEPER_WIDTHS, since the climbs shorten as the keeper widens. Where no width
    leaves the reserve, the narrowest that meets the row itself, and the study says so."""
    drained = drains(sizes, corners, capacitances, conductance, peaks, figures)
    tried = {}

    def settle(width):
        if width not in tried:
            trial = dict(sizes, **keeper.keeper_sizes(sizes["keeper_inverter"]["pmos"]["w"], width))
            _, _, found = timing(climbs(trial, corners), drained, decisions)
            tried[width] = max(found.values())
        return tried[width]

    def narrowest(budget):
        if settle(KEEPER_WIDTHS[-1]) > budget:
            return None
        first, last = 0, len(KEEPER_WIDTHS) - 1
        while first < last:
            middle = (first + last) // 2
            if settle(KEEPER_WIDTHS[middle]) <= budget:
                last = middle
            else:
                first = middle + 1
        return KEEPER_WIDTHS[first]

    reserved = (1 - SETTLE_RESERVE) * SETTLE_LIMIT
    width = narrowest(reserved)
    figures["settle_reserve_met"] = width is not None
    if width is None:
        width = narrowest(SETTLE_LIMIT)
    if width is None:
        raise ValueError(f"no keeper up to {KEEPER_WIDTHS[-1]} um settles within {1e9 * SETTLE_LIMIT:g} ns, "
                         f"{1e9 * settle(KEEPER_WIDTHS[-1]):.1f} ns predicted")
    sizes.update(keeper.keeper_sizes(sizes["keeper_inverter"]["pmos"]["w"], width))
    figures["keeper_width_search_ns"] = {f"{key:g}": 1e9 * value for key, value in sorted(tried.items())}
    figures["settle_budget_ns"] = 1e9 * reserved


def stagger(sizes, corners, peaks, conductance, figures):
    """Layers, drains, climbs and the release delay again with the chosen keeper, and the settle prediction."""
    capacitances, decisions = layers(sizes, corners, figures)
    drained = drains(sizes, corners, capacitances, conductance, peaks, figures)
    climbed = climbs(sizes, corners)
    delays, delay, settle = timing(climbed, drained, decisions)
    figures["drain"] = drained
    figures["climb_ns"] = {name: {key: 1e9 * value for key, value in rows.items()} for name, rows in climbed.items()}
    figures["layer_delay_ns"] = {name: {key: 1e9 * value for key, value in rows.items()}
                                 for name, rows in delays.items()}
    figures["release_delay_ns"] = 1e9 * delay
    figures["settle_predicted_ns"] = {name: 1e9 * value for name, value in settle.items()}
    figures["slowest_corner"] = max(settle, key=settle.get)
    sizes["release_delay_ns"] = round(1e9 * delay, 3)


def faults(sizes, corners, everywhere, selected, figures):
    """What each planted fault of the cell and the booster does to its row."""
    tt = corners["tt"]
    decision_tt = figures["decision_voltage_v"]["tt"]
    voltages = [0.0, 0.5 * decision_tt, decision_tt]
    runs = {("stall", name): partial(cell.source_follower_stall, sizes, corner) for name, corner in corners.items()}
    for variant in KEEPER_VARIANTS:
        for name, corner in everywhere.items():
            runs[variant, name] = partial(keeper.knee, sizes, corner, variant=variant)
    for fault in (None, "pair_double_width"):
        runs["node", fault] = partial(cell.node_capacitances, sizes, tt, voltages, fault)
        runs["slopes", fault] = partial(cell.charging_slopes, sizes, tt, fault)
    runs["mirror"] = partial(cell.fixture_capacitance, tt, 0.5 * decision_tt)
    found = pool.together(runs)

    figures["booster_gate_tied_off"] = {
        name: {"stall_v": found["stall", name], "rail_v": 0.95 * corner.vdd} for name, corner in corners.items()}
    figures["keeper_variants"] = {
        variant: {name: keeper.knee_margins(found[variant, name], selected[name]) for name in everywhere}
        for variant in KEEPER_VARIANTS}
    figures["keeper_variant_knee_ratio"] = {
        variant: {name: keeper.knee_window_ratio(found[variant, name]["knee"], figures["knee"][name])
                  for name in everywhere}
        for variant in KEEPER_VARIANTS}

    clean = cell.effective_capacitance(found["node", None])
    faulty = cell.effective_capacitance(found["node", "pair_double_width"])
    figures["node_capacitance_operating_point_ff"] = {side: value * 1e15 for side, value in clean.items()}
    figures["pair_double_width_operating_point_change_ff"] = {side: (faulty[side] - clean[side]) * 1e15
                                                             for side in ("INA", "INB")}

    # The prediction takes the node capacitances from the charging slopes, which share the doubled gate between
    # the two inputs as the cell does. The operating point puts all of it on INB and overpredicted by 1.4 to 2.2.
    slopes = {"clean": found["slopes", None], "fault": found["slopes", "pair_double_width"]}
    clean, faulty = slopes["clean"], slopes["fault"]
    mirror = found["mirror"]
    figures["pair_double_width_slopes_ff"] = {name: {side: value * 1e15 for side, value in rows.items()}
                                             for name, rows in slopes.items()}
    figures["node_capacitance_ff"] = {side: value * 1e15 for side, value in clean.items()}
    figures["pair_double_width_change_ff"] = {side: (faulty[side] - clean[side]) * 1e15 for side in ("INA", "INB")}
    figures["fixture_capacitance_ff"] = mirror * 1e15
    loaded = {side: clean[side] + mirror for side in ("INA", "INB")}
    figures["pair_double_width_two_node_pct"] = cell.two_node_trip(
        loaded["INA"] + faulty["INA"] - clean["INA"], loaded["INB"] + faulty["INB"] - clean["INB"], 2.0,
        figures["pair_slope_tt"], thermal_voltage(tt.temp), decision_tt)
    figures["pair_double_width"] = {}
    for load_name, extra in (("cell", 0.0), ("bench", mirror)):
        changes = {side: (faulty[side] - clean[side]) / (clean[side] + extra) for side in ("INA", "INB")}
        figures["pair_double_width"][load_name] = double_width_shift(figures["pair_slope_tt"], tt.temp, decision_tt,
                                                                     changes)


def double_width_shift(slope, temperature, decision_voltage, changes):
    """Offset shift of pair_double_width in %, from the drive and the node capacitance terms."""
    values = {eta: slope, vt: thermal_voltage(temperature), vdec: decision_voltage,
              node_change_a: changes["INA"], node_change_b: changes["INB"]}
    return {"drive_pct": 100 * float(fault_drive.subs(values)),
            "capacitance_pct": 100 * float(fault_capacitance.subs(values)),
            "shift_pct": 100 * float(fault_shift.subs(values))}


def release(sizes, corners, figures):
    """Loads on each layer's release node for the study's delay of that layer, and the settle time that the
    measured delays predict."""
    required = {name: {layer: 1e-9 * rows[f"layer{layer}"] for layer in range(1, LAYERS)}
                for name, rows in figures["layer_delay_ns"].items()}
    loads, delays = tree16.size_release(sizes, corners, required)
    sizes["release_loads"] = {f"layer{layer}": count for layer, count in loads.items()}
    figures["release_measured_ns"] = {name: {f"layer{layer}": 1e9 * value for layer, value in rows.items()}
                                      for name, rows in delays.items()}
    name = f"{SETTLE_CURRENT * 1e6:g}ua_tie"
    figures["settle_with_stagger_ns"] = {
        corner: sum(figures["decision_ns"][corner][f"layer{layer}"][name] for layer in range(1, LAYERS + 1))
        + sum(1e9 * value for value in delays[corner].values()) + figures["climb_ns"][corner]["last"]
        for corner in corners}


def read(sizes, corners, figures):
    """The published read time of the tree."""
    found, table = tree16.read_time(sizes, corners)
    figures["read_valid_ns"] = table
    sizes["t_read_ns"] = round(1e9 * found)


def reset(sizes, corners, figures):
    """Shortest RESET-high time, from the reset of a cell at the slow corner and of the whole tree at every
    corner."""
    runs = {name: partial(tree16.reset_time, sizes, corner) for name, corner in corners.items()}
    runs["cell"] = partial(cell.reset_time, sizes, corners["ss_cold"])
    times = pool.together(runs)
    found = times.pop("cell")
    figures["reset_ns"] = 1e9 * found["settled"]
    figures["reset_floor_mv"] = 1e3 * max(found["floor_a"], found["floor_b"])
    figures["reset_keep_v"] = {"selected": found["keep_a"], "rejected": found["keep_b"]}
    figures["tree_reset_ns"] = {name: 1e9 * value for name, value in times.items()}
    longest = max(figures["reset_ns"], *figures["tree_reset_ns"].values())
    sizes["reset_high_ns"] = int(math.ceil(RESET_MARGIN * longest / 5) * 5)


def step(label, started):
    """Print the time of a finished step of the study on stderr."""
    now = time.monotonic()
    print(f"sizing: {label} done at {now - started:.0f} s", file=sys.stderr, flush=True)


def study(pdk_mismatch=None):
    corners = spice.corners()
    mismatch = kit.kit_mismatch(pdk_mismatch)
    everywhere = study_corners(corners)
    figures = {"regeneration_paper": regeneration_condition(), "corner_aliases": corner_aliases(corners)}
    sizes = first_sizes()

    started = time.monotonic()
    decisions = size_pair(sizes, corners, mismatch, figures)
    regeneration(sizes, corners, decisions, figures)
    conductance = conductances(sizes, corners, figures)
    step("pair", started)
    peaks, selected = selected_nodes(sizes, corners, everywhere, figures)
    step("selected nodes", started)

    # The knee depends a little on the pull-up, so the inverter is sized again once the pull-up is chosen.
    size_inverter(sizes, everywhere, selected, mismatch, figures)
    capacitances, layer_decisions = layers(sizes, corners, figures, (SETTLE_CURRENT,), (SETTLE_CURRENT,))
    size_pullup(sizes, corners, capacitances, conductance, peaks, layer_decisions, figures)
    size_inverter(sizes, everywhere, selected, mismatch, figures)
    step("keeper", started)
    stagger(sizes, corners, peaks, conductance, figures)
    step("stagger", started)
    release(sizes, corners, figures)
    step("release loads", started)
    faults(sizes, corners, everywhere, selected, figures)
    reset(sizes, corners, figures)
    step("faults and reset", started)
    read(sizes, corners, figures)
    step("read time", started)

    sizes["study"] = figures
    return sizes


def spice_parameters(found):
    """The study's figures that the benches read, as .param lines."""
    lines = ["* written by rodmin.sizing from the sizing study",
             f".param reset_high_ns={found['reset_high_ns']:.4g}",
             f".param t_read_ns={found['t_read_ns']:.4g}"]
    return "\n".join(lines) + "\n"


def write(found, sizes_path, parameters_path):
    for path, text in ((sizes_path, json.dumps(found, indent=2) + "\n"), (parameters_path, spice_parameters(found))):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)


def job_count(text):
    try:
        return pool.job_count(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def arguments(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rodmin.sizing", description="Run the sizing study.")
    parser.add_argument("--jobs", type=job_count, default=None,
                        help="ngspice runs at once, one thread each (default: every core)")
    parser.add_argument("sizes", metavar="SIZES.json")
    parser.add_argument("parameters", metavar="PARAMETERS.spice")
    return parser.parse_args(argv)


def main(argv=None):
    found = arguments(argv)
    if found.jobs is not None:
        pool.set_jobs(found.jobs)
    print(f"sizing: --jobs {pool.jobs()} on {os.cpu_count()} cores", file=sys.stderr, flush=True)
    write(study(), found.sizes, found.parameters)
