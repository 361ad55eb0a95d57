"""The whole tree16 with its stagger: the release loads of each layer, the read time and the reset time."""

import math

from rodmin import benches, cells, spice
from rodmin.benches import BENCH_OPTIONS, TREE_OPTIONS
from rodmin.circuit import netlist
from rodmin.picker import least
from rodmin.sizing.conditions import (
    LAYERS, READ_CURRENT, READ_GRID, READ_MARGIN, READ_POSITION, READ_STEP, READ_STOP,
    RELEASE_MARGIN, RELEASE_ROUNDS, RELEASE_TRIAL, RESET_SETTLED,
)
from rodmin.sizing.decks import fixture
from rodmin.sizing.pool import in_parallel

EDGE = 0.1e-9
FALL = 1e-9


def tree_deck(sizes, corner, currents, reset, control, title, options=TREE_OPTIONS):
    """tree16 on the bench's mirrors, RESET a PWL of (time, high) points, with the study's tree options."""
    tree = cells.build("tree16", sizes)
    ports = " ".join(port if port != "VSS" else "0" for port in tree.ports)
    points = " ".join(f"{time:.6g} {'{vdd}' if high else 0}" for time, high in reset)
    body = "\n".join([f".option {options}", netlist(tree), f"XDUT {ports} tree16", "VSUPPLY VDD 0 {vdd}",
                      f"VRESET RESET 0 PWL({points})",
                      fixture({f"IN{index}": f"{value:.9g}" for index, value in enumerate(currents)})])
    return spice.deck(title, corner, body, control)


def last_falls(vectors, level, name):
    """ngspice lines that set name to the latest time at which any of vectors first falls through level."""
    lines = [f"let {name}_all = vector({len(vectors)})"]
    for index, vector in enumerate(vectors):
        lines += [f"meas tran {name}_{index} when {vector}={level:.6g} fall=1",
                  f"let {name}_all[{index}] = {name}_{index}"]
    return lines + [f"let {name} = vecmax({name}_all)"]


def release_delays(sizes, corner, currents=None):
    """Time from the last booster output of layer k falling through VDD/2, one in every cell, to RST[k+1] falling
    through VDD/2, for layers 1 to 3, in s."""
    currents = currents or benches.settle_rows()[1]
    stop = 150e-9
    control = [f"tran 0.2n {stop:.4g}"]
    names = []
    for layer in range(1, LAYERS):
        decided = []
        for index in range(2 ** (LAYERS - layer)):
            first, second = (cells.tree_node(layer, 2 * index + side).lower() for side in (0, 1))
            name = f"s{layer}_{index}"
            control.append(f"let {name} = (v(xdut.s_{first}) lt v(xdut.s_{second})) * v(xdut.s_{first})"
                           f" + (v(xdut.s_{first}) ge v(xdut.s_{second})) * v(xdut.s_{second})")
            decided.append(name)
        control += last_falls(decided, corner.vdd / 2, f"decided{layer}")
        control += [f"meas tran released{layer} when v(xdut.rst{layer + 1})={corner.vdd / 2:.6g} fall=1",
                    f"let delay{layer} = released{layer} - decided{layer}", f"print delay{layer}"]
        names.append(f"delay{layer}")
    deck = tree_deck(sizes, corner, currents, [(0, True), (FALL, True), (FALL + EDGE, False)], "\n".join(control),
                     "* release delays of tree16")
    found = spice.run(deck, names)
    return {layer: found[f"delay{layer}"] for layer in range(1, LAYERS)}


def with_loads(sizes, loads):
    return dict(sizes, release_loads={f"layer{layer}": count for layer, count in loads.items()})


def size_release(sizes, corners, required):
    """The fewest loads on each layer's release node whose delay covers RELEASE_MARGIN times the study's delay of
    that layer ({corner: {layer: s}}) at every corner. The delay grows about linearly with the loads, so two trial
    counts give each corner's slope, and the counts found are checked and raised one load at a time."""
    names = list(corners)
    trials = {}
    for count in (0, RELEASE_TRIAL):
        trial = with_loads(sizes, {layer: count for layer in range(1, LAYERS)})
        trials[count] = dict(zip(names, in_parallel(lambda name: release_delays(trial, corners[name]), names)))

    loads = {}
    for layer in range(1, LAYERS):
        counts = []
        for name in names:
            base, more = trials[0][name][layer], trials[RELEASE_TRIAL][name][layer]
            slope = (more - base) / RELEASE_TRIAL
            if slope <= 0:
                raise ValueError(f"{name}: loads do not lengthen the release delay of layer {layer}")
            counts.append(math.ceil((RELEASE_MARGIN * required[name][layer] - base) / slope))
        loads[layer] = max(0, max(counts))

    for _ in range(RELEASE_ROUNDS):
        trial = with_loads(sizes, loads)
        found = dict(zip(names, in_parallel(lambda name: release_delays(trial, corners[name]), names)))
        short = {layer for layer in loads for name in names
                 if found[name][layer] < RELEASE_MARGIN * required[name][layer]}
        if not short:
            return loads, found
        for layer in short:
            loads[layer] += 1
    raise ValueError(f"no release loads up to {loads} cover the delays {required}")


def valid_time(sizes, corner, currents, step, stop=READ_STOP):
    """Time from RESET falling through VDD/2 until WIN is one-hot on the least input and stays so, in s."""
    expected = least(currents)
    start = FALL + EDGE / 2
    control = [f"tran {step:.4g} {stop:.4g}", "let supply = v(vdd)[length(time) - 1]", "let outside = 0 * time"]
    for index in range(cells.INPUTS):
        if index in expected:
            control.append(f"let outside = outside + (v(win{index}) lt 0.9 * supply)")
        else:
            control.append(f"let outside = outside + (v(win{index}) gt 0.1 * supply)")
    control += ["let last = length(time) - 1", "let wrong = outside[last]", "print wrong",
                f"let valid = vecmax(time * (outside gt 0)) - {start:.6g}", "print valid"]
    deck = tree_deck(sizes, corner, currents, [(0, True), (FALL, True), (FALL + EDGE, False)], "\n".join(control),
                     "* read time of tree16", BENCH_OPTIONS)
    found = spice.run(deck, ["wrong", "valid"])
    if found["wrong"] != 0:
        raise spice.SpiceError(f"{corner.name}: WIN is not one-hot on {expected} at {stop * 1e9:g} ns")
    return found["valid"]


def read_cases():
    """The select cases at READ_CURRENT with the loser at READ_POSITION, every family and split order."""
    cases = benches.select_cases((READ_CURRENT,), (READ_POSITION,))
    return [(case.name, benches.currents(case, None, None)) for case in cases]


def read_time(sizes, corners):
    """t_read: READ_MARGIN times the longest valid time of the read cases over the corners, on READ_GRID. Returns
    it in s and the valid times in ns by corner and case."""
    jobs = [(name, case, values) for name in corners for case, values in read_cases()]
    times = in_parallel(lambda job: valid_time(sizes, corners[job[0]], job[2], READ_STEP), jobs)
    table = {}
    for (name, case, _), value in zip(jobs, times):
        table.setdefault(name, {})[case] = 1e9 * value
    longest = max(times)
    return math.ceil(READ_MARGIN * longest / READ_GRID - 1e-9) * READ_GRID, table


def reset_time(sizes, corner, high=150e-9, stop=200e-9):
    """Time after RESET rises through VDD/2 until every input, inner node, booster output, release node and layer
    reset lies within RESET_SETTLED of where it ends, after a comparison at the settle bench's currents, in s."""
    currents = benches.settle_rows()[1]
    nodes = [f"v({node.lower()})" if node.startswith("IN") else f"v(xdut.{node.lower()})"
             for node in [f"IN{index}" for index in range(cells.INPUTS)] + benches.inner_nodes()]
    nodes += [f"v(xdut.s_{cells.tree_node(layer, index).lower()})"
              for layer in range(1, LAYERS + 1) for index in range(2 ** (LAYERS - layer + 1))]
    nodes += [f"v(xdut.x{layer})" for layer in range(1, LAYERS)]
    nodes += [f"v(xdut.rst{layer})" for layer in range(1, LAYERS + 1)]
    control = [f"tran 0.05n {stop:.4g}", "let last = length(time) - 1", "let worst = 0 * time"]
    for node in nodes:
        control.append(f"let worst = max(worst, abs({node} - {node}[last]))")
    rise = high + EDGE / 2
    control += [f"meas tran settled when worst={RESET_SETTLED:g} fall=last from={rise:.6g}",
                f"let reset = settled - {rise:.6g}", "print reset"]
    reset = [(0, True), (FALL, True), (FALL + EDGE, False), (high, False), (high + EDGE, True)]
    deck = tree_deck(sizes, corner, currents, reset, "\n".join(control), "* reset of tree16")
    return spice.run(deck, ["reset"])["reset"]
