"""Netlists of the study's ngspice runs."""

import numpy as np

from rodmin import cells, spice
from rodmin.circuit import Cell, Device, Instance, netlist
from rodmin.sizing.conditions import CAPACITANCES, KEEPER_VARIANTS, MIRROR, TERMINALS


def fixture(currents):
    """PMOS mirror inputs on their own supply VBUS, as in the benches, one for each node: {node: current}."""
    w, l = MIRROR["w"], MIRROR["l"]
    lines = ["VBUS VBUS 0 {vdd}"]
    for node, value in currents.items():
        reference = f"R{node}"
        lines += [f"I{reference} {reference} 0 {value}",
                  f"XP{reference} {reference} {reference} VBUS VBUS sg13_hv_pmos w={w}u l={l}u",
                  f"XPO{node} {node} {reference} VBUS VBUS sg13_hv_pmos w={w}u l={l}u"]
    return "\n".join(lines)


def pair_fixture(current_a, current_b):
    return fixture({"INA": f"{current_a:.6g}", "INB": f"{current_b:.6g}"})


def lta_cell(sizes, fault=None):
    """The lta cell, with a planted fault or one of KEEPER_VARIANTS if named."""
    cell = cells.build("lta", sizes)
    keeper = cell.instances[0].cell
    if fault == "pair_double_width":
        cell.device("M1").w *= 2
    elif fault == "booster_gate_tied_off":
        keeper.device("MK").gate = "VDD"
    elif fault in KEEPER_VARIANTS:
        name, dimension, factor = KEEPER_VARIANTS[fault]
        device = keeper.device(name)
        setattr(device, dimension, getattr(device, dimension) * factor)
    elif fault is not None:
        raise KeyError(f"no fault {fault!r}")
    return cell


def lta_netlist(sizes, fault=None):
    cell = lta_cell(sizes, fault)
    return cell, netlist(cell)


def cell_under_test(sizes, fault=None, out="0"):
    """One lta cell on its own supply, with OUT on out."""
    _, text = lta_netlist(sizes, fault)
    return "\n".join([text, f"XDUT INA INB {out} RST SA SB VDD 0 lta", "VDUT VDD 0 {vdd}"])


def flat_devices(cell, prefix="xdut", nets=None):
    """(ngspice path, device, nets of d g s b) of every device in the cell and its instances. nets maps the cell's
    ports to the nets outside, and every other net is named prefix.net."""
    outside = dict(nets) if nets is not None else {port: port for port in cell.ports}

    def place(net):
        return outside.get(net, f"{prefix}.{net}")

    found = [(f"{prefix}.x{device.name}".lower(), device, tuple(place(net) for net in device.nets))
             for device in cell.devices]
    for instance in cell.instances:
        for device in instance.cell.devices:
            terminals = tuple(place(instance.nets[net]) if net in instance.nets else f"{prefix}.{instance.name}.{net}"
                              for net in device.nets)
            found.append((f"{prefix}.x{instance.name}.x{device.name}".lower(), device, terminals))
    return found


def probe(path, model, quantity):
    return f"@n.{path}.n{model}[{quantity}]"


def capacitance_control(devices, steps):
    """ngspice lines that print every capacitance of every device after each step's alter lines."""
    control, names = [], []
    for index, alters in enumerate(steps):
        control += list(alters) + ["op"]
        for number, (path, device, _) in enumerate(devices):
            for quantity in CAPACITANCES:
                name = f"c{index}_{number}_{quantity}"
                control += [f"let {name} = {probe(path, device.model, quantity)}", f"print {name}"]
                names.append(name)
    return "\n".join(control), names


def capacitance_matrix(found, devices, index, nets):
    """Nodal capacitance matrix over nets from the printed device capacitances of step index."""
    place = {net: number for number, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))
    for number, (_, _, terminals) in enumerate(devices):
        value = {q: found[f"c{index}_{number}_{q}"] for q in CAPACITANCES}
        local = np.array([[value[f"c{x}{y}"] if x == y else -value[f"c{x}{y}"] for y in TERMINALS]
                          for x in TERMINALS])
        for a, b, c in (("g", "d", value["cgdol"]), ("g", "s", value["cgsol"]),
                        ("d", "b", value["cjd"]), ("s", "b", value["cjs"])):
            i, j = TERMINALS.index(a), TERMINALS.index(b)
            local[i, i] += c
            local[j, j] += c
            local[i, j] -= c
            local[j, i] -= c
        incidence = np.zeros((4, len(nets)))
        for i, net in enumerate(terminals):
            incidence[i, place[net]] = 1
        matrix += incidence.T @ local @ incidence
    return matrix, place


def capacitance_matrices(title, corner, body, devices, steps):
    """The nodal capacitance matrix after each step's alter lines, as (matrix, {net: index})."""
    control, names = capacitance_control(devices, steps)
    found = spice.run(spice.deck(title, corner, body, control), names)
    nets = sorted({net for _, _, terminals in devices for net in terminals})
    return [capacitance_matrix(found, devices, index, nets) for index in range(len(steps))]


def path_netlist(sizes, layer, fault=None):
    """The cell of a layer with the selected path below its INA: layer - 1 cells, each with its rejected input
    on RJn and its selected input on An+1, and the bench mirror at the leaf. Returns the text and the devices as
    (ngspice path, device, nets)."""
    cell, text = lta_netlist(sizes, fault)
    devices = []
    instances = [("xdut", "A1", "B1", "0")]
    for level in range(1, layer):
        instances.append((f"xpath{level}", f"A{level + 1}", f"RJ{level}", f"A{level}"))
    body = []
    for name, first, second, out in instances:
        outside = {"INA": first, "INB": second, "OUT": out, "RST": "RST", "SA": f"S{first}", "SB": f"S{second}",
                   "VDD": "VDD", "VSS": "0"}
        body.append(f"{name.upper()} {' '.join(outside[port] for port in cell.ports)} lta")
        devices += flat_devices(cell, name, outside)
    leaf = f"A{layer}"
    body.append(f"XPO {leaf} MG VDD VDD sg13_hv_pmos w={MIRROR['w']}u l={MIRROR['l']}u")
    mirror = Device("PO", "pmos", leaf, "MG", "VDD", "VDD", MIRROR["w"], MIRROR["l"])
    devices.append(("xpo", mirror, mirror.nets))
    return "\n".join([text] + body), devices


def tree_node(layer, index):
    """Input index of a layer: IN<index> for layer 1, N<layer>_<index> above it."""
    return f"IN{index}" if layer == 1 else f"N{layer}_{index}"


def bare_tree(sizes, layers, fault=None):
    """A tree of lta cells in the given number of layers, with one reset a layer and no stagger. Every input node
    and its booster output S_<node> are ports, and OUT of the top cell is VSS."""
    lta = lta_cell(sizes, fault)
    nodes = [tree_node(layer, index) for layer in range(1, layers + 1) for index in range(2 ** (layers - layer + 1))]
    ports = nodes + [f"S_{node}" for node in nodes] + [f"RST{layer}" for layer in range(1, layers + 1)] + ["VDD", "VSS"]
    instances = []
    for layer in range(1, layers + 1):
        for index in range(2 ** (layers - layer)):
            first, second = tree_node(layer, 2 * index), tree_node(layer, 2 * index + 1)
            out = tree_node(layer + 1, index) if layer < layers else "VSS"
            instances.append(Instance(f"C{layer}_{index}", lta, {
                "INA": first, "INB": second, "OUT": out, "RST": f"RST{layer}", "SA": f"S_{first}",
                "SB": f"S_{second}", "VDD": "VDD", "VSS": "VSS"}))
    return Cell(f"tree{2 ** layers}", ports, instances=instances)


def tree_netlist(sizes, layers, fault=None):
    tree = bare_tree(sizes, layers, fault)
    return tree, netlist(tree)
