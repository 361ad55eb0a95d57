# Sizing study

The LTA cell is a cross-coupled pair of sg13_hv_nmos devices (M1, M2) with two reset devices (M3, M4) and a PMOS booster (M5 to M8) on each input. The tree stacks 15 such cells in four layers, senses each layer's decision with an inverter on every input node, and feeds the boosters from one reference, which gives VREF and the bias of the booster tails. rodmin/sizing.py holds the design equations in sympy, evaluates them with numpy on figures from short ngspice runs of the kit's hv models, and writes build/sizes.json and build/spice/study.spice. `make sizes` runs it, and the netlister and the drawing code read the sizes from build/sizes.json. The ngspice runs go through rodmin/spice.py, which writes each deck into a fresh folder, holds ngspice to one thread and fails on a missing result.

Every figure below was made by the run `python3 -m rodmin.sizing build/sizes.json build/spice/study.spice` at commit 480eb4a, inside `bash .ci/run` on a clean clone, on schematic netlists, without extracted wiring, in 4 min 0 s on one thread when run alone at the same commit. The inputs are fed through the same 2/2 µm PMOS mirrors as the benches. The booster and reference figures cover the five locked corners and the ten corner crossings of the lta block that differ from them in process, supply or temperature (signoff/lta-crossings.toml). The comparisons with ngspice are the tests of tests/test_sizing.py, run with `python3 -m pytest tests/test_sizing.py` at the same commit (46 passed).

## Sizes

| key | value | note |
|---|---|---|
| pair | W 3 µm, L 1.5 µm, 4 fingers | from the offset budget |
| reset | W 0.6 µm, L 0.45 µm | |
| booster_input | W 6 µm, L 0.5 µm | M5, gate on IN, near weak inversion at the largest tail |
| booster_feed | W 1 µm, L 0.5 µm | M6, gate on VREF, small for its charge on VREF |
| booster_switch | W 1 µm, L 0.45 µm | M7, on while RST is low |
| booster_tail | W 4 µm, L 1 µm | M8, the tail current source, gate on BIAS |
| reset_high_ns | 30 | shortest RESET-high time of the lta cell |
| sense | NMOS 0.6/0.45 µm, PMOS 0.9/0.45 µm | the stagger's sense inverter |
| reference | leaker 4 × 0.3/50 µm PMOS, diode 0.3/50 µm, bias copy 0.3/50 µm, tail diode 0.5/1.5 µm | VREF and BIAS of the tree |

W is the total width of all fingers, as the kit's device takes it. The sense inverter and the reference are described in rodmin/cells.py (`sense`, `reference`). The lta benches take VREF and BIAS from the reference on a supply of its own, and the tree16 issue builds it into the tree.

## Regeneration

Equation 5 of "Low Power Current Mode Loser-Take-All Circuit for Image Compression" (section 2) is derived again from equations 1 to 4, the loop gain gm1·RL1·gm2·RL2 with gm = ID/(ηVT) and RL = 1/(λ·Iinp). It gives sqrt(ID1·ID2/(Iinp1·Iinp2)) > λ·η·VT, which is 0.00172 for the paper's η = 2, λ = 1/30 V⁻¹ and VT = 25.8 mV.

We take η and λ of the kit's hv NMOS from an operating point of one pair device with gate and drain at half the decision voltage of the corner (about 1 nA), as η = ID/(gm·VT) and λ = gds/ID. The paper's RL is the output resistance of the input source, which in layer 1 is the row mirror. We therefore give the condition a second time with λ of the bench's 2/2 µm PMOS mirror output at 5 µA.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| η of the pair device | 1.35 | 1.34 | 1.43 | 1.32 | 1.44 |
| λ of the pair device (V⁻¹) | 0.102 | 0.127 | 0.087 | 0.129 | 0.102 |
| λ of the mirror output (V⁻¹) | 0.0023 | 0.0024 | 0.0023 | 0.0032 | 0.0028 |
| condition with the pair's λ | 0.0036 | 0.0034 | 0.0043 | 0.0034 | 0.0050 |
| condition with the mirror's λ | 0.00008 | 0.00006 | 0.00011 | 0.00009 | 0.00014 |

With the pair device's own λ the condition is about twice the paper's 0.0017, and with the long mirror as the source it is twenty times smaller. In both cases regeneration starts while ID1·ID2 is far below Iinp1·Iinp2, so the comparison is made in weak inversion, as the paper assumes.

## Offset

The input-referred offset of one cell is taken as sqrt(2)·σ(Vth)/Vdec plus the relative capacitance mismatch of the two input nodes. σ(Vth) is read from the kit's hv mismatch library, which gives 7 mV·µm for the hv NMOS (σ(Vth) = 7 mV / sqrt(W·L), W·L in µm²). The cell is sized for 1 % sigma, which leaves room inside the cell's 1.5 % share of the mismatch budget (doc/design_review.rst, C1).

Vdec is the peak of the selected input after RST falls, with 5 µA against 5.05 µA, from an ngspice transient at each corner.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Vdec at 5 µA (V) | 0.764 | 0.822 | 0.775 | 0.725 | 0.677 |

The budget is set at the lowest Vdec (ff_hot), where the threshold term is largest.

| term | sigma |
|---|---|
| pair threshold, 3.3 mV per device | 0.69 % |
| gate area of the pair, kit W and L mismatch | 0.32 % |
| predicted cell offset | 0.76 % |
| reserve for charge injection of M3/M4 and the boosters | 0.65 % |
| target | 1 % |

The pair keeps W/L = 2, and L is the smallest on a 0.1 µm grid that gives the threshold term 70 % of the target (W·L ≥ 4.2 µm²). The signed-off cell measured 0.66 % sigma (doc/lta.md).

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
| 1 (fF) | 22.1 | 20.2 | 20.6 | 23.8 | 22.4 |
| 2 (fF) | 67.1 | 64.4 | 63.8 | 70.5 | 67.9 |
| 3 (fF) | 112.1 | 108.6 | 107.1 | 117.3 | 113.4 |
| 4 (fF) | 157.1 | 152.9 | 150.4 | 164.1 | 158.9 |

Each layer adds about 45 fF. Most of it is the gate-to-channel capacitance of the conducting pair device below, whose gate sits on a rejected input at VDD while its channel rides up with the path. The booster's M5 adds about 7 fF to every input node, its gate being six times the area of the first booster's.

### Decision voltage

The decision voltage is the peak of the selected input, from a transient of one cell with a 1 % split. The same cell decides at every layer, since the layer above holds its OUT at VSS, so the peak depends on the current and not on the layer. A larger path capacitance slows the ramp and lowers the peak a little, so the lone cell's value is the upper one.

| current | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 µA (V) | 0.633 | 0.717 | 0.600 | 0.624 | 0.509 |
| 2 µA (V) | 0.680 | 0.754 | 0.663 | 0.660 | 0.570 |
| 5 µA (V) | 0.764 | 0.822 | 0.776 | 0.725 | 0.678 |
| 10 µA (V) | 0.854 | 0.896 | 0.895 | 0.795 | 0.792 |
| 20 µA (V) | 0.977 | 0.994 | 1.051 | 0.891 | 0.945 |

### Decision time

The decision time of layer k runs from RST[k] falling to the rejected input crossing the sense threshold Vsense, which is when the stagger can release the next layer. Both inputs charge at I/Ck, and a split δ too small to separate them by ηVT during the ramp adds a regeneration time with the time constant Ck·ηVT/I.

t[k] = Ck·Vsense/I + (Ck·ηVT/I)·ln(max(1, ηVT/(δ·Vdec)))

The tables give the 10 % step of the select bench and the 0.1 % split of a tied sibling.

| ss_cold | 1 µA step | 1 µA tie | 5 µA tie | 10 µA step | 20 µA tie |
|---|---|---|---|---|---|
| layer 1 (ns) | 26.1 | 28.0 | 5.6 | 2.6 | 1.4 |
| layer 2 (ns) | 83.2 | 89.5 | 17.8 | 8.3 | 4.4 |
| layer 3 (ns) | 140.4 | 150.9 | 30.1 | 14.0 | 7.5 |
| layer 4 (ns) | 197.5 | 212.4 | 42.4 | 19.8 | 10.6 |

| sum of the four layers | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 µA, tie (ns) | 560 | 481 | 532 | 607 | 649 |
| 10 µA, step (ns) | 51.0 | 44.7 | 45.8 | 57.0 | 56.7 |
| 20 µA, tie (ns) | 27.7 | 23.9 | 26.1 | 30.2 | 31.9 |

At 10 µA the four layers decide within 57 ns at every corner, which leaves about 40 ns inside the 100 ns settling row for the boost to the rail and the stagger logic. The larger M5 of the sharp booster costs about 10 ns of that against the first booster. At 1 µA the tree needs about 0.5 µs to 0.65 µs, so the read time of the tree is set by the 1 µA case. The slowest corner is ff_hot, not ss_cold, because the sense threshold rises with the supply. The formula leaves out the booster. In the three-cell tree of `layer_two` at tt with 1 µA against 1.1 µA, as test_sharp_booster_leaves_the_one_microamp_decision_alone runs it, layer 2 decided in 88.3 ns with the reference's VREF and in 92.0 ns with the booster tails off, against 95.4 ns predicted. The first booster had cut the same decision from 82.0 ns to 55.6 ns by its leak (D1).

## Stagger sense threshold

Each tree node drives one sense inverter, and a layer has decided when every cell of it has one input above the inverter's threshold. One inverter per input keeps the two inputs of a cell equally loaded. The threshold must lie above the highest voltage that a selected input reaches, so that no cell is reported before it has decided and a selected leaf still reads low on WIN while layer 4 decides. We take that as Vsel,max[1] = Vdec at 20 µA + 3·drop,max, plus 0.1 V. Below VREF a rejected input climbs by its own current only, so the threshold is kept as low as that bound allows. The study keeps the NMOS at 0.6/0.45 µm and takes the narrowest PMOS, on a 0.1 µm step of W at L = 0.45 µm, whose threshold clears the bound at every corner. That is 0.9 µm.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| lowest allowed (V) | 1.249 | 1.266 | 1.323 | 1.163 | 1.217 |
| sense threshold (V) | 1.421 | 1.292 | 1.340 | 1.518 | 1.563 |
| VREF of the reference minus threshold (V) | −0.043 | 0.135 | −0.114 | −0.033 | −0.258 |

The bound is tightest at ss_hot (17 mV to spare) and at ss_cold (26 mV). At every corner but ss_cold VREF lies below the threshold, so the booster carries a rejected node over it. At ss_cold the node climbs the last 0.135 V by its own current. The inverter's threshold follows the supply, which costs time at the fast corners (Decision time).

## Booster

The booster on each input is a PMOS pair, M5 with its gate on IN and M6 with its gate on VREF, on a common tail. The tail is M8, a mirror output of the reference's tail diode with its gate on BIAS, switched by M7 while RST is low. Below VREF, M5 takes the tail and dumps it to VSS, and above VREF, M6 delivers it into IN. The tail is a copy of the reference's standing current, 0.98 µA to 2.50 µA over the locked corners (1.02 µA to 2.43 µA at the crossings), where the first booster ran 15 µA to 47 µA through a switch across the full supply.

What matters is the knee, the IN voltage at which the booster current reaches 1 % of the input current, 10 nA at 1 µA and 200 nA at 20 µA. It is found by a DC sweep of IN on one booster with RST low, VREF and BIAS from the reference. For a pair in weak inversion, with M6 at a width ratio r of M5 and slope factor η, the knee lies

VREF − Vknee = ηVT·ln(r·(Itail/(0.01·Iin) − 1))

below VREF. M5 carries the whole tail at the knee, so M5's inversion sets how far the knee falls below this law. The study takes the narrowest M5, from 1 µm to 8 µm at L = 0.5 µm, whose knee for 1 µA lies within 1.5·ηVT of the law at the largest tail of every corner. That is 6 µm. M6 is kept at 1/0.5 µm, because its channel forms and vanishes as a rejected input passes VREF, and the charge that this draws from VREF grows with its area (Reference load). In a trial run of `reference_charge` at tt with both pair devices at 4/0.5 µm, M6 drew 5.4 fC, almost four times the 1.47 fC below.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tail current (µA) | 1.64 | 1.45 | 0.98 | 2.50 | 1.69 |
| VREF − knee at 1 µA (V) | 0.145 | 0.113 | 0.150 | 0.144 | 0.186 |
| weak-inversion law (V) | 0.129 | 0.095 | 0.155 | 0.109 | 0.183 |
| excess over the law (ηVT) | 0.41 | 0.59 | −0.10 | 1.21 | 0.05 |
| gm/Id of M5 over its weak-inversion value | 0.61 | 0.54 | 0.83 | 0.45 | 0.73 |
| inversion coefficient of M5 | 1.0 | 1.6 | 0.25 | 2.7 | 0.5 |

Note that M5 is in weak inversion only at the hot corners. At the cold corners with the largest tails it runs in moderate inversion (inversion coefficient up to 2.7 at ff_cold), even at 6 µm. True weak inversion at 2.5 µA would need M5 about ten times wider, which would add tens of femtofarads to every input node. The knee is still within 1.21·ηVT of the law at every locked corner and crossing, against 0.5 V to 1.1 V below VREF for the first booster. The slope factor here is that of M5 at 1 nA with its source at VDD, so the gm/Id ratio may read low where the tail node sits well below VDD.

The boost of a rejected input of the lone cell, from VREF to 0.95·VDD, with the rejected input 10 % above the selected one, takes the following.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| at 1 µA (ns) | 23.0 | 19.0 | 25.8 | 20.9 | 28.0 |
| at 20 µA (ns) | 3.1 | 2.5 | 3.6 | 2.9 | 3.9 |

Near the rail the tail source keeps 91 % to 95 % of its current into an input held at 0.95·VDD, since M8 is wide enough to stay out of its linear region there. The first booster kept 6.6 % to 14 %.

## VREF bound of each layer

Hazard R3 of the review table and the architecture give the bound VREF[k] ≥ Vsel,max[k] + (VREF − Vknee). Vsel,max[k] = Vdec(Iin) + (4 − k)·drop(Iin) is the highest selected-node voltage of layer k while layer 4 decides, with Vdec the lone cell's peak at Iin against 1.01·Iin and the drop at Iin and the corner. The knee distance is the one measured for that input current, so the study takes the bound of each layer as the larger of its values at 1 µA and at 20 µA.

| layer 1 | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Vsel,max at 1 µA (V) | 0.638 | 0.721 | 0.608 | 0.627 | 0.515 |
| VREF − knee at 1 µA (V) | 0.145 | 0.113 | 0.150 | 0.144 | 0.186 |
| bound at 1 µA (V) | 0.784 | 0.833 | 0.758 | 0.772 | 0.702 |
| Vsel,max at 20 µA (V) | 1.079 | 1.079 | 1.223 | 0.956 | 1.074 |
| VREF − knee at 20 µA (V) | 0.007 | −0.005 | −0.036 | 0.034 | 0.015 |
| bound at 20 µA (V) | 1.086 | 1.073 | 1.187 | 0.990 | 1.089 |

The selected node at 20 µA dominates at every locked corner and crossing. Its knee distance is within ±36 mV of zero, because the 200 nA knee lies where M6 carries a tenth to a fifth of the tail and M6 is a sixth of M5. The bound at 1 µA lies 0.22 V to 0.43 V lower. The layer-1 bound is 0.99 V (ff_cold) to 1.19 V (ss_hot, sf_hot_3v6), and each layer below it is one 20 µA drop lower.

| bound at 20 µA (V) | layer 1 | layer 2 | layer 3 | layer 4 |
|---|---|---|---|---|
| ss_cold | 1.073 | 1.045 | 1.017 | 0.989 |
| ss_hot | 1.187 | 1.130 | 1.073 | 1.015 |

## Booster reference

The tree uses one reference that meets the layer-1 bound, since that needs no ladder. It is a stack of four 0.3/50 µm PMOS devices with their gates on VSS, feeding one long diode-connected hv NMOS (MB). A copy of that diode (MC) draws the same current from the tail diode MT, a 0.5/1.5 µm PMOS diode, whose gate is BIAS. Every booster's M8 mirrors MT at twelve times its W/L, so the tails follow the reference's current. The study takes the shortest diode, on a 2 µm step from 10 µm to 200 µm, that puts VREF at least the knee row's margin above the layer-1 bound at every locked corner and crossing. That is 50 µm. The margin, 25 mV, is the knee row's min in signoff/lta.toml, which the study reads and checks against three sigma of the knee. The knee's sigma is 7.1 mV, of which 6.9 mV is the booster pair's threshold difference (M6 at 1/0.5 µm gives most of it) and 1.8 mV the reference diode's threshold, which moves VREF for every booster of a block at once.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| VREF (V) | 1.378 | 1.427 | 1.226 | 1.484 | 1.305 |
| layer-1 bound plus margin (V) | 1.111 | 1.098 | 1.212 | 1.015 | 1.114 |
| excess (V) | 0.267 | 0.329 | 0.014 | 0.469 | 0.191 |
| standing current with the bias branch (nA) | 303 | 283 | 170 | 491 | 294 |
| share of the 1 µA idle row | 30 % | 28 % | 17 % | 49 % | 29 % |
| knee for 1 µA (V) | 1.233 | 1.315 | 1.077 | 1.340 | 1.118 |
| knee for 20 µA (V) | 1.371 | 1.433 | 1.261 | 1.451 | 1.290 |
| knee margin over Vsel,max (V) | 0.292 | 0.354 | 0.038 | 0.494 | 0.215 |
| leak into a layer-1 selected node (% of input) | 0.001 | 0.000 | 0.626 | 0.000 | 0.020 |

At the crossings VREF is 1.149 V (fs_hot_3v0) to 1.577 V (sf_cold_3v6), the knee margin 0.055 V (fs_hot_3v0) to 0.500 V, and the leak at most 0.489 % (fs_hot_3v0). The leak is highest where the margin is least, and it stays under 1 % of the input at 1 µA and 20 µA everywhere. The reference runs in reset as well, so its standing current, now with the bias branch, counts in the idle row, at most 49 % of it at ff_cold and 48 % at sf_cold_3v6.

The reference does not track the bound. The bound rises with temperature, from 1.07 V at ss_cold to 1.19 V at ss_hot, because the pair's decision voltage at 20 µA rises. One diode fed by the PMOS stack falls with temperature, from 1.43 V to 1.23 V, because both the diode's threshold and the stack's current fall, and it rises with the supply through the stack. The study therefore sets VREF at the hot corners, and VREF lies 0.35 V to 0.50 V above the bound at the cold corners and crossings. A rejected input must climb that far by its own current before its booster takes over. The study keeps that climb within the decision itself: at 1 µA, a layer-4 input climbs from its decision voltage to VREF in 94 ns to 141 ns, against 212 ns to 284 ns for the layer-4 decision with a tie. A reference that follows the selected node would be a replica of one pair finger at the density of 20 µA, which needs 2 µA to 5 µA and so must be driven while RESET is low and held on the decoupling capacitor while it is high. That is left to the tree issue, and the case stands in the review table (P13).

## Reference load

The booster gates load the reference. As a rejected input passes VREF, the channel of its M6 forms and draws charge from VREF, and when RESET rises the channel vanishes and the charge returns. M8's drain swings when M7 switches, which kicks BIAS through M8's gate-drain capacitance. The study measures both on a lone cell with 10 µA and 11 µA inputs on ideal sources at the reference's levels, as the integral of each source's current over 30 ns from 1 ns before each edge of RST.

| charge of one booster (fC) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| VREF, comparison | −1.47 | −1.03 | −1.23 | −1.76 | −1.97 |
| VREF, RESET rising | 1.42 | 0.97 | 1.21 | 1.72 | 1.96 |
| BIAS, comparison | 0.94 | 0.73 | 0.77 | 1.11 | 1.09 |
| BIAS, RESET rising | −0.88 | −0.73 | −0.74 | −1.04 | −1.06 |

A negative charge is pushed into the source. The comparison therefore raises VREF, which moves the knee away from the selected nodes, and RESET rising lowers it by the same amount. BIAS moves the other way, falling when RESET falls, which raises the tails at the start of a comparison and lowers the knee. For one reference serving the 30 boosters of the tree the totals are the following.

| one reference, 30 boosters | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| VREF charge (fC) | 44 | 31 | 37 | 53 | 59 |
| BIAS charge (fC) | 28 | 22 | 23 | 33 | 33 |
| VREF capacitor for a 10 mV step (pF) | 4.4 | 3.1 | 3.7 | 5.3 | 5.9 |
| BIAS capacitor for a 10 mV step (pF) | 2.8 | 2.2 | 2.3 | 3.3 | 3.3 |
| return of one edge's charge by the standing current (ns) | 145 | 109 | 218 | 107 | 202 |

The first booster drew 67 fC to 86 fC from VREF (D8). The smaller M6 cuts this to 31 fC to 59 fC. The tree should decouple VREF with 6 pF and BIAS with 3.3 pF, as MIM capacitors over the cells. The charge is capacitive, so the step of one comparison is undone when RESET rises. With these capacitors we expect VREF to stay within 10 mV of its level whatever the RESET-high time, so that the shortest RESET-high time is the cell's own reset (RESET-high time, 30 ns). That has not been simulated on a tree. Without them the charge has to be returned by the standing current, which takes 107 ns to 218 ns after every edge. A driver that is on while RESET is low would not help the edge that matters, because the rising edge, which lowers VREF, comes as the driver turns off. The tree issue builds the capacitors and a bench on VREF and BIAS at every falling RESET.

## Booster variants and the knee row

The random fault draw of the last review left booster M5 at half and at twice its W and M6 at half its W passing every lta row (S1). The study measures each against the knee row. M5 at half its W moves the knee towards the selected nodes by about ηVT·ln 2 (26 mV to 38 mV), and M5 at twice its W or M6 at half its W move it away.

| knee margin (V) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| design | 0.292 | 0.354 | 0.038 | 0.494 | 0.215 |
| M5 at half its W | 0.246 | 0.314 | −0.010 | 0.448 | 0.162 |
| M5 at twice its W | 0.330 | 0.387 | 0.080 | 0.532 | 0.261 |
| M6 at half its W | 0.326 | 0.388 | 0.087 | 0.518 | 0.252 |

M5 at half its W fails the knee row's 25 mV at ss_hot (−10 mV) and at two crossings (sf_hot_3v0 and fs_hot_3v0), so the fault booster_pair_unequal, which is that variant, is predicted to be caught at ss_hot. The other two variants only delay the boost. At 1 µA, M5 at twice its W lengthens the lone cell's boost from VREF to 0.95·VDD from 23.0 ns to 27.7 ns at tt (25.8 ns to 31.5 ns at ss_hot), mostly through its larger gate on IN, and M6 at half its W lengthens it by less than 1 %. The lta settle row at 10 µA settles in under 10 ns of its 100 ns and cannot see either. Both stay listed as survivors until a tree bench at 1 µA is shown to catch them. These boost times are from a run of `boost_time` with the variant booster at the same commit, outside the study.

## Node capacitance and the wider-M1 fault

The node capacitance of the lone cell is the common-mode capacitance of INA and INB, built from the device capacitances of an ngspice operating point (the PSP intrinsic matrix, the overlap and the junction capacitances of every device) with both inputs at 0, Vdec/2 and Vdec, and averaged by Simpson's rule. At tt it is 16.3 fF per input. The bench's mirror output adds 0.78 fF.

The fault pair_double_width doubles the W of M1 (drain INA, gate INB).

| term | cell alone | with the bench mirrors |
|---|---|---|
| extra drive on INA, −ηVT·ln 2/Vdec | −3.2 % | −3.2 % |
| extra capacitance, ΔC(INB)/C − ΔC(INA)/C | +44.2 % | +42.2 % |
| predicted shift | +41.1 % | +39.0 % |

The capacitance term dominates, so the fault moves the trip point of INB upwards, far outside the ±1 % window of offset_nominal. The two terms would cancel only near 230 fF. The bisection in tests/test_sizing.py gives +27.6 % at tt with the bench's mirrors, so the model overpredicts by a factor of 1.4 (P3 of the review table). The first booster's smaller node (9.35 fF) gave +68.1 % against +36.7 %, a factor of about two. The study makes two checks that narrow the cause. A two-node model with the same capacitances and weak-inversion pair devices, integrated with numpy (`two_node_trip`), gives +35.9 %, so the devices' non-linearity explains little of it. The charging slopes of the faulted cell with 5 µA on both inputs, between 0.1 V and 0.3 V, give +4.90 fF on INB and +1.05 fF on INA over the clean cell's 14.34 fF, against +7.05 fF and −0.17 fF from the operating point, so part of the doubled gate capacitance is shared between the two inputs. The cause is not settled, and the test holds the prediction to a factor of two. rodmin/extracted.py adds the extracted wiring to the prediction after each lta run (doc/lta.md).

## Booster fault of the tree

The fault booster_gate_tied_off ties the gate of the tail device M7 to VDD in the booster cell, so no booster of the tree ever pulls. A rejected leaf still climbs to the rail through its input mirror, but an inner rejected node is the source of the conducting pair device of the cell below, whose gate and drain sit near VDD. Without its booster that node stops at VDD minus the device's threshold with body effect. The study takes the stop from an operating point of one cell with both inputs at VDD and 1 pA out of OUT.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| stop of an inner rejected node (V) | 2.58 | 2.17 | 2.43 | 2.79 | 3.04 |
| 0.95·VDD (V) | 3.14 | 2.85 | 2.85 | 3.42 | 3.42 |

The inner node stays below the rail criterion at every corner, so the settle bench of tree16, which judges labelled inner nodes against the rails, reports the whole window and the settle row fails. The prediction is that the fault is caught at every corner, however long the window.

## RESET-high time

The reset time is taken from an ngspice transient at ss_cold. A decision at 20 µA against 22 µA is followed by RST high, and the time is measured until both inputs are within 5 mV of their reset level and the two booster tail nodes agree within 5 mV. It took 13.3 ns, and reset_high_ns is twice that, rounded up to 5 ns, which gives 30 ns. Note that the inputs keep their current during reset, so the reset level is the input current times the on-resistance of M3 (48.7 mV at 20 µA), not VSS.

## Comparisons with ngspice

Each kind of prediction is compared once with a second simulation or a hand calculation in tests/test_sizing.py. The results are from the same runs at 480eb4a, read out with the tests' own decks.

| prediction | compared with | at | tolerance | result |
|---|---|---|---|---|
| Vdec | a diode-connected pair device at 5 µA | tt | 30 % | 0.764 V against 0.783 V |
| λ and η of the pair device | finite differences of ID over VDS and VGS | tt | 20 %, 10 % | 0.102 V⁻¹ and 1.348 against 0.102 V⁻¹ and 1.348 |
| drop | the cell with 20 µA into INA | ss_hot | 25 % | 57.3 mV against 58.0 mV |
| tail split | the booster current into IN with both pair gates at VSS, against the tail times W6/(W5 + W6) | tt | 15 % | 0.235 µA against 0.251 µA |
| node capacitance of the lone cell | the charging slope from 0.3 V to 0.5 V | tt | 25 % | 15.6 fF at 0.4 V against 13.1 fF |
| path capacitance of layer 2 | the charging slope of a layer-2 input in a three-cell tree | tt, 5 µA | 25 % | 67.1 fF against 59.4 fF |
| decision time of layer 2 | the same transient, 0.1 % split | tt, 5 µA | factor 2 | 20.9 ns against 26.7 ns |
| decision voltage | the layer-2 peak in the same transient | tt, 5 µA | 0.1 V | 0.764 V against 0.771 V |
| sense threshold | the square law fitted through two operating points of each device | tt | 0.1 V | 1.405 V against 1.421 V |
| VREF | the reference's diode alone at the current of its PMOS stack | tt | 5 mV | 1.378 V against 1.378 V |
| knee | the weak-inversion law with M5's slope factor in place, at a 50 nA tail and a 1 nA knee | tt | 10 mV | 68.6 mV below VREF against 73.9 mV |
| boost time | the same transient with the booster tails off, whose ratio follows (1.1·Iin + Itail)/(1.1·Iin) | tt, 1 µA | 25 % | 2.32 against 2.49 |
| charge drawn from VREF | the step of a 1 pF capacitor in place of the VREF source when RST falls | tt | 20 % | 2.93 fC against 2.93 fC for the cell |
| stop of an inner rejected node | the three-cell tree with the tails tied off, 150 ns | tt, 10 µA | 0.3 V | 2.58 V against 2.33 V |
| pair_double_width shift | a bisection of INB | tt | factor 2 | +39.0 % against +27.6 % |
| decision time formula | a hand calculation | | exact | pass |
| reference load | a hand calculation of two made-up corners | | exact | pass |
| booster leak at the VREF bound | the booster with VREF at the layer-1 bound and its input at Vsel,max (a listed miss with the first booster, D1) | ss_cold | factor 2 | 10 nA against 10.2 nA at 1 µA, 0.2 µA against 0.203 µA at 20 µA, at 1c0d889 with the test added back |

The knee comparison uses a small tail, so that M5 is in weak inversion. A factor of two in the tail would move the law by ηVT·ln 2, 24 mV, and a swapped pair would put the knee above VREF, so the 10 mV tolerance catches both. In the three-cell tree the booster no longer shortens a 1 µA decision by its leak, and the test holds the decision with the booster within 5 % of the one with the tails off (88.3 ns against 92.0 ns).

The searches are tested past their ends. A sense PMOS one step narrower, a reference diode one step shorter and an M5 one step narrower each miss their bound at one corner or more, and bounds of 3 V, which no size reaches, raise an error. A missing ngspice, a missing kit file, a garbled mismatch file, an unparsed result line and a missing or garbled knee row raise an error.
