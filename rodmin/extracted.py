"""Wiring capacitance of an extracted cell, and the pair_double_width prediction at the drawn node capacitance."""

import json
import re
import sys
from pathlib import Path

from rodmin.sizing import equations as sizing

INPUTS = ("INA", "INB")
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$")

# Magic names the nodes of a net split by its resistance NET__label<n>x<node>.
SUBNODE = "__label"


class ExtractionError(ValueError):
    pass


def net_of(node):
    return node.split(SUBNODE, 1)[0]


def couplings(text, cell):
    """{(net, net): F} of the capacitors in the subcircuit cell of an extracted netlist."""
    inside, found, closed = False, {}, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif inside and words[0].lower() == ".ends":
            closed = True
            break
        elif inside and words[0][0] in "Cc":
            match = CAPACITOR.match(line.strip())
            if not match:
                raise ExtractionError(f"line {number}: capacitor not understood: {line.strip()}")
            a, b, value = (net_of(match.group(1)), net_of(match.group(2)), float(match.group(3)))
            if value < 0:
                raise ExtractionError(f"line {number}: negative capacitance {value}")
            key = tuple(sorted((a, b)))
            found[key] = found.get(key, 0.0) + value
    if not inside:
        raise ExtractionError(f"no subcircuit {cell}")
    if not closed:
        raise ExtractionError(f"subcircuit {cell} has no .ends")
    if not found:
        raise ExtractionError(f"subcircuit {cell} has no wiring capacitors")
    return found


def wiring(found, moving=INPUTS):
    """Capacitance of each moving net to every net that does not move with it, in F.

    Both inputs rise together until the decision, so a capacitor between two moving nets carries no charge and
    is left out, as in the study's common-mode node capacitance."""
    totals = {net: 0.0 for net in moving}
    for (a, b), value in found.items():
        for net, other in ((a, b), (b, a)):
            if net in totals and other not in moving:
                totals[net] += value
    missing = [net for net, value in totals.items() if value == 0.0]
    if missing:
        raise ExtractionError(f"no wiring capacitance on {', '.join(missing)}")
    return totals


def fault_shift(study, wires):
    """Predicted offset shift in % of pair_double_width with the extracted wiring added to each input node."""
    values = {sizing.eta: study["pair_slope_tt"], sizing.vt: sizing.thermal_voltage(27),
              sizing.vdec: study["decision_voltage_v"]["tt"]}
    for net, symbol in zip(INPUTS, (sizing.node_change_a, sizing.node_change_b)):
        node = (study["node_capacitance_ff"][net] + study["fixture_capacitance_ff"]) * 1e-15 + wires[net]
        values[symbol] = study["pair_double_width_change_ff"][net] * 1e-15 / node
    return {"drive_pct": 100 * float(sizing.fault_drive.subs(values)),
            "capacitance_pct": 100 * float(sizing.fault_capacitance.subs(values)),
            "shift_pct": 100 * float(sizing.fault_shift.subs(values))}


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m rodmin.extracted EXTRACTED.spice SIZES.json")
    netlist, sizes = (Path(path) for path in argv)
    for path in (netlist, sizes):
        if not path.is_file():
            sys.exit(f"{path} is missing")
    try:
        wires = wiring(couplings(netlist.read_text(), "lta"))
        study = json.loads(sizes.read_text())["study"]
        prediction = fault_shift(study, wires)
    except (ExtractionError, KeyError, ValueError) as error:
        sys.exit(f"{netlist}: {error}")
    for net, value in wires.items():
        print(f"wiring {net} {value * 1e15:.3f} fF")
    for name, value in prediction.items():
        print(f"pair_double_width {name} {value:+.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
