"""Sizing study of the LTA cell: design equations in sympy, evaluated with numpy on ngspice figures."""

import json
import math
import re
import sys
import tomllib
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

# Booster. The tail is M8, a mirror of the reference's PMOS diode, switched by M7. M5 is the narrowest of
# BOOSTER_INPUT_WIDTHS whose knee at the largest tail of any corner lies within KNEE_EXCESS slope voltages of the
# weak-inversion law. M6 is kept small because its channel charge kicks VREF each time a rejected input turns it on.
BOOSTER_PAIR_LENGTH = 0.5
BOOSTER_INPUT_WIDTHS = (1.0, 2.0, 3.0, 4.0, 6.0, 8.0)
BOOSTER_FEED = {"w": 1.0, "l": 0.5}
BOOSTER_SWITCH = {"w": 1.0, "l": 0.45}
BOOSTER_TAIL = {"w": 4.0, "l": 1.0}
TAIL_DIODE = {"w": 0.5, "l": 1.5}
KNEE_EXCESS = 1.5
KNEE_STEP = 0.001
SIGMA_COUNT = 3

# Booster reference. The leaker is a stack of long PMOS devices with their gates on VSS, which holds
# the standing current near 0.1 uA without a bias circuit. Only the diode's length is chosen.
REFERENCE_LEAKER = {"w": 0.3, "l": 50.0, "count": 4}
REFERENCE_LOWER_WIDTH = 0.3
REFERENCE_LENGTHS = tuple(range(10, 201, 2))
PROVISIONAL_LENGTH = 60.0
PROVISIONAL_VREF = 1.4

# Charge that the booster gates draw from VREF and BIAS, for one reference serving every layer
TREE_BOOSTERS = 30
REFERENCE_DIP = 0.01
CHARGE_WINDOW = 30e-9

# The random fault draw of the review: booster pair devices at another width
BOOSTER_VARIANTS = {"m5_half": ("M5", 0.5), "m5_double": ("M5", 2.0), "m6_half": ("M6", 0.5)}

CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "lta.toml"
CROSSINGS = CONFIG.with_name("lta-crossings.toml")
KNEE_ROW = "knee_margin"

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

# knee of a weak-inversion booster pair, M6 at width ratio times M5: the input voltage below VREF at which
# M6 passes leak times the input current
layer, drop, tail, current, leak, widths = sp.symbols("k V_drop I_tail I_in f W_6/W_5", positive=True)
knee_distance = eta * vt * sp.log(widths * (tail / (leak * current) - 1))

# highest selected-node voltage of layer k, while layer 4 decides
selected_peak = vdec + (LAYERS - layer) * drop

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


def generator(sizes, output="GEN"):
    """The booster reference on its own supply, giving BIAS, with its VREF on output."""
    return "\n".join([netlist(cells.build("reference", sizes)), f"XGEN {output} BIAS VGEN 0 reference",
                      "VGEN VGEN 0 {vdd}"])


def cell_under_test(sizes, vref, fault=None, out="0", bias=None):
    """One lta cell on an ideal VREF, with BIAS from the generator or, if given, from an ideal source."""
    _, text = lta_netlist(sizes, fault)
    supply = generator(sizes) if bias is None else f"VBIAS BIAS 0 {bias:.6g}"
    return "\n".join([text, supply, f"XDUT INA INB {out} RST VREF BIAS VDD 0 lta",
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
    pair = sizes["booster_input"]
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


def booster_cell(sizes, variant=None):
    """The booster, or one of BOOSTER_VARIANTS with one pair device at another width."""
    cell = cells.build("booster", sizes)
    if variant is not None:
        name, factor = BOOSTER_VARIANTS[variant]
        cell.device(name).w *= factor
    return cell


def booster_tail(sizes, corner, vref, node=0.0, variant=None):
    """Current of one booster into its input held at node, and its tail voltage, while RST is low.
    With the input at VSS the whole tail is dumped through M5, so the first figure is then the tail current."""
    body = "\n".join([netlist(booster_cell(sizes, variant)), generator(sizes), "XB IN RST VREF BIAS VDD 0 booster",
                      "VDUT VDD 0 {vdd}", f"VREF VREF 0 {vref:.6g}", "VRST RST 0 0", f"VIN IN 0 {node:.6g}"])
    control = "\n".join(["op", "let itail = -i(vdut)", "let inode = i(vin)", "let vtail = v(xb.tail)",
                         "print itail", "print inode", "print vtail"])
    found = spice.run(spice.deck("* booster tail current", corner, body, control), ["itail", "inode", "vtail"])
    return found


def knee(sizes, corner, vref=None, currents=BOUND_CURRENTS, bias=None, variant=None):
    """IN voltage at which the booster's current into IN reaches LEAK_FRACTION of each input current, by a DC sweep,
    with its tail current and VREF. VREF is the generator's unless given. bias, if given, is an ideal current into
    the generator's tail diode in place of the generator."""
    if bias is None:
        supply = [generator(sizes, "GEN")]
    else:
        diode = sizes["reference"]["tail_diode"]
        supply = [f"IBIAS BIAS 0 {bias:.6g}", "VGEN VGEN 0 {vdd}",
                  f"XMT BIAS BIAS VGEN VGEN sg13_hv_pmos w={diode['w']}u l={diode['l']}u"]
    source = f"VREF VREF 0 {vref:.6g}" if vref is not None else "VREF VREF GEN 0"
    lines = [netlist(booster_cell(sizes, variant)), *supply, "XB INTO RST VREF BIAS VDD 0 booster", source,
             "VDUT VDD 0 {vdd}", "VRST RST 0 0", "VIN IN 0 0", "VSENSE INTO IN 0"]
    control = ["op", "let vref = v(vref)", "let itail = -i(vdut)", "print vref", "print itail",
               f"dc VIN 0 {corner.vdd:g} {KNEE_STEP:g}", "let boost = i(vsense)"]
    names = ["vref", "itail"]
    for value in currents:
        name = f"knee_{value * 1e6:g}ua".replace(".", "p")
        control += [f"meas dc {name} when boost={LEAK_FRACTION * value:.6g} cross=1", f"print {name}"]
        names.append(name)
    found = spice.run(spice.deck("* booster knee", corner, "\n".join(lines), "\n".join(control)), names)
    return {"vref": found["vref"], "itail": found["itail"],
            "knee": {value: found[f"knee_{value * 1e6:g}ua".replace(".", "p")] for value in currents}}


def weak_inversion_distance(slope, temperature_voltage, tail_current, input_current, width_ratio):
    """VREF minus the knee of an ideal weak-inversion pair, from the knee equation."""
    return float(knee_distance.subs({eta: slope, vt: temperature_voltage, tail: tail_current, widths: width_ratio,
                                     leak: LEAK_FRACTION, current: input_current}))


def least_booster_input(sizes, corners, vref=PROVISIONAL_VREF):
    """The narrowest M5 whose knee for the least input current lies within KNEE_EXCESS slope voltages
    of the weak-inversion law at every corner. Returns its size and its rows by corner."""
    for width in BOOSTER_INPUT_WIDTHS:
        dump = {"w": width, "l": BOOSTER_PAIR_LENGTH}
        trial = dict(sizes, booster_input=dump)
        rows = {}
        for name, corner in corners.items():
            found = knee(trial, corner, vref, currents=BOUND_CURRENTS[:1])
            slope = booster_slope(trial, corner)
            temperature = thermal_voltage(corner.temp)
            measured = found["vref"] - found["knee"][BOUND_CURRENTS[0]]
            law = weak_inversion_distance(slope, temperature, found["itail"], BOUND_CURRENTS[0],
                                          trial["booster_feed"]["w"] / width)
            rows[name] = {"distance_v": measured, "law_v": law, "excess": (measured - law) / (slope * temperature),
                          "itail_ua": 1e6 * found["itail"]}
        if all(row["excess"] <= KNEE_EXCESS for row in rows.values()):
            return dump, rows
    raise ValueError(f"no booster M5 up to {BOOSTER_INPUT_WIDTHS[-1]} um wide keeps its knee within "
                     f"{KNEE_EXCESS} slope voltages of weak inversion")


def knee_sigma(mismatch, sizes):
    """Sigma of the knee in V: the booster pair's threshold difference, and the reference diode's threshold,
    which moves VREF for every booster of a block at once."""
    lower = sizes["reference"]["lower"]
    area = mismatch["sg13g2_hv_pmos_delvto_mm"]
    pair_sigma = math.hypot(*(area / math.sqrt(sizes[key]["w"] * sizes[key]["l"])
                              for key in ("booster_input", "booster_feed")))
    diode_sigma = mismatch["sg13g2_hv_nmos_delvto_mm"] / math.sqrt(lower["w"] * lower["l"])
    return {"pair_v": pair_sigma, "reference_v": diode_sigma, "total_v": math.hypot(pair_sigma, diode_sigma)}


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
        body.append(f"{name.upper()} {first} {second} {out} RST VREF BIAS VDD 0 lta")
        for path, device, nets in flat_devices(lta, name):
            mapping = {"INA": first, "INB": second, "OUT": out, "RST": "RST", "VREF": "VREF", "BIAS": "BIAS",
                       "VDD": "VDD", "VSS": "0"}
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
    body = "\n".join([text, generator(sizes), "VDUT VDD 0 {vdd}", f"VREF VREF 0 {vref:.6g}", "VRST RST 0 0",
                      "VMG MG 0 {vdd}", *sources])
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
    """VREF and the standing current of the reference, alone, with its tail bias branch."""
    body = "\n".join([netlist(cells.build("reference", sizes)), "XREF VREF BIAS VDD 0 reference", "VDUT VDD 0 {vdd}"])
    control = "\n".join(["op", "let vref = v(vref)", "let standing = -i(vdut)",
                         "let leaker = abs(@n.xref.xml1.nsg13_hv_pmos[ids])", "print vref", "print standing",
                         "print leaker"])
    return spice.run(spice.deck("* booster reference", corner, body, control), ["vref", "standing", "leaker"])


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
             "XC1 L1 S1 N1 RST1 VREF BIAS VDD 0 lta", "XC2 L2 S2 N2 RST1 VREF BIAS VDD 0 lta",
             "XT N1 N2 0 RST2 VREF BIAS VDD 0 lta", generator(sizes)]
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


def reference_sizes(length):
    return {"leaker": dict(REFERENCE_LEAKER), "lower": {"w": REFERENCE_LOWER_WIDTH, "l": float(length)},
            "tail_diode": dict(TAIL_DIODE)}


def least_reference(sizes, corners, needed):
    """The shortest diode of the reference whose VREF reaches needed[corner] at every corner,
    by bisection over REFERENCE_LENGTHS, since VREF rises with that length."""
    reference = reference_sizes(REFERENCE_LENGTHS[-1])
    trial = dict(sizes, reference=reference)

    def outputs(length):
        reference["lower"]["l"] = float(length)
        return {name: reference_output(trial, corners[name]) for name in needed}

    def meets(rows):
        return all(rows[name]["vref"] >= level for name, level in needed.items())

    lengths = list(REFERENCE_LENGTHS)
    if not meets(outputs(lengths[-1])):
        raise ValueError(f"no diode of the reference up to {lengths[-1]} um reaches the VREF bound")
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


def study_corners(corners, crossings=CROSSINGS):
    """The locked corners and the crossings of the lta block that differ from them in process, supply or
    temperature. Resistor and capacitor corners do not reach the schematic."""
    found = dict(corners)
    for row in tomllib.loads(Path(crossings).read_text())["corner"]:
        corner = spice.Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]))
        if same_corner(found, corner) is None:
            found[corner.name] = corner
    return found


def corner_aliases(corners, crossings=CROSSINGS):
    """Crossings that study_corners leaves out, each with the name of the corner that stands for it."""
    kept = study_corners(corners, crossings)
    aliases = {}
    for row in tomllib.loads(Path(crossings).read_text())["corner"]:
        if row["name"] not in kept:
            corner = spice.Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]))
            aliases[row["name"]] = same_corner(kept, corner)
    return aliases


def same_corner(corners, corner):
    for name, other in corners.items():
        if (other.process, other.vdd, other.temp) == (corner.process, corner.vdd, corner.temp):
            return name
    return None


def knee_row_margin(config=CONFIG):
    """The least knee margin that the lta block's knee row allows, in V."""
    table = tomllib.loads(Path(config).read_text())
    rows = [row for row in table.get("spec", []) if row.get("name") == KNEE_ROW]
    if len(rows) != 1 or "min" not in rows[0]:
        raise ValueError(f"{config} has no single {KNEE_ROW} row with a min")
    return float(rows[0]["min"])


def booster_efficiency(sizes, corner, slope):
    """gm/Id of M5 carrying the whole tail, as a fraction of its weak-inversion value 1/(slope VT)."""
    body = "\n".join([netlist(cells.build("booster", sizes)), generator(sizes, "VREF"),
                      "XB 0 RST VREF BIAS VDD 0 booster", "VDUT VDD 0 {vdd}", "VRST RST 0 0"])
    control = "\n".join(["op", "let ids = abs(@n.xb.xm5.nsg13_hv_pmos[ids])", "let gm = @n.xb.xm5.nsg13_hv_pmos[gm]",
                         "print ids", "print gm"])
    found = spice.run(spice.deck("* booster pair efficiency", corner, body, control), ["ids", "gm"])
    return found["gm"] * slope * thermal_voltage(corner.temp) / found["ids"]


def inversion_coefficient(ratio):
    """Inversion coefficient from gm/Id as a fraction of its weak-inversion value (EKV interpolation)."""
    if not 0 < ratio <= 1:
        raise ValueError(f"gm/Id ratio {ratio} is outside (0, 1]")
    return max((1 / ratio - 0.5) ** 2 - 0.25, 0.0)


def knee_rows(sizes, corner, bounds, variant=None):
    """The booster's knee with the generated VREF against the selected-node voltages of every layer:
    the least knee margin in V and the largest leak into a layer-1 selected node in % of its input."""
    found = knee(sizes, corner, variant=variant)
    margins, leaks = [], []
    for layer_number in range(1, LAYERS + 1):
        for value in BOUND_CURRENTS:
            selected = bounds[f"layer{layer_number}"][f"{value * 1e6:g}ua"]["selected_v"]
            margins.append(found["knee"][value] - selected)
            if layer_number == LAYER:
                into = booster_tail(sizes, corner, found["vref"], selected, variant)["inode"]
                leaks.append(100 * into / value)
    return {"vref_v": found["vref"], "itail_ua": 1e6 * found["itail"],
            "knee_v": {f"{value * 1e6:g}ua": level for value, level in found["knee"].items()},
            "margin_v": min(margins), "leak_pct": max(leaks)}


def boost_time(sizes, corner, current, vref, fault=None):
    """Time for the rejected input of a lone cell to rise from VREF to RAIL_FRACTION of VDD, with the selected
    input at current and the rejected one 10 % above it."""
    stop = 30e-9 + 4 * 20e-15 * corner.vdd / current
    body = "\n".join([cell_under_test(sizes, vref, fault), "VRST RST 0 PULSE({vdd} 0 1n 0.1n 0.1n 1 2)",
                      fixture(current, 1.1 * current)])
    control = f"""
tran {stop / 20000:.4g} {stop:.4g}
meas tran reached when v(inb)={vref:.6g} rise=1
meas tran railed when v(inb)={RAIL_FRACTION * corner.vdd:.6g} rise=1
let boost = railed - reached
print boost
"""
    return 1e9 * spice.run(spice.deck("* booster boost time", corner, body, control), ["boost"])["boost"]


def reference_charge(sizes, corner, vref, current=10e-6):
    """Charge in fC that one booster draws from VREF and from BIAS when RST falls and when it rises,
    from a lone cell on ideal sources at the generator's levels."""
    generated = spice.run(spice.deck("* reference levels", corner, generator(sizes), "op\nlet bias = v(bias)\nprint bias"),
                          ["bias"])
    fall, busy = 5e-9, 200e-9
    rise = fall + busy
    stop = rise + CHARGE_WINDOW + 5e-9
    body = "\n".join([cell_under_test(sizes, vref, bias=generated["bias"]),
                      f"VRST RST 0 PWL(0 {{vdd}} {fall:g} {{vdd}} {fall + 0.1e-9:g} 0 {rise:g} 0 {rise + 0.1e-9:g} {{vdd}})",
                      fixture(current, 1.1 * current)])
    lines = [f"tran 0.01n {stop:g}"]
    names = []
    for source in ("vref", "vbias"):
        for edge, start in (("fall", fall), ("rise", rise)):
            name = f"{source}_{edge}"
            lines += [f"meas tran {name} integ i({source}) from={start - 1e-9:g} to={start + CHARGE_WINDOW:g}",
                      f"print {name}"]
            names.append(name)
    found = spice.run(spice.deck("* reference charge", corner, body, "\n".join(lines)), names)
    # The source's current is positive into its + node, so the charge drawn from it is the negative integral.
    return {name: -1e15 * value / 2 for name, value in found.items()}


def reference_load(charges, references, boosters=TREE_BOOSTERS, dip=REFERENCE_DIP):
    """Decoupling for a dip of dip volts on VREF and on BIAS, and the time for the standing current to return
    the charge of one edge, for one reference serving every booster of the tree."""
    rows = {}
    for name, charge in charges.items():
        standing = 1e-9 * references[name]["standing_na"]
        vref_charge = boosters * 1e-15 * max(abs(charge["vref_fall"]), abs(charge["vref_rise"]))
        bias_charge = boosters * 1e-15 * max(abs(charge["vbias_fall"]), abs(charge["vbias_rise"]))
        rows[name] = {"vref_charge_fc": 1e15 * vref_charge, "bias_charge_fc": 1e15 * bias_charge,
                      "vref_capacitor_pf": 1e12 * vref_charge / dip, "bias_capacitor_pf": 1e12 * bias_charge / dip,
                      "recharge_ns": 1e9 * max(vref_charge, bias_charge) / standing}
    return rows


# study

def study(pdk_mismatch=None):
    corners = spice.corners()
    mismatch = kit_mismatch(pdk_mismatch)
    sigma_area = mismatch["sg13g2_hv_nmos_delvto_mm"]
    figures = {"regeneration_paper": regeneration_condition(), "sigma_vth_area_v_um": sigma_area}

    # pair from the offset budget
    sizes = {"pair": {"w": 2.0, "l": 1.0, "fingers": PAIR_FINGERS}, "reset": {"w": 0.6, "l": 0.45},
             "booster_input": {"w": BOOSTER_INPUT_WIDTHS[-1], "l": BOOSTER_PAIR_LENGTH},
             "booster_feed": dict(BOOSTER_FEED),
             "booster_switch": dict(BOOSTER_SWITCH), "booster_tail": dict(BOOSTER_TAIL),
             "reference": reference_sizes(PROVISIONAL_LENGTH),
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

    # booster pair at the largest tail
    everywhere = study_corners(corners)
    figures["corner_aliases"] = corner_aliases(corners)
    sizes["booster_input"], figures["booster_input_choice"] = least_booster_input(sizes, everywhere)
    pair_rows = {}
    for name, corner in corners.items():
        slope = booster_slope(sizes, corner)
        gm_ratio = booster_efficiency(sizes, corner, slope)
        pair_rows[name] = {"slope": slope, "gm_id_ratio": gm_ratio, "inversion": inversion_coefficient(gm_ratio)}
    figures["booster_input_inversion"] = pair_rows

    # selected-node peaks and the VREF bound of each layer
    peaks, bounds, distances = {}, {}, {}
    for name, corner in everywhere.items():
        currents = TREE_CURRENTS if name in corners else BOUND_CURRENTS
        peaks[name] = {value: decision(sizes, corner, value, vref=PROVISIONAL_VREF) for value in currents}
        conductance = on_conductance(sizes, corner)
        found = knee(sizes, corner, PROVISIONAL_VREF)
        distances[name] = {value: found["vref"] - found["knee"][value] for value in BOUND_CURRENTS}
        bounds[name] = {}
        for layer_number in range(1, LAYERS + 1):
            rows = bounds[name][f"layer{layer_number}"] = {}
            for value in BOUND_CURRENTS:
                highest = float(selected_peak.subs({vdec: peaks[name][value], layer: layer_number,
                                                    drop: value / conductance}))
                rows[f"{value * 1e6:g}ua"] = {"vdec_v": peaks[name][value], "selected_v": highest,
                                              "distance_v": distances[name][value],
                                              "bound_v": highest + distances[name][value]}
    figures["vref_bound"] = bounds
    figures["decision_peak_v"] = {name: {f"{key * 1e6:g}ua": value for key, value in rows.items()}
                                  for name, rows in peaks.items()}
    figures["drop_max_v"] = drop_max

    # booster reference from the layer-1 bound, with the knee row's margin
    margin = knee_row_margin()
    needed = {name: max(row["bound_v"] for row in rows[f"layer{LAYER}"].values()) + margin
              for name, rows in bounds.items()}
    sizes["reference"], generated = least_reference(sizes, everywhere, needed)
    sigma = knee_sigma(mismatch, sizes)
    if SIGMA_COUNT * sigma["total_v"] > margin:
        raise ValueError(f"the knee row's margin of {margin} V is under {SIGMA_COUNT} sigma of the knee")
    figures["knee_sigma"] = sigma
    figures["knee_margin_required_v"] = margin
    figures["reference"] = {}
    for name, corner in everywhere.items():
        level = generated[name]["vref"]
        tail_current = booster_tail(sizes, corner, level)["itail"]
        figures["reference"][name] = {
            "vref_v": level, "needed_v": needed[name], "excess_v": level - needed[name],
            "standing_na": 1e9 * generated[name]["standing"], "idle_share": generated[name]["standing"] / IDLE_LIMIT,
            "itail_ua": 1e6 * tail_current,
            "booster_share_near_vdd": booster_tail(sizes, corner, level, RAIL_FRACTION * corner.vdd)["inode"]
            / tail_current,
        }

    # knee against the selected nodes, with the generated VREF
    figures["knee"] = {}
    for name, corner in everywhere.items():
        figures["knee"][name] = knee_rows(sizes, corner, bounds[name])
    figures["booster_variants"] = {
        variant: {name: knee_rows(sizes, corner, bounds[name], variant)["margin_v"]
                  for name, corner in everywhere.items()}
        for variant in BOOSTER_VARIANTS}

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

    # climb of a rejected layer-4 input at the least current, before its booster takes over
    top = f"layer{LAYERS}"
    least = BOUND_CURRENTS[0]
    figures["vref_climb"] = {}
    for name in corners:
        rise = generated[name]["vref"] - peaks[name][least]
        figures["vref_climb"][name] = {
            "climb_ns": 1e9 * layers[name][top] * 1e-15 * rise / least,
            "decision_ns": times[name][top][f"{least * 1e6:g}ua_tie"]}

    # boost of a rejected input, and the charge that the boosters draw from the reference
    figures["boost_ns"] = {name: {f"{value * 1e6:g}ua": boost_time(sizes, corner, value, generated[name]["vref"])
                                  for value in BOUND_CURRENTS}
                           for name, corner in corners.items()}
    figures["reference_charge"] = {name: reference_charge(sizes, corner, generated[name]["vref"])
                                   for name, corner in corners.items()}
    figures["reference_load"] = reference_load(figures["reference_charge"], figures["reference"])

    # planted fault booster_gate_tied_off
    figures["booster_gate_tied_off"] = {
        name: {"stall_v": source_follower_stall(sizes, corner), "rail_v": RAIL_FRACTION * corner.vdd}
        for name, corner in corners.items()}

    # node capacitance and the planted fault
    voltages = [0.0, 0.5 * decisions["tt"], decisions["tt"]]
    typical = generated["tt"]["vref"]
    clean = effective_capacitance(node_capacitances(sizes, tt, voltages, typical))
    faulty = effective_capacitance(node_capacitances(sizes, tt, voltages, typical, "pair_double_width"))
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
    reset = reset_time(sizes, slow, generated["ss_cold"]["vref"])
    figures["reset_ns"] = 1e9 * reset["settled"]
    figures["reset_floor_mv"] = 1e3 * max(reset["floor_a"], reset["floor_b"])

    sizes["reset_high_ns"] = int(math.ceil(RESET_MARGIN * figures["reset_ns"] / 5) * 5)
    sizes["study"] = figures
    return sizes


def spice_parameters(found):
    """The study's figures that the benches read, as .param lines."""
    lines = ["* written by rodmin.sizing from the sizing study",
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
