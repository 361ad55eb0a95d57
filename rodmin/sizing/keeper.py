"""The keeper booster: its knee, the knee's mismatch, the inverter that places it, and the pull-up's climb."""

from rodmin import cells, spice
from rodmin.circuit import netlist
from rodmin.sizing import pool
from rodmin.sizing.conditions import (
    BOUND_CURRENTS, INVERTER_NMOS, INVERTER_PMOS_LENGTH, INVERTER_WIDTH_STEP, INVERTER_WIDTHS, KEEPER_LENGTH,
    KEEPER_VARIANTS, KNEE_STEP, LAYERS, LEAK_FRACTION, MIRROR, RAIL_FRACTION, RAIL_RESISTANCE,
)
from rodmin.sizing.decks import path_netlist
from rodmin.sizing.equations import (
    gain, gain_n, gain_p, gm_n, gm_p, inverter_threshold, knee_sigma_total, sigma_k, sigma_n, sigma_p, supply, vtn, vtp,
)
from rodmin.sizing.kit import sigma_vth, square_law


def keeper_sizes(inverter_pmos, width):
    return {"keeper_inverter": {"nmos": dict(INVERTER_NMOS), "pmos": {"w": inverter_pmos, "l": INVERTER_PMOS_LENGTH}},
            "keeper_switch": {"w": width, "l": KEEPER_LENGTH}, "keeper_pullup": {"w": width, "l": KEEPER_LENGTH}}


def booster_cell(sizes, variant=None):
    """The booster, or one of KEEPER_VARIANTS with one device at another width or length."""
    cell = cells.build("booster", sizes)
    if variant is not None:
        name, dimension, factor = KEEPER_VARIANTS[variant]
        device = cell.device(name)
        setattr(device, dimension, getattr(device, dimension) * factor)
    return cell


def current_name(value):
    return f"{value * 1e6:g}ua"


def knee(sizes, corner, currents=BOUND_CURRENTS, variant=None, shift=0.0, rail=None):
    """IN voltage at which the keeper's current into IN reaches LEAK_FRACTION of each input current, by a DC sweep
    with RST low, the inverter's switching threshold and the detection level, where its output S crosses VDD/2.
    shift raises the threshold of MN by that many volts, and rail ("VDD" or "VSS") feeds that rail of the booster
    through RAIL_RESISTANCE."""
    cell = booster_cell(sizes, variant)
    lines = ["VDUT VDD 0 {vdd}", "VRST RST 0 0", "VIN IN 0 0", "VSENSE INTO IN 0"]
    supply, ground = "VDD", "0"
    if rail == "VDD":
        supply = "VDDB"
        lines.append(f"RRAIL VDD VDDB {RAIL_RESISTANCE:g}")
    elif rail == "VSS":
        ground = "VSSB"
        lines.append(f"RRAIL VSSB 0 {RAIL_RESISTANCE:g}")
    elif rail is not None:
        raise ValueError(f"no rail {rail!r}")
    if shift:
        cell.device("MN").gate = "GN"
        cell.ports.append("GN")
        lines += [f"XB INTO RST S {supply} {ground} GN booster", f"BGN GN 0 V=v(in)-({shift:.6g})"]
    else:
        lines.append(f"XB INTO RST S {supply} {ground} booster")
    control = [f"dc VIN 0 {corner.vdd:g} {KNEE_STEP:g}", "let boost = i(vsense)",
               "meas dc threshold when v(s)=v(in) cross=1", "print threshold",
               f"meas dc detection when v(s)={corner.vdd / 2:.6g} cross=1", "print detection"]
    names = ["threshold", "detection"]
    for value in currents:
        name = f"knee_{current_name(value)}".replace(".", "p")
        control += [f"meas dc {name} when boost={LEAK_FRACTION * value:.6g} cross=1", f"print {name}"]
        names.append(name)
    found = spice.run(spice.deck("* keeper knee", corner, "\n".join([netlist(cell), *lines]), "\n".join(control)),
                      names)
    return {"threshold": found["threshold"], "detection": found["detection"],
            "knee": {value: found[f"knee_{current_name(value)}".replace(".", "p")] for value in currents}}


def knee_point(sizes, corner, level):
    """gm of the inverter's devices and the inverter's gain at IN = level, with RST low."""
    body = "\n".join([netlist(booster_cell(sizes)), "XB IN RST S VDD 0 booster", "VDUT VDD 0 {vdd}", "VRST RST 0 0",
                      f"VIN IN 0 {level:.6g}"])
    names = ["gmn", "gmp", "gdsn", "gdsp"]
    control = ["op"]
    for name, device, model in (("n", "mn", "nmos"), ("p", "mp", "pmos")):
        for quantity in ("gm", "gds"):
            control += [f"let {quantity}{name} = abs(@n.xb.x{device}.nsg13_hv_{model}[{quantity}])",
                        f"print {quantity}{name}"]
    found = spice.run(spice.deck("* keeper knee point", corner, body, "\n".join(control)), names)
    found["gain"] = (found["gmn"] + found["gmp"]) / (found["gdsn"] + found["gdsp"])
    return found


def knee_mismatch(mismatch, sizes, point):
    """Sigma of the knee in V from the threshold mismatch of MN and MP, and of MK through the inverter's gain."""
    inverter = sizes["keeper_inverter"]
    values = {gm_n: point["gmn"], gm_p: point["gmp"], gain: point["gain"],
              sigma_n: sigma_vth(mismatch, "nmos", inverter["nmos"]),
              sigma_p: sigma_vth(mismatch, "pmos", inverter["pmos"]),
              sigma_k: sigma_vth(mismatch, "pmos", sizes["keeper_pullup"])}
    return float(knee_sigma_total.subs(values))


def knee_error(found, railed):
    """The study's error of its knee: the larger move of either knee with each rail through RAIL_RESISTANCE in turn,
    added over the two rails, plus one sweep step."""
    moves = [sum(abs(run["knee"][value] - found["knee"][value]) for run in railed) for value in found["knee"]]
    return max(moves) + KNEE_STEP


def knee_window_ratio(knees, row):
    """The largest distance of a knee from the study's knee at the corner, as a fraction of the corner's window."""
    return max(abs(knees[value] - row["knee_v"][current_name(value)]) for value in BOUND_CURRENTS) / row["window_v"]


def knee_margins(found, selected):
    """Least distance from the knee of each current down to the highest selected node of every layer, in V."""
    return min(found["knee"][value] - selected[f"layer{layer}"][current_name(value)]
               for layer in range(1, LAYERS + 1) for value in BOUND_CURRENTS)


def least_inverter(sizes, corners, selected, margin):
    """The narrowest inverter PMOS on the grid whose knee clears every layer's selected node by margin at every
    corner, by bisection, since the knee rises with that width."""
    low, high = INVERTER_WIDTHS
    widths = [round(low + step * INVERTER_WIDTH_STEP, 3)
              for step in range(int(round((high - low) / INVERTER_WIDTH_STEP)) + 1)]

    def margins(width):
        trial = dict(sizes, **keeper_sizes(width, sizes["keeper_switch"]["w"]))
        return pool.by_key(lambda name: knee_margins(knee(trial, corners[name]), selected[name]), corners)

    if min(margins(widths[-1]).values()) < margin:
        raise ValueError(f"no inverter PMOS up to {widths[-1]} um puts the knee {margin} V above the selected nodes")
    first, last = 0, len(widths) - 1
    while first < last:
        middle = (first + last) // 2
        if min(margins(widths[middle]).values()) >= margin:
            last = middle
        else:
            first = middle + 1
    return widths[first]


def climb(sizes, corner, layer, current, fault=None):
    """Last climb of a rejected layer-k input: from its booster output falling through VDD/2 until every node of
    its path is at RAIL_FRACTION of VDD, with the leaf fed by the bench mirror at current. The layer's other
    input is held at VSS, so the cell rejects INA."""
    text, _ = path_netlist(sizes, layer, fault)
    nodes = [f"A{level}" for level in range(1, layer + 1)]
    # The path reaches the knee after about C V / I, with some 45 fF a node and the knee below 1.6 V.
    stop = 1e-9 + 1.5 * (20e-15 + 45e-15 * (layer - 1)) * 1.6 / current + 30e-9
    w, l = MIRROR["w"], MIRROR["l"]
    body = "\n".join([text, "VDUT VDD 0 {vdd}", "VRST RST 0 PULSE({vdd} 0 1n 0.1n 0.1n 1 2)", "VB1 B1 0 0",
                      *[f"VR{level} RJ{level} 0 {{vdd}}" for level in range(1, layer)],
                      f"IMR MR 0 {current:.6g}", f"XMR MR MR VDD VDD sg13_hv_pmos w={w}u l={l}u",
                      "VMG MG MR 0"])
    control = ["tran 0.2n {:.4g}".format(stop),
               f"meas tran detected when v(sa1)={corner.vdd / 2:.6g} fall=1"]
    for node in nodes:
        control.append(f"meas tran railed_{node.lower()} when v({node})={RAIL_FRACTION * corner.vdd:.6g} rise=1")
    names = ["detected"] + [f"railed_{node.lower()}" for node in nodes]
    control += [f"print {name}" for name in names]
    found = spice.run(spice.deck("* keeper climb", corner, body, "\n".join(control)), names)
    return {"detected": found["detected"],
            "climbed": max(found[name] for name in names[1:]) - found["detected"]}


def keeper_currents(sizes, corner, levels):
    """The keeper's current into IN held at each of levels, with RST low."""
    body = "\n".join([netlist(booster_cell(sizes)), "XB INTO RST S VDD 0 booster", "VDUT VDD 0 {vdd}",
                      "VRST RST 0 0", "VIN IN 0 0", "VSENSE INTO IN 0"])
    control, names = [], []
    for index, level in enumerate(levels):
        control += [f"alter VIN dc={level:.6g}", "op", f"let i{index} = i(vsense)", f"print i{index}"]
        names.append(f"i{index}")
    found = spice.run(spice.deck("* keeper current", corner, body, "\n".join(control)), names)
    return [found[name] for name in names]


def keeper_curve(sizes, corner, step=0.01):
    """The keeper's DC curve from VSS to VDD, as (levels, currents)."""
    levels = [index * step for index in range(int(corner.vdd / step + 1e-9) + 1)]
    return levels, keeper_currents(sizes, corner, levels)


def keeper_current(sizes, corner, low, high, points=5):
    """Mean current of one keeper into IN over evenly spaced levels from low to high, by the trapezoidal rule."""
    values = keeper_currents(sizes, corner, [low + (high - low) * index / (points - 1) for index in range(points)])
    return (sum(values) - (values[0] + values[-1]) / 2) / (points - 1)


def predicted_threshold(corner, sizes):
    """The inverter's switching threshold from the square law of both devices."""
    inverter = sizes["keeper_inverter"]
    kn, vn = square_law(corner, "nmos", inverter["nmos"])
    kp, vp = square_law(corner, "pmos", inverter["pmos"])
    values = {gain_n: kn, gain_p: kp, vtn: vn, vtp: vp, supply: corner.vdd}
    roots = [float(root.subs(values)) for root in inverter_threshold]
    inside = [root for root in roots if vn < root < corner.vdd - vp]
    if len(inside) != 1:
        raise ValueError(f"{corner.name}: no single inverter threshold among {roots}")
    return inside[0]
