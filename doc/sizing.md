# Sizing of the LTA cell

The LTA cell is a cross-coupled pair of sg13_hv_nmos devices (M1, M2) with two reset devices (M3, M4) and a PMOS booster (M5, M6, M7) on each input, as described in the architecture. rodmin/sizing.py holds its design equations in sympy, evaluates them with numpy on figures from short ngspice runs of the kit's hv models, and writes build/sizes.json and build/spice/study.spice. `make sizes` runs it. The ngspice runs go through rodmin/spice.py, which writes each deck into a fresh folder with its own .spiceinit, holds ngspice to one thread and fails on a missing result.

Every figure below was made by the run `python3 -m rodmin.sizing build/sizes.json build/spice/study.spice` at commit 24c755a on the schematic netlist, without extracted wiring. The inputs are fed through the same 2/2 µm PMOS mirrors as the benches.

## Sizes

| key | value | note |
|---|---|---|
| pair | W 3 µm, L 1.5 µm, 4 fingers | was 2/1 µm, enlarged for the offset budget |
| reset | W 0.6 µm, L 0.45 µm | unchanged |
| booster_pair | W 1 µm, L 0.5 µm | unchanged |
| booster_tail | W 0.3 µm, L 1 µm | unchanged |
| vref_layer1 | 1.6 V | was 1.7 V |
| reset_high_ns | 25 | was 20 |

W is the total width of all fingers, as the kit's device takes it.

## Regeneration

Equation 5 of "Low Power Current Mode Loser-Take-All Circuit for Image Compression" (section 2) is derived again from equations 1 to 4, the loop gain gm1·RL1·gm2·RL2 with gm = ID/(ηVT) and RL = 1/(λ·Iinp). It gives sqrt(ID1·ID2/(Iinp1·Iinp2)) > λ·η·VT, which is 0.00172 for η = 2, λ = 1/30 V⁻¹ and VT = 25.8 mV, as the paper states. With the slope factor of the pair device from an ngspice operating point at tt (η = 1.35) and the paper's λ, the condition is 0.00116. λ was not taken from the kit, because the input source of the tree is the row mirror, which is not sized yet.

## Offset

The input-referred offset of one cell is taken as sqrt(2)·σ(Vth)/Vdec plus the relative capacitance mismatch of the two input nodes. σ(Vth) is read from the kit's hv mismatch library, which gives 7 mV·µm for the hv NMOS (σ(Vth) = 7 mV / sqrt(W·L), W·L in µm²). The locked rows allow 5 % sigma and ±15 % at three sigma, but a tree that must separate inputs 10 % apart would then see its runner-up only two sigma away. We therefore size the cell for 1 % sigma, which is also the stretch row offset_sigma_fine.

Vdec is the peak of the selected input after RST falls, with 5 µA against 5.05 µA, from an ngspice transient at each corner.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Vdec at 5 µA (V) | 0.765 | 0.822 | 0.776 | 0.727 | 0.680 |

The budget is set at the lowest Vdec (ff_hot), where the threshold term is largest.

| term | sigma |
|---|---|
| pair threshold, 3.3 mV per device | 0.69 % |
| gate area of the pair, kit W and L mismatch | 0.32 % |
| predicted cell offset | 0.76 % |
| reserve for charge injection of M3/M4 and the boosters | 0.66 % |
| target | 1 % |

The pair keeps W/L = 2, so the drop is unchanged, and L is the smallest on a 0.1 µm grid that gives the threshold term 70 % of the target (W·L ≥ 4.2 µm²).

## Drop and booster

The drop of a conducting pair device is I/gds, with gds taken at VDS = 0 and the gate at VDD of each corner.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| drop at 10 µA (mV) | 17.1 | 14.1 | 28.7 | 10.9 | 21.5 |
| drop at 20 µA (mV) | 34.1 | 28.2 | 57.3 | 21.7 | 43.0 |
| booster tail current (µA) | 27.7 | 24.3 | 15.1 | 46.7 | 27.9 |
| booster slope factor η | 1.51 | 1.49 | 1.61 | 1.47 | 1.58 |

The tail current is that of one booster with RST low and its input at VSS, so the whole tail flows through M5.

## VREF of layer 1

The bound of layer 1 is VREF[1] ≥ Vdec,max + 3·drop,max + ηVT·ln(Itail/(0.01·Iin)), with drop,max the largest drop at 20 µA over the corners (57.3 mV), the tail current and the booster slope factor of the corner, and Vdec,max the peak of the selected input at Iin against 1.01·Iin.

| corner | Vdec at 1 µA (V) | bound at 1 µA (V) | Vdec at 20 µA (V) | bound at 20 µA (V) |
|---|---|---|---|---|
| tt | 0.635 | 1.118 | 0.974 | 1.339 |
| ss_cold | 0.718 | 1.124 | 0.991 | 1.307 |
| ss_hot | 0.602 | 1.177 | 1.052 | 1.463 |
| ff_cold | 0.627 | 1.047 | 0.891 | 1.224 |
| ff_hot | 0.512 | 1.115 | 0.950 | 1.390 |

The highest bound is 1.463 V at ss_hot and 20 µA. vref_layer1 is that bound plus 0.1 V, rounded up to 50 mV, which gives 1.6 V. Note that the high bound comes from the larger Vdec at 20 µA, not from the leakage margin.

A rejected input must still be pulled to VDD. With VREF at 1.6 V the booster delivers 12 % to 14 % of its tail current into an input held at 0.95·VDD at every corner (12 % at ss_cold). The study requires at least 10 %. The booster cannot deliver its whole tail near VDD, because M5 needs about 2 V of source-gate voltage at the full tail and M6 then has less than VDD − VREF.

## Node capacitance and the wider-M1 fault

The node capacitance is the common-mode capacitance of INA and INB, since both inputs rise together until the decision. It is built from the device capacitances of an ngspice operating point (the PSP intrinsic matrix, the overlap and the junction capacitances of every device) with both inputs at 0, Vdec/2 and Vdec, and averaged over the ramp by Simpson's rule. At tt it is 9.35 fF per input for the cell as drawn. The bench's mirror output adds 0.78 fF.

The fault pair_double_width doubles the W of M1 (drain INA, gate INB). Its two terms are the following.

| term | cell alone | with the bench mirrors |
|---|---|---|
| extra drive on INA, −ηVT·ln 2/Vdec | −3.2 % | −3.2 % |
| extra capacitance, ΔC(INB)/C − ΔC(INA)/C | +77.3 % | +71.3 % |
| predicted shift | +74.1 % | +68.1 % |

At our node capacitance the capacitance term dominates, so the fault moves the trip point of INB upwards, far outside the ±1 % window of offset_nominal. In this model the two terms would cancel only at a node capacitance of about 230 fF. The bisection in tests/test_sizing.py gives +36.5 % at tt with the bench's mirrors, so the model overpredicts the shift by a factor of 1.9. The wiring capacitance of the drawn cell is added by rodmin/extracted.py, which reads the netlist of signoff's extraction and runs after the lta run in `make test`. doc/lta.md gives that prediction and the shift measured on the extracted cell.

## RESET-high time

The reset time is taken from an ngspice transient at ss_cold. A decision at 20 µA against 22 µA is followed by RST high, and the time is measured until both inputs are within 5 mV of their reset level and the two booster tail nodes agree within 5 mV. Agreement of the tails matters because each tail couples onto its input through M5 when RST falls again. It took 10.2 ns. reset_high_ns is twice that, rounded up to 5 ns, which gives 25 ns. Note that the inputs keep their current during reset, so the reset level is the input current times the on-resistance of M3 (48.7 mV at 20 µA), not VSS.

## Tests

tests/test_sizing.py compares each figure with an independent ngspice run at one point: Vdec with a diode-connected pair device at 5 µA (within 30 %), the drop with the cell at ss_hot and 20 µA (within 25 %), the tail current with its split when both booster gates are at VSS (within 15 %), the node capacitance with the charging slope between 0.3 V and 0.5 V (within 25 %), and the fault shift with a bisection of INB (same sign and within a factor of two). A missing ngspice, a missing kit file, a garbled mismatch file and an unparsed result line raise an error.
