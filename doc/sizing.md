# Sizing study

The LTA cell is a cross-coupled pair of sg13_hv_nmos devices (M1, M2) with two reset devices (M3, M4) and a keeper booster on each input. The keeper is an inverter (MN, MP) on the input and two PMOS devices in series from VDD to the input, the switch MS with its gate on RST and the pull-up MK with its gate on the inverter's output S. The tree stacks 15 cells in four layers and releases each layer a fixed delay after every cell below it has one S low. The package rodmin/sizing/ holds the design equations in sympy (equations.py), evaluates them with numpy on figures from short ngspice runs of the kit's hv models, and writes build/sizes.json and build/spice/study.spice. Its modules follow the topics below: the cell (cell.py), the keeper (keeper.py), the tree layers and the stagger (tree.py), single kit devices (kit.py), the decks (decks.py) and the study's steps (study.py). `make sizes` runs it, and the netlister and the drawing code read the sizes from build/sizes.json. The ngspice runs go through rodmin/spice.py, which writes each deck into a fresh folder, holds ngspice to one thread and fails on a missing result.

Every figure below was made by the run `python3 -m rodmin.sizing build/sizes.json build/spice/study.spice` (`make sizes`) at commit 624c660, on schematic netlists without extracted wiring, in 10 min 25 s on one thread. The run is deterministic, so the study inside `bash .ci/run` repeats it. The inputs are fed through the same 2/2 µm PMOS mirrors as the benches. The knee figures cover the five locked corners and the ten corner crossings of the lta block that differ from them in process, supply or temperature (signoff/lta-crossings.toml), and the tree figures the five locked corners. The comparisons with ngspice are the tests of tests/test_sizing.py (Comparisons with ngspice).

The study runs its independent ngspice runs side by side, each on one thread, from one pool that the corners, layers and splits of every step and the tree16 runs share (rodmin/sizing/pool.py), so that no more runs are active at once than the pool has workers. The searches over the inverter and keeper widths and the rounds of the release loads keep their order, and only the runs of each trial are spread over the workers. The pool has one worker for each core by default, and `python3 -m rodmin.sizing --jobs N SIZES PARAMETERS` or `make sizes JOBS=N` sets another count. At commit 1cba847 on 8 cores, the run with `--jobs 1` took 31 min 35 s of wall time and 31 min 34 s of user and system time, and the run on all cores 9 min 43 s of wall time and 37 min 18 s of user and system time. cmp found their build/sizes.json and build/spice/study.spice byte for byte the same, and the same as those of the study before the pool (b30257c). Note that other ngspice runs loaded the machine during both runs, so the times are only a guide. The study at commit b494f2a, whose read cases run at the select bench's options, was run once more with `--jobs 1` (30 min 56 s of wall time, 27.0 thread-minutes), and its output matched that of the parallel study in the clean-clone CI run at the same commit (30.7 thread-minutes) byte for byte.

## Sizes

| key | value | note |
|---|---|---|
| pair | W 3 µm, L 1.5 µm, 4 fingers | from the offset budget |
| reset | W 0.6 µm, L 0.45 µm | |
| keeper_inverter | NMOS 0.6/0.45 µm, PMOS 0.95/0.45 µm | MN and MP, the narrowest PMOS whose knee clears the selected nodes by the knee row's margin |
| keeper_switch | W 0.5 µm, L 0.45 µm | MS, on while RST is low |
| keeper_pullup | W 0.5 µm, L 0.45 µm | MK, the narrowest whose predicted settle time meets the settle row |
| release_delay_ns | 6.5 | from a layer's last decision to the release of the next |
| reset_high_ns | 5 | shortest RESET-high time of the lta cell |

W is the total width of all fingers, as the kit's device takes it. The keeper needs no reference, so the tree carries no VREF or BIAS, and the reference and sense cells of the sharp booster are gone.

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
| Vdec at 5 µA (V) | 0.762 | 0.819 | 0.773 | 0.724 | 0.676 |

The budget is set at the lowest Vdec (ff_hot), where the threshold term is largest.

| term | sigma |
|---|---|
| pair threshold, 3.3 mV per device | 0.69 % |
| gate area of the pair, kit W and L mismatch | 0.32 % |
| predicted cell offset | 0.76 % |
| reserve for charge injection of M3/M4 and the keepers | 0.65 % |
| target | 1 % |

The pair keeps W/L = 2, and L is the smallest on a 0.1 µm grid that gives the threshold term 70 % of the target (W·L ≥ 4.28 µm²).

## Drop per layer

The drop of a conducting pair device is I/gds, with gds taken at VDS = 0 and the gate at VDD of each corner. The specification names the slow cold corner, where the drop is 28.2 mV at 20 µA. The largest drop is at ss_hot (drop,max = 57.3 mV).

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| drop at 10 µA (mV) | 17.1 | 14.1 | 28.7 | 10.9 | 21.5 |
| drop at 20 µA (mV) | 34.1 | 28.2 | 57.3 | 21.7 | 43.0 |

## Keeper booster

The keeper senses its input with the inverter MN, MP. While RST is low, MS is on, and once IN passes the inverter's threshold, S falls, MK turns on and the node is pulled to VDD. Below the threshold MK is off, and a selected node receives only its off current. While RST is high MS is open, so the keeper never fights M3 or M4. MS sits on the VDD side, so that the RST edge couples into the node between the two devices (KEEP) and not into IN.

### Knee

The knee is the IN voltage at which the keeper's current into IN reaches 1 % of the input current, 10 nA at 1 µA and 200 nA at 20 µA. It is found by a DC sweep of IN on one keeper with RST low, and the booster bench of lta measures it the same way. It lies a little below the inverter's threshold, where S has fallen far enough to turn MK on.

The knee must sit above Vsel,max[k] = Vdec(Iin) + (4 − k)·drop(Iin), the highest selected-node voltage of layer k while layer 4 decides, for 1 µA and 20 µA. Vdec is the lone cell's peak at Iin against 1.01·Iin. The 20 µA node of layer 1 is the highest at every corner. The study keeps MN at 0.6/0.45 µm and takes the narrowest MP, on a 0.05 µm step of W at L = 0.45 µm, whose knee clears every layer's selected node by the knee row's margin at every locked corner and crossing. That is 0.95 µm. The knee rises with MP, so no higher knee is taken than the margin needs, because below the knee a rejected node climbs by its own current.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Vsel,max of layer 1 at 1 µA (V) | 0.638 | 0.720 | 0.608 | 0.627 | 0.515 |
| Vsel,max of layer 1 at 20 µA (V) | 1.071 | 1.072 | 1.219 | 0.950 | 1.067 |
| knee for 1 µA (V) | 1.292 | 1.252 | 1.224 | 1.331 | 1.145 |
| knee for 20 µA (V) | 1.340 | 1.265 | 1.282 | 1.387 | 1.326 |
| inverter threshold (V) | 1.436 | 1.302 | 1.352 | 1.535 | 1.582 |
| detection level, S at VDD/2 (V) | 1.427 | 1.296 | 1.347 | 1.524 | 1.570 |
| knee margin (V) | 0.269 | 0.193 | 0.064 | 0.437 | 0.259 |
| sigma of the knee (mV) | 9.7 | 8.9 | 9.5 | 10.2 | 12.2 |

At the crossings the margin is 80.5 mV (fs_hot_3v0) to 451 mV (sf_cold_3v6). The margin is least at the hot corners with the low supply, where the 20 µA decision voltage and the drop are highest. The threshold follows the supply, so the fast corners with the high supply carry the most margin, and there a rejected input climbs farthest on its own current before detection. That lengthens every decision at ff_hot (Decision time).

### Knee mismatch

The knee moves with the thresholds of MN and MP as (gm_n·ΔVtn − gm_p·ΔVtp)/(gm_n + gm_p) and with MK's threshold divided by the inverter's gain. The study takes gm and gds of MN and MP from an operating point at the 20 µA knee and σ(Vth) of each device from the kit's mismatch library. The sigma is 8.9 mV to 12.2 mV over the locked corners and 8.9 mV to 11.4 mV over the crossings, largest at ff_hot, where the inverter's gain at the knee is lowest (1.5). Any of the tree's 30 keepers can sit on a selected path, so the knee row asks for four sigma, 50 mV (the review's F1). The study refuses a row minimum below four times its largest sigma.

### Knee window

The knee margin bounds the knee from below only, and its clean value spans 64 mV to 437 mV over the locked corners, so a fault that raises the knee stays inside it (the review's H3). The project's knee_window row therefore holds the knee itself. At each corner the booster bench's knee for 1 µA and for 20 µA must lie within a window of four knee sigmas plus the study's error of its own knee at that corner.

The study's knee is a DC sweep of the schematic booster, the same sweep as the bench's, so its error comes from what the schematic leaves out. The DC knee only sees the wiring's resistance, and the inverter's crossing current, about 50 µA at the tt knee, drops some millivolts on the rails. The study sweeps the knee twice more, once with 100 Ω in the booster's VDD and once with 100 Ω in its VSS, adds the two moves of each knee, takes the larger current and adds one 1 mV sweep step. In the clean-clone CI run at 3503b74 Magic extracted 10.3 Ω from the drawn booster's VDD to MP and 29.7 Ω from its VSS to MN, so 100 Ω covers the larger by over three times. The VSS move at tt is 3.57 mV at 20 µA, against 3.46 mV from the crossing current times 100 Ω times gm_n/(gm_n + gm_p) (test_knee_error_against_the_crossing_current).

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| study's error of the knee (mV) | 6.0 | 4.8 | 3.8 | 9.4 | 6.0 |
| window, four sigma plus the error (mV) | 45.0 | 40.3 | 41.8 | 50.1 | 54.8 |

Over the crossings the error is 4.2 mV to 8.3 mV and the window 41.3 mV to 51.3 mV. The figures of this section and the next are from the study at commit 8b4c80f, and the two moves at tt from the test's deck, run outside the test runner to print them. The extracted booster's knees lie 0.15 mV below to 0.88 mV above the study's in the clean-clone CI run at 3503b74, which had the same sizes. A sweep of the study's deck with both extracted resistances in place at once, run outside the project and not committed, moved the knees by 0.49 mV to 1.58 mV, so the lumped rails overstate the drawn cell's move by up to 2.5 times and the error is conservative.

### Inverter NMOS at twice its W

The planted fault inverter_double_width widens MN in the booster cell, which lowers the knee. The study measures the variant at every corner.

| knee margin (V) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| design | 0.269 | 0.193 | 0.064 | 0.437 | 0.259 |
| MN at twice its W | 0.068 | 0.039 | −0.105 | 0.189 | 0.024 |

The fault fails the 50 mV row at ss_cold, ss_hot and ff_hot, and at the crossings ff_hot_3v0 (−76 mV), sf_hot_3v0 (−80 mV), fs_hot_3v0 (−94 mV), sf_hot_3v6 (33 mV), fs_cold_3v0 (41 mV) and fs_hot_3v6 (11 mV). Its knee also leaves the window, by 3.8 to 5.3 times the window's half-width over every corner and crossing.

### Inverter NMOS at 1.5 times its L

The planted fault inverter_long_nmos gives MN 1.5 times its L, which weakens the inverter's pull-down and raises the knee by 89 mV to 237 mV. The margin grows, so the knee margin row passes, and the fault is aimed at the knee window. The study measures the variant at every corner. The ratio is the knee's larger distance from the study's knee over the window, and the row fails above 1.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| knee margin with MN at 1.5 times its L (V) | 0.424 | 0.279 | 0.196 | 0.603 | 0.495 |
| knee window ratio with MN at 1.5 times its L | 3.60 | 2.21 | 3.32 | 3.46 | 4.32 |

The study predicts the fault caught at every locked corner and at every crossing. The ratio is least at the cold corners with the low supply, ss_cold (2.21) and sf_cold_3v0 (2.53), where the knee moves least. The 0.196 V margin at ss_hot is the review's figure for the same mutant (G3).

## Tree layers

### Path capacitance

When layer k is released, every node on the selected path below it rides up with the layer-k input, one drop apart. The study builds the layer-k cell with its selected path of k − 1 cells below INA and the bench mirror at the leaf, holds the rejected inputs at VDD and the layer above at VSS, and sums the capacitance matrix of an ngspice operating point over the rows of the path nodes and the columns of all moving nodes. The path capacitance has both inputs of the cell moving together, averaged from 0 V to the 5 µA decision voltage. The rejected-path capacitance has the other input held at the selected level (the 10 µA drop) and is averaged from 0 V to the detection level. It holds the gate of the conducting pair device, whose channel the selected sibling has turned on.

| path (fF) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| layer 1, both inputs moving | 10.9 | 10.6 | 11.1 | 10.8 | 11.5 |
| layer 2 | 47.8 | 46.6 | 47.7 | 48.5 | 49.9 |
| layer 3 | 84.8 | 82.5 | 84.3 | 86.1 | 88.3 |
| layer 4 | 121.7 | 118.4 | 120.8 | 123.7 | 126.6 |
| layer 1, rejected | 20.8 | 15.2 | 19.7 | 22.6 | 22.6 |
| layer 4, rejected | 129.0 | 120.7 | 126.4 | 132.7 | 133.5 |

Each layer adds about 37 fF, most of it the gate-to-channel capacitance of the conducting pair device below, whose gate sits on a rejected input at VDD while its channel rides with the path. One input of the lone cell is 10.1 fF at tt in the operating-point matrix, against 16.3 fF with the sharp booster.

### Decision time

The decision time of layer k runs from RST[k] falling until the rejected input's S falls, which is when the stagger can count the cell as decided. The rejected path climbs from VSS to the detection level on its input current and its keeper, and the study integrates C/(Iin + Ikeeper(V)) over the keeper's DC curve, with C the rejected-path capacitance. The charge that the selected sibling's fall pulls through the same gate stands for the common ramp below Vdec. A tied pair adds its regeneration. The small-signal estimate C·ηVT/I·ln(ηVT/(δ·Vdec)) was 3 to 10 times short of a transient, so the study measures the regeneration, as the decision with a 0.1 % split less the one with a 10 % step, on a lone cell (layer 1) and in a three-cell tree (layer 2) at 1, 5, 10 and 20 µA. It carries it to layers 3 and 4 by the power of the path capacitance that joins layers 1 and 2 (0.50 to 0.64 over the corners and currents).

| layers 1 to 4 (ns) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 µA, 10 % step | 28.5, 77.9, 127.3, 176.7 | 19.4, 64.3, 109.1, 153.9 | 25.8, 72.3, 118.7, 165.2 | 32.2, 84.7, 137.2, 189.7 | 32.0, 84.2, 136.5, 188.8 |
| 1 µA, 0.1 % tie | 37.1, 99.6, 158.4, 215.7 | 26.2, 81.3, 133.4, 184.4 | 36.3, 99.1, 157.4, 214.0 | 39.7, 103.4, 163.8, 222.9 | 43.0, 112.5, 177.3, 240.2 |
| 10 µA, 10 % step | 2.9, 8.0, 13.1, 18.2 | 2.0, 6.5, 11.0, 15.6 | 2.6, 7.4, 12.1, 16.9 | 3.4, 8.8, 14.3, 19.7 | 3.4, 9.0, 14.7, 20.3 |
| 10 µA, 0.1 % tie | 5.1, 12.8, 19.6, 26.0 | 3.7, 10.3, 16.1, 21.8 | 5.4, 13.4, 20.3, 26.8 | 5.2, 12.8, 19.7, 26.3 | 6.2, 15.2, 23.1, 30.6 |

| sum of the four layers | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 µA, tie (ns) | 511 | 425 | 507 | 530 | 573 |
| 10 µA, step (ns) | 42.2 | 35.1 | 39.0 | 46.1 | 47.4 |
| 10 µA, tie (ns) | 63.4 | 51.9 | 65.8 | 63.9 | 75.2 |
| 20 µA, tie (ns) | 35.3 | 28.7 | 37.0 | 34.9 | 42.3 |

The slowest corner is ff_hot, because the detection level rises with the supply. At 10 µA the ties cost 17 ns to 28 ns over the steps.

Note that the layer-1 decision with a step is short of a lone cell's transient by 0 % to 20 %, most at ss_cold, where the rejected-path capacitance rises late because the pair device's threshold is highest. At 1 µA the study gives 19.4 ns at ss_cold against 24.3 ns measured, 28.5 ns against 28.6 ns at tt, 25.8 ns against 27.4 ns at ss_hot and 32.0 ns against 32.6 ns at ff_hot, and at 5 µA 3.9 ns, 5.8 ns, 5.3 ns and 6.8 ns against 5.2 ns, 6.2 ns, 6.1 ns and 7.5 ns. These runs were made outside the study with `lone_decision` at commit 624c660. A model with nine samples of the rejected-path capacitance was 10 % to 20 % short everywhere, so the missing charge is not the averaging. The real tree releases each layer from its own detection, so this error reaches only the read time and the settle prediction, which must carry it (P19).

## Stagger

### Climb and coupled charge

Once a rejected input's S falls, its keeper carries the whole path to the rail. The study runs the layer-k cell with its path below INA, the other input at VSS and the leaf at 1 µA, and takes the time from S falling through VDD/2 until every node of the path is at 0.95·VDD. Each node of the path has its own keeper, so the climb hardly grows with the layer.

While the rejected input climbs, the gate of the conducting pair device couples charge into the selected path, which the reset devices of the layer above, still on, drain to VSS. The study takes the coupling capacitance from the rejected INB to INA and OUT from operating points of one cell with INB from the knee to VDD, and bounds the step on the selected path by putting all the charge on the path at once. The drain time is the Elmore time constant of the selected path, with the reset device's and the conducting pair devices' on-resistance and each node's capacitance, times ln(step/allowed). The allowed residual is 1 % of the 1 µA decision voltage, a tenth of the 10 % step.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| climb after detection, layers 1, 2, 3 at 1 µA (ns) | 1.61, 1.86, 1.86 | 1.75, 2.09, 2.10 | 2.40, 2.86, 2.89 | 1.11, 1.26, 1.27 | 1.61, 1.86, 1.89 |
| coupling capacitance (fF) | 20.4 | 19.8 | 19.4 | 21.4 | 21.0 |
| step bound, layers 1, 2, 3 (mV) | 858, 484, 337 | 742, 419, 292 | 723, 409, 285 | 1002, 564, 393 | 1035, 585, 408 |
| Elmore time constant, layers 1, 2, 3 (ns) | 0.14, 0.31, 0.55 | 0.12, 0.26, 0.46 | 0.22, 0.50, 0.88 | 0.10, 0.22, 0.38 | 0.18, 0.40, 0.70 |
| drain, layers 1, 2, 3 (ns) | 0.68, 1.36, 2.19 | 0.54, 1.06, 1.69 | 1.04, 2.10, 3.40 | 0.50, 0.98, 1.57 | 0.93, 1.89, 3.09 |
| climb plus drain, layers 1, 2, 3 (ns) | 2.29, 3.21, 4.05 | 2.29, 3.15, 3.79 | 3.45, 4.96, 6.29 | 1.61, 2.24, 2.84 | 2.54, 3.75, 4.97 |

### Release delay

The release delay is the largest climb plus drain over layers 1 to 3 and the five corners, rounded up to 0.5 ns. That is 6.5 ns, set by layer 3 at ss_hot. The stagger logic's own delay counts inside it. The review found the least delay that still picked right in a two-layer tree to be 1.0 ns to 2.0 ns (F4), against 2.3 ns to 3.5 ns here for layer 1, so the delay carries the bound's margin.

The tree's stagger gives each layer its own delay. The study counts the loads on each layer's release node so that the delay measured on the whole tree16 covers 1.2 times that layer's climb plus drain at every corner (doc/tree16.md, Stagger). The single 6.5 ns figure remains the bound of the model and the basis of the settle prediction above.

### Pull-up and settle prediction

The study predicts the settle time at 10 µA as the four layers' decisions with a tied sibling, plus three release delays, plus the last climb of the layer-4 path at 10 µA. It takes the narrowest switch and pull-up, from 0.5 µm to 4 µm at L = 0.45 µm, whose prediction leaves 20 % of the 100 ns settle row for the stagger logic and the wiring at every corner, and otherwise the narrowest that meets the row itself. No width leaves the reserve.

| keeper W (µm) | 0.5 | 0.75 | 1.5 | 4 |
|---|---|---|---|---|
| predicted settle at ff_hot, with the search's keeper (ns) | 96.7 | 93.1 | 91.1 | 87.7 |

The ties dominate, and a wider keeper buys only its climbs. The study therefore takes 0.5 µm.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| last climb at 10 µA (ns) | 1.79 | 1.98 | 2.76 | 1.27 | 1.83 |
| predicted settle at 10 µA (ns) | 84.7 | 73.4 | 88.0 | 84.7 | 96.5 |

The prediction meets the settle row at every corner on the schematic, with 3.5 ns to spare at ff_hot, which leaves nothing for the extracted wiring or the stagger logic. The review measured 13.6 fF of wiring on each node as worth 20 ns to 30 ns at ff_hot (F5). The settle row of tree16 is therefore at risk, and the tree issue must win time back. The detection level's rise with the supply, the tie regeneration and a delay set for each layer are where to look. A 16-input tree at tt, with every layer released at the study's decision time with a tie plus the delay, settled in 76.0 ns against 84.7 ns predicted (test_settle_prediction_against_a_tree).

## First select family on two layers

Three lta cells from the netlister form a two-layer tree. The loser L is input 0, its sibling 1.1·L, and the other cell holds 1.1·L beside 20 µA. RST1 falls at 1 ns, and RST2 at the study's layer-1 decision time for a 10 % step plus the release delay. The pick is read from the inputs and the S outputs at the end of the run (test_first_family_on_two_layers).

| L | tt | ss_cold | ss_hot | ff_cold | ff_hot (slowest) |
|---|---|---|---|---|---|
| 1 µA | right | wrong (input 2) | right | right | right |
| 5 µA | right | right | right | right | right |
| 18 µA | right | right | right | right | right |

With the sharp booster every case was wrong (E1). With the keeper and the study's delay one case is wrong, at ss_cold and 1 µA. The study's layer-1 decision there is 19.4 ns against 24.3 ns in a lone cell, so layer 2 falls at 26.9 ns, about 0.7 ns before the rejected sibling has climbed and its charge has drained. The case stays in the test as a listed miss (P19). In the tree the stagger releases layer 2 from the cells' own S outputs, so the early release cannot happen there, and the select bench of tree16 judges the real stagger. These results are from the test run at commit 624c660 on the study's sizes.

## Node capacitance and the wider-M1 fault

The fault pair_double_width doubles the W of M1 (drain INA, gate INB). The study takes the node capacitances from the charging slopes of the cell with 5 µA on both inputs, between 0.1 V and 0.3 V, with and without the fault. The slopes give 11.49 fF on each input of the clean cell, and the fault adds 1.16 fF on INA and 5.17 fF on INB. The operating-point matrix gives 10.08 fF and puts −0.17 fF and +7.05 fF on the two inputs, because it does not share the doubled gate between them as the cell does. The bench's mirror output adds 0.78 fF.

| term | cell alone | with the bench mirrors |
|---|---|---|
| extra drive on INA, −ηVT·ln 2/Vdec | −3.2 % | −3.2 % |
| extra capacitance, ΔC(INB)/C − ΔC(INA)/C | +34.8 % | +32.6 % |
| predicted shift | +31.7 % | +29.4 % |

A bisection of INB in tests/test_sizing.py gives +28.4 % at tt with the bench's mirrors, against +29.4 % predicted. The operating-point capacitances would have predicted +63 %, a factor of 2.2, which was the cause of P3. A two-node model with the slope capacitances and weak-inversion pair devices (`two_node_trip`) gives +24.2 %. rodmin/extracted.py adds the extracted wiring to the prediction after each lta run (doc/lta.md).

## Booster fault of the tree

The fault booster_gate_tied_off ties the gate of the pull-up MK to VDD in the booster cell, so no keeper of the tree ever pulls. A rejected leaf still climbs to the rail through its input mirror, but an inner rejected node is the source of the conducting pair device of the cell below, whose gate and drain sit near VDD. Without its keeper that node stops at VDD minus the device's threshold with body effect. The study takes the stop from an operating point of one cell with both inputs at VDD and 1 pA out of OUT.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| stop of an inner rejected node (V) | 2.58 | 2.17 | 2.43 | 2.79 | 3.04 |
| 0.95·VDD (V) | 3.14 | 2.85 | 2.85 | 3.42 | 3.42 |

The inner node stays below the rail criterion at every corner, so the settle bench of tree16, which judges labelled inner nodes against the rails, should report the whole window.

## RESET-high time

The reset time is taken from an ngspice transient at ss_cold. A decision at 20 µA against 22 µA is followed by RST high, and the time is measured until both inputs are within 5 mV of their reset level and both S outputs within 5 mV of VDD. It took 1.15 ns, and reset_high_ns is twice that, rounded up to 5 ns. The inputs keep their current during reset, so the reset level is the input current times the on-resistance of M3 (48.7 mV at 20 µA), not VSS. The keepers' inner nodes are not judged, because they float while RST is high and never agree. After this reset the node on the previously selected side sat at 3.32 V, above the 3.0 V supply, pushed by the RST edge through MS, and on the rejected side at 2.34 V, discharged through MK while IN fell. Both return to VDD when RST falls, and the review measured the memory that this leaves at 0.03 % to 0.04 % of the trip (F7).

The whole tree is reset the same way at every corner after a comparison at the settle bench's currents, and judged by every input, inner node, booster output, release node and layer reset. It took 1.13 ns to 2.26 ns (ss_hot), so reset_high_ns stays 5 ns. The read time t_read comes from the whole tree too (doc/tree16.md, Read time and reset).

## Comparisons with ngspice

Each kind of prediction is compared once with a second simulation or a hand calculation in tests/test_sizing.py. The figures are from the tests' own decks, run at commit 624c660 outside the test runner to print them.

| prediction | compared with | at | tolerance | result |
|---|---|---|---|---|
| Vdec | a diode-connected pair device at 5 µA | tt | 30 % | 0.762 V against 0.783 V |
| λ and η of the pair device | finite differences of ID over VDS and VGS | tt | 20 %, 10 % | 0.102 V⁻¹ and 1.348 against 0.102 V⁻¹ and 1.348 |
| drop | the cell with 20 µA into INA | ss_hot | 25 % | 57.3 mV against 58.0 mV |
| node capacitance of the lone cell | the charging slope from 0.3 V to 0.5 V | tt | 25 % | 9.31 fF at 0.4 V against 11.18 fF |
| path capacitance of layer 2 | the charging slope of a layer-2 input in a three-cell tree | tt, 5 µA | 25 % | 47.8 fF against 50.5 fF |
| decision time of layer 2, 10 % step | the same tree | tt, 5 µA | 25 % | 15.9 ns against 15.9 ns |
| decision time and tie regeneration of layer 3 | an eight-input three-layer tree | tt, 5 µA | 25 %, 30 % | 26.0 ns against 25.3 ns, and 10.0 ns against 11.2 ns |
| decision voltage | the layer-2 peak in the three-cell tree | tt, 5 µA | 0.1 V | 0.762 V against 0.772 V |
| inverter threshold | the square law fitted through two operating points of each device | tt | 0.1 V | 1.420 V against 1.436 V |
| knee sigma | the knee's move with MN's threshold raised by 20 mV, against gm_n/(gm_n + gm_p) of it | tt | 25 % | 13.7 mV against 13.7 mV |
| study's error of the knee | the crossing current at the 20 µA knee times 100 Ω times gm_n/(gm_n + gm_p), against the knee's move with 100 Ω in VSS | tt | 25 % | 3.46 mV against 3.57 mV |
| climb | the path capacitance times the swing over two keepers' mean current and the input | tt, layer 2 | 50 % | 1.86 ns against 1.37 ns |
| coupled step and drain | a layer-2 cell whose INB climbs at 20 µA, OUT held by a reset device | tt | step below its bound, drain within 1.5 | 76 mV against the 484 mV bound, 1.69 ns against 1.36 ns |
| settle at 10 µA | a 16-input tree with each layer released at the study's time | tt | 25 % | 84.7 ns against 76.0 ns, right pick |
| stop of an inner rejected node | the three-cell tree with MK's gate on VDD, 150 ns | tt, 10 µA | 0.3 V | 2.58 V against 2.35 V |
| pair_double_width shift | a bisection of INB | tt | factor 2 | +29.4 % against +28.4 % |
| decision time, tie regeneration, Elmore delay, drain, climb over a keeper curve, knee sigma, knee error, knee window ratio, settle | hand calculations | | exact | pass |

The climb's hand estimate uses the keeper's mean DC current from the knee to 0.95·VDD and one keeper per node, and it is 26 % short, since the keeper near the knee carries much less than its mean. The coupled step's bound assumes no drain during the climb, and the measured step is six times smaller, so the bound is loose and the delay conservative. The drain after the climb is 24 % longer than predicted.

The searches are tested past their ends. An inverter PMOS one step narrower misses the knee row's margin at one corner or more, the keeper one step narrower misses the settle bound, and bounds that no size reaches raise an error. A missing ngspice, a missing kit file, a garbled mismatch file, an unparsed result line, a missing or garbled knee row, a climb outside the keeper's curve, a garbled Elmore ladder and release times out of order raise an error.
