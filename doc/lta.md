# LTA cell and booster

The LTA cell compares two input currents. During RESET high, M3 and M4 hold INA and INB at VSS and the booster tails are off. When RST falls, both inputs charge from their currents. The cross-coupled pair M1 and M2 lets the input that rises first pull the other one down, so the smaller input stays low and passes its current to OUT, while the larger input is rejected and rises towards VDD. Each input has a booster, a PMOS pair with a tail that is on while RST is low. Once a rejected input passes VREF, its booster feeds the tail current into it and pulls it to the rail.

The cell is described once in rodmin/cells.py. rodmin/netlist.py writes build/spice/booster.spice and build/spice/lta.spice from that description, and rodmin/layout/draw.py draws build/gds/booster.gds and build/gds/lta.gds from it.

## Ports

| port | cell | direction | use |
|---|---|---|---|
| INA, INB | lta | input current | the two compared inputs, reset to VSS |
| OUT | lta | output current | the current of the selected (smaller) input |
| RST | lta, booster | input | high resets the inputs and turns the boosters off |
| VREF | lta, booster | reference | booster threshold, 1.6 V for layer 1 |
| VDD, VSS | lta, booster | supply | 3.3 V nominal |
| IN | booster | inout | the input that the booster pulls up |

## Devices

| device | type | drain | gate | source | W / L (µm) | fingers |
|---|---|---|---|---|---|---|
| M1 | sg13_hv_nmos | INA | INB | OUT | 3 / 1.5 | 4 |
| M2 | sg13_hv_nmos | INB | INA | OUT | 3 / 1.5 | 4 |
| M3 | sg13_hv_nmos | INA | RST | VSS | 0.6 / 0.45 | 1 |
| M4 | sg13_hv_nmos | INB | RST | VSS | 0.6 / 0.45 | 1 |
| MD1, MD2 | sg13_hv_nmos | OUT | VSS | OUT | 0.75 / 1.5 | 1 |
| M5 (booster) | sg13_hv_pmos | VSS | IN | TAIL | 1 / 0.5 | 1 |
| M6 (booster) | sg13_hv_pmos | IN | VREF | TAIL | 1 / 0.5 | 1 |
| M7 (booster) | sg13_hv_pmos | TAIL | RST | VDD | 0.3 / 1 | 1 |

The sizes come from the sizing study, which doc/sizing.md describes. MD1 and MD2 are the end dummies of the pair row. Each has one finger of the pair's size with its gate on VSS and both diffusions on OUT, so that it adds no path from an input.

## Layout

![lta layout](lta_layout.png)

The lta cell is 35.22 µm by 6.91 µm (243.2 µm²). The pair row in the middle is common-centroid, with two-finger units in the order MD1, M1, M2, M2, M1, MD2 and a closed ptap ring around it. M3 sits at the left end on the INA join, M4 at the right end on the INB join. The booster BA is placed on the left and BB mirrored on the right, each in its own closed ntap ring. The Metal2 tracks above the row carry INA, OUT and INB from the row outwards, and those below carry the INB gates, a free level and the INA gates. RST crosses in Metal3 over the free level, and VREF and VDD cross in Metal3 at the top.

Note that the reset edge makes the layout of the inputs critical. RST swings the full supply in 0.1 ns in the benches, and its coupling to the two inputs must match to a few hundredths of a femtofarad. In an offset run at tt on the first layout's extracted netlist, setting the INB to RST capacitor equal to the INA one moved the offset by 7.9 % for 0.66 fF, or about 12 % per femtofarad. The first drawn layout had INA and INB tracks of unequal length and unequal numbers of crossings. After extraction it had 3.31 fF from INA to RST against 3.96 fF from INB, and offset_nominal was +5.0 % to +6.1 % over the corners. The rules below fixed this, and the table shows the extracted couplings of both layouts.

- Both input tracks on each side run from the INA join to the INB join.
- Every strip and every gate contact runs its Metal1 out to the farthest track level, so that each input crosses the other tracks the same number of times.
- Both joins span all track levels.
- RST runs in Metal3 over the free level and not in Metal2 beside the gate tracks.

| coupling (fF) | first layout, INA / INB | this layout, INA / INB |
|---|---|---|
| to RST | 3.31 / 3.96 | 0.70 / 0.70 |
| to OUT | 3.94 / 3.21 | 5.03 / 5.04 |
| to VREF | 1.15 / 0.89 | 1.23 / 0.90 |
| to VDD | 0.48 / 0.70 | 0.50 / 0.88 |
| all wiring except INA to INB | 12.30 / 12.15 | 11.75 / 11.79 |

The couplings are those of the Magic extraction in signoff's pex step, summed over the nodes of each net. The first layout's figures are from the lta run at commit 684a3d7 and the present figures from the lta run at commit 43a2297. Note that an intermediate layout, which was not committed, with RST still in Metal2 between the gate tracks balanced the inputs (5.07 fF each) but pulled both inputs to −0.51 V when RST fell, against −0.125 V with RST in Metal3 at commit c33392c. That was seen in the resolve_low deck at ss_cold, and the larger input then took 333 ns instead of 218 ns to reach 0.8 V at 0.1 µA. The VREF and VDD couplings are still unequal by about 0.35 fF in opposite directions. Both nets are static, and offset_nominal is now 0.12 %.

## Benches

Each bench is an ngspice deck in benches/lta/. Input currents come from 2/2 µm PMOS mirror outputs, VREF is a bench source at the study's vref_layer1, and supply current is measured at the cell's VDD pin only. signoff adds the corner, the cell netlist and build/spice/study.spice.

| bench | measures | figure |
|---|---|---|
| offset | trip ratio INB/INA at 5 µA, bisection over 0.6 to 1.4 in 10 steps (0.08 % resolution) | offset_pct |
| drop | INA − OUT with INA selected at 10 µA | drop_v |
| settle | RESET low until both inputs are settled against the rails, second of two comparisons | settle_ns |
| idle | VDD current with RESET high | idd_ua |
| resolve_low | wrong decisions at 0.1 µA against 0.11 µA, both orders, read at 400 ns | errors |

The settle bench runs a first comparison with INA at 20 µA and INB at 10 µA, then raises RESET for reset_high_ns (25 ns) and switches to INA at 10 µA and INB at 11 µA. A cell that keeps its first decision would then select the wrong input, and a wrong or missing decision reports the whole 150 ns window.

## Specification

The table below is signoff's spec/table.md from `bash .ci/run` on a clean clone of commit d19e186, with a copy of the lock beside it. The table of commit 43a2297, before the netlister stopped writing m=1, was the same to every digit. All rows are measured on the netlist that Magic extracted with wiring capacitance and resistance. The offset rows without a sample count are judged at all five corners, and the Monte Carlo rows on 40 fixed-seed samples at tt.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred offset of one cell at 5 uA, 40-run fixed-seed Monte Carlo | at most 5 | 0.61561 | % | tt, sigma of 40 samples | 0.61561 | 0.61561 | met |
| systematic offset plus and minus three sigma, from the same Monte Carlo | at least -15, at most 15 | 2.2062 | % | tt, 3sigma of 40 samples | -1.4875 | 2.2062 | met |
| systematic input-referred offset at 5 uA without mismatch, at every corner | at least -1, at most 1 | 0.11719 | % | tt | 0.11719 | 0.11719 | met |
| ohmic drop from the selected input to the output at 10 uA | at most 0.1 | 0.029097 | V | ss_hot | 0.011092 | 0.029097 | met |
| RESET low to both inputs settled at 10 uA, boosters active | at most 100 | 9.325 | ns | ss_hot | 7.1721 | 9.325 | met |
| supply current while RESET is high | at most 1 | 8.9315e-05 | uA | ff_hot | 4.2986e-09 | 8.9315e-05 | met |
| input-referred offset sigma of 1 % | at most 1 | 0.61561 | % | tt, sigma of 40 samples | 0.61561 | 0.61561 | met (stretch) |
| wrong decisions at 0.1 uA with the larger input 10 % above the smaller, both orders | at most 0 | 0 |  | tt | 0 | 0 | met (stretch) |
| LTA cell with both boosters, dummies and guard ring | at most 250 | 243.19 | um2 | the bounding box of lta | 243.19 | 243.19 | met (stretch) |
| input-referred offset sigma of one cell at 5 uA, the cell's share of the mismatch budget | at most 1.5 | 0.61561 | % | tt, sigma of 40 samples | 0.61561 | 0.61561 | met |

The last row is the project's own (offset_sigma_budget in signoff/lta.toml), from the mismatch budget of the second review's case 1 in doc/design_review.rst. offset_nominal came out at 0.117 % at every corner, which is within two bisection steps of zero. drc, lvs and pex passed for both cells in the same run.

## Planted fault

The fault pair_double_width (tests/faults/pair_double_width.patch) doubles W of M1 in the cell description, so the netlist and the layout change together. Its build keeps the good cell's build/sizes.json, because the sizing study refuses a pair of unequal devices.

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| offset_nominal with the fault (%) | +15.27 | +19.80 | +9.57 | +21.60 | +10.04 |

The fault is caught at every corner of the same run. The sizing study predicts +29.8 % at tt with the extracted wiring of 11.75 fF on INA and 11.79 fF on INB added to the node capacitance (`python3 -m rodmin.extracted`, run by `make test`), which is a drive term of −3.2 % and a capacitance term of +33.0 %. The measured shift at tt is +15.2 %, so the model overpredicts by a factor of 2.0. On the schematic the factor was 1.9. The sign and the order of magnitude are right, but the cause of the factor has not been found, and this stands as an open weakness of the study in doc/design_review.rst (P3).

## Corner crossings

The locked corners hold process, supply and temperature together. We ran every lta bench once more at the crossings that the ranges allow, outside CI, with `make crossings`. signoff/lta-crossings.toml includes signoff/lta.toml and adds 14 corners, so the run repeats the locked corners, the 40-sample Monte Carlo at tt and the fault pair_double_width beside them. The table below is from that run at commit 548ac2d, on the same extracted netlist as the specification run.

| corner | process | VDD (V) | temp (°C) | res, cap | offset_nominal (%) | drop (mV) | settle (ns) | idle (pA) | resolve_low errors | offset_nominal with the fault (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 | −40 | wcs | 0.117 | 13.7 | 7.68 | 0.005 | 0 | +20.35 |
| ff_hot_3v0 | ff | 3.0 | 125 | bcs | 0.117 | 24.7 | 9.23 | 80.6 | 0 | +9.34 |
| sf_cold_3v0 | sf | 3.0 | −40 | typical | 0.117 | 13.7 | 7.78 | 0.005 | 0 | +20.12 |
| sf_cold_3v6 | sf | 3.6 | −40 | typical | 0.117 | 13.1 | 7.07 | 0.008 | 0 | +21.21 |
| sf_hot_3v0 | sf | 3.0 | 125 | typical | 0.117 | 28.0 | 9.03 | 67.3 | 0 | +9.57 |
| sf_hot_3v6 | sf | 3.6 | 125 | typical | 0.117 | 25.0 | 8.68 | 75.2 | 0 | +10.59 |
| fs_cold_3v0 | fs | 3.0 | −40 | typical | 0.117 | 12.5 | 8.33 | 0.004 | 0 | +20.43 |
| fs_cold_3v6 | fs | 3.6 | −40 | typical | 0.117 | 11.8 | 7.73 | 0.005 | 0 | +20.90 |
| fs_hot_3v0 | fs | 3.0 | 125 | typical | 0.117 | 25.8 | 9.53 | 52.6 | 0 | +9.34 |
| fs_hot_3v6 | fs | 3.6 | 125 | typical | 0.117 | 22.9 | 9.33 | 59.6 | 0 | +9.88 |
| ss_cold_rc_bcs | ss | 3.0 | −40 | bcs | 0.117 | 14.3 | 8.23 | 0.004 | 0 | +19.80 |
| ss_hot_rc_bcs | ss | 3.0 | 125 | bcs | 0.117 | 29.1 | 9.33 | 48.2 | 0 | +9.57 |
| ff_cold_rc_wcs | ff | 3.6 | −40 | wcs | 0.117 | 11.1 | 7.17 | 0.035 | 0 | +21.60 |
| ff_hot_rc_wcs | ff | 3.6 | 125 | wcs | 0.117 | 21.9 | 8.88 | 89.3 | 0 | +10.04 |

Every row is met at every crossing, and the fault is caught at all 19 corners of the run (+9.34 % to +21.60 %). The worst settle time of the run is 9.53 ns at fs_hot_3v0, against 9.33 ns at ss_hot among the locked corners, and the worst drop and idle current stay at the locked corners ss_hot and ff_hot. offset_nominal is 0.117 % at all 19 corners, which is 1.5 bisection steps of 0.078 %, so the bench does not resolve its change over the corners.

Note that the four res and cap crossings gave every figure of ss_cold, ss_hot, ff_cold and ff_hot to the last printed digit. The res and cap corners select only the kit's resistor and MIM models, and the kit ships one typical interconnect description, so the extracted wiring is the same at every corner. The lta cell has no kit resistor or capacitor, so these crossings cannot move it. A block that adds one must run them again (P5 in doc/design_review.rst). The lta rows also cannot see the booster's leak into a selected node, which needs a tree (D1).

The crossing run took 51 s of wall time on 8 cores.

## Run times

The lta run (`signoff run signoff/lta.toml`) took 37 s in its checks on this machine's 8 cores in the clean-clone run of commit d19e186. lock took 0.1 s, drc 7.4 s, lvs 0.5 s, pex 1.0 s, spec 19.6 s and the fault 8.8 s, and the whole `bash .ci/run` took 1 min 12 s with the package installation, the sizing study, the drawing and the 53 unit tests (11 s) included. One ngspice run of each deck took the times below on one thread, measured at commit c33392c with four decks running side by side on the cell extracted without resistance.

| bench | runs in the lta run | time per run (s) |
|---|---|---|
| offset | 5 corners and 40 samples | 2.8 to 4.2 |
| drop | 5 | 0.8 to 1.1 |
| settle | 5 | 2.0 to 3.1 |
| idle | 5 | 0.3 to 0.5 |
| resolve_low | 5 | 0.8 to 0.9 |
