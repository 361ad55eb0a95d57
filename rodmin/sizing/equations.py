"""Design equations in sympy."""

import sympy as sp

from rodmin.sizing.conditions import BOLTZMANN, CHARGE, LAYERS

# regeneration, equations 1 to 5 of the LTA paper
eta, lam, vt = sp.symbols("eta lambda V_T", positive=True)
drain1, drain2, input1, input2, ratio = sp.symbols("I_D1 I_D2 I_inp1 I_inp2 r", positive=True)
loop_gain = (drain1 / (eta * vt)) / (lam * input1) * (drain2 / (eta * vt)) / (lam * input2)
regeneration = sp.solve(sp.Eq(loop_gain.subs(drain1, ratio**2 * input1 * input2 / drain2), 1), ratio)[0]

# offset of one cell
area, vth_area, vdec = sp.symbols("A A_VT V_dec", positive=True)
offset_vth = sp.sqrt(2) * vth_area / sp.sqrt(area) / vdec

# highest selected-node voltage of layer k, while layer 4 decides
layer, drop, current = sp.symbols("k V_drop I_in", positive=True)
selected_peak = vdec + (LAYERS - layer) * drop

# decision of a tree layer, from RST[k] falling until the rejected input's booster output falls. The rejected path
# climbs from VSS to the detection level on its input current and its keeper (T_r, integrated over the keeper's DC
# curve), with the capacitance that it has once the selected sibling has turned the conducting pair device on. The
# charge that the sibling's fall pulls through the same gate makes up for the common ramp below Vdec. A tied pair
# adds its regeneration T_g, measured on layers 1 and 2 and carried to the larger paths of layers 3 and 4 by the
# power of the path capacitance that joins those two.
node_c, rejected_climb, tied = sp.symbols("C_k T_r T_g", positive=True)
first_c, second_c, first_g, second_g = sp.symbols("C_1 C_2 T_g1 T_g2", positive=True)
decision_time = rejected_climb + tied
regeneration_power = sp.log(second_g / first_g) / sp.log(second_c / first_c)
regeneration_of_layer = second_g * (node_c / second_c) ** regeneration_power

# threshold of an inverter, square law on both devices
gain_n, gain_p, vtn, vtp, supply, switch = sp.symbols("K_n K_p V_tn V_tp V_DD V_sw", positive=True)
inverter_threshold = sp.solve(sp.Eq(gain_n * (switch - vtn)**2, gain_p * (supply - switch - vtp)**2), switch)

# knee mismatch: the input shift that holds the inverter's output, from each device's threshold shift
gm_n, gm_p, gain, sigma_n, sigma_p, sigma_k = sp.symbols("g_mn g_mp A_v sigma_n sigma_p sigma_k", positive=True)
knee_sigma = sp.sqrt((gm_n * sigma_n)**2 + (gm_p * sigma_p)**2) / (gm_n + gm_p)
knee_sigma_total = sp.sqrt(knee_sigma**2 + (sigma_k / gain)**2)

# charge that a rejected input's climb couples into the selected path, and its drain through the reset device
coupling, swing, path_c, elmore, residual = sp.symbols("C_c Delta_V C_sel tau V_res", positive=True)
coupled_step = coupling * swing / path_c
drain_time = elmore * sp.log(sp.Max(1, coupled_step / residual))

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


def elmore_delay(resistances, capacitances):
    """Elmore time constant of a ladder to ground: resistances[i] joins node i to node i - 1, node -1 being ground,
    and capacitances[i] loads node i."""
    if len(resistances) != len(capacitances) or not resistances:
        raise ValueError("the ladder needs one resistance for each node")
    total, to_ground = 0.0, 0.0
    for resistance, capacitance in zip(resistances, capacitances):
        if resistance <= 0 or capacitance < 0:
            raise ValueError(f"ladder element R={resistance} C={capacitance}")
        to_ground += resistance
        total += to_ground * capacitance
    return total
