# LTA cell and booster

The LTA cell compares two input currents. During RESET high, M3 and M4 hold INA and INB at VSS and the keepers are switched off. When RST falls, both inputs charge from their currents. The cross-coupled pair M1 and M2 lets the input that rises first pull the other one down, so the smaller input stays low and passes its current to OUT, while the larger input is rejected and rises towards VDD. Each input has a keeper booster. Its inverter MN, MP senses the input, and once a rejected input passes the inverter's threshold, S falls and the pull-up MK, in series with the switch MS that RST opens, ties the input to VDD. Below the threshold MK is off, so a selected input receives only its off current. S tells the tree's stagger that the input has been rejected.

The cell is described once in rodmin/cells.py. rodmin/netlist.py writes build/spice/booster.spice and build/spice/lta.spice from that description, and rodmin/layout/draw.py draws build/gds/booster.gds and build/gds/lta.gds from it. The keeper needs no reference, so the cell has no VREF or BIAS.

## Ports

| port | cell | direction | use |
|---|---|---|---|
| INA, INB | lta | input current | the two compared inputs, reset to VSS |
| OUT | lta | output current | the current of the selected (smaller) input |
| RST | lta, booster | input | high resets the inputs and opens the keepers' switches |
| SA, SB | lta | output | keeper outputs of INA and INB, low once that input is rejected |
| IN | booster | inout | the input that the keeper senses and pulls up |
| S | booster | output | the keeper's inverter output |
| VDD, VSS | lta, booster | supply | 3.3 V nominal |

## Devices

| device | type | drain | gate | source | W / L (µm) | fingers |
|---|---|---|---|---|---|---|
| M1 | sg13_hv_nmos | INA | INB | OUT | 3 / 1.5 | 4 |
| M2 | sg13_hv_nmos | INB | INA | OUT | 3 / 1.5 | 4 |
| M3 | sg13_hv_nmos | INA | RST | VSS | 0.6 / 0.45 | 1 |
| M4 | sg13_hv_nmos | INB | RST | VSS | 0.6 / 0.45 | 1 |
| MD1, MD2 | sg13_hv_nmos | OUT | VSS | OUT | 0.75 / 1.5 | 1 |
| MN (booster) | sg13_hv_nmos | S | IN | VSS | 0.6 / 0.45 | 1 |
| MP (booster) | sg13_hv_pmos | S | IN | VDD | 0.95 / 0.45 | 1 |
| MS (booster) | sg13_hv_pmos | KEEP | RST | VDD | 0.5 / 0.45 | 1 |
| MK (booster) | sg13_hv_pmos | IN | S | KEEP | 0.5 / 0.45 | 1 |

The sizes come from the sizing study, which doc/sizing.md describes. MD1 and MD2 are the end dummies of the pair row. Each has one finger of the pair's size with its gate on VSS and both diffusions on OUT, so that it adds no path from an input. MP is the narrowest that puts the knee 50 mV above every layer's highest selected node at every corner, and MS and MK are the narrowest that keep the tree's predicted settle time within its row (doc/sizing.md, Keeper booster and Stagger). MS sits on the VDD side, so that the RST edge couples into KEEP and not into IN.

## Layout

![lta layout](lta_layout.png)

The lta cell is 43.50 µm by 5.66 µm (246.2 µm²), and each booster is 9.28 µm by 5.14 µm (47.7 µm²). The pair row in the middle is common-centroid, with two-finger units in the order MD1, M1, M2, M2, M1, MD2 and a closed ptap ring around it. M3 sits at the left end on the INA join, M4 at the right end on the INB join. The booster BA is placed on the left and BB mirrored on the right. In each booster MP, MS and MK sit in an NWell inside a closed ntap ring, with MK on the pair side and MS between KEEP and VDD, and MN lies beyond the well in a closed ptap ring of its own. The kit's deck asks 0.62 µm from a thick-oxide ptap to an NWell, and that space sets the spacing inside the booster and between each booster and the pair ring. The Metal2 tracks above the pair row carry INA, OUT and INB from the row outwards, and those below carry the INB gates, a free level and the INA gates. RST crosses in Metal3 over the free level, and VDD in Metal3 over the OUT track and over the middle of the row. The line over the OUT track parts at the cell's axis, where OUT rises through a Via2 to the tree's Metal4 (doc/tree16.md, Layout). SA and SB leave at the outer cell edges, away from the other input.

Note that the reset edge makes the layout of the inputs critical. RST swings the full supply in 0.1 ns in the benches, and its coupling to the two inputs must match to a few hundredths of a femtofarad. In an offset run at tt on the first layout's extracted netlist, setting the INB to RST capacitor equal to the INA one moved the offset by 7.9 % for 0.66 fF, or about 12 % per femtofarad. The static nets matter too, at about 3 % per femtofarad each. The rules below give equal couplings.

- Both input tracks on each side run from the INA join to the INB join.
- Every strip and every gate contact runs its Metal1 out to the farthest track level, so that each input crosses the other tracks the same number of times.
- Both joins span all track levels.
- The pair's tracks are symmetric about the middle of the row, and every Metal3 crossing keeps that symmetry. RST runs over the free level and VDD over the OUT track, which mirrors it, and over the middle of the row, where it shields the upper tracks from RST.
- The two boosters are mirror images, and each S leaves at the outer edge of its own booster.

| coupling (fF) | INA | INB |
|---|---|---|
| to RST | 1.041 | 1.052 |
| to OUT | 5.035 | 5.037 |
| to SA | 0.339 | 0.000 |
| to SB | 0.000 | 0.338 |
| to VDD | 1.470 | 1.461 |
| to VSS | 4.556 | 4.555 |
| all wiring except INA to INB | 12.477 | 12.479 |

The couplings are those of the Magic extraction in signoff's pex step, summed over the nodes of each net, from the specification run at commit 1a4fa65. INA to INB is 3.12 fF. RST takes about 1.04 fF of each input, against 0.61 fF in the sharp booster's layout, mostly from the booster's own RST track under its IN track, and it is balanced to 0.011 fF. Each S couples only to its own input, as its pull-up's gate does. Nothing checks the input balance on its own. rodmin/extracted.py prints the wiring after each lta run, and offset_nominal is the row that sees it.

## Benches

Each bench is an ngspice deck in benches/lta/. Input currents come from 2/2 µm PMOS mirror outputs, and supply current is measured at the cell's VDD pin only. signoff adds the corner, the cell netlist and build/spice/study.spice.

| bench | measures | figure |
|---|---|---|
| offset | trip ratio INB/INA at 5 µA, bisection over 0.6 to 1.4 in 10 steps (0.08 % resolution) | offset_pct |
| drop | INA − OUT with INA selected at 10 µA | drop_v |
| settle | RESET low until both inputs are settled against the rails, second of two comparisons | settle_ns |
| idle | VDD current with RESET high | idd_ua |
| resolve_low | wrong decisions at 0.1 µA against 0.11 µA, both orders, read at 400 ns | errors |
| booster | IN swept from 0 V to 3 V in 1 mV steps on one keeper with RST low, the IN voltage at which it passes 10 nA and 200 nA, then the margin over the study's selected-node voltages and the distance from the study's knees | knee_1ua_v, knee_20ua_v, knee_margin_v, knee_shift_v, knee_window_ratio |

The settle bench runs a first comparison with INA at 20 µA and INB at 10 µA, then raises RESET for reset_high_ns (5 ns) and switches to INA at 10 µA and INB at 11 µA. A cell that keeps its first decision would then select the wrong input, and a wrong or missing decision reports the whole 150 ns window.

The booster bench's post script, benches/lta/knee.py, reads the two knees from the run's log and the highest selected-node voltage of every layer at the run's corner from build/sizes.json, and prints the least difference as knee_margin_v. The knee row (knee_margin, the project's own) holds it at 50 mV or more, which is four sigma of the knee's mismatch at its worst corner. A crossing that only differs from a locked corner in its res and cap models takes that corner's voltages.

The same script reads the study's knees for the corner and prints the larger distance of the two measured knees from them as knee_shift_v, with its sign, and that distance over the study's window as knee_window_ratio. The window is four sigma of the knee plus the study's error of its own knee at the corner (doc/sizing.md, Knee window). The knee row cannot see a knee that rises, so the knee_window row (the project's own) holds the ratio at 1 or less.

## Specification

The table below is signoff's spec/table.md from `bash .ci/run` on a clean clone of commit 3b58ba1, with a copy of the lock beside it, after the line over OUT was parted for the tree's via stack. Against the run at 6d633c1 only the offset sigma moved, from 0.502 % to 0.498 %, inside the standard error of 40 samples (P23), and the least idle current. All rows are measured on the netlist that Magic extracted with wiring capacitance and resistance. The rows without a sample count are judged at all five corners, and the Monte Carlo rows on 40 fixed-seed samples at tt. drc, lvs and pex passed for both cells in the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred offset of one cell at 5 uA, 40-run fixed-seed Monte Carlo | at most 5 | 0.49849 | % | tt, sigma of 40 samples | 0.49849 | 0.49849 | met |
| systematic offset plus and minus three sigma, from the same Monte Carlo | at least -15, at most 15 | 1.599 | % | tt, 3sigma of 40 samples | -1.3919 | 1.599 | met |
| systematic input-referred offset at 5 uA without mismatch, at every corner | at least -1, at most 1 | 0.11719 | % | tt | 0.11719 | 0.11719 | met |
| ohmic drop from the selected input to the output at 10 uA | at most 0.1 | 0.029097 | V | ss_hot | 0.011092 | 0.029097 | met |
| RESET low to both inputs settled at 10 uA, boosters active | at most 100 | 8.475 | ns | ff_hot | 6.675 | 8.475 | met |
| supply current while RESET is high | at most 1 | 0.00066102 | uA | ff_hot | 9.6025e-09 | 0.00066102 | met |
| input-referred offset sigma of 1 % | at most 1 | 0.49849 | % | tt, sigma of 40 samples | 0.49849 | 0.49849 | met (stretch) |
| wrong decisions at 0.1 uA with the larger input 10 % above the smaller, both orders | at most 0 | 2 |  | tt | 2 | 2 | missed (stretch) |
| LTA cell with both boosters, dummies and guard ring | at most 250 | 246.21 | um2 | the bounding box of lta | 246.21 | 246.21 | met (stretch) |
| input-referred offset sigma of one cell at 5 uA, the cell's share of the mismatch budget | at most 1.5 | 0.49849 | % | tt, sigma of 40 samples | 0.49849 | 0.49849 | met |
| booster knee for 1 uA and 20 uA above the highest selected-node voltage of every layer | at least 0.05 | 0.063908 | V | ss_hot | 0.063908 | 0.43789 | met |
| booster knee within four sigma plus the study's error of the study's knee at the corner, as a fraction | at most 1 | 0.017621 |  | ff_cold | 0.0062444 | 0.017621 | met |

The last three rows are the project's own. offset_sigma_budget comes from the mismatch budget of the second review's case 1 in doc/design_review.rst, knee_margin from the knee of D1, D2 and F1 there, and knee_window from H3. The extracted knees lie within 0.9 mV of the study's, which is 0.018 of the window at most. offset_nominal came out at 0.117 % at every corner, which is within two bisection steps of zero. The knee margin is least at ss_hot, 64 mV, as in the study on the schematic.

One stretch row is missed. resolve_low counts 2 errors at every corner. Both decisions are right, but below the knee a rejected input climbs on its own current, and at 0.11 µA with the extracted wiring it is not at the rail by the 400 ns read (P17). The area stretch row is met now, at 246.2 µm².

## Planted faults

Each fault is a patch in tests/faults/ that changes the cell description or the drawing code, so the netlist and the layout change together. The builds keep the good cell's build/sizes.json, because the sizing study would size a faulted cell again.

| fault | change | aimed at | caught by |
|---|---|---|---|
| pair_double_width | M1 at twice its W | offset_nominal | offset_nominal at every corner |
| inverter_double_width | keeper MN at twice its W, in both boosters | knee_margin | knee_margin at ss_cold, ss_hot and ff_hot |
| inverter_long_nmos | keeper MN at 1.5 times its L, in both boosters | knee_window | knee_window at every corner |
| pair_dummies_removed | the pair row drawn without MD1 and MD2 | the matching check | "left dummy MD1 missing" |
| dummy_longer | MD2 declared, and so drawn, at 1.5 times the pair's L | the matching check | "dummy MD2 has 1 gate of" |
| guard_ring_removed | the pair row drawn without its ptap ring | the matching check | "no ptap ring around the row" |

| fault figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| offset_nominal with pair_double_width (%) | +13.55 | +17.93 | +8.55 | +18.48 | +8.24 |
| knee_margin with inverter_double_width (V) | 0.068 | 0.040 | −0.105 | 0.190 | 0.024 |
| knee_window ratio with inverter_long_nmos | 3.61 | 2.22 | 3.33 | 3.47 | 4.32 |

The figures are from the crossing runs at commits 888c35a and, for inverter_long_nmos, dac7a7c, whose locked corners repeat the specification run. For pair_double_width the sizing study predicts +13.0 % at tt with the extracted wiring of 12.48 fF on each input added to the charging-slope capacitance of the node (`python3 -m rodmin.extracted`, run by `make test`), a drive term of −3.2 % and a capacitance term of +16.2 %. The measured shift at tt is +13.4 % from the clean cell's +0.117 %, so the prediction now holds to 3 % (P3). For inverter_double_width the study predicts knee margins of 40 mV at ss_cold, −105 mV at ss_hot and 24 mV at ff_hot on the schematic (doc/sizing.md, Inverter NMOS at twice its W), which the extracted cell repeats to within a millivolt. For inverter_long_nmos the study predicts ratios of 3.60, 2.21, 3.32, 3.46 and 4.32 (doc/sizing.md, Inverter NMOS at 1.5 times its L), and the extracted cell comes within 0.01 of each.

## Corner crossings

The locked corners hold process, supply and temperature together. We ran every lta bench once more at the crossings that the ranges allow, outside CI, with `make crossings`. signoff/lta-crossings.toml includes signoff/lta.toml and adds 14 corners, so the run repeats the locked corners, the 40-sample Monte Carlo at tt and every fault beside them. The table below is from that run at commit dac7a7c, on the same extracted netlist as the specification run. It ended with SIGNOFF PASS lta-crossings. Every figure that the earlier crossing run at 888c35a gave came out the same, and the two knee window columns are new.

| corner | process | VDD (V) | temp (°C) | res, cap | offset_nominal (%) | drop (mV) | settle (ns) | idle (pA) | knee margin (V) | knee window ratio | knee margin with inverter_double_width (V) | knee window ratio with inverter_long_nmos | offset_nominal with pair_double_width (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 | −40 | wcs | 0.117 | 13.7 | 7.53 | 0.0 | 0.396 | 0.019 | 0.164 | 2.75 | +17.93 |
| ff_hot_3v0 | ff | 3.0 | 125 | bcs | 0.117 | 24.7 | 7.72 | 556.0 | 0.109 | 0.008 | −0.075 | 3.92 | +8.16 |
| sf_cold_3v0 | sf | 3.0 | −40 | typical | 0.117 | 13.7 | 6.42 | 0.0 | 0.246 | 0.015 | 0.076 | 2.54 | +18.09 |
| sf_cold_3v6 | sf | 3.6 | −40 | typical | 0.117 | 13.1 | 7.28 | 0.1 | 0.452 | 0.017 | 0.205 | 2.98 | +18.01 |
| sf_hot_3v0 | sf | 3.0 | 125 | typical | 0.117 | 28.0 | 7.78 | 103.6 | 0.101 | 0.008 | −0.080 | 3.55 | +8.48 |
| sf_hot_3v6 | sf | 3.6 | 125 | typical | 0.117 | 25.0 | 8.57 | 118.1 | 0.271 | 0.007 | 0.033 | 4.05 | +8.55 |
| fs_cold_3v0 | fs | 3.0 | −40 | typical | 0.117 | 12.5 | 6.53 | 0.0 | 0.203 | 0.017 | 0.041 | 2.84 | +18.40 |
| fs_cold_3v6 | fs | 3.6 | −40 | typical | 0.117 | 11.8 | 7.28 | 0.0 | 0.386 | 0.021 | 0.153 | 3.31 | +18.32 |
| fs_hot_3v0 | fs | 3.0 | 125 | typical | 0.117 | 25.8 | 7.92 | 236.8 | 0.081 | 0.010 | −0.094 | 3.87 | +8.32 |
| fs_hot_3v6 | fs | 3.6 | 125 | typical | 0.117 | 22.9 | 8.68 | 284.0 | 0.241 | 0.011 | 0.011 | 4.37 | +8.40 |
| ss_cold_rc_bcs | ss | 3.0 | −40 | bcs | 0.117 | 14.3 | 6.67 | 0.0 | 0.193 | 0.014 | 0.040 | 2.22 | +17.93 |
| ss_hot_rc_bcs | ss | 3.0 | 125 | bcs | 0.117 | 29.1 | 8.07 | 36.9 | 0.064 | 0.010 | −0.105 | 3.33 | +8.55 |
| ff_cold_rc_wcs | ff | 3.6 | −40 | wcs | 0.117 | 11.1 | 7.08 | 0.5 | 0.438 | 0.018 | 0.190 | 3.47 | +18.48 |
| ff_hot_rc_wcs | ff | 3.6 | 125 | wcs | 0.117 | 21.9 | 8.47 | 661.0 | 0.259 | 0.006 | 0.024 | 4.32 | +8.24 |

Every row is met at every crossing, and the three spec faults are caught in the same run (pair_double_width at all 19 corners, +8.16 % to +18.48 %, inverter_double_width at 12 of the 19 corners, from −0.105 V to 0.041 V against the 50 mV row, and inverter_long_nmos at all 19 corners, at 2.22 to 4.37 times the window). The clean knee lies within 0.021 of its window everywhere. The study predicted the long NMOS's ratio at every corner and crossing to within 0.014 (doc/sizing.md, Inverter NMOS at 1.5 times its L). resolve_low counts 2 errors at every corner, as in the specification run. The knee margin is least at the hot corners with the low supply, where the selected node at 20 µA is highest. It is 64 mV at ss_hot, 81 mV at fs_hot_3v0 and 101 mV at sf_hot_3v0.

Note that the four res and cap crossings gave every figure of ss_cold, ss_hot, ff_cold and ff_hot to the last printed digit. The res and cap corners select only the kit's resistor and MIM models, and the kit ships one typical interconnect description for Magic, so the extracted wiring is the same at every corner.

The crossing run at dac7a7c took 2 min 1 s in its checks on 8 cores, and about 8 thread-minutes with the drawing.

## Run times

In the clean-clone CI run at commit 3b58ba1 on eight cores, `signoff run signoff/lta.toml` took 3.1 thread-minutes (175 s user and 8 s system) with its six faults, against its 15 in the budget of the architecture, and ended SIGNOFF PASS. The figures below are from the earlier run at 1a4fa65.

The lta run (`signoff run signoff/lta.toml`) took 184 s in its checks on this machine's 8 cores in the clean-clone run of commit 1a4fa65. lock took 0 s, drc 30 s, lvs 1 s, pex 3 s, spec 73 s and the four faults 76 s, inside the 10 minute budget. The whole `bash .ci/run` took 23 min 54 s with the package installation, the sizing study (15 min 45 s, against 10 min 25 s when run alone), the drawing, the unit tests (248 passed and two listed misses, 4 min 6 s) and the primitives run included. Each ngspice run took the wall times below in that run, read to the second from its log files, with signoff's runs side by side on the 8 cores.

| bench | runs in the lta run | time per run (s) |
|---|---|---|
| offset | 5 corners and 40 samples | 7 to 21 |
| drop | 5 | 1 to 2 |
| settle | 5 | 4 to 7 |
| idle | 5 | 0 to 1 |
| resolve_low | 5 | 1 to 2 |
| booster | 5 | 0 to 1 |
