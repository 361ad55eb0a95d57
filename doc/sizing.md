# Sizing study

The LTA cell is a cross-coupled pair of sg13_hv_nmos devices (M1, M2) with two reset devices (M3, M4) and a PMOS booster (M5, M6, M7) on each input. The tree stacks 15 such cells in four layers, senses each layer's decision with an inverter on every input node, and feeds the boosters from one reference. rodmin/sizing.py holds the design equations in sympy, evaluates them with numpy on figures from short ngspice runs of the kit's hv models, and writes build/sizes.json and build/spice/study.spice. `make sizes` runs it, and the netlister and the drawing code read the sizes from build/sizes.json. The ngspice runs go through rodmin/spice.py, which writes each deck into a fresh folder, holds ngspice to one thread and fails on a missing result.

Every figure below was made by the run `python3 -m rodmin.sizing build/sizes.json build/spice/study.spice` at commit a7eb181 on schematic netlists, without extracted wiring, in 55 s on one thread. The inputs are fed through the same 2/2 µm PMOS mirrors as the benches. The comparisons with ngspice are the tests of tests/test_sizing.py, run with `python3 -m pytest tests/test_sizing.py` at the same commit (31 passed, 2 expected failures).

## Sizes

| key | value | note |
|---|---|---|
| pair | W 3 µm, L 1.5 µm, 4 fingers | from the offset budget |
| reset | W 0.6 µm, L 0.45 µm | |
| booster_pair | W 1 µm, L 0.5 µm | the soft booster of the first landing (D1) |
| booster_tail | W 0.3 µm, L 1 µm | |
| vref_layer1 | 1.6 V | VREF of the lta benches |
| reset_high_ns | 25 | shortest RESET-high time of the lta cell |
| sense | NMOS 0.6/0.45 µm, PMOS 0.9/0.45 µm | the stagger's sense inverter |
| reference | leaker 4 × 0.3/50 µm PMOS, upper diode 4/1 µm, lower diode 0.3/13 µm | booster reference of the tree |

W is the total width of all fingers, as the kit's device takes it. The sense inverter and the reference are described in rodmin/cells.py (`sense`, `reference`) and are built into the tree by the tree16 issue.

## Regeneration

Equation 5 of "Low Power Current Mode Loser-Take-All Circuit for Image Compression" (section 2) is derived again from equations 1 to 4, the loop gain gm1·RL1·gm2·RL2 with gm = ID/(ηVT) and RL = 1/(λ·Iinp). It gives sqrt(ID1·ID2/(Iinp1·Iinp2)) > λ·η·VT, which is 0.00172 for the paper's η = 2, λ = 1/30 V⁻¹ and VT = 25.8 mV.

We take η and λ of the kit's hv NMOS from an operating point of one pair device with gate and drain at half the decision voltage of the corner (about 1 nA), as η = ID/(gm·VT) and λ = gds/ID. The paper's RL is the output resistance of the input source, which in layer 1 is the row mirror. We therefore give the condition a second time with λ of the bench's 2/2 µm PMOS mirror output at 5 µA.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| η of the pair device | 1.35 | 1.34 | 1.43 | 1.32 | 1.44 |
| λ of the pair device (V⁻¹) | 0.102 | 0.127 | 0.087 | 0.129 | 0.102 |
| λ of the mirror output (V⁻¹) | 0.0023 | 0.0024 | 0.0023 | 0.0032 | 0.0028 |
| condition with the pair's λ | 0.0036 | 0.0034 | 0.0043 | 0.0034 | 0.0051 |
| condition with the mirror's λ | 0.00008 | 0.00006 | 0.00011 | 0.00009 | 0.00014 |

With the pair device's own λ the condition is about twice the paper's 0.0017, and with the long mirror as the source it is twenty times smaller. In both cases regeneration starts while ID1·ID2 is far below Iinp1·Iinp2, so the comparison is made in weak inversion, as the paper assumes.

## Offset

The input-referred offset of one cell is taken as sqrt(2)·σ(Vth)/Vdec plus the relative capacitance mismatch of the two input nodes. σ(Vth) is read from the kit's hv mismatch library, which gives 7 mV·µm for the hv NMOS (σ(Vth) = 7 mV / sqrt(W·L), W·L in µm²). The cell is sized for 1 % sigma, which leaves room inside the cell's 1.5 % share of the mismatch budget (doc/design_review.rst, C1).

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

The pair keeps W/L = 2, and L is the smallest on a 0.1 µm grid that gives the threshold term 70 % of the target (W·L ≥ 4.2 µm²). The signed-off cell measured 0.62 % sigma (doc/lta.md).

## Drop per layer

The drop of a conducting pair device is I/gds, with gds taken at VDS = 0 and the gate at VDD of each corner. The specification names the slow cold corner, where the drop is 28.2 mV at 20 µA. The largest drop is at ss_hot, and the VREF bounds use that one (drop,max = 57.3 mV).

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| drop at 10 µA (mV) | 17.1 | 14.1 | 28.7 | 10.9 | 21.5 |
| drop at 20 µA (mV) | 34.1 | 28.2 | 57.3 | 21.7 | 43.0 |

## Tree layers

### Node capacitance

When layer k is released, every node on the selected path below it rides up with the layer-k input, one drop apart. The capacitance that the input current charges is therefore the whole path's. The study builds the layer-k cell with its selected path of k − 1 cells below INA, a sense inverter on every input node and the bench mirror at the leaf, holds the rejected inputs at VDD and the layer above at VSS, and sums the capacitance matrix of an ngspice operating point over the rows of the path nodes and the columns of all moving nodes. It is averaged over 0 V to the sense threshold by Simpson's rule.

| layer | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 (fF) | 15.1 | 13.1 | 14.8 | 15.8 | 15.9 |
| 2 (fF) | 53.2 | 50.2 | 52.3 | 54.6 | 55.0 |
| 3 (fF) | 91.3 | 87.3 | 89.7 | 93.5 | 94.0 |
| 4 (fF) | 129.4 | 124.5 | 127.2 | 132.3 | 133.0 |

Each layer adds about 38 fF. Most of it is the gate-to-channel capacitance of the conducting pair device below, whose gate sits on a rejected input at VDD while its channel rides up with the path.

### Decision voltage

The decision voltage is the peak of the selected input, from a transient of one cell with a 1 % split. The same cell decides at every layer, since the layer above holds its OUT at VSS, so the peak depends on the current and not on the layer. A larger path capacitance slows the ramp and lowers the peak a little, so the lone cell's value is the upper one.

| current | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 µA (V) | 0.635 | 0.718 | 0.602 | 0.627 | 0.512 |
| 2 µA (V) | 0.682 | 0.755 | 0.665 | 0.662 | 0.573 |
| 5 µA (V) | 0.765 | 0.822 | 0.776 | 0.727 | 0.680 |
| 10 µA (V) | 0.853 | 0.893 | 0.893 | 0.796 | 0.794 |
| 20 µA (V) | 0.974 | 0.991 | 1.052 | 0.891 | 0.950 |

### Decision time

The decision time of layer k runs from RST[k] falling to the rejected input crossing the sense threshold Vsense, which is when the stagger can release the next layer. Both inputs charge at I/Ck, and a split δ too small to separate them by ηVT during the ramp adds a regeneration time with the time constant Ck·ηVT/I.

t[k] = Ck·Vsense/I + (Ck·ηVT/I)·ln(max(1, ηVT/(δ·Vdec)))

The tables give the 10 % step of the select bench and the 0.1 % split of a tied sibling.

| ss_cold | 1 µA step | 1 µA tie | 5 µA tie | 10 µA step | 20 µA tie |
|---|---|---|---|---|---|
| layer 1 (ns) | 16.9 | 18.2 | 3.6 | 1.7 | 0.9 |
| layer 2 (ns) | 64.9 | 69.8 | 13.9 | 6.5 | 3.5 |
| layer 3 (ns) | 112.8 | 121.3 | 24.2 | 11.3 | 6.0 |
| layer 4 (ns) | 160.8 | 172.9 | 34.5 | 16.1 | 8.6 |

| sum of the four layers | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 µA, tie (ns) | 451 | 382 | 442 | 479 | 533 |
| 10 µA, step (ns) | 41.1 | 35.5 | 38.1 | 45.0 | 46.6 |
| 20 µA, tie (ns) | 22.3 | 19.0 | 21.7 | 23.8 | 26.2 |

At 10 µA the four layers decide within 47 ns at every corner, which leaves time inside the 100 ns settling row for the boost to the rail and the stagger logic. At 1 µA the tree needs about half a microsecond, so the read time of the tree is set by the 1 µA case. The slowest corner is ff_hot, not ss_cold, because the sense threshold rises with the supply. Note that the formula leaves out the soft booster's leak below VREF (D1). In the three-cell tree of `layer_two` at tt with 1 µA against 1.1 µA, as test_booster_leak_shortens_the_one_microamp_decision runs it at commit a7eb181, layer 2 decided in 69.1 ns with the reference's 1.79 V, in 55.6 ns with VREF at 1.6 V, and in 82.0 ns with the booster tails off, against 75.6 ns predicted.

## Stagger sense threshold

Each tree node drives one sense inverter, and a layer has decided when every cell of it has one input above the inverter's threshold. One inverter per input keeps the two inputs of a cell equally loaded. The threshold must lie above the highest voltage that a selected input reaches, so that no cell is reported before it has decided and a selected leaf still reads low on WIN while layer 4 decides. We take that as Vsel,max[1] = Vdec at 20 µA + 3·drop,max, plus 0.1 V. Below VREF a rejected input climbs by its own current only, so the threshold is kept as low as that bound allows. The study keeps the NMOS at 0.6/0.45 µm and takes the narrowest PMOS, on a 0.1 µm step of W at L = 0.45 µm, whose threshold clears the bound at every corner. That is 0.9 µm.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| lowest allowed (V) | 1.246 | 1.263 | 1.324 | 1.163 | 1.222 |
| sense threshold (V) | 1.421 | 1.292 | 1.340 | 1.518 | 1.563 |
| VREF of the reference minus threshold (V) | 0.365 | 0.669 | 0.236 | 0.363 | −0.050 |

The bound is tightest at ss_hot (16 mV to spare) and at ss_cold (29 mV). At ff_hot the threshold lies 50 mV above VREF, so there the booster carries the node over it. The inverter's threshold follows the supply, which costs time at the fast corners (Decision time).

## VREF bound of each layer

Hazard R3 of the review table gives the bound VREF[k] ≥ Vdec,max + (4 − k)·drop,max + ηVT·ln(Itail/(0.01·Iin)), with Vdec,max the peak at Iin against 1.01·Iin, drop,max = 57.3 mV, and η and Itail of the booster at the corner. Itail is the current of one booster with RST low and its input at VSS, and η is that of a booster pair device at 1 nA.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| booster tail current (µA) | 27.7 | 24.3 | 15.1 | 46.7 | 27.9 |
| booster slope factor η | 1.51 | 1.49 | 1.61 | 1.47 | 1.58 |

At the slow cold corner, which the specification names, the bounds are the following.

| ss_cold | layer 1 | layer 2 | layer 3 | layer 4 |
|---|---|---|---|---|
| at 1 µA (V) | 1.124 | 1.067 | 1.009 | 0.952 |
| at 20 µA (V) | 1.307 | 1.250 | 1.193 | 1.135 |

The layer-1 bound at every corner is the following, and it is highest at ss_hot.

| layer 1 | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| at 1 µA (V) | 1.118 | 1.124 | 1.177 | 1.047 | 1.115 |
| at 20 µA (V) | 1.339 | 1.307 | 1.463 | 1.224 | 1.390 |

The lta benches use one fixed VREF, vref_layer1, which is the highest layer-1 bound plus 0.1 V rounded up to 50 mV, or 1.6 V. With it the booster delivers 12 % to 14 % of its tail into an input held at 0.95·VDD at every corner. Note that the leak term assumes a booster pair in weak inversion. Case D1 of the review table shows that the landed booster is soft and leaks far more than the term says, so these bounds are the weak-inversion estimate only. The test that holds the bound against the booster shows it. At ss_cold, with VREF at the layer-1 bound and the input held at Vdec + 3·drop,max, one booster passes 4.04 µA where the term allows 10 nA at 1 µA, and 4.14 µA where it allows 0.2 µA at 20 µA. The test stands as a listed miss, and the measured knee replaces the term in the booster issue.

## Booster reference

The tree chooses one reference that meets the layer-1 bound, since that needs no ladder. It is a stack of four 0.3/50 µm PMOS devices with their gates on VSS, feeding two diode-connected hv NMOS devices in series (upper 4/1 µm, lower 0.3 µm wide). VREF is then two NMOS gate-source voltages, so it follows the hv NMOS threshold that sets Vdec. The study takes the shortest lower diode, on a 1 µm step from 4 µm to 40 µm, that puts VREF at least 0.1 V above the layer-1 bound at every corner. That is 13 µm.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| VREF (V) | 1.786 | 1.961 | 1.576 | 1.881 | 1.513 |
| layer-1 bound (V) | 1.339 | 1.307 | 1.463 | 1.224 | 1.390 |
| margin (V) | 0.447 | 0.653 | 0.113 | 0.657 | 0.123 |
| standing current (nA) | 145 | 125 | 83 | 235 | 146 |
| share of the 1 µA idle row | 15 % | 12 % | 8 % | 24 % | 15 % |
| booster share at 0.95·VDD | 12.8 % | 6.6 % | 13.3 % | 12.8 % | 13.9 % |

The reference runs in reset as well, so its standing current counts in the idle row, at most 24 % of it (ff_cold).

The decision went against a plain threshold tracker in one respect. Two gate-source voltages at about 0.1 µA fall by about 0.4 V from −40 °C to 125 °C, while the layer-1 bound rises with temperature, because the 20 µA decision voltage of the pair and the booster's leak term both rise. The margin is therefore 0.11 V to 0.12 V at the hot corners and 0.65 V at the cold ones. At ss_cold the 1.96 V reference leaves the booster only 6.6 % of its tail at 0.95·VDD, against 10 % or more at 1.6 V. Both follow from the soft booster, and the booster issue sets VREF again from the measured knee and chooses what the reference must track. The reference's output resistance and the booster gate charge (D8) belong to that issue too.

## Node capacitance and the wider-M1 fault

The node capacitance of the lone cell is the common-mode capacitance of INA and INB, built from the device capacitances of an ngspice operating point (the PSP intrinsic matrix, the overlap and the junction capacitances of every device) with both inputs at 0, Vdec/2 and Vdec, and averaged by Simpson's rule. At tt it is 9.35 fF per input. The bench's mirror output adds 0.78 fF.

The fault pair_double_width doubles the W of M1 (drain INA, gate INB).

| term | cell alone | with the bench mirrors |
|---|---|---|
| extra drive on INA, −ηVT·ln 2/Vdec | −3.2 % | −3.2 % |
| extra capacitance, ΔC(INB)/C − ΔC(INA)/C | +77.3 % | +71.3 % |
| predicted shift | +74.1 % | +68.1 % |

The capacitance term dominates, so the fault moves the trip point of INB upwards, far outside the ±1 % window of offset_nominal. The two terms would cancel only near 230 fF. The bisection in tests/test_sizing.py gives +36.7 % at tt with the bench's mirrors, so the model overpredicts by a factor of about two (P3 of the review table). The study makes two checks that narrow the cause. A two-node model with the same capacitances and weak-inversion pair devices, integrated with numpy (`two_node_trip`), gives +63.0 %, so the devices' non-linearity does not explain it. The charging slopes of the faulted cell with 5 µA on both inputs, between 0.1 V and 0.3 V, give +4.90 fF on INB and +1.18 fF on INA over the clean cell's 9.85 fF, against +7.05 fF and −0.17 fF from the operating point, so part of the doubled gate capacitance is shared between the two inputs. The cause is not settled, and the test holds the prediction to a factor of two. rodmin/extracted.py adds the extracted wiring to the prediction after each lta run (doc/lta.md).

## Booster fault of the tree

The fault booster_gate_tied_off ties the gate of the tail device M7 to VDD in the booster cell, so no booster of the tree ever pulls. A rejected leaf still climbs to the rail through its input mirror, but an inner rejected node is the source of the conducting pair device of the cell below, whose gate and drain sit near VDD. Without its booster that node stops at VDD minus the device's threshold with body effect. The study takes the stop from an operating point of one cell with both inputs at VDD and 1 pA out of OUT.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| stop of an inner rejected node (V) | 2.58 | 2.17 | 2.43 | 2.79 | 3.04 |
| 0.95·VDD (V) | 3.14 | 2.85 | 2.85 | 3.42 | 3.42 |

The inner node stays below the rail criterion at every corner, so the settle bench of tree16, which judges labelled inner nodes against the rails, reports the whole window and the settle row fails. The prediction is that the fault is caught at every corner, however long the window.

## RESET-high time

The reset time is taken from an ngspice transient at ss_cold. A decision at 20 µA against 22 µA is followed by RST high, and the time is measured until both inputs are within 5 mV of their reset level and the two booster tail nodes agree within 5 mV. It took 10.2 ns, and reset_high_ns is twice that, rounded up to 5 ns, which gives 25 ns. Note that the inputs keep their current during reset, so the reset level is the input current times the on-resistance of M3 (48.7 mV at 20 µA), not VSS.

## Comparisons with ngspice

Each kind of prediction is compared once with a second simulation or a hand calculation in tests/test_sizing.py. The figures are those of the test run at a7eb181.

| prediction | compared with | at | tolerance | result |
|---|---|---|---|---|
| Vdec | a diode-connected pair device at 5 µA | tt | 30 % | 0.765 V |
| λ and η of the pair device | finite differences of ID over VDS and VGS | tt | 20 %, 10 % | 0.102 V⁻¹ and 1.348 against 0.102 V⁻¹ and 1.348 |
| drop | the cell with 20 µA into INA | ss_hot | 25 % | 57.3 mV against 58.0 mV |
| tail current | its split with both booster gates at VSS | tt | 15 % | 13.8 µA against 14.6 µA |
| node capacitance of the lone cell | the charging slope from 0.3 V to 0.5 V | tt | 25 % | pass |
| path capacitance of layer 2 | the charging slope of a layer-2 input in a three-cell tree | tt, 5 µA | 25 % | 53.2 fF against 52.6 fF |
| decision time of layer 2 | the same transient, 0.1 % split | tt, 5 µA | factor 2 | 16.5 ns against 22.8 ns |
| decision voltage | the layer-2 peak in the same transient | tt, 5 µA | 0.1 V | 0.765 V against 0.771 V |
| sense threshold | the square law fitted through two operating points of each device | tt | 0.1 V | 1.405 V against 1.421 V |
| VREF | the two diodes alone at the standing current | tt | 50 mV | 1.786 V against 1.786 V |
| stop of an inner rejected node | the three-cell tree with the tails tied off, 150 ns | tt, 10 µA | 0.3 V | 2.58 V against 2.35 V |
| pair_double_width shift | a bisection of INB | tt | factor 2 | +68.1 % against +36.7 % |
| booster leak at the VREF bound | the booster with its input at Vdec + 3·drop,max | ss_cold | factor 2 | 10 nA against 4.04 µA at 1 µA, 0.2 µA against 4.14 µA at 20 µA, a listed miss (D1) |
| decision time formula | a hand calculation | | exact | pass |

The searches are tested past their ends. A sense PMOS one step narrower and a lower diode 1 µm shorter each miss their bound at one corner or more, and bounds of 3 V, which no size reaches, raise an error. A missing ngspice, a missing kit file, a garbled mismatch file and an unparsed result line raise an error.
