"""tree16 bench decks, written from their case lists: python3 -m rodmin.benches FOLDER."""

import sys
from dataclasses import dataclass
from pathlib import Path

from rodmin.cells import INPUTS, LAYERS, tree_node
from rodmin.picker import least

MICRO = 1e-6
STEP = 0.1
TIE_SPLIT = 1e-3
BACKGROUND = 20 * MICRO
SELECT_CURRENTS = (1 * MICRO, 18 * MICRO)
LOW_CURRENT = 0.1 * MICRO
SELECT_STEP = "0.5n"
LOW_POSITIONS = (5,)
SETTLE_LOSER = 5
SETTLE_CURRENT = 10 * MICRO
SETTLE_OTHERS = 11 * MICRO
SETTLE_WINDOW_NS = 150
# The bench's mirrors settle from 20 uA to a new current only slowly, about 30 ns at 1 uA and 300 ns at 0.1 uA,
# since the reference current alone charges their gates. The currents therefore switch this long before RESET
# rises, while the tree still holds the comparison before.
SELECT_LEAD = "60n"
LOW_LEAD = "500n"
SETTLE_LEAD = "20n"
TIE_WINDOW = 150e-9
TIE_STEP = 0.5e-9
MIRROR = "w=2u l=2u mm_ok=0"

# Options of every tree simulation, the study's and the benches'. With the default tolerances and the trapezoidal
# rule a selected path rings from step to step. The stack nodes of the stagger's gates float between off devices in
# reset, and at -40 C the operating point fails and the Newton steps do not settle without a shunt, which puts 10 pS
# from every node to ground, 33 pA at 3.3 V.
TREE_OPTIONS = "reltol=1e-4 method=gear rshunt=1e11"

# The benches' chained runs add trtol=1, which shortens the steps as a keeper loop starts to regenerate. A step near
# the loop's time constant leaves the Newton matrix nearly singular, one iterate lands where the device model gives
# NaN, and ngspice retries an OSDI device from that iterate, so the run stops with a time step too small
# (doc/tree16.md, Simulation). KLU gave the same waveform as the default solver at one point and is faster.
BENCH_OPTIONS = f"{TREE_OPTIONS} trtol=1 klu"

# RESET edge of the benches. With 0.1 ns every extracted settle run stopped with a time step too small at a VSS node
# 75 ps into the first rising RESET, with every option set tried. With 1 ns, or with 0.1 fF added on each node of the
# extracted netlist that carries no capacitance, the same deck ran to the end (doc/tree16.md, Simulation).
RESET_EDGE = "1n"

# Background inputs sit in fixed steps below 20 uA in this scrambled order. The steps are 0.05 %, so that all of
# them stay above the 19.8 uA runner-up of an 18 uA loser.
BACKGROUND_STEP = 5e-4
SCRAMBLE = (7, 12, 2, 9, 15, 0, 5, 11, 3, 14, 8, 1, 10, 6, 13, 4)


@dataclass(frozen=True)
class Case:
    name: str
    family: str
    loser: int
    current: float
    split: int = 0


# Families, currents and split orders of the select cases, in the order that the rotation walks. A second-family
# case splits its runner-up pair up or down, and a level case has the others in 0.1 % steps or exactly tied. The
# second-family entries sit apart, since each of them must follow a case in the sibling pair of its own pair.
ROTATION = (("first", 1 * MICRO, 0), ("second", 1 * MICRO, 1), ("ties", 1 * MICRO, 0), ("second", 18 * MICRO, -1),
            ("level", 1 * MICRO, 1), ("first", 18 * MICRO, 0), ("second", 18 * MICRO, 1),
            ("ties", 18 * MICRO, 0), ("second", 1 * MICRO, -1), ("level", 1 * MICRO, 0))
SPLITS = {"first": (0,), "ties": (0,), "second": (1, -1), "level": (1, 0)}
SUFFIXES = {("second", 1): "_up", ("second", -1): "_down", ("level", 1): "_steps", ("level", 0): "_tied"}

# Each corner's select deck takes the rotation that starts this far along, so that each corner judges every loser
# position in another family.
CORNER_ROTATIONS = {"tt": 0, "ss_cold": 2, "ss_hot": 4, "ff_cold": 6, "ff_hot": 8}


def case(family, loser, current, split=0):
    label = f"{current / MICRO:g}ua".replace(".", "p")
    return Case(f"{family}_{loser}_{label}{SUFFIXES.get((family, split), '')}", family, loser, current, split)


def check(case):
    """A case that no family, position or current of the bench fits is refused."""
    if not isinstance(case, Case):
        raise ValueError(f"{case!r} is not a select case")
    if case.family not in SPLITS:
        raise ValueError(f"{case.name}: no family {case.family!r}")
    if case.split not in SPLITS[case.family]:
        raise ValueError(f"{case.name}: a {case.family} case has no split {case.split!r}")
    if isinstance(case.loser, bool) or not isinstance(case.loser, int) or not 0 <= case.loser < INPUTS:
        raise ValueError(f"{case.name}: loser {case.loser!r} is no input of the tree")
    lowest = min(background(position) for position in range(INPUTS))
    if isinstance(case.current, bool) or not isinstance(case.current, float) or not 0 < 1.1 * case.current < lowest:
        raise ValueError(f"{case.name}: current {case.current!r} A does not leave its runner-ups below every other "
                         f"input")
    return case


def opposing(position, layer):
    """Leaves of the subtree that meets position's subtree at layer."""
    size = 2 ** (layer - 1)
    first = ((position // size) ^ 1) * size
    return list(range(first, first + size))


def background(position):
    return BACKGROUND * (1 - BACKGROUND_STEP * (SCRAMBLE[position] + 1))


def runner_slots(case):
    """Groups of leaves that each hold one runner-up of the case."""
    if case.family == "second":
        return [opposing(case.loser, 2)]
    if case.family == "level":
        return [[leaf for leaf in range(INPUTS) if leaf != case.loser]]
    return [opposing(case.loser, layer) for layer in range(1, LAYERS + 1)]


def level(case, before):
    """Every input but the loser at the runner-up level. With steps the leaf that won before sits on the lowest and
    the others rise by 0.1 % each in the scrambled order."""
    runner = 1.1 * case.current
    values = [runner] * INPUTS
    values[case.loser] = case.current
    if case.split:
        others = sorted((leaf for leaf in range(INPUTS) if leaf not in (case.loser, before)),
                        key=lambda leaf: SCRAMBLE[leaf])
        first = 0 if before is None else 1
        for rank, leaf in enumerate(others, first):
            values[leaf] = runner * (1 + TIE_SPLIT * rank)
    return values


def currents(case, before, after):
    """Input currents of a case. The runner-up of each group is the leaf that won the comparison before, where the
    group holds it, and otherwise a leaf other than the next case's loser."""
    check(case)
    if case.family == "level":
        return level(case, before)
    runner = 1.1 * case.current
    values = [background(position) for position in range(INPUTS)]
    if case.family == "ties":
        values = [BACKGROUND] * INPUTS
    values[case.loser] = case.current
    if case.family == "second":
        values[case.loser ^ 1] = BACKGROUND
        pair = opposing(case.loser, 2)
        first = before if before in pair else next(leaf for leaf in pair if leaf != after)
        second = pair[0] if first == pair[1] else pair[1]
        values[first] = runner
        values[second] = runner * (1 + case.split * TIE_SPLIT)
        return values
    for group in runner_slots(case):
        if before in group:
            chosen = before
        else:
            chosen = next((leaf for leaf in group if leaf != after), None)
            if chosen is None:
                raise ValueError(f"{case.name}: the next loser {after} is its only runner-up")
        values[chosen] = runner
    return values


def follows(first, second):
    """Whether second can follow first in a chain: first's loser wins before second, so it must be a runner-up of
    second, and second's loser must be rejected in first without being the runner-up that first needs."""
    if second.loser == first.loser:
        return False
    if not any(first.loser in group for group in runner_slots(second)):
        return False
    if first.family == "second":
        return second.loser not in opposing(first.loser, 2)
    if first.family in ("first", "ties"):
        return second.loser not in opposing(first.loser, 1)
    return True


def chain(cases):
    """The cases in an order in which each can follow the one before, by a depth-first search. A branch ends early
    where a case left over can no longer find a case to follow."""
    cases = [check(case) for case in cases]
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise ValueError("a case stands twice in the list")
    leaders = {index: {other for other in range(len(cases)) if other != index and follows(cases[other], cases[index])}
               for index in range(len(cases))}
    remaining = set(range(len(cases)))
    order = []
    steps = [0]

    def stranded():
        if not order:
            return False
        reachable = remaining | {order[-1]}
        return any(not leaders[index] & reachable for index in remaining)

    def extend():
        if not remaining:
            return True
        steps[0] += 1
        if steps[0] > 100000:
            raise ValueError("no chain of the cases found within the search budget")
        if stranded():
            return False
        for index in sorted(remaining):
            if order and order[-1] not in leaders[index]:
                continue
            remaining.discard(index)
            order.append(index)
            if extend():
                return True
            order.pop()
            remaining.add(index)
        return False

    if not extend():
        raise ValueError("the cases cannot be chained")
    return [cases[index] for index in order]


def select_cases(values=SELECT_CURRENTS, positions=range(INPUTS)):
    """The whole list: every loser position in every family, split order and current of the rotation."""
    return [case(family, position, current, split) for position in positions
            for family, current, split in ROTATION if current in values]


def rotation_cases(turn):
    """One case a loser position, position p taking entry p + turn of the rotation."""
    found = []
    for position in range(INPUTS):
        family, current, split = ROTATION[(position + turn) % len(ROTATION)]
        found.append(case(family, position, current, split))
    return found


def each_position_once(cases):
    positions = sorted(case.loser for case in cases)
    if positions != list(range(INPUTS)):
        raise ValueError(f"loser positions {positions} are not each input once")
    return cases


def corner_order(corner):
    """The select chain of a corner, every loser position once."""
    if corner not in CORNER_ROTATIONS:
        raise ValueError(f"no select rotation for corner {corner!r}")
    return chain(each_position_once(rotation_cases(CORNER_ROTATIONS[corner])))


def schedule(order):
    """Input currents of every comparison, a warm-up first: its least input is the first case's runner-up."""
    first = order[0]
    slots = runner_slots(first)
    start = slots[0][0]
    warm = [background(position) for position in range(INPUTS)]
    warm[start] = SELECT_CURRENTS[0]
    rows = [warm]
    previous = start
    for index, case in enumerate(order):
        after = order[index + 1].loser if index + 1 < len(order) else None
        rows.append(currents(case, previous, after))
        previous = case.loser
    return rows


def tree_instance():
    inputs = " ".join(f"IN{index}" for index in range(INPUTS))
    outputs = " ".join(f"WIN{index}" for index in range(INPUTS))
    return f"XDUT {inputs} {outputs} RESET VDD 0 tree16"


def timing_lines(read, lead, warm=None):
    """Comparison k: RESET falls from first + k*period, WIN is sampled read after its middle, the input currents
    switch just after the sample, and RESET rises lead later and stays high for the shortest RESET-high time. With
    warm, the warm-up comparison reads for warm and lasts warm_period, so each later comparison starts warm_period,
    not period, after the first."""
    # The input currents change over 1 ns. With a 0.1 ns edge the frozen tree of the reversed-stagger fault stopped
    # with a time step too small at tt and ss_cold, and with 1 ns it ran to the end (P20). RESET takes RESET_EDGE for
    # the same reason on the extracted tree.
    lines = [f".param edge={RESET_EDGE} slew=1n first=1n read={{{read}*1n}} lead={lead} high={{reset_high_ns*1n}}",
             ".param period={read + lead + 2*edge + high}"]
    if warm:
        lines.append(f".param warm={{{warm}*1n}} warm_period={{warm + lead + 2*edge + high}}")
    return lines


def start(index, warm=False):
    if warm and index > 0:
        return f"first + warm_period + {index - 1}*period"
    return f"first + {index}*period"


def reading(index, warm=False):
    return "warm" if warm and index == 0 else "read"


def pwl(levels, name, warm=False):
    """PWL of a value that takes levels[k] in comparison k and changes over slew just after the sample of
    comparison k - 1."""
    points = [f"0 {levels[0]:.6g}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            rise = f"{start(index - 1, warm)} + edge + {reading(index - 1, warm)}"
            points.append(f"{{{rise}}} {levels[index - 1]:.6g} {{{rise} + slew}} {levels[index]:.6g}")
    return f"{name} PWL({' '.join(points)})"


def reset_source(count, warm=False):
    points = ["0 {vdd}"]
    for index in range(count):
        begin, read = start(index, warm), reading(index, warm)
        points.append(f"{{{begin}}} {{vdd}} {{{begin} + edge}} 0 {{{begin} + edge + {read} + lead}} 0 "
                      f"{{{begin} + 2*edge + {read} + lead}} {{vdd}}")
    return "VRESET RESET 0 PWL(" + "\n+ ".join(points) + ")"


def fixture(rows, warm=False):
    lines = ["VBUS VBUS 0 {vdd}"]
    for position in range(INPUTS):
        levels = [row[position] for row in rows]
        lines += [pwl(levels, f"IR{position} R{position} 0", warm),
                  f"XPR{position} R{position} R{position} VBUS VBUS sg13_hv_pmos {MIRROR}",
                  f"XPO{position} IN{position} R{position} VBUS VBUS sg13_hv_pmos {MIRROR}"]
    return lines


def step_source(order, warm=False):
    """A source whose breakpoints every TIE_STEP through the first TIE_WINDOW of each ties case hold the time step
    near TIE_STEP there. An exact tie in a noiseless run decides only through rounding, and a longer step across
    that decision makes ngspice stop with a time step too small."""
    points = ["0 0"]
    count = round(TIE_WINDOW / TIE_STEP)
    for index, case in enumerate(order, 1):
        if case.family != "ties":
            continue
        begin = start(index, warm)
        points += [f"{{{begin} + {step * TIE_STEP * 1e9:g}n}} {(step % 2) * 1e-3:g}" for step in range(count + 1)]
    return "VSTEP STEP 0 PWL(" + "\n+ ".join(" ".join(points[place:place + 8]) for place in range(0, len(points), 8)) + ")"


def one_hot(prefix, expected):
    """ngspice expression that is 1 when WIN is high on one of expected and low everywhere else."""
    terms = []
    for chosen in expected:
        factors = [f"({prefix}_w{chosen} ge 0.9 * supply)"]
        factors += [f"({prefix}_w{index} le 0.1 * supply)" for index in range(INPUTS) if index != chosen]
        terms.append(" * ".join(factors))
    return " + ".join(f"({term})" for term in terms)


def select_deck(title, order, read, lead, step, warm=None):
    rows = schedule(order)
    count = len(rows)
    lines = [title, f"* written by rodmin.benches from its {len(order)} chained case{'s' if len(order) > 1 else ''}, do not edit", "",
             f".option {BENCH_OPTIONS}", *timing_lines(read, lead, warm),
             f".csparam stop={{{start(count, warm)}}} supply={{vdd}}"]
    for index in range(1, count):
        lines.append(f".csparam sample{index}={{{start(index, warm)} + edge/2 + read}}")
    lines += ["", "* tree", "VSUPPLY VDD 0 {vdd}", tree_instance(), reset_source(count, warm), "",
              "* input mirrors, switched while RESET rises", *fixture(rows, bool(warm)), "",
              "* time step of the ties cases", step_source(order, bool(warm)), "", ".control",
              f"save {' '.join(f'v(win{index})' for index in range(INPUTS))}",
              f"tran {step} $&stop", "let errors = 0"]
    for index, case in enumerate(order, 1):
        expected = least(rows[index])
        values = ", ".join(f"{value / MICRO:.6g}" for value in rows[index])
        lines += ["", f"* {case.name}: uA {values}; expected {' or '.join(map(str, expected))}"]
        lines += [f"meas tran c{index}_w{position} find v(win{position}) at=$&sample{index}" for position in range(INPUTS)]
        lines += [f"let c{index}_right = {one_hot(f'c{index}', expected)}",
                  f"if c{index}_right eq 0", f"  echo wrong pick in {case.name}", "end",
                  f"let errors = errors + 1 - c{index}_right"]
    lines += ["", "print errors", ".endc", ".end", ""]
    return "\n".join(lines)


def path(position):
    """Nodes of the selected path of a leaf, from the leaf to layer 4."""
    return [tree_node(layer, position >> (layer - 1)) for layer in range(1, LAYERS + 1)]


def inner_nodes():
    return [tree_node(layer, index) for layer in range(2, LAYERS + 1) for index in range(2 ** (LAYERS - layer + 1))]


def probe(node):
    return f"v({node.lower()})" if node.startswith("IN") else f"v(xdut.{node.lower()})"


def settle_rows():
    """Four comparisons: the second has the others in fixed 0.1 % steps, the fourth exactly at 11 uA, and the
    comparison before each gives the loser 20 uA and makes the least of the others the least input."""
    stepped = [SETTLE_OTHERS * (1 + 1e-3 * SCRAMBLE[position]) for position in range(INPUTS)]
    exact = [SETTLE_OTHERS] * INPUTS
    rows = []
    for others in (stepped, exact):
        judged = list(others)
        judged[SETTLE_LOSER] = SETTLE_CURRENT
        runner = min((value, position) for position, value in enumerate(others) if position != SETTLE_LOSER)[1]
        memory = list(others)
        memory[SETTLE_LOSER] = BACKGROUND
        memory[runner] = SETTLE_CURRENT
        rows += [memory, judged]
    return rows


def settle_deck():
    rows = settle_rows()
    count = len(rows)
    selected = path(SETTLE_LOSER)
    nodes = [f"IN{index}" for index in range(INPUTS)] + inner_nodes()
    lines = ["tree16 settling at 10 uA, second and fourth of four comparisons",
             "* written by rodmin.benches, do not edit", "", f".option {BENCH_OPTIONS}",
             *timing_lines(SETTLE_WINDOW_NS, SETTLE_LEAD),
             f".csparam stop={{first + {count}*period}} supply={{vdd}} window={SETTLE_WINDOW_NS}"]
    for index in range(count):
        lines.append(f".csparam start{index}={{first + {index}*period + edge/2}}")
    lines += ["", "* tree", "VSUPPLY VDD 0 {vdd}", tree_instance(), reset_source(count), "",
              "* input mirrors, switched while RESET rises", *fixture(rows), "", ".control",
              "save " + " ".join([probe(node) for node in nodes] + [f"v(win{index})" for index in range(INPUTS)]),
              "* The settle time is read from the time points, so the step is held to 0.2 ns.",
              "tran 0.2n $&stop"]
    for index in (1, 3):
        end = "$&finish"
        lines += ["", f"* comparison {index + 1}, judged from the falling RESET",
                  f"let finish = start{index} + window * 1e-9",
                  f"let judged = (time ge start{index}) * (time le finish)", "let outside = 0 * time"]
        for node in nodes:
            name = node.lower()
            lines.append(f"meas tran end_{name} find {probe(node)} at={end}")
            if node in selected:
                lines.append(f"let outside = outside + ({probe(node)} gt end_{name} + 0.05 * supply)")
            else:
                lines.append(f"let outside = outside + ({probe(node)} lt 0.95 * supply)")
        for position in range(INPUTS):
            lines.append(f"meas tran end_w{position} find v(win{position}) at={end}")
            if position == SETTLE_LOSER:
                lines.append(f"let outside = outside + (v(win{position}) lt 0.9 * supply)")
            else:
                lines.append(f"let outside = outside + (v(win{position}) gt 0.1 * supply)")
        lines += [f"let settle_ns = vecmax(time * judged * (outside gt 0)) * 1e9 - start{index} * 1e9",
                  "* A wrong or missing pick reports the whole window.",
                  f"let right = {one_hot('end', [SETTLE_LOSER])}",
                  "if right eq 0", "  let settle_ns = window", "end", "print settle_ns"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def drop_deck():
    rows = settle_rows()[1:2]
    selected = path(SETTLE_LOSER)
    lines = ["tree16 ohmic drop of each layer at 10 uA", "* written by rodmin.benches, do not edit", "",
             f".option {BENCH_OPTIONS}", f".param edge={RESET_EDGE} first=1n", ".csparam stop=150n", "", "* tree", "VSUPPLY VDD 0 {vdd}",
             tree_instance(), "VRESET RESET 0 PWL(0 {vdd} {first} {vdd} {first + edge} 0)", "",
             "* input mirrors", *fixture(rows), "", ".control",
             "* The drop is read at the end of the run, where a 1 ns step gave the 0.1 ns figure to 0.01 mV.",
             "tran 1n $&stop",
             "let last = length(time) - 1"]
    probes = [f"{probe(node)}[last]" for node in selected] + ["0"]
    lines.append(f"let drops = vector({LAYERS})")
    for layer in range(1, LAYERS + 1):
        lines.append(f"let drops[{layer - 1}] = {probes[layer - 1]} - {probes[layer]}")
    lines.append("let layer_drop_v = vecmax(drops)")
    lines += ["print layer_drop_v", ".endc", ".end", ""]
    return "\n".join(lines)


def idle_deck():
    rows = settle_rows()[1:2]
    inputs = " ".join(f"IN{index}" for index in range(INPUTS))
    outputs = " ".join(f"WIN{index}" for index in range(INPUTS))
    # The operating point takes the default solver. With KLU it failed on the extracted tree at ss_cold through gmin
    # and source stepping, and the default solver converged there.
    lines = ["tree16 supply current in reset", "* written by rodmin.benches, do not edit", "",
             f".option {TREE_OPTIONS}", "* tree, VDD pin measured alone", "VSUPPLY VSUPPLY 0 {vdd}", "VIDD VSUPPLY VDD 0",
             f"XDUT {inputs} {outputs} RESET VDD 0 tree16", "VRESET RESET 0 {vdd}", "", "* input mirrors",
             *fixture(rows), "", ".control", "op", "let idd_ua = i(vidd) * 1e6", "print idd_ua", ".endc", ".end", ""]
    return "\n".join(lines)


def low_cases():
    """The first-family case at the low current of each chosen position."""
    return [case("first", position, LOW_CURRENT) for position in LOW_POSITIONS]


def corner_select_deck(corner):
    order = corner_order(corner)
    return select_deck(f"tree16 selection at {corner}, every loser position once", order, "t_read_ns", SELECT_LEAD,
                       SELECT_STEP)


DECKS = {
    **{f"select_{corner}.sp": (lambda corner=corner: corner_select_deck(corner)) for corner in CORNER_ROTATIONS},
    "select_low.sp": lambda: select_deck("tree16 selection down to 0.1 uA, the first-family case, read at ten "
                                         "times t_read", low_cases(), "10*t_read_ns", LOW_LEAD, "1n", "t_read_ns"),
    "settle.sp": settle_deck,
    "drop.sp": drop_deck,
    "idle.sp": idle_deck,
}


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python3 -m rodmin.benches FOLDER")
    folder = Path(argv[0])
    folder.mkdir(parents=True, exist_ok=True)
    for name, write in DECKS.items():
        (folder / name).write_text(write())


if __name__ == "__main__":
    main(sys.argv[1:])
