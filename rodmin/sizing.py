"""Sizing study of the LTA cell: design equations in sympy, evaluated with numpy on ngspice figures."""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import sympy as sp

from rodmin import cells, spice
from rodmin.circuit import Device, netlist

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
MISMATCH_FILE = Path("libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib")

# offset budget of one cell, as fractions of the input current
OFFSET_TARGET = 0.01
PAIR_SHARE = 0.7
PAIR_ASPECT = 2.0
PAIR_FINGERS = 4
LENGTH_GRID = 0.1

# conditions of the study
DECISION_CURRENT = 5e-6
DECISION_SPLIT = 1.01
BOUND_CURRENTS = (1e-6, 20e-6)
DROP_CURRENTS = (10e-6, 20e-6)
LEAK_FRACTION = 0.01
LAYER = 1
LAYERS = 4
VREF_STEP = 0.05
VREF_MARGIN = 0.1
RAIL_FRACTION = 0.95
RESET_SETTLED = 5e-3
RESET_MARGIN = 2.0

# The benches feed the inputs through PMOS mirrors of this size, and the study uses the same fixture.
MIRROR = {"w": 2.0, "l": 2.0}

# tree layers and stagger
TREE_CURRENTS = (1e-6, 2e-6, 5e-6, 10e-6, 20e-6)
SPLITS = {"step": 0.1, "tie": 0.001}
SENSE_MARGIN = 0.1
SENSE_NMOS = {"w": 0.6, "l": 0.45}
SENSE_PMOS_LENGTH = 0.45
SENSE_WIDTH_STEP = 0.1
IDLE_LIMIT = 1e-6

# Booster reference. The leaker is a stack of long PMOS devices with their gates on VSS, which holds
# the standing current near 0.1 uA without a bias circuit. Only the lower diode's length is chosen.
REFERENCE_LEAKER = {"w": 0.3, "l": 50.0, "count": 4}
REFERENCE_UPPER = {"w": 4.0, "l": 1.0}
REFERENCE_LOWER_WIDTH = 0.3
REFERENCE_LENGTHS = tuple(range(4, 41))

TERMINALS = "dgsb"
CAPACITANCES = [f"c{x}{y}" for x in TERMINALS for y in TERMINALS] + ["cgdol", "cgsol", "cjd", "cjs"]
MODELS_BY_KIND = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# regeneration, equations 1 to 5 of the LTA paper
eta, lam, vt = sp.symbols("eta lambda V_T", positive=True)
drain1, drain2, input1, input2, ratio = sp.symbols("I_D1 I_D2 I_inp1 I_inp2 r", positive=True)
loop_gain = (drain1 / (eta * vt)) / (lam * input1) * (drain2 / (eta * vt)) / (lam * input2)
regeneration = sp.solve(sp.Eq(loop_gain.subs(drain1, ratio**2 * input1 * input2 / drain2), 1), ratio)[0]

# offset of one cell
area, vth_area, vdec = sp.symbols("A A_VT V_dec", positive=True)
offset_vth = sp.sqrt(2) * vth_area / sp.sqrt(area) / vdec

# booster reference of layer k
layer, drop, tail, current = sp.symbols("k V_drop I_tail I_in", positive=True)
vref_bound = vdec + (LAYERS - layer) * drop + eta * vt * sp.log(tail / (LEAK_FRACTION * current))

# decision of a tree layer, from RST[k] falling to the rejected input at the sense threshold
node_c, threshold, split_symbol, settle_v = sp.symbols("C_k V_sense delta V_star", positive=True)
regeneration_time = node_c * eta * vt / current * sp.log(sp.Max(1, eta * vt / (split_symbol * settle_v)))
decision_time = node_c * threshold / current + regeneration_time

# threshold of the sense inverter, square law on both devices
gain_n, gain_p, vtn, vtp, supply, switch = sp.symbols("K_n K_p V_tn V_tp V_DD V_sw", positive=True)
inverter_threshold = sp.solve(sp.Eq(gain_n * (switch - vtn)**2, gain_p * (supply - switch - vtp)**2), switch)

# planted fault pair_double_width
node_change_a, node_change_b = sp.symbols("dC_A dC_B", real=True)
fault_drive = -eta * vt * sp.log(2) / vdec
fault_capacitance = node_change_b - node_change_a
fault_shift = fault_drive + fault_capacitance


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def regeneration_condition(eta_value=2.0, lam_value=1 / 30, vt_value=0.0258):
    """Equation 5 of the LTA paper, the least sqrt(ID1 ID2 / (Iinp1 Iinp2)) for regeneration."""
    return float(regeneration.subs({eta: eta_value, lam: lam_value, vt: vt_value}))


# kit mismatch

def kit_mismatch(path=None):
    """The .param lines of the kit's hv mismatch library, by name."""
    path = Path(path) if path is not None else spice.kit_root() / MISMATCH_FILE
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = re.fullmatch(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*", line)
        if match is None:
            raise ValueError(f"{path}:{number}: unparsed line {line.strip()!r}")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}:{number}: {match.group(1)} is not a number") from None
    for device in ("nmos", "pmos"):
        for name in ("delvto_mm", "dw_mm", "dl_mm"):
            if f"sg13g2_hv_{device}_{name}" not in found:
                raise ValueError(f"{path} gives no sg13g2_hv_{device}_{name}")
    return found


def kit_sigma_vth(path=None, device="nmos"):
    """Area constant of sigma(Vth) in V um, so that sigma(Vth) = A / sqrt(W L) with W L in um2."""
    return kit_mismatch(path)[f"sg13g2_hv_{device}_delvto_mm"]


def pair_area_for_offset(sigma_vth_area, offset_sigma, decision_voltage):
    """Least W L in um2 for the pair's share of the offset sigma."""
    solved = sp.solve(sp.Eq(offset_vth.subs({vth_area: sigma_vth_area, vdec: decision_voltage}),
                            offset_sigma), area)
    return float(solved[0])


def pair_for_area(least_area):
    """Pair W and L at the drawn aspect, L on the grid, four fingers."""
    length = math.ceil(math.sqrt(least_area / PAIR_ASPECT) / LENGTH_GRID - 1e-9) * LENGTH_GRID
    return {"w": round(PAIR_ASPECT * length, 3), "l": round(length, 3), "fingers": PAIR_FINGERS}


def gate_capacitance_mismatch(mismatch, pair):
    """Relative sigma of one pair device's gate area, from the kit's W and L mismatch."""
    sigma_w = mismatch["sg13g2_hv_nmos_dw_mm"] * 1e6
    sigma_l = mismatch["sg13g2_hv_nmos_dl_mm"] * 1e6
    return float(np.hypot(sigma_w / pair["w"], sigma_l / pair["l"]))


# decks

def fixture(current_a, current_b):
    """PMOS mirror inputs, as in the benches."""
    w, l = MIRROR["w"], MIRROR["l"]
    lines = ["VBUS VBUS 0 {vdd}"]
    for side, value in (("A", current_a), ("B", current_b)):
        lines += [f"IR{side} R{side} 0 {value:.6g}",
                  f"XPR{side} R{side} R{side} VBUS VBUS sg13_hv_pmos w={w}u l={l}u",
                  f"XPO{side} IN{side} R{side} VBUS VBUS sg13_hv_pmos w={w}u l={l}u"]
    return "\n".join(lines)


def lta_netlist(sizes, fault=None):
    cell = cells.build("lta", sizes)
    if fault == "pair_double_width":
        cell.device("M1").w *= 2
    elif fault == "booster_gate_tied_off":
        cell.instances[0].cell.device("M7").gate = "VDD"
    elif fault is not None:
        raise KeyError(f"no fault {fault!r}")
    return cell, netlist(cell)


def cell_under_test(sizes, vref, fault=None, out="0"):
    _, text = lta_netlist(sizes, fault)
    return "\n".join([text, f"XDUT INA INB {out} RST VREF VDD 0 lta",
                      "VDUT VDD 0 {vdd}", f"VREF VREF 0 {vref:.6g}"])


def flat_devices(cell, prefix="xdut"):
    """(ngspice path, device, nets of d g s b) of every device in the cell and its instances."""
    found = [(f"{prefix}.x{device.name}".lower(), device, device.nets) for device in cell.devices]
    for instance in cell.instances:
        for device in instance.cell.devices:
            nets = tuple(instance.nets.get(net, f"{instance.name}.{net}") for net in device.nets)
            found.append((f"{prefix}.x{instance.name}.x{device.name}".lower(), device, nets))
    return found


def probe(path, model, quantity):
    return f"@n.{path}.n{model}[{quantity}]"


# ngspice figures

def decision(sizes, corner, current=DECISION_CURRENT, split=DECISION_SPLIT, vref=1.7, fault=None):
    """Peak of the selected input after RST falls, with INB the larger by split."""
    stop = max(40e-9, 40e-9 * 5e-6 / current)
    body = "\n".join([cell_under_test(sizes, vref, fault),
                      "VRST RST 0 PULSE({vdd} 0 1n 0.1n 0.1n 1 2)",
                      fixture(current, current * split)])
    control = f"""
tran {stop / 4000:.4g} {stop:.4g}
meas tran vdec max v(ina) from=1n to={stop:.4g}
meas tran selected find v(ina) at={stop:.4g}
meas tran rejected find v(inb) at={stop:.4g}
print vdec
print selected
print rejected
"""
    found = spice.run(spice.deck("* decision of the LTA cell", corner, body, control),
                      ["vdec", "selected", "rejected"])
    if not found["selected"] < 0.5 * corner.vdd < found["rejected"]:
        raise spice.SpiceError(f"{corner.name}: the cell did not select INA at {current:g} A")
    return found["vdec"]


def node_capacitances(sizes, corner, voltages, vref=1.7, fault=None):
    """Common-mode capacitance of INA and INB in F, from the device capacitances at each node voltage."""
    cell, _ = lta_netlist(sizes, fault)
    devices = flat_devices(cell)
    body = "\n".join([cell_under_test(sizes, vref, fault), "VRST RST 0 0", "VA INA 0 0", "VB INB 0 0"])
    steps = [[f"alter VA dc={voltage:.6g}", f"alter VB dc={voltage:.6g}"] for voltage in voltages]
    control, names = capacitance_control(devices, steps)
    found = spice.run(spice.deck("* node capacitances of the LTA cell", corner, body, control), names)

    nets = sorted({net for _, _, nets in devices for net in nets})
    results = []
    for index in range(len(voltages)):
        matrix, place = capacitance_matrix(found, devices, index, nets)
        moving = [place["INA"], place["INB"]]
        results.append({side: float(matrix[place[side], moving].sum()) for side in ("INA", "INB")})
    return results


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


def effective_capacitance(samples):
    """Charge to Vdec over Vdec, by Simpson's rule over samples at 0, Vdec/2 and Vdec."""
    return {side: (samples[0][side] + 4 * samples[1][side] + samples[2][side]) / 6 for side in ("INA", "INB")}


def fixture_capacitance(corner, voltage):
    """Capacitance that the bench's mirror output adds to its input node."""
    body = "\n".join([f"XPO IN G VDD VDD sg13_hv_pmos w={MIRROR['w']}u l={MIRROR['l']}u",
                      "VDUT VDD 0 {vdd}", "VG G 0 {vdd-0.9}", f"VIN IN 0 {voltage:.6g}"])
    path = "xpo"
    quantities = ["cdd", "cgdol", "cjd"]
    control = []
    for quantity in quantities:
        control += [f"let {quantity} = {probe(path, 'sg13_hv_pmos', quantity)}",
                    f"print {quantity}"]
    control.insert(0, "op")
    found = spice.run(spice.deck("* mirror output capacitance", corner, body, "\n".join(control)), quantities)
    return sum(found.values())


def booster_slope(sizes, corner, current=1e-9):
    """Weak-inversion slope factor of a booster pair device, Id / (gm VT), at a small drain current."""
    pair = sizes["booster_pair"]
    body = "\n".join([f"XM6 0 G S S sg13_hv_pmos w={pair['w']}u l={pair['l']}u",
                      "VS S 0 {vdd}", f"IS G 0 {current:.6g}", "XMD G G S S sg13_hv_pmos "
                      f"w={pair['w']}u l={pair['l']}u"])
    control = "\n".join(["op", "let ids = @n.xm6.nsg13_hv_pmos[ids]", "let gm = @n.xm6.nsg13_hv_pmos[gm]",
                         "print ids", "print gm"])
    found = spice.run(spice.deck("* booster slope factor", corner, body, control), ["ids", "gm"])
    return abs(found["ids"]) / (abs(found["gm"]) * thermal_voltage(corner.temp))


def on_conductance(sizes, corner):
    """Drain conductance of a conducting pair device at VDS = 0, gate at VDD."""
    pair = sizes["pair"]
    body = "\n".join([f"XM1 D G 0 0 sg13_hv_nmos w={pair['w']}u l={pair['l']}u ng={pair['fingers']}",
                      "VD D 0 0", "VG G 0 {vdd}"])
    control = "\n".join(["op", "let gds = @n.xm1.nsg13_hv_nmos[gds]", "print gds"])
    return spice.run(spice.deck("* pair on-conductance", corner, body, control), ["gds"])["gds"]


def booster_tail(sizes, corner, vref, node=0.0):
    """Current of one booster into its input held at node, and its tail voltage, while RST is low.
    With the input at VSS the whole tail is dumped through M5, so the first figure is then the tail current."""
    body = "\n".join([netlist(cells.build("booster", sizes)), "XB IN RST VREF VDD 0 booster",
                      "VDUT VDD 0 {vdd}", f"VREF VREF 0 {vref:.6g}", "VRST RST 0 0", f"VIN IN 0 {node:.6g}"])
    control = "\n".join(["op", "let itail = -i(vdut)", "let inode = i(vin)", "let vtail = v(xb.tail)",
                         "print itail", "print inode", "print vtail"])
    found = spice.run(spice.deck("* booster tail current", corner, body, control), ["itail", "inode", "vtail"])
    return found


def reset_time(sizes, corner, vref, current=20e-6):
    """Time after RST rises until both inputs are within RESET_SETTLED of their reset level
    and the two booster tails agree within RESET_SETTLED, after a decision at current."""
    stop = 200e-9
    rise = 60e-9
    body = "\n".join([cell_under_test(sizes, vref),
                      f"VRST RST 0 PULSE({{vdd}} 0 1n 0.1n 0.1n {rise - 1e-9:.4g} 1)",
                      fixture(current, current * 1.1)])
    control = f"""
tran 0.02n {stop:.4g}
meas tran rejected find v(inb) at={rise - 0.5e-9:.4g}
meas tran floor_a find v(ina) at={stop:.4g}
meas tran floor_b find v(inb) at={stop:.4g}
let gap = abs(v(xdut.xba.tail) - v(xdut.xbb.tail))
let above = max(abs(v(inb) - floor_b), abs(v(ina) - floor_a))
let worst = max(gap, above)
meas tran settled when worst={RESET_SETTLED:g} fall=last
print rejected
print floor_a
print floor_b
print settled
"""
    found = spice.run(spice.deck("* reset of the LTA cell", corner, body, control),
                      ["rejected", "floor_a", "floor_b", "settled"])
    if found["rejected"] < 0.9 * corner.vdd:
        raise spice.SpiceError(f"{corner.name}: the rejected input reached only {found['rejected']:.3g} V")
    found["settled"] -= rise + 0.05e-9
    return found


def charging_slopes(sizes, corner, fault=None, current=DECISION_CURRENT, low=0.1, high=0.3):
    """Capacitance of INA and INB from their charging slopes with equal currents, between low and high."""
    body = "\n".join([cell_under_test(sizes, 1.7, fault), "VRST RST 0 PULSE({vdd} 0 1n 0.1n 0.1n 1 2)",
                      f"IA 0 INA {current:g}", f"IB 0 INB {current:g}"])
    control = f"""tran 0.002n {1e-9 + 3 * 20e-15 * high / current:.4g}
meas tran a_low when v(ina)={low} rise=1
meas tran a_high when v(ina)={high} rise=1
meas tran b_low when v(inb)={low} rise=1
meas tran b_high when v(inb)={high} rise=1
let ca = {current:g} * (a_high - a_low) / {high - low:g}
let cb = {current:g} * (b_high - b_low) / {high - low:g}
print ca
print cb
"""
    found = spice.run(spice.deck("* charging slopes", corner, body, control), ["ca", "cb"])
    return {"INA": found["ca"], "INB": found["cb"]}


def two_node_trip(capacitance_a, capacitance_b, drive, slope, temperature_voltage, decision_voltage,
                  current=DECISION_CURRENT, step=2e-12, steps=500000):
    """Trip of INB over INA in %, for two input nodes of fixed capacitance and weak-inversion pair devices,
    M1 with drive times the current of M2, by bisection on the current ratio."""

    def device(gate, drain):
        exponent = min((gate - decision_voltage) / (slope * temperature_voltage), 50.0)
        return current * math.exp(exponent) * (1 - math.exp(-max(drain, 0.0) / temperature_voltage))

    def selects_a(ratio):
        va = vb = 0.0
        for _ in range(steps):
            ia = current - drive * device(vb, va)
            ib = ratio * current - device(va, vb)
            va += step * ia / capacitance_a
            vb += step * ib / capacitance_b
            if abs(va - vb) > 0.3:
                return va < vb
        raise ValueError(f"the two-node model did not decide at a ratio of {ratio}")

    # The range is off centre so that no step lands on an exact tie, which never decides.
    low, high = 0.513, 2.47
    for _ in range(25):
        middle = (low + high) / 2
        if selects_a(middle):
            high = middle
        else:
            low = middle
    return 100 * ((low + high) / 2 - 1)


# tree layers

def pair_operating_point(sizes, corner, voltage):
    """Slope factor Id/(gm VT) and lambda = gds/Id of a pair device with gate and drain at voltage."""
    pair = sizes["pair"]
    body = "\n".join([f"XM1 D G 0 0 sg13_hv_nmos w={pair['w']}u l={pair['l']}u ng={pair['fingers']}",
                      f"VD D 0 {voltage:.6g}", f"VG G 0 {voltage:.6g}"])
    names = ["ids", "gm", "gds"]
    control = "\n".join(["op"] + [f"let {name} = @n.xm1.nsg13_hv_nmos[{name}]\nprint {name}" for name in names])
    found = spice.run(spice.deck("* pair operating point", corner, body, control), names)
    return {"eta": found["ids"] / (found["gm"] * thermal_voltage(corner.temp)), "lambda": found["gds"] / found["ids"],
            "ids": found["ids"]}


def mirror_lambda(corner, current, node):
    """lambda = gds/Id of the bench's mirror output at current, its drain at node."""
    w, l = MIRROR["w"], MIRROR["l"]
    body = "\n".join(["VBUS VBUS 0 {vdd}", f"IR R 0 {current:.6g}", f"XPR R R VBUS VBUS sg13_hv_pmos w={w}u l={l}u",
                      f"XPO OUT R VBUS VBUS sg13_hv_pmos w={w}u l={l}u", f"VOUT OUT 0 {node:.6g}"])
    names = ["ids", "gds"]
    control = "\n".join(["op"] + [f"let {name} = abs(@n.xpo.nsg13_hv_pmos[{name}])\nprint {name}" for name in names])
    found = spice.run(spice.deck("* mirror output", corner, body, control), names)
    return found["gds"] / found["ids"]


def path_netlist(sizes, layer, fault=None):
    """The cell of a layer with the selected path below its INA: layer - 1 cells, each with its rejected input
    on RJn and its selected input on An+1, and a sense inverter on every input node. Returns the text and the
    devices as (ngspice path, device, nets)."""
    lta, _ = lta_netlist(sizes, fault)
    sensor = cells.build("sense", sizes)
    text = [netlist(lta), netlist(sensor)]
    devices = []
    instances = [("xdut", "A1", "B1", "0")]
    for level in range(1, layer):
        instances.append((f"xpath{level}", f"A{level + 1}", f"RJ{level}", f"A{level}"))
    body = []
    for name, first, second, out in instances:
        body.append(f"{name.upper()} {first} {second} {out} RST VREF VDD 0 lta")
        for path, device, nets in flat_devices(lta, name):
            mapping = {"INA": first, "INB": second, "OUT": out, "RST": "RST", "VREF": "VREF", "VDD": "VDD", "VSS": "0"}
            devices.append((path, device, tuple(mapping.get(net, f"{name}.{net}") for net in nets)))
        for node in (first, second):
            sense_name = f"xs{node.lower()}"
            body.append(f"{sense_name.upper()} {node} S{node} VDD 0 sense")
            for device in sensor.devices:
                mapping = {"IN": node, "OUT": f"S{node}", "VDD": "VDD", "VSS": "0"}
                devices.append((f"{sense_name}.x{device.name}".lower(), device, tuple(mapping[net] for net in device.nets)))
    leaf = f"A{layer}"
    body.append(f"XPO {leaf} MG VDD VDD sg13_hv_pmos w={MIRROR['w']}u l={MIRROR['l']}u")
    mirror = Device("PO", "pmos", leaf, "MG", "VDD", "VDD", MIRROR["w"], MIRROR["l"])
    devices.append(("xpo", mirror, mirror.nets))
    return "\n".join(text + body), devices


def path_capacitance(sizes, corner, layer, voltages, vref=1.7):
    """Capacitance that the selected input of a layer-k cell charges, with the whole selected path below it
    moving together, at each common voltage. Rejected inputs sit at VDD and the layer above holds OUT at VSS."""
    text, devices = path_netlist(sizes, layer)
    moving = ["A1", "B1"] + [f"A{level + 1}" for level in range(1, layer)]
    sources = [f"V{net} {net} 0 0" for net in moving]
    sources += [f"VR{level} RJ{level} 0 {{vdd}}" for level in range(1, layer)]
    body = "\n".join([text, "VDUT VDD 0 {vdd}", f"VREF VREF 0 {vref:.6g}", "VRST RST 0 0", "VMG MG 0 {vdd}",
                      *sources])
    steps = [[f"alter V{net} dc={voltage:.6g}" for net in moving] for voltage in voltages]
    control, names = capacitance_control(devices, steps)
    found = spice.run(spice.deck("* path capacitance", corner, body, control), names)
    nets = sorted({net for _, _, terminals in devices for net in terminals})
    side = [net for net in moving if net != "B1"]
    results = []
    for index in range(len(voltages)):
        matrix, place = capacitance_matrix(found, devices, index, nets)
        rows = [place[net] for net in side]
        columns = [place[net] for net in moving]
        results.append(float(matrix[np.ix_(rows, columns)].sum()))
    return results


def sense_threshold(sizes, corner):
    """Input voltage at which the sense inverter's output crosses its input."""
    low, high = sizes["sense"]["nmos"], sizes["sense"]["pmos"]
    body = "\n".join(["VDD VDD 0 {vdd}", "VIN IN 0 0", f"XMN OUT IN 0 0 sg13_hv_nmos w={low['w']}u l={low['l']}u",
                      f"XMP OUT IN VDD VDD sg13_hv_pmos w={high['w']}u l={high['l']}u"])
    control = f"dc VIN 0 {corner.vdd:g} 0.002\nmeas dc vsw when v(out)=v(in) cross=1\nprint vsw"
    return spice.run(spice.deck("* sense threshold", corner, body, control), ["vsw"])["vsw"]


def square_law(corner, kind, size, gates=(1.2, 1.6)):
    """K and Vt of Id = K (Vgs - Vt)^2 through two saturated operating points."""
    model = MODELS_BY_KIND[kind]
    lines = [f"XM D G S B {model} w={size['w']}u l={size['l']}u"]
    if kind == "nmos":
        lines += ["VD D 0 {vdd}", "VS S 0 0", "VB B 0 0", "VG G 0 0"]
    else:
        lines += ["VD D 0 0", "VS S 0 {vdd}", "VB B 0 {vdd}", "VG G 0 {vdd}"]
    control = []
    for index, gate in enumerate(gates):
        level = f"{gate:g}" if kind == "nmos" else f"{corner.vdd - gate:g}"
        control += [f"alter VG dc={level}", "op", f"let i{index} = abs(i(VD))", f"print i{index}"]
    found = spice.run(spice.deck("* square law", corner, "\n".join(lines), "\n".join(control)), ["i0", "i1"])
    root = math.sqrt(found["i1"] / found["i0"])
    vt_value = (root * gates[0] - gates[1]) / (root - 1)
    return found["i0"] / (gates[0] - vt_value) ** 2, vt_value


def predicted_threshold(corner, sizes):
    kn, vn = square_law(corner, "nmos", sizes["sense"]["nmos"])
    kp, vp = square_law(corner, "pmos", sizes["sense"]["pmos"])
    values = {gain_n: kn, gain_p: kp, vtn: vn, vtp: vp, supply: corner.vdd}
    roots = [float(root.subs(values)) for root in inverter_threshold]
    inside = [root for root in roots if vn < root < corner.vdd - vp]
    if len(inside) != 1:
        raise ValueError(f"{corner.name}: no single inverter threshold among {roots}")
    return inside[0]


def reference_output(sizes, corner):
    """VREF and the standing current of the reference, alone."""
    body = "\n".join([netlist(cells.build("reference", sizes)), "XREF VREF VDD 0 reference", "VDUT VDD 0 {vdd}"])
    control = "op\nlet vref = v(vref)\nlet standing = -i(vdut)\nprint vref\nprint standing"
    return spice.run(spice.deck("* booster reference", corner, body, control), ["vref", "standing"])


def source_follower_stall(sizes, corner, leak=1e-12):
    """Where an inner rejected node stops without a booster: OUT of a cell whose inputs are both at VDD,
    loaded only by a leak."""
    body = "\n".join([cell_under_test(sizes, 1.7, out="OUT"), "VRST RST 0 0", "VA INA 0 {vdd}", "VB INB 0 {vdd}",
                      f"IL OUT 0 {leak:g}"])
    control = "op\nlet stall = v(out)\nprint stall"
    return spice.run(spice.deck("* source follower stall", corner, body, control), ["stall"])["stall"]


def layer_two(sizes, corner, current, split, vref, fault=None, release=40e-9, stop=None):
    """Three cells as layers 1 and 2 of a tree, fed by mirrors: the layer-2 inputs carry current and
    current * (1 + split), each beside a sibling at twice the current. RST1 falls at 1 ns and RST2 at release.
    Returns the decision time of layer 2 to the sense threshold, its selected peak, its charging slope
    capacitance and the rejected node at the end."""
    stop = stop or release + max(60e-9, 4 * 200e-15 * 1.5 / current)
    lta, _ = lta_netlist(sizes, fault)
    sensor = cells.build("sense", sizes)
    vsw = sense_threshold(sizes, corner)
    leaves = {"L1": current, "S1": 2 * current, "L2": current * (1 + split), "S2": 2 * current}
    lines = [netlist(lta), netlist(sensor), "VDUT VDD 0 {vdd}", f"VREF VREF 0 {vref:.6g}", "VBUS VBUS 0 {vdd}",
             "VRST1 RST1 0 PULSE({vdd} 0 1n 0.1n 0.1n 1 2)",
             f"VRST2 RST2 0 PULSE({{vdd}} 0 {release:.6g} 0.1n 0.1n 1 2)",
             "XC1 L1 S1 N1 RST1 VREF VDD 0 lta", "XC2 L2 S2 N2 RST1 VREF VDD 0 lta", "XT N1 N2 0 RST2 VREF VDD 0 lta"]
    for node in ("L1", "S1", "L2", "S2", "N1", "N2"):
        lines.append(f"XS{node} {node} Q{node} VDD 0 sense")
    w, l = MIRROR["w"], MIRROR["l"]
    for node, value in leaves.items():
        lines += [f"IR{node} R{node} 0 {value:.6g}", f"XPR{node} R{node} R{node} VBUS VBUS sg13_hv_pmos w={w}u l={l}u",
                  f"XPO{node} {node} R{node} VBUS VBUS sg13_hv_pmos w={w}u l={l}u"]
    start = release + 0.05e-9
    control = f"""
tran {stop / 20000:.4g} {stop:.4g}
meas tran crossed when v(n2)={vsw:.6g} rise=1 from={start:.6g}
meas tran peak max v(n1) from={start:.6g} to={stop:.6g}
meas tran low when v(n1)=0.3 rise=1 from={start:.6g}
meas tran high when v(n1)=0.5 rise=1 from={start:.6g}
meas tran rejected find v(n2) at={stop:.6g}
meas tran selected find v(n1) at={stop:.6g}
let decided = crossed - {start:.6g}
let charged = {current:.6g} * (high - low) / 0.2
print decided
print peak
print charged
print rejected
print selected
"""
    names = ["decided", "peak", "charged", "rejected", "selected"]
    return spice.run(spice.deck("* layers 1 and 2", corner, "\n".join(lines), control), names)


def least_reference(sizes, corners, needed):
    """The shortest lower diode of the reference whose VREF reaches needed[corner] at every corner,
    by bisection over REFERENCE_LENGTHS, since VREF rises with that length."""
    reference = {"leaker": dict(REFERENCE_LEAKER), "upper": dict(REFERENCE_UPPER),
                 "lower": {"w": REFERENCE_LOWER_WIDTH, "l": None}}
    trial = dict(sizes, reference=reference)

    def outputs(length):
        reference["lower"]["l"] = float(length)
        return {name: reference_output(trial, corners[name]) for name in needed}

    def meets(rows):
        return all(rows[name]["vref"] >= level for name, level in needed.items())

    lengths = list(REFERENCE_LENGTHS)
    if not meets(outputs(lengths[-1])):
        raise ValueError(f"no lower diode of the reference up to {lengths[-1]} um reaches the VREF bound")
    low, high = 0, len(lengths) - 1
    while low < high:
        middle = (low + high) // 2
        if meets(outputs(lengths[middle])):
            high = middle
        else:
            low = middle + 1
    return reference, outputs(lengths[low])


def least_sense(sizes, corners, lowest):
    """The narrowest sense PMOS, on SENSE_WIDTH_STEP, whose inverter threshold reaches lowest[corner]
    at every corner. The threshold rises with the PMOS width."""
    width = SENSE_NMOS["w"] / 2
    while width <= 10 * SENSE_NMOS["w"]:
        width = round(width + SENSE_WIDTH_STEP, 3)
        sense = {"nmos": dict(SENSE_NMOS), "pmos": {"w": width, "l": SENSE_PMOS_LENGTH}}
        thresholds = {name: sense_threshold(dict(sizes, sense=sense), corners[name]) for name in lowest}
        if all(thresholds[name] >= level for name, level in lowest.items()):
            return sense, thresholds
    raise ValueError("no sense inverter up to ten times the NMOS width reaches the selected-node bound")


# study

def study(pdk_mismatch=None):
    corners = spice.corners()
    mismatch = kit_mismatch(pdk_mismatch)
    sigma_area = mismatch["sg13g2_hv_nmos_delvto_mm"]
    figures = {"regeneration_paper": regeneration_condition(), "sigma_vth_area_v_um": sigma_area}

    # pair from the offset budget
    sizes = {"pair": {"w": 2.0, "l": 1.0, "fingers": PAIR_FINGERS}, "reset": {"w": 0.6, "l": 0.45},
             "booster_pair": {"w": 1.0, "l": 0.5}, "booster_tail": {"w": 0.3, "l": 1.0},
             "row_mirror": {"w": 8.0, "l": 4.0, "fingers": 4}, "bias_mirror": {"w": 2.0, "l": 4.0, "fingers": 4},
             "unit_device": {"w": 2.0, "l": 4.0, "fingers": 4}}
    drawn = dict(sizes["pair"])
    least_decision = min(decision(sizes, corner) for corner in corners.values())
    least_area = pair_area_for_offset(sigma_area, PAIR_SHARE * OFFSET_TARGET, least_decision)
    sizes["pair"] = pair_for_area(least_area)
    pair = sizes["pair"]

    decisions = {name: decision(sizes, corner) for name, corner in corners.items()}
    capacitance_sigma = math.sqrt(2) * gate_capacitance_mismatch(mismatch, pair)
    vth_sigma = float(offset_vth.subs({vth_area: sigma_area, area: pair["w"] * pair["l"],
                                       vdec: min(decisions.values())}))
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

    # regeneration with the kit's eta and lambda
    tt = corners["tt"]
    regeneration_rows = {}
    for name, corner in corners.items():
        point = pair_operating_point(sizes, corner, 0.5 * decisions[name])
        source = mirror_lambda(corner, DECISION_CURRENT, 0.5 * decisions[name])
        temperature = thermal_voltage(corner.temp)
        regeneration_rows[name] = {
            "eta": point["eta"], "lambda_pair": point["lambda"], "lambda_mirror": source,
            "condition_pair": regeneration_condition(point["eta"], point["lambda"], temperature),
            "condition_mirror": regeneration_condition(point["eta"], source, temperature),
        }
    figures["regeneration"] = regeneration_rows
    figures["pair_slope_tt"] = regeneration_rows["tt"]["eta"]
    figures["regeneration_kit"] = regeneration_rows["tt"]["condition_pair"]

    # drop of a conducting pair device
    drops = {}
    for name, corner in corners.items():
        conductance = on_conductance(sizes, corner)
        drops[name] = {f"{round(i * 1e6)}ua": i / conductance for i in DROP_CURRENTS}
    figures["drop_v"] = drops
    drop_max = max(row[f"{round(DROP_CURRENTS[-1] * 1e6)}ua"] for row in drops.values())

    # VREF bound of each layer
    tails, bounds, headroom, peaks = {}, {}, {}, {}
    provisional = 1.7
    for name, corner in corners.items():
        itail = booster_tail(sizes, corner, provisional)["itail"]
        slope = booster_slope(sizes, corner)
        tails[name] = {"itail_ua": itail * 1e6, "slope": slope}
        peaks[name] = {current_value: decision(sizes, corner, current_value, vref=provisional)
                       for current_value in TREE_CURRENTS}
        bounds[name] = {}
        for layer_number in range(1, LAYERS + 1):
            rows = bounds[name][f"layer{layer_number}"] = {}
            for current_value in BOUND_CURRENTS:
                peak = peaks[name][current_value]
                bound = vref_bound.subs({vdec: peak, layer: layer_number, drop: drop_max, eta: slope,
                                         vt: thermal_voltage(corner.temp), tail: itail, current: current_value})
                rows[f"{current_value * 1e6:g}ua"] = {"vdec_v": peak, "bound_v": float(bound)}
    highest = max(row["bound_v"] for rows in bounds.values() for row in rows[f"layer{LAYER}"].values())
    vref = math.ceil((highest + VREF_MARGIN) / VREF_STEP - 1e-9) * VREF_STEP
    for name, corner in corners.items():
        pulled = booster_tail(sizes, corner, vref, RAIL_FRACTION * corner.vdd)["inode"]
        headroom[name] = pulled / (1e-6 * tails[name]["itail_ua"])
    figures["booster_tail"] = tails
    figures["vref_bound"] = bounds
    figures["booster_share_near_vdd"] = headroom
    figures["drop_max_v"] = drop_max
    figures["decision_peak_v"] = {name: {f"{key * 1e6:g}ua": value for key, value in rows.items()}
                                  for name, rows in peaks.items()}

    # booster reference
    needed = {name: max(row["bound_v"] for row in rows[f"layer{LAYER}"].values()) + VREF_MARGIN
              for name, rows in bounds.items()}
    sizes["reference"], generated = least_reference(sizes, corners, needed)
    figures["reference"] = {}
    for name, corner in corners.items():
        level = generated[name]["vref"]
        itail = tails[name]["itail_ua"] * 1e-6
        figures["reference"][name] = {
            "vref_v": level, "needed_v": needed[name], "margin_v": level - needed[name] + VREF_MARGIN,
            "standing_na": 1e9 * generated[name]["standing"], "idle_share": generated[name]["standing"] / IDLE_LIMIT,
            "booster_share_near_vdd": booster_tail(sizes, corner, level, RAIL_FRACTION * corner.vdd)["inode"] / itail,
        }

    # stagger sense threshold
    lowest = {name: peaks[name][BOUND_CURRENTS[-1]] + (LAYERS - LAYER) * drop_max + SENSE_MARGIN
              for name in corners}
    sizes["sense"], thresholds = least_sense(sizes, corners, lowest)
    figures["sense"] = {name: {"threshold_v": thresholds[name], "lowest_v": lowest[name],
                               "below_vref_v": generated[name]["vref"] - thresholds[name]} for name in corners}
    figures["sense_predicted_tt_v"] = predicted_threshold(tt, sizes)

    # tree layers
    layers, times = {}, {}
    for name, corner in corners.items():
        level = thresholds[name]
        samples = [0.0, level / 2, level]
        layers[name], times[name] = {}, {}
        for layer_number in range(1, LAYERS + 1):
            charged = path_capacitance(sizes, corner, layer_number, samples, generated[name]["vref"])
            capacitance = (charged[0] + 4 * charged[1] + charged[2]) / 6
            layers[name][f"layer{layer_number}"] = capacitance * 1e15
            rows = times[name][f"layer{layer_number}"] = {}
            for current_value in TREE_CURRENTS:
                for split_name, split_value in SPLITS.items():
                    value = decision_time.subs({node_c: capacitance, threshold: level, current: current_value,
                                                eta: figures["regeneration"][name]["eta"],
                                                vt: thermal_voltage(corner.temp), split_symbol: split_value,
                                                settle_v: peaks[name][current_value]})
                    rows[f"{current_value * 1e6:g}ua_{split_name}"] = 1e9 * float(value)
    figures["path_capacitance_ff"] = layers
    figures["decision_ns"] = times

    # planted fault booster_gate_tied_off
    figures["booster_gate_tied_off"] = {
        name: {"stall_v": source_follower_stall(sizes, corner), "rail_v": RAIL_FRACTION * corner.vdd}
        for name, corner in corners.items()}

    # node capacitance and the planted fault
    voltages = [0.0, 0.5 * decisions["tt"], decisions["tt"]]
    clean = effective_capacitance(node_capacitances(sizes, tt, voltages, vref))
    faulty = effective_capacitance(node_capacitances(sizes, tt, voltages, vref, "pair_double_width"))
    mirror = fixture_capacitance(tt, 0.5 * decisions["tt"])
    figures["node_capacitance_ff"] = {side: value * 1e15 for side, value in clean.items()}
    figures["pair_double_width_change_ff"] = {side: (faulty[side] - clean[side]) * 1e15 for side in ("INA", "INB")}
    figures["fixture_capacitance_ff"] = mirror * 1e15
    figures["pair_double_width"] = {}
    slopes = {"clean": charging_slopes(sizes, tt), "fault": charging_slopes(sizes, tt, "pair_double_width")}
    figures["pair_double_width_slopes_ff"] = {name: {side: value * 1e15 for side, value in rows.items()}
                                             for name, rows in slopes.items()}
    loaded = {side: clean[side] + mirror for side in ("INA", "INB")}
    figures["pair_double_width_two_node_pct"] = two_node_trip(
        loaded["INA"] + faulty["INA"] - clean["INA"], loaded["INB"] + faulty["INB"] - clean["INB"], 2.0,
        figures["pair_slope_tt"], thermal_voltage(tt.temp), decisions["tt"])
    for load_name, extra in (("cell", 0.0), ("bench", mirror)):
        changes = {side: (faulty[side] - clean[side]) / (clean[side] + extra) for side in ("INA", "INB")}
        values = {eta: figures["pair_slope_tt"], vt: thermal_voltage(tt.temp), vdec: decisions["tt"],
                  node_change_a: changes["INA"], node_change_b: changes["INB"]}
        figures["pair_double_width"][load_name] = {
            "drive_pct": 100 * float(fault_drive.subs(values)),
            "capacitance_pct": 100 * float(fault_capacitance.subs(values)),
            "shift_pct": 100 * float(fault_shift.subs(values)),
        }

    # RESET-high time at the slow corner
    slow = corners["ss_cold"]
    reset = reset_time(sizes, slow, vref)
    figures["reset_ns"] = 1e9 * reset["settled"]
    figures["reset_floor_mv"] = 1e3 * max(reset["floor_a"], reset["floor_b"])

    sizes["vref_layer1"] = round(vref, 3)
    sizes["reset_high_ns"] = int(math.ceil(RESET_MARGIN * figures["reset_ns"] / 5) * 5)
    sizes["study"] = figures
    return sizes


def spice_parameters(found):
    """The study's figures that the benches read, as .param lines."""
    lines = ["* written by rodmin.sizing from the sizing study",
             f".param vref_layer1={found['vref_layer1']:.4g}",
             f".param reset_high_ns={found['reset_high_ns']:.4g}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m rodmin.sizing SIZES.json PARAMETERS.spice")
    found = study()
    for path, text in zip(argv, (json.dumps(found, indent=2) + "\n", spice_parameters(found))):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
