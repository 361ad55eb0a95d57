"""Figures of single kit devices: mismatch, operating points and conductances."""

import math
import re
from pathlib import Path

from rodmin import spice
from rodmin.sizing.conditions import MIRROR, MISMATCH_FILE, MODELS_BY_KIND
from rodmin.sizing.equations import thermal_voltage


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


def sigma_vth(mismatch, kind, size):
    """sigma(Vth) in V of one device."""
    return mismatch[f"sg13g2_hv_{kind}_delvto_mm"] / math.sqrt(size["w"] * size["l"])


def on_conductance(size, corner):
    """Drain conductance of an hv NMOS at VDS = 0 with its gate at VDD."""
    fingers = size.get("fingers", 1)
    body = "\n".join([f"XM1 D G 0 0 sg13_hv_nmos w={size['w']}u l={size['l']}u ng={fingers}",
                      "VD D 0 0", "VG G 0 {vdd}"])
    control = "\n".join(["op", "let gds = @n.xm1.nsg13_hv_nmos[gds]", "print gds"])
    return spice.run(spice.deck("* on-conductance", corner, body, control), ["gds"])["gds"]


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
