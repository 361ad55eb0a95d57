"""The LTA cell on its own: pair from the offset budget, decision voltage, node capacitance, reset and the
pair_double_width prediction."""

import math

import numpy as np
import sympy as sp

from rodmin import spice
from rodmin.sizing.conditions import (
    DECISION_CURRENT, DECISION_SPLIT, LENGTH_GRID, MIRROR, PAIR_ASPECT, PAIR_FINGERS, RESET_SETTLED,
)
from rodmin.sizing.decks import capacitance_matrices, cell_under_test, flat_devices, lta_netlist, pair_fixture, probe
from rodmin.sizing.equations import area, offset_vth, vdec, vth_area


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


def decision(sizes, corner, current=DECISION_CURRENT, split=DECISION_SPLIT, fault=None):
    """Peak of the selected input after RST falls, with INB the larger by split."""
    stop = max(40e-9, 40e-9 * 5e-6 / current)
    body = "\n".join([cell_under_test(sizes, fault),
                      "VRST RST 0 PULSE({vdd} 0 1n 0.1n 0.1n 1 2)",
                      pair_fixture(current, current * split)])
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


def node_capacitances(sizes, corner, voltages, fault=None):
    """Common-mode capacitance of INA and INB in F, from the device capacitances at each node voltage."""
    cell, _ = lta_netlist(sizes, fault)
    devices = flat_devices(cell)
    body = "\n".join([cell_under_test(sizes, fault), "VRST RST 0 0", "VA INA 0 0", "VB INB 0 0"])
    steps = [[f"alter VA dc={voltage:.6g}", f"alter VB dc={voltage:.6g}"] for voltage in voltages]
    results = []
    for matrix, place in capacitance_matrices("* node capacitances of the LTA cell", corner, body, devices, steps):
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
    quantities = ["cdd", "cgdol", "cjd"]
    control = ["op"]
    for quantity in quantities:
        control += [f"let {quantity} = {probe('xpo', 'sg13_hv_pmos', quantity)}", f"print {quantity}"]
    found = spice.run(spice.deck("* mirror output capacitance", corner, body, "\n".join(control)), quantities)
    return sum(found.values())


def charging_slopes(sizes, corner, fault=None, current=DECISION_CURRENT, low=0.1, high=0.3):
    """Capacitance of INA and INB from their charging slopes with equal currents, between low and high."""
    body = "\n".join([cell_under_test(sizes, fault), "VRST RST 0 PULSE({vdd} 0 1n 0.1n 0.1n 1 2)",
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


def reset_time(sizes, corner, current=20e-6):
    """Time after RST rises until both inputs are within RESET_SETTLED of their reset level and both booster
    outputs within RESET_SETTLED of VDD, after a decision at current. Also the levels left on the keepers' inner
    nodes, which float while RST is high."""
    stop = 200e-9
    rise = 60e-9
    body = "\n".join([cell_under_test(sizes),
                      f"VRST RST 0 PULSE({{vdd}} 0 1n 0.1n 0.1n {rise - 1e-9:.4g} 1)",
                      pair_fixture(current, current * 1.1)])
    control = f"""
tran 0.02n {stop:.4g}
meas tran rejected find v(inb) at={rise - 0.5e-9:.4g}
meas tran floor_a find v(ina) at={stop:.4g}
meas tran floor_b find v(inb) at={stop:.4g}
meas tran keep_a find v(xdut.xba.keep) at={stop:.4g}
meas tran keep_b find v(xdut.xbb.keep) at={stop:.4g}
let outputs = max(abs(v(vdd) - v(sa)), abs(v(vdd) - v(sb)))
let above = max(abs(v(inb) - floor_b), abs(v(ina) - floor_a))
let worst = max(outputs, above)
meas tran settled when worst={RESET_SETTLED:g} fall=last
print rejected
print floor_a
print floor_b
print keep_a
print keep_b
print settled
"""
    found = spice.run(spice.deck("* reset of the LTA cell", corner, body, control),
                      ["rejected", "floor_a", "floor_b", "keep_a", "keep_b", "settled"])
    if found["rejected"] < 0.9 * corner.vdd:
        raise spice.SpiceError(f"{corner.name}: the rejected input reached only {found['rejected']:.3g} V")
    found["settled"] -= rise + 0.05e-9
    return found


def source_follower_stall(sizes, corner, leak=1e-12):
    """Where an inner rejected node stops with the keepers off: OUT of a cell whose inputs are both at VDD,
    loaded only by a leak."""
    body = "\n".join([cell_under_test(sizes, "booster_gate_tied_off", out="OUT"), "VRST RST 0 0", "VA INA 0 {vdd}",
                      "VB INB 0 {vdd}", f"IL OUT 0 {leak:g}"])
    control = "op\nlet stall = v(out)\nprint stall"
    return spice.run(spice.deck("* source follower stall", corner, body, control), ["stall"])["stall"]
