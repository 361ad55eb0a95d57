"""Wiring capacitance of an extracted lta cell or tree16, the pair_double_width prediction at the drawn node
capacitance, and the systematic offset that the wiring of each tree16 cell predicts against the mismatch budget."""

import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from rodmin import cells
from rodmin.sizing import equations as sizing

INPUTS = ("INA", "INB")
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$")

# Magic names the pieces of a net split by its resistance NET__label<n>x<node> where the piece holds the net's
# label, and NET__a_<x>_<y><node> where it is named by its position.
PIECE = re.compile(r"^(.+?)__(?:label\d+x|a_n?\d+_n?\d+)[nt]\d+$")

TREE = "tree16"
BUDGET = Path(__file__).resolve().parent.parent / "signoff" / "lta.toml"
BUDGET_ROW = "offset_sigma_budget"

# mismatch budget of the review's case C1
STEP = 0.10
SIGMAS = 4


class ExtractionError(ValueError):
    pass


def net_of(node):
    if "__" not in node:
        return node
    match = PIECE.match(node)
    if not match:
        raise ExtractionError(f"node {node} not understood")
    return match.group(1)


def couplings(text, cell):
    """{(net, net): F} of the capacitors in the subcircuit cell of an extracted netlist."""
    inside, found, closed, element = False, {}, False, ""
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if inside and element.lower() == "c":
                raise ExtractionError(f"line {number}: capacitor continued: {line.strip()}")
            continue
        element = words[0][0]
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif inside and words[0].lower() == ".ends":
            closed = True
            break
        elif inside and element.lower() == "c":
            match = CAPACITOR.match(line.strip())
            if not match:
                raise ExtractionError(f"line {number}: capacitor not understood: {line.strip()}")
            try:
                value = float(match.group(3))
            except ValueError:
                raise ExtractionError(f"line {number}: capacitor value not understood: {line.strip()}") from None
            try:
                a, b = net_of(match.group(1)), net_of(match.group(2))
            except ExtractionError as error:
                raise ExtractionError(f"line {number}: {error}: {line.strip()}") from None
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


@dataclass(frozen=True)
class TreeCell:
    name: str
    layer: int
    first: str
    second: str


@dataclass
class Balance:
    cell: TreeCell
    first: float
    second: float
    corner: str
    path: float
    couplings: dict

    @property
    def difference(self):
        return self.second - self.first

    @property
    def node(self):
        return self.path + (self.first + self.second) / 2

    @property
    def offset_pct(self):
        return wiring_offset(self.path, self.first, self.second)


def tree_cells(sizes):
    """Every lta cell of tree16 with its layer and the nets on its INA and INB ports, from the description."""
    instances = {instance.name: instance for instance in cells.tree16(sizes).instances}
    found = []
    for layer in range(1, cells.LAYERS + 1):
        for index in range(2 ** (cells.LAYERS - layer)):
            instance = instances[f"C{layer}_{index}"]
            found.append(TreeCell(instance.name, layer, instance.nets["INA"], instance.nets["INB"]))
    return found


def folded(found):
    """The couplings with every net in lower case. SPICE ignores case, and Magic writes the inner nets of tree16 in
    lower case (n2_0) and its ports as the schematic has them (IN0)."""
    merged = {}
    for (a, b), value in found.items():
        key = tuple(sorted((a.lower(), b.lower())))
        merged[key] = merged.get(key, 0.0) + value
    return merged


def net_couplings(found, pair):
    """{net: (F to the first, F to the second)} of every net but the pair itself."""
    table = {}
    for (a, b), value in found.items():
        for net, other in ((a, b), (b, a)):
            if net in pair and other not in pair:
                first, second = table.get(other, (0.0, 0.0))
                table[other] = (first + value, second) if net == pair[0] else (first, second + value)
    return table


def study_figure(study, *keys):
    value = study
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise ExtractionError(f"the study has no {'.'.join(keys)}")
        value = value[key]
    return value


def path_capacitance(study, layer, corner=None):
    """Corner and value in F of the study's path capacitance of a layer, at the corner given or else at the corner
    where it is least."""
    table = study_figure(study, "path_capacitance_ff")
    if not isinstance(table, dict) or not table:
        raise ExtractionError("the study's path_capacitance_ff holds no corners")
    figures = {name: float(study_figure(study, "path_capacitance_ff", name, f"layer{layer}"))
               for name in ([corner] if corner else table)}
    chosen = min(figures, key=figures.get)
    if not figures[chosen] > 0:
        raise ExtractionError(f"the study's path capacitance of layer {layer} at {chosen} is {figures[chosen]}")
    return chosen, figures[chosen] * 1e-15


def wiring_offset(path, first, second):
    """Systematic input offset in % of one cell from the wiring of its two inputs, by the study's capacitance term.
    Each input's node is the layer's path capacitance plus the mean wiring of the two inputs, and each input's
    change is its own wiring less that mean."""
    mean = (first + second) / 2
    node = path + mean
    values = {sizing.node_change_a: (first - mean) / node, sizing.node_change_b: (second - mean) / node}
    return 100 * float(sizing.fault_capacitance.subs(values))


def budget_share(limits=BUDGET):
    """The lta cell's share of the offset sigma, as a fraction, from its budget row."""
    rows = [row for row in tomllib.loads(Path(limits).read_text()).get("spec", []) if row.get("name") == BUDGET_ROW]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)) or rows[0].get("unit") != "%":
        raise ExtractionError(f"{limits}: no single row {BUDGET_ROW} with a max in %")
    return rows[0]["max"] / 100


def offset_bound(target, share):
    """Largest systematic offset of one cell, as a fraction.

    The step must stay above SIGMAS sigma of the whole comparison, so that sigma is at most STEP / SIGMAS, and the
    rest of the comparison beside the cell's share holds what is left of it in quadrature, as the study adds its
    terms. A systematic offset moves the trip and comes off the step whole. What the cell's sized sigma, target,
    leaves of the step is the bound, and a cell sized to its whole share leaves nothing."""
    whole = STEP / SIGMAS
    if not 0 < target <= share < whole:
        raise ExtractionError(f"sized sigma {target} and share {share} do not fit under {whole} of the step")
    rest = math.sqrt(whole**2 - share**2)
    return STEP - SIGMAS * math.sqrt(target**2 + rest**2)


def tree_balance(text, study, tree):
    found = folded(couplings(text, TREE))
    rows = []
    for cell in tree:
        pair = (cell.first.lower(), cell.second.lower())
        try:
            wires = wiring(found, pair)
        except ExtractionError as error:
            raise ExtractionError(f"{cell.name}: {error}") from None
        corner, path = path_capacitance(study, cell.layer)
        rows.append(Balance(cell, wires[pair[0]], wires[pair[1]], corner, path, net_couplings(found, pair)))
    return rows


def femto(value):
    return f"{value * 1e15:.3f}"


def tree_report(text, study, tree, share):
    """Lines of the tree16 balance report, and whether the largest predicted offset lies within the bound."""
    rows = tree_balance(text, study, tree)
    target = float(study_figure(study, "offset_budget", "target"))
    bound = 100 * offset_bound(target, share)
    lines = ["wiring of each cell input to every net but the cell's two inputs, which rise together until the "
             "decision", "",
             "| cell | layer | INA | INB | INA wiring (fF) | INB wiring (fF) | INB - INA (fF) | node (fF) | corner "
             "| offset (%) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.cell.name} | {row.cell.layer} | {row.cell.first} | {row.cell.second} | "
                     f"{femto(row.first)} | {femto(row.second)} | {row.difference * 1e15:+.3f} | {femto(row.node)} | "
                     f"{row.corner} | {row.offset_pct:+.2f} |")

    lines += ["", "| layer | inputs | least wiring (fF) | mean wiring (fF) | greatest wiring (fF) | study's path (fF) "
              "| corner | mean wiring over path |", "|---|---|---|---|---|---|---|---|"]
    for layer in sorted({row.cell.layer for row in rows}):
        wires = [value for row in rows if row.cell.layer == layer for value in (row.first, row.second)]
        corner, path = path_capacitance(study, layer)
        mean = sum(wires) / len(wires)
        lines.append(f"| {layer} | {len(wires)} | {femto(min(wires))} | {femto(mean)} | {femto(max(wires))} | "
                     f"{femto(path)} | {corner} | {mean / path:.2f} |")

    widest = max(rows, key=lambda row: abs(row.difference))
    worst = max(rows, key=lambda row: abs(row.offset_pct))
    lines += ["",
              "The study's path capacitance of layer k is that of the schematic, from an operating point of the "
              "layer-k cell with its selected path below INA and the bench mirror at the leaf, both inputs moving "
              "together and averaged from 0 V to the 5 uA decision voltage. It holds no wiring. Each layer takes its "
              "least figure over the study's corners, because the extracted wiring is the same at every corner and "
              "the least node gives the largest offset.",
              "The node of a cell is that path capacitance plus the mean wiring of the cell's two inputs. The wiring "
              "of the path below each input is left out. It would make the node larger, but its own difference "
              "between the two sides adds to the cell's, so above layer 1 the prediction can be off either way.",
              "The capacitance term also leaves out the charge that the falling edges at a layer's release, RST<k> "
              "and its driver chain, couple into the inputs. A cell whose inputs see those nets unequally can be "
              "further off than the term predicts (doc/tree16.md, Input balance).",
              "",
              f"largest difference: {widest.cell.name}, {widest.difference * 1e15:+.3f} fF, offset "
              f"{widest.offset_pct:+.2f} % on a layer-{widest.cell.layer} node of {femto(widest.node)} fF",
              f"largest offset: {worst.cell.name}, {worst.difference * 1e15:+.3f} fF, offset {worst.offset_pct:+.2f} % "
              f"on a layer-{worst.cell.layer} node of {femto(worst.node)} fF", "",
              f"| net | {worst.cell.first} (fF) | {worst.cell.second} (fF) | difference (fF) |", "|---|---|---|---|"]
    for net, (first, second) in sorted(worst.couplings.items(), key=lambda item: -abs(item[1][1] - item[1][0])):
        lines.append(f"| {net} | {femto(first)} | {femto(second)} | {(second - first) * 1e15:+.3f} |")

    passed = abs(worst.offset_pct) <= bound
    outside = [row.cell.name for row in rows if abs(row.offset_pct) > bound]
    lines += ["",
              f"bound: {bound:.2f} %, what four sigma of the whole comparison leaves of the {100 * STEP:g} % step, "
              f"with the lta cell at its sized sigma of {100 * target:g} % and the rest of the comparison at "
              f"{100 * math.sqrt((STEP / SIGMAS)**2 - share**2):.2f} % beside the cell's {100 * share:g} % share",
              f"predicted offset: {worst.offset_pct:+.2f} % at {worst.cell.name}",
              f"cells outside the bound: {', '.join(outside) or 'none'}",
              f"tree16 input balance {'PASS' if passed else 'FAIL'}"]
    return lines, passed


def tree_main(argv):
    if len(argv) != 2:
        sys.exit(f"usage: python3 -m rodmin.extracted {TREE} EXTRACTED.spice SIZES.json")
    netlist, sizes = (Path(path) for path in argv)
    for path in (netlist, sizes):
        if not path.is_file():
            sys.exit(f"{path} is missing")
    try:
        table = json.loads(sizes.read_text())
        lines, passed = tree_report(netlist.read_text(), study_figure(table, "study"), tree_cells(table),
                                    budget_share())
    except (ExtractionError, KeyError, ValueError) as error:
        sys.exit(f"{netlist}: {error}")
    print(f"tree16 input balance of {netlist}")
    print("\n".join(lines))
    if not passed:
        sys.exit(1)


def main(argv):
    if argv[:1] == [TREE]:
        tree_main(argv[1:])
        return
    if len(argv) != 2:
        sys.exit("usage: python3 -m rodmin.extracted EXTRACTED.spice SIZES.json\n"
                 f"       python3 -m rodmin.extracted {TREE} EXTRACTED.spice SIZES.json")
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
