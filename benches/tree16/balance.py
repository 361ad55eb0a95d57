"""Offset of one tree16 cell from its wiring: the trip of the cell on the extracted tree less its trip on the
schematic tree, against the prediction of rodmin.extracted at the same corner."""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rodmin import benches, extracted, spice  # noqa: E402
from rodmin.cells import INPUTS, LAYERS, tree_node  # noqa: E402

CURRENT = 5e-6
LOWEST, HIGHEST = 0.95, 1.05
STEPS = 10
STEP = "0.2n"

# Stop of each meeting layer, at least twice the slowest decision that the bisections saw on the extracted tree at
# tt (59 ns on layer 2, 158 ns on layer 4). Layer 3 has not been run. A decision after the stop leaves an input off
# its rail and fails the run.
STOPS = {1: "150n", 2: "150n", 3: "250n", 4: "350n"}


def meeting_layer(first, second):
    """Layer of the cell where two leaves meet, with the first on its INA side."""
    for layer in range(1, LAYERS + 1):
        if first >> layer == second >> layer:
            if first >> (layer - 1) != (second >> (layer - 1)) - 1 or (first >> (layer - 1)) % 2:
                break
            return layer
    raise ValueError(f"leaves {first} and {second} do not meet with {first} on the INA side")


def currents(first, second, ratio):
    """The two leaves at CURRENT and CURRENT times ratio, and every other input in the benches' fixed steps below
    20 uA, so that each layer below passes the two leaves and no cell holds an exact tie."""
    values = [benches.background(position) for position in range(INPUTS)]
    values[first] = CURRENT
    values[second] = CURRENT * ratio
    return values


def deck(corner, netlist, first, second, ratio):
    layer = meeting_layer(first, second)
    nodes = [tree_node(layer, first >> (layer - 1)), tree_node(layer, second >> (layer - 1))]
    lines = [f".include {netlist}", f".option {benches.BENCH_OPTIONS}", "", "* tree", "VSUPPLY VDD 0 {vdd}",
             benches.tree_instance(), "VRESET RESET 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)", "", "* input mirrors",
             "VBUS VBUS 0 {vdd}"]
    for position, value in enumerate(currents(first, second, ratio)):
        lines += [f"IR{position} R{position} 0 {value:.9g}",
                  f"XPR{position} R{position} R{position} VBUS VBUS sg13_hv_pmos {benches.MIRROR}",
                  f"XPO{position} IN{position} R{position} VBUS VBUS sg13_hv_pmos {benches.MIRROR}"]
    keepers = [f"v(xdut.s_{node.lower()})" for node in nodes]
    control = [f"save {' '.join(benches.probe(node) for node in nodes)} {' '.join(keepers)}",
               f"tran {STEP} {STOPS[layer]}",
               "let last = length(time) - 1",
               f"let first_v = {benches.probe(nodes[0])}[last]",
               f"let second_v = {benches.probe(nodes[1])}[last]",
               "* The decision is when either keeper output falls through VDD/2.",
               f"let fallen = ({keepers[0]} lt {corner.vdd / 2:g}) + ({keepers[1]} lt {corner.vdd / 2:g})",
               "meas tran decided when fallen=0.5 rise=1",
               "let decided_ns = decided * 1e9",
               "print first_v second_v decided_ns"]
    return spice.deck(f"tree16 trip of the cell where IN{first} and IN{second} meet, ratio {ratio:.6f}", corner,
                      "\n".join(lines), "\n".join(control))


def first_selected(corner, netlist, first, second, ratio, log):
    """Whether the cell selects the first leaf's side, once the rejected side has reached the rail."""
    found = spice.run(deck(corner, netlist, first, second, ratio), ["first_v", "second_v", "decided_ns"])
    low, high = sorted((found["first_v"], found["second_v"]))
    if high < 0.95 * corner.vdd or low > corner.vdd / 2:
        raise spice.SpiceError(f"{netlist} at ratio {ratio:.6f}: undecided, inputs at {found['first_v']:.3f} V "
                               f"and {found['second_v']:.3f} V")
    selected = found["first_v"] < found["second_v"]
    log.append(f"{netlist.name} ratio {ratio:.6f}: {'first' if selected else 'second'} selected, decided at "
               f"{found['decided_ns']:.1f} ns")
    return selected


def trip(corner, netlist, first, second):
    """Ratio of the second leaf's current over the first's at which the cell changes its pick, by bisection."""
    log = []
    if first_selected(corner, netlist, first, second, LOWEST, log) or \
            not first_selected(corner, netlist, first, second, HIGHEST, log):
        raise spice.SpiceError(f"{netlist}: the trip lies outside {LOWEST} to {HIGHEST}\n" + "\n".join(log))
    lowest, highest = LOWEST, HIGHEST
    for _ in range(STEPS):
        middle = (lowest + highest) / 2
        if first_selected(corner, netlist, first, second, middle, log):
            highest = middle
        else:
            lowest = middle
    return (lowest + highest) / 2, log


def path_wiring(found, first, second):
    """Wiring in F of the whole selected path on each side, from the leaf up to the cell's input, to every net off
    both paths. Every node of a selected path rides up with the cell's input, so it is the path's difference that the
    cell sees."""
    layer = meeting_layer(first, second)
    sides = [{tree_node(level, leaf >> (level - 1)).lower() for level in range(1, layer + 1)}
             for leaf in (first, second)]
    moving = sides[0] | sides[1]
    return [sum(value for (a, b), value in found.items() for net, other in ((a, b), (b, a))
                if net in side and other not in moving) for side in sides]


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 benches/tree16/balance.py")
    parser.add_argument("corner")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("sizes", type=Path)
    parser.add_argument("--leaves", type=int, nargs=2, default=(0, 2), metavar=("FIRST", "SECOND"))
    parser.add_argument("--prediction", action="store_true", help="print the predictions only, without ngspice")
    arguments = parser.parse_args(argv)
    first, second = arguments.leaves
    layer = meeting_layer(first, second)
    corner = spice.corners()[arguments.corner]
    for path in (arguments.extracted, arguments.schematic, arguments.sizes):
        if not path.is_file():
            sys.exit(f"{path} is missing")

    # predictions at the bench's corner
    sizes = json.loads(arguments.sizes.read_text())
    study = extracted.study_figure(sizes, "study")
    text = arguments.extracted.read_text()
    cell = next(cell for cell in extracted.tree_cells(sizes)
                if cell.layer == layer and cell.first == tree_node(layer, first >> (layer - 1)))
    row = next(row for row in extracted.tree_balance(text, study, [cell]))
    _, path = extracted.path_capacitance(study, layer, corner.name)
    sides = path_wiring(extracted.folded(extracted.couplings(text, extracted.TREE)), first, second)
    print(f"cell {cell.name}, leaves IN{first} and IN{second} at {CURRENT * 1e6:g} uA, corner {corner.name}")
    print(f"predicted {extracted.wiring_offset(path, row.first, row.second):+.3f} % from "
          f"{row.difference * 1e15:+.3f} fF on a node of {(path + (row.first + row.second) / 2) * 1e15:.2f} fF")
    print(f"predicted with the path below {extracted.wiring_offset(path, *sides):+.3f} % from "
          f"{(sides[1] - sides[0]) * 1e15:+.3f} fF on a node of {(path + sum(sides) / 2) * 1e15:.2f} fF")
    if arguments.prediction:
        return

    # trips
    netlists = (arguments.extracted.resolve(), arguments.schematic.resolve())
    with ThreadPoolExecutor(max_workers=len(netlists)) as pool:
        runs = list(pool.map(lambda netlist: trip(corner, netlist, first, second), netlists))
    (extracted_trip, extracted_log), (schematic_trip, schematic_log) = runs
    print("\n".join(extracted_log + schematic_log))
    print(f"trip resolution {100 * (HIGHEST - LOWEST) / 2**STEPS:.4f} %")
    print(f"extracted trip {extracted_trip:.6f}, offset {100 * (extracted_trip - 1):+.3f} %")
    print(f"schematic trip {schematic_trip:.6f}, offset {100 * (schematic_trip - 1):+.3f} %")
    print(f"offset of the wiring {100 * (extracted_trip - schematic_trip):+.3f} %")


if __name__ == "__main__":
    main(sys.argv[1:])
