"""Sizing study of the LTA cell: design equations in sympy, evaluated with numpy on ngspice figures."""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import sympy as sp

from rodmin import cells, spice
from rodmin.circuit import netlist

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

TERMINALS = "dgsb"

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
    quantities = [f"c{x}{y}" for x in TERMINALS for y in TERMINALS] + ["cgdol", "cgsol", "cjd", "cjs"]

    control, names = [], []
    for index, voltage in enumerate(voltages):
        control += [f"alter VA dc={voltage:.6g}", f"alter VB dc={voltage:.6g}", "op"]
        for number, (path, device, _) in enumerate(devices):
            for quantity in quantities:
                name = f"c{index}_{number}_{quantity}"
                control += [f"let {name} = {probe(path, device.model, quantity)}", f"print {name}"]
                names.append(name)
    found = spice.run(spice.deck("* node capacitances of the LTA cell", corner, body, "\n".join(control)), names)

    nets = sorted({net for _, _, nets in devices for net in nets})
    place = {net: index for index, net in enumerate(nets)}
    results = []
    for index in range(len(voltages)):
        matrix = np.zeros((len(nets), len(nets)))
        for number, (_, _, terminals) in enumerate(devices):
            value = {q: found[f"c{index}_{number}_{q}"] for q in quantities}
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
        moving = [place["INA"], place["INB"]]
        results.append({side: float(matrix[place[side], moving].sum()) for side in ("INA", "INB")})
    return results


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


def pair_slope(sizes, corner, voltage):
    """Weak-inversion slope factor of a pair device, Id / (gm VT), gate and drain at voltage."""
    pair = sizes["pair"]
    body = "\n".join([f"XM1 D G 0 0 sg13_hv_nmos w={pair['w']}u l={pair['l']}u ng={pair['fingers']}",
                      f"VD D 0 {voltage:.6g}", f"VG G 0 {voltage:.6g}"])
    control = "\n".join(["op", "let ids = @n.xm1.nsg13_hv_nmos[ids]", "let gm = @n.xm1.nsg13_hv_nmos[gm]",
                         "print ids", "print gm"])
    found = spice.run(spice.deck("* pair slope factor", corner, body, control), ["ids", "gm"])
    return found["ids"] / (found["gm"] * thermal_voltage(corner.temp))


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


# study

def study(pdk_mismatch=None):
    corners = spice.corners()
    mismatch = kit_mismatch(pdk_mismatch)
    sigma_area = mismatch["sg13g2_hv_nmos_delvto_mm"]
    figures = {"regeneration_paper": regeneration_condition(), "sigma_vth_area_v_um": sigma_area}

    # pair from the offset budget
    sizes = {"pair": {"w": 2.0, "l": 1.0, "fingers": PAIR_FINGERS}, "reset": {"w": 0.6, "l": 0.45},
             "booster_pair": {"w": 1.0, "l": 0.5}, "booster_tail": {"w": 0.3, "l": 1.0},
             "row_mirror": {"w": 8.0, "l": 4.0, "fingers": 4}, "bias_mirror": {"w": 2.0, "l": 4.0, "fingers": 4}, "unit_device": {"w": 2.0, "l": 4.0, "fingers": 4}}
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

    # regeneration with the kit's slope factor
    tt = corners["tt"]
    figures["pair_slope_tt"] = pair_slope(sizes, tt, 0.5 * decisions["tt"])
    figures["regeneration_kit"] = regeneration_condition(figures["pair_slope_tt"], 1 / 30, thermal_voltage(tt.temp))

    # drop of a conducting pair device
    drops = {}
    for name, corner in corners.items():
        conductance = on_conductance(sizes, corner)
        drops[name] = {f"{round(i * 1e6)}ua": i / conductance for i in DROP_CURRENTS}
    figures["drop_v"] = drops
    drop_max = max(row[f"{round(DROP_CURRENTS[-1] * 1e6)}ua"] for row in drops.values())

    # VREF of layer 1
    tails, bounds, headroom = {}, {}, {}
    provisional = 1.7
    for name, corner in corners.items():
        itail = booster_tail(sizes, corner, provisional)["itail"]
        slope = booster_slope(sizes, corner)
        tails[name] = {"itail_ua": itail * 1e6, "slope": slope}
        bounds[name] = {}
        for current_value in BOUND_CURRENTS:
            peak = decision(sizes, corner, current_value, vref=provisional)
            bound = vref_bound.subs({vdec: peak, layer: LAYER, drop: drop_max, eta: slope,
                                     vt: thermal_voltage(corner.temp), tail: itail, current: current_value})
            bounds[name][f"{current_value * 1e6:g}ua"] = {"vdec_v": peak, "bound_v": float(bound)}
    highest = max(row["bound_v"] for rows in bounds.values() for row in rows.values())
    vref = math.ceil((highest + VREF_MARGIN) / VREF_STEP - 1e-9) * VREF_STEP
    for name, corner in corners.items():
        pulled = booster_tail(sizes, corner, vref, RAIL_FRACTION * corner.vdd)["inode"]
        headroom[name] = pulled / (1e-6 * tails[name]["itail_ua"])
    figures["booster_tail"] = tails
    figures["vref_bound"] = bounds
    figures["booster_share_near_vdd"] = headroom
    figures["drop_max_v"] = drop_max

    # node capacitance and the planted fault
    voltages = [0.0, 0.5 * decisions["tt"], decisions["tt"]]
    clean = effective_capacitance(node_capacitances(sizes, tt, voltages, vref))
    faulty = effective_capacitance(node_capacitances(sizes, tt, voltages, vref, "pair_double_width"))
    mirror = fixture_capacitance(tt, 0.5 * decisions["tt"])
    figures["node_capacitance_ff"] = {side: value * 1e15 for side, value in clean.items()}
    figures["pair_double_width_change_ff"] = {side: (faulty[side] - clean[side]) * 1e15 for side in ("INA", "INB")}
    figures["fixture_capacitance_ff"] = mirror * 1e15
    figures["pair_double_width"] = {}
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
