"""Tree layers: path capacitance, decision times, the charge that a rejected input couples into the selected path,
the release delay of the stagger, the settle prediction, and tree runs with fixed release times."""

import math
from functools import partial

import numpy as np

from rodmin import spice
from rodmin.sizing import pool
from rodmin.sizing.conditions import LAYERS, RAIL_FRACTION, RESIDUAL_FRACTION, SETTLE_CURRENT, SPLITS
from rodmin.sizing.decks import (
    capacitance_matrices, cell_under_test, fixture, flat_devices, lta_netlist, pair_fixture, path_netlist, tree_netlist,
    tree_node,
)
from rodmin.sizing.equations import (
    coupled_step, coupling, decision_time, drain_time, elmore, elmore_delay, first_c, first_g, node_c, path_c,
    regeneration_of_layer, rejected_climb, residual, second_c, second_g, swing, tied,
)


def path_capacitance(sizes, corner, layer, voltages, sibling=None):
    """Capacitance that the input of a layer-k cell charges, with the whole path below it moving together, at each
    voltage. The other input of the cell moves with it, or, if sibling is given, is held there as a selected input.
    Rejected inputs of the path sit at VDD and the layer above holds OUT at VSS."""
    text, devices = path_netlist(sizes, layer)
    moving = ["A1"] + (["B1"] if sibling is None else []) + [f"A{level + 1}" for level in range(1, layer)]
    sources = [f"V{net} {net} 0 0" for net in moving]
    if sibling is not None:
        sources.append(f"VB1 B1 0 {sibling:.6g}")
    sources += [f"VR{level} RJ{level} 0 {{vdd}}" for level in range(1, layer)]
    body = "\n".join([text, "VDUT VDD 0 {vdd}", "VRST RST 0 0", "VMG MG 0 {vdd}", *sources])
    steps = [[f"alter V{net} dc={voltage:.6g}" for net in moving] for voltage in voltages]
    side = [net for net in moving if net != "B1"]
    results = []
    for matrix, place in capacitance_matrices("* path capacitance", corner, body, devices, steps):
        rows = [place[net] for net in side]
        columns = [place[net] for net in moving]
        results.append(float(matrix[np.ix_(rows, columns)].sum()))
    return results


def simpson(values):
    return (values[0] + 4 * values[1] + values[2]) / 6


def layer_capacitances(sizes, corner, level):
    """Path capacitance of every layer in F, averaged from 0 V to level by Simpson's rule."""
    return pool.by_key(lambda layer: simpson(path_capacitance(sizes, corner, layer, [0.0, level / 2, level])),
                        range(1, LAYERS + 1))


def rejected_capacitances(sizes, corner, high, sibling):
    """Capacitance of every layer's rejected path in F, from VSS to high with the selected sibling at sibling. It
    holds the gate of the conducting pair device, whose channel the selected input has turned on."""
    return pool.by_key(lambda layer: simpson(path_capacitance(sizes, corner, layer, [0.0, high / 2, high], sibling)),
                        range(1, LAYERS + 1))


def climb_time(curve, low, high, capacitance, value):
    """Time in s for a node of capacitance to climb from low to high on its input current and its keeper, by the
    trapezoidal rule over the keeper's DC curve."""
    levels, currents = (np.asarray(part, dtype=float) for part in curve)
    if not levels[0] <= low < high <= levels[-1]:
        raise ValueError(f"the climb from {low:.3g} V to {high:.3g} V leaves the keeper's curve")
    grid = np.linspace(low, high, 200)
    drive = value + np.clip(np.interp(grid, levels, currents), 0.0, None)
    inverse = 1.0 / drive
    return float(capacitance * np.sum((inverse[1:] + inverse[:-1]) / 2 * np.diff(grid)))


def layer_decision(rejected, curve, detection, value, regeneration=0.0):
    """Time in s from a layer's release until its rejected input's booster output falls, with the regeneration of a
    tied pair if given."""
    climb = climb_time(curve, 0.0, detection, rejected, value)
    return float(decision_time.subs({rejected_climb: climb, tied: regeneration}))


def tied_regeneration(measured, capacitances, layer):
    """Regeneration of a tied pair in layer k, from those measured on layers 1 and 2 ({1: s, 2: s})."""
    if layer in measured:
        return measured[layer]
    if not 0 < measured[1] < measured[2]:
        raise ValueError(f"the tied regeneration of layer 2, {measured[2]:.3g} s, is not above that of layer 1")
    return float(regeneration_of_layer.subs({node_c: capacitances[layer], first_c: capacitances[1],
                                             second_c: capacitances[2], first_g: measured[1],
                                             second_g: measured[2]}))


def decision_table(capacitances, rejected, curve, detection, currents, regenerations):
    """Decision time in ns of every layer, for each of currents with a 10 % step, and for each current of
    regenerations ({A: {1: s, 2: s}}) with a 0.1 % tie, {layerK: {<I>ua_<split>: ns}}."""
    table = {}
    for layer in capacitances:
        rows = table[f"layer{layer}"] = {}
        for value in currents:
            step = layer_decision(rejected[layer], curve, detection, value)
            rows[f"{value * 1e6:g}ua_step"] = 1e9 * step
            if value in regenerations:
                rows[f"{value * 1e6:g}ua_tie"] = 1e9 * (step + tied_regeneration(regenerations[value], capacitances,
                                                                                 layer))
    return table


def lone_decision(sizes, corner, current, split):
    """Time from RST falling until the larger input's booster output falls, in a lone cell fed by the mirrors."""
    stop = 1e-9 + 40e-15 * 1.6 / current + 40e-9
    body = "\n".join([cell_under_test(sizes), "VRST RST 0 PULSE({vdd} 0 1n 0.1n 0.1n 1 2)",
                      pair_fixture(current, current * (1 + split))])
    control = f"""tran {stop / 4000:.4g} {stop:.4g}
meas tran crossed when v(sb)={corner.vdd / 2:.6g} fall=1
let decided = crossed - 1.05e-9
print decided"""
    return spice.run(spice.deck("* decision of a lone cell", corner, body, control), ["decided"])["decided"]


def measured_regeneration(sizes, corner, currents):
    """Regeneration of a tied pair on layers 1 and 2 at each current, as the decision with a 0.1 % split less the
    one with a 10 % step, {A: {1: s, 2: s}}."""
    runs = {}
    for value in currents:
        release = 60e-9 if value < 2e-6 else 20e-9
        for name in ("step", "tie"):
            runs[value, 2, name] = partial(layer_two, sizes, corner, value, SPLITS[name], release=release,
                                           only_decision=True)
            runs[value, 1, name] = partial(lone_decision, sizes, corner, value, SPLITS[name])
    decided = pool.together(runs)

    found = {}
    for value in currents:
        first = {name: decided[value, 1, name] for name in ("step", "tie")}
        second = {name: decided[value, 2, name]["decided"] for name in ("step", "tie")}
        found[value] = {1: first["tie"] - first["step"], 2: second["tie"] - second["step"]}
    return found


def coupling_capacitance(sizes, corner, knee, selected):
    """Capacitance from a rejected INB to the selected INA and OUT while INB climbs from the knee to VDD, by
    Simpson's rule over knee, the middle and VDD, with INA at selected and OUT at VSS."""
    cell, _ = lta_netlist(sizes)
    devices = flat_devices(cell)
    levels = [knee, (knee + corner.vdd) / 2, corner.vdd]
    body = "\n".join([cell_under_test(sizes, out="OUT"), "VRST RST 0 0", f"VA INA 0 {selected:.6g}", "VB INB 0 0",
                      "VOUT OUT 0 0"])
    steps = [[f"alter VB dc={level:.6g}"] for level in levels]
    samples = [-float(matrix[place["INB"], place["INA"]] + matrix[place["INB"], place["OUT"]])
               for matrix, place in capacitance_matrices("* coupling into the selected path", corner, body, devices,
                                                         steps)]
    return simpson(samples)


def node_capacitances_of_path(capacitances):
    """Capacitance of a leaf and of an inner node, from the path capacitances of layers 1 and 2: an inner node is
    also the OUT of a cell below."""
    return {"leaf": capacitances[1], "inner": capacitances[2] - capacitances[1]}


def drain(coupled, selected_path, resistances, capacitances, allowed):
    """Coupled step on the selected path in V, its Elmore time constant and the time for it to fall to allowed."""
    values = {coupling: coupled["capacitance"], swing: coupled["swing"], path_c: selected_path, residual: allowed}
    tau = elmore_delay(resistances, capacitances)
    values[elmore] = tau
    return {"step_v": float(coupled_step.subs(values)), "tau_s": tau, "drain_s": float(drain_time.subs(values))}


def selected_ladder(layer, nodes, reset_resistance, pair_resistance):
    """Resistances and capacitances from ground of the selected path of a layer-k cell, with OUT held by the next
    layer's reset device: OUT, the layer-k input, then one node a layer down to the leaf."""
    chain = ["inner"] + ["inner"] * (layer - 1) + ["leaf"]
    resistances = [reset_resistance] + [pair_resistance] * layer
    return resistances, [nodes[name] for name in chain]


def allowed_residual(decision_peak):
    return RESIDUAL_FRACTION * decision_peak


def settle_prediction(decisions, delay, last_climb):
    """Settle time in s at SETTLE_CURRENT: every layer's decision with a tied sibling, the delays, the last climb."""
    name = f"{SETTLE_CURRENT * 1e6:g}ua_tie"
    total = sum(1e-9 * decisions[f"layer{layer}"][name] for layer in range(1, LAYERS + 1))
    return total + (LAYERS - 1) * delay + last_climb


def tree_run(sizes, corner, layers, currents, releases, stop, fault=None):
    """A bare tree with the bench mirrors on its leaves, {index: A}, RST1 falling at releases[0] and RST[k] at
    releases[k-1]. Returns every input node and booster output at stop, and the settle time from the first release:
    the last time that any input node is outside the band of where it ends, rejected at or above RAIL_FRACTION of
    VDD or selected at most 0.05 VDD above its end."""
    if len(releases) != layers or sorted(releases) != list(releases):
        raise ValueError(f"a tree of {layers} layers needs {layers} release times in order, not {releases}")
    tree, text = tree_netlist(sizes, layers, fault)
    lines = [text, f"XTREE {' '.join(port if port != 'VSS' else '0' for port in tree.ports)} {tree.name}",
             "VSUPPLY VDD 0 {vdd}", fixture({f"IN{index}": f"{currents[index]:.9g}" for index in range(2 ** layers)})]
    for layer, start in enumerate(releases, 1):
        lines.append(f"VRST{layer} RST{layer} 0 PWL(0 {{vdd}} {start:.6g} {{vdd}} {start + 0.1e-9:.6g} 0)")
    nodes = [tree_node(layer, index) for layer in range(1, layers + 1) for index in range(2 ** (layers - layer + 1))]
    control = [f"tran 0.05n {stop:.6g}", "let last = length(time) - 1", "let supply = v(vdd)[last]",
               f"let judged = time ge {releases[0]:.6g}", "let outside = 0 * time"]
    names = []
    for node in nodes:
        low = node.lower()
        control += [f"let end_{low} = v({low})[last]",
                    f"let rejected_{low} = end_{low} ge {RAIL_FRACTION} * supply",
                    f"let out_{low} = rejected_{low} * (v({low}) lt {RAIL_FRACTION} * supply)"
                    f" + (1 - rejected_{low}) * (v({low}) gt end_{low} + 0.05 * supply)",
                    f"let outside = outside + out_{low}",
                    f"let s_{low} = v(s_{low})[last]", f"print end_{low}", f"print s_{low}"]
        names += [f"end_{low}", f"s_{low}"]
    control += [f"let settle = vecmax(time * judged * (outside gt 0)) - {releases[0]:.6g}", "print settle"]
    found = spice.run(spice.deck(f"* tree of {layers} layers", corner, "\n".join(lines), "\n".join(control)),
                      names + ["settle"])
    return {"nodes": {node: found[f"end_{node.lower()}"] for node in nodes},
            "outputs": {node: found[f"s_{node.lower()}"] for node in nodes}, "settle": found["settle"]}


def picked(run, corner, layers):
    """The leaves left low with their booster output high, as indices."""
    return [index for index in range(2 ** layers)
            if run["nodes"][f"IN{index}"] < corner.vdd / 2 and run["outputs"][f"IN{index}"] > corner.vdd / 2]


def ceiling(value, step):
    return math.ceil(value / step - 1e-9) * step


def layer_two(sizes, corner, current, split, fault=None, release=40e-9, stop=None, only_decision=False):
    """Three cells as layers 1 and 2 of a tree, fed by mirrors: the layer-2 inputs carry current and
    current * (1 + split), each beside a sibling at twice the current. RST1 falls at 1 ns and RST2 at release.
    Returns the decision time of layer 2 to its rejected booster output falling through VDD/2, the selected
    layer-2 node's peak, its charging-slope capacitance and the rejected node at the end."""
    # Layer 2 decides within about three times 60 fF charged to 1.6 V, tie or not.
    stop = stop or release + 3 * 60e-15 * 1.6 / current + 20e-9
    _, text = tree_netlist(sizes, 2, fault)
    leaves = {0: current, 1: 2 * current, 2: current * (1 + split), 3: 2 * current}
    lines = [text, "XTREE IN0 IN1 IN2 IN3 N2_0 N2_1 S_IN0 S_IN1 S_IN2 S_IN3 S_N2_0 S_N2_1 RST1 RST2 VDD 0 tree4",
             "VSUPPLY VDD 0 {vdd}", "VRST1 RST1 0 PULSE({vdd} 0 1n 0.1n 0.1n 1 2)",
             f"VRST2 RST2 0 PULSE({{vdd}} 0 {release:.6g} 0.1n 0.1n 1 2)",
             fixture({f"IN{index}": f"{value:.6g}" for index, value in leaves.items()})]
    start = release + 0.05e-9
    control = [f"tran {stop / 4000:.4g} {stop:.4g}",
               f"meas tran crossed when v(s_n2_1)={corner.vdd / 2:.6g} fall=1 from={start:.6g}",
               f"let decided = crossed - {start:.6g}", "print decided"]
    names = ["decided"]
    if not only_decision:
        control += [f"meas tran peak max v(n2_0) from={start:.6g} to={stop:.6g}",
                    f"meas tran low when v(n2_0)=0.3 rise=1 from={start:.6g}",
                    f"meas tran high when v(n2_0)=0.5 rise=1 from={start:.6g}",
                    f"meas tran rejected find v(n2_1) at={stop:.6g}",
                    f"meas tran selected find v(n2_0) at={stop:.6g}",
                    f"let charged = {current:.6g} * (high - low) / 0.2",
                    "print peak", "print charged", "print rejected", "print selected"]
        names += ["peak", "charged", "rejected", "selected"]
    control = "\n".join(control)
    return spice.run(spice.deck("* layers 1 and 2", corner, "\n".join(lines), control), names)
