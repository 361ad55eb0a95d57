"""Design equations of the LTA cell, in sympy, evaluated with numpy; writes build/sizes.json."""

import json
import os
import sys
from pathlib import Path

import numpy as np
import sympy as sp

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# kit mismatch of the hv devices, sigma(Vth) = A / sqrt(W L), from sg13g2_moshv_mismatch.lib
MISMATCH_FILE = "libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"

eta, lam, vt = sp.symbols("eta lambda V_T", positive=True)
regeneration = lam * eta * vt


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def regeneration_condition(eta_value=2.0, lam_value=1 / 30, vt_value=0.0258):
    """Equation 5 of the LTA paper: the bound lambda eta V_T on sqrt(ID1 ID2 / (Iinp1 Iinp2))."""
    return float(regeneration.subs({eta: eta_value, lam: lam_value, vt: vt_value}))


def kit_sigma_vth(pdk_root, device="nmos"):
    """sigma(Vth) area constant of an hv device in V um, read from the kit's mismatch library."""
    path = Path(pdk_root) / "ihp-sg13g2" / MISMATCH_FILE
    for line in path.read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0] == ".param" and words[1] == f"sg13g2_hv_{device}_delvto_mm":
            return float(words[2])
    raise ValueError(f"{path} gives no delvto mismatch for sg13g2_hv_{device}")


def pair_area_for_offset(sigma_vth_area, offset_sigma, decision_voltage):
    """Least W L (um2) for an input-referred offset sigma, taking offset = sqrt(2) sigma(Vth) / Vdec."""
    area = sp.Symbol("A", positive=True)
    offset = sp.sqrt(2) * sigma_vth_area / sp.sqrt(area) / decision_voltage
    return float(sp.solve(sp.Eq(offset, offset_sigma), area)[0])


def sizes(pdk_root):
    sigma_area = kit_sigma_vth(pdk_root)
    decision_voltage = 0.8
    offset_target = 0.01
    area = pair_area_for_offset(sigma_area, offset_target, decision_voltage)
    pair_l = 1.0
    pair_w = float(np.ceil(area / pair_l / 0.5) * 0.5)
    return {
        "pair": {"w": max(pair_w, 2.0), "l": pair_l, "fingers": 4},
        "reset": {"w": 0.6, "l": 0.45},
        "booster_pair": {"w": 1.0, "l": 0.5},
        "booster_tail": {"w": 0.3, "l": 1.0},
        "vref_layer1": 1.7,
        "reset_high_ns": 20,
        "study": {
            "regeneration_paper": regeneration_condition(),
            "sigma_vth_area_v_um": sigma_area,
            "offset_target": offset_target,
            "decision_voltage_v": decision_voltage,
            "pair_area_min_um2": area,
        },
    }


def spice_parameters(found):
    """The study's figures that the benches read, as .param lines."""
    lines = ["* written by rodmin.sizing from the sizing study", f".param vref_layer1={found['vref_layer1']:.4g}",
             f".param reset_high_ns={found['reset_high_ns']:.4g}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m rodmin.sizing SIZES.json PARAMETERS.spice")
    found = sizes(os.environ.get("PDK_ROOT", "/opt/pdk"))
    for path, text in zip(argv, (json.dumps(found, indent=2) + "\n", spice_parameters(found))):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
