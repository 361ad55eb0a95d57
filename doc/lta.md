# LTA cell and booster

The LTA cell compares two input currents. During RESET high, M3 and M4 hold INA and INB at VSS and the booster tails are off. When RST falls, both inputs charge from their currents. The cross-coupled pair M1 and M2 lets the input that rises first pull the other one down, so the smaller input stays low and passes its current to OUT, while the larger input is rejected and rises towards VDD. Each input has a booster. Its tail M8 is a current source mirrored from BIAS and switched on by M7 while RST is low. Below VREF, M5 dumps the tail to VSS, and once a rejected input passes VREF, M6 feeds the tail into it and pulls it to the rail. The booster is sharp, so that it passes less than 1 % of the input current into a selected node, whose highest voltage is a few tenths of a volt below VREF.

The cell is described once in rodmin/cells.py. rodmin/netlist.py writes build/spice/booster.spice and build/spice/lta.spice from that description, and rodmin/layout/draw.py draws build/gds/booster.gds and build/gds/lta.gds from it. VREF and BIAS come from the reference (`reference` in rodmin/cells.py, build/spice/reference.spice), which the tree builds in and the benches use as a fixture.

## Ports

| port | cell | direction | use |
|---|---|---|---|
| INA, INB | lta | input current | the two compared inputs, reset to VSS |
| OUT | lta | output current | the current of the selected (smaller) input |
| RST | lta, booster | input | high resets the inputs and turns the boosters off |
| VREF | lta, booster | reference | booster threshold, 1.15 V to 1.58 V from the reference |
| BIAS | lta, booster | reference | gate of the booster tail, from the reference's tail diode |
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
| M5 (booster) | sg13_hv_pmos | VSS | IN | TAIL | 6 / 0.5 | 1 |
| M6 (booster) | sg13_hv_pmos | IN | VREF | TAIL | 1 / 0.5 | 1 |
| M7 (booster) | sg13_hv_pmos | TAIL | RST | SOURCE | 1 / 0.45 | 1 |
| M8 (booster) | sg13_hv_pmos | SOURCE | BIAS | VDD | 4 / 1 | 1 |

The sizes come from the sizing study, which doc/sizing.md describes. MD1 and MD2 are the end dummies of the pair row. Each has one finger of the pair's size with its gate on VSS and both diffusions on OUT, so that it adds no path from an input. M5 is the narrowest device that keeps the knee near the weak-inversion law at the largest tail, and M6 is small because its channel charge kicks VREF (doc/sizing.md, Booster). M8 mirrors the reference's 0.5/1.5 µm tail diode at twelve times its W/L, which gives a tail of 1.0 µA to 2.5 µA over the corners.

## Layout

![lta layout](lta_layout.png)

The lta cell is 45.30 µm by 7.66 µm (347.0 µm²), and each booster is 10.18 µm by 7.66 µm. The pair row in the middle is common-centroid, with two-finger units in the order MD1, M1, M2, M2, M1, MD2 and a closed ptap ring around it. M3 sits at the left end on the INA join, M4 at the right end on the INB join. The booster BA is placed on the left and BB mirrored on the right, each in its own NWell inside a closed ntap ring. Every booster device is folded into fingers of the narrowest device's width (1 µm). The lower row holds M6, M7 and M8, which share strips, and M5 sits above it with its first tail strip over the lower row's. The Metal2 tracks above the pair row carry INA, OUT and INB from the row outwards, and those below carry the INB gates, a free level and the INA gates. RST crosses in Metal3 over the free level. VREF and BIAS end in via stacks inside each booster and cross the cell in Metal3.

Note that the reset edge makes the layout of the inputs critical. RST swings the full supply in 0.1 ns in the benches, and its coupling to the two inputs must match to a few hundredths of a femtofarad. In an offset run at tt on the first layout's extracted netlist, setting the INB to RST capacitor equal to the INA one moved the offset by 7.9 % for 0.66 fF, or about 12 % per femtofarad. The first drawn layout had INA and INB tracks of unequal length and unequal numbers of crossings. After extraction it had 3.31 fF from INA to RST against 3.96 fF from INB, and offset_nominal was +5.0 % to +6.1 % over the corners. The static nets matter too. A redraw for the present booster that ran VREF, BIAS and VDD in Metal3 below the pair ring put 0.15 fF more on INA and left RST 0.023 fF uneven, and offset_nominal went to −0.82 % to −0.90 %. The coupling works out at about 15 % per femtofarad for RST and about 3 % per femtofarad for each static net. The rules below give equal couplings.

- Both input tracks on each side run from the INA join to the INB join.
- Every strip and every gate contact runs its Metal1 out to the farthest track level, so that each input crosses the other tracks the same number of times.
- Both joins span all track levels.
- The pair's tracks are symmetric about the middle of the row, and every Metal3 crossing keeps that symmetry. RST runs over the free level and VREF over the OUT track, which mirrors it. BIAS runs over the middle of the row, and VDD over both walls of the pair ring.
- RST, VREF and BIAS do not run side by side inside the booster. A first redraw that had them so coupled RST to VREF by 4.7 fF, and VREF dipped 0.34 V on each RST edge. It is 0.69 fF now, with a dip of 0.067 V.

| coupling (fF) | first layout, INA / INB | this layout, INA / INB |
|---|---|---|
| to RST | 3.31 / 3.96 | 0.613 / 0.611 |
| to OUT | 3.94 / 3.21 | 5.035 / 5.037 |
| to VREF | 1.15 / 0.89 | 0.351 / 0.351 |
| to BIAS | | 0.589 / 0.589 |
| to VDD | 0.48 / 0.70 | 1.800 / 1.803 |
| all wiring except INA to INB | 12.30 / 12.15 | 13.58 / 13.59 |

The couplings are those of the Magic extraction in signoff's pex step, summed over the nodes of each net. The first layout's figures are from the lta run at commit 684a3d7, and the present figures from the lta run at commit b93e55f. The tree must also allow for 1.20 fF from RST to BIAS and 2.23 fF from VREF to BIAS inside the cell. Nothing checks the input balance on its own. rodmin/extracted.py prints the couplings after each lta run, and offset_nominal is the row that sees them.

## Benches

Each bench is an ngspice deck in benches/lta/. Input currents come from 2/2 µm PMOS mirror outputs. VREF and BIAS come from the project's reference on a supply of its own, and supply current is measured at the cell's VDD pin only. signoff adds the corner, the cell netlist, build/spice/study.spice and build/spice/reference.spice.

| bench | measures | figure |
|---|---|---|
| offset | trip ratio INB/INA at 5 µA, bisection over 0.6 to 1.4 in 10 steps (0.08 % resolution) | offset_pct |
| drop | INA − OUT with INA selected at 10 µA | drop_v |
| settle | RESET low until both inputs are settled against the rails, second of two comparisons | settle_ns |
| idle | VDD current with RESET high | idd_ua |
| resolve_low | wrong decisions at 0.1 µA against 0.11 µA, both orders, read at 400 ns | errors |
| booster | IN swept from 0 V to 3 V in 1 mV steps on one booster with RST low, the IN voltage at which it passes 10 nA and 200 nA, then the margin over the study's selected-node voltages | knee_1ua_v, knee_20ua_v, knee_margin_v |

The settle bench runs a first comparison with INA at 20 µA and INB at 10 µA, then raises RESET for reset_high_ns (30 ns) and switches to INA at 10 µA and INB at 11 µA. A cell that keeps its first decision would then select the wrong input, and a wrong or missing decision reports the whole 150 ns window.

The booster bench's post script, benches/lta/knee.py, reads the two knees from the run's log and the highest selected-node voltage of every layer at the run's corner from build/sizes.json, and prints the least difference as knee_margin_v. The knee row (knee_margin, the project's own) holds it at 25 mV or more, which is three sigma of the knee's mismatch. A crossing that only differs from a locked corner in its res and cap models takes that corner's voltages.

## Specification

The table below is signoff's spec/table.md from `bash .ci/run` on a clean clone of commit 480eb4a, with a copy of the lock beside it. All rows are measured on the netlist that Magic extracted with wiring capacitance and resistance. The rows without a sample count are judged at all five corners, and the Monte Carlo rows on 40 fixed-seed samples at tt. drc, lvs and pex passed for both cells in the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred offset of one cell at 5 uA, 40-run fixed-seed Monte Carlo | at most 5 | 0.65949 | % | tt, sigma of 40 samples | 0.65949 | 0.65949 | met |
| systematic offset plus and minus three sigma, from the same Monte Carlo | at least -15, at most 15 | -2.0683 | % | tt, 3sigma of 40 samples | -2.0683 | 1.8886 | met |
| systematic input-referred offset at 5 uA without mismatch, at every corner | at least -1, at most 1 | -0.039062 | % | tt | -0.039062 | -0.039062 | met |
| ohmic drop from the selected input to the output at 10 uA | at most 0.1 | 0.029097 | V | ss_hot | 0.011093 | 0.029097 | met |
| RESET low to both inputs settled at 10 uA, boosters active | at most 100 | 13.575 | ns | ff_hot | 10.275 | 13.575 | met |
| supply current while RESET is high | at most 1 | 0.00046688 | uA | ff_hot | 4.2397e-09 | 0.00046688 | met |
| input-referred offset sigma of 1 % | at most 1 | 0.65949 | % | tt, sigma of 40 samples | 0.65949 | 0.65949 | met (stretch) |
| wrong decisions at 0.1 uA with the larger input 10 % above the smaller, both orders | at most 0 | 2 |  | tt | 2 | 2 | missed (stretch) |
| LTA cell with both boosters, dummies and guard ring | at most 250 | 347 | um2 | the bounding box of lta | 347 | 347 | missed (stretch) |
| input-referred offset sigma of one cell at 5 uA, the cell's share of the mismatch budget | at most 1.5 | 0.65949 | % | tt, sigma of 40 samples | 0.65949 | 0.65949 | met |
| booster knee for 1 uA and 20 uA above the highest selected-node voltage of every layer | at least 0.025 | 0.040084 | V | ss_hot | 0.040084 | 0.49883 | met |

The last two rows are the project's own. offset_sigma_budget comes from the mismatch budget of the second review's case 1 in doc/design_review.rst, and knee_margin from the knee of D1 and D2 there. offset_nominal came out at −0.039 % at every corner, which is within one bisection step of zero. The knee margin is least at ss_hot, 40 mV against the study's 38 mV on the schematic.

Two stretch rows are missed. The cell is 347 µm², because each booster now holds four devices (P18 of the review table). resolve_low counts 2 errors at every corner. Both decisions are right, but the rejected input at 0.11 µA reaches only about 1.18 V by the 400 ns read, which is below VREF. The first booster's leak below VREF used to carry it to the rail, and the sharp booster does not (P17). On the schematic the row is met, and the extracted wiring of 13.6 fF on each input makes the difference.

## Planted faults

Each fault is a patch in tests/faults/ that changes the cell description, so the netlist and the layout change together. The builds keep the good cell's build/sizes.json, because the sizing study refuses a pair of unequal devices.

| fault | change | aimed at | caught by |
|---|---|---|---|
| pair_double_width | M1 at twice its W | offset_nominal | offset_nominal at every corner |
| booster_pair_unequal | booster M5 at half its W, in both boosters | knee_margin | knee_margin at ss_hot |
| pair_dummies_removed | the pair row drawn without MD1 and MD2 | the matching check | "left dummy MD1 missing" |
| guard_ring_removed | the pair row drawn without its ptap ring | the matching check | "no ptap ring around the row" |

| fault figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| offset_nominal with pair_double_width (%) | +15.04 | +19.73 | +9.41 | +20.59 | +9.65 |
| knee_margin with booster_pair_unequal (V) | 0.246 | 0.311 | −0.010 | 0.449 | 0.166 |

The figures are from the crossing run at commit 480eb4a, whose locked corners repeat the specification run. For pair_double_width the sizing study predicts +20.4 % at tt with the extracted wiring of 13.58 fF on INA and 13.59 fF on INB added to the node capacitance (`python3 -m rodmin.extracted`, run by `make test`), a drive term of −3.2 % and a capacitance term of +23.5 %. The measured shift at tt is +15.0 %, so the model overpredicts by a factor of 1.35, against 2.0 with the first booster's smaller input node. The sign and the order of magnitude are right, but the cause of the factor has not been found (P3). For booster_pair_unequal the study predicts knee margins of −10 mV at ss_hot and 0.246 V at tt on the schematic (doc/sizing.md, Booster variants and the knee row), which the extracted cell repeats to within a millivolt. The fault moves the knee down by ηVT·ln 2 and fails only where the good cell's margin is least.

## Corner crossings

The locked corners hold process, supply and temperature together. We ran every lta bench once more at the crossings that the ranges allow, outside CI, with `make crossings`. signoff/lta-crossings.toml includes signoff/lta.toml and adds 14 corners, so the run repeats the locked corners, the 40-sample Monte Carlo at tt and every fault beside them. The table below is from that run at commit 480eb4a, on the same extracted netlist as the specification run. It ended with SIGNOFF PASS lta-crossings.

| corner | process | VDD (V) | temp (°C) | res, cap | offset_nominal (%) | drop (mV) | settle (ns) | idle (pA) | knee margin (V) | knee margin with booster_pair_unequal (V) | offset_nominal with pair_double_width (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 | −40 | wcs | −0.039 | 13.7 | 11.78 | 0.0 | 0.475 | 0.426 | +20.20 |
| ff_hot_3v0 | ff | 3.0 | 125 | bcs | −0.039 | 24.7 | 12.12 | 425.2 | 0.088 | 0.037 | +9.26 |
| sf_cold_3v0 | sf | 3.0 | −40 | typical | −0.039 | 13.7 | 10.28 | 0.0 | 0.377 | 0.335 | +19.80 |
| sf_cold_3v6 | sf | 3.6 | −40 | typical | 0.039 | 13.1 | 11.78 | 0.0 | 0.504 | 0.454 | +19.96 |
| sf_hot_3v0 | sf | 3.0 | 125 | typical | −0.039 | 28.0 | 11.82 | 306.8 | 0.071 | 0.020 | +9.41 |
| sf_hot_3v6 | sf | 3.6 | 125 | typical | −0.039 | 25.0 | 13.28 | 340.4 | 0.212 | 0.154 | +9.80 |
| fs_cold_3v0 | fs | 3.0 | −40 | typical | −0.039 | 12.5 | 10.53 | 0.0 | 0.353 | 0.311 | +20.43 |
| fs_cold_3v6 | fs | 3.6 | −40 | typical | −0.039 | 11.8 | 12.03 | 0.0 | 0.473 | 0.423 | +20.82 |
| fs_hot_3v0 | fs | 3.0 | 125 | typical | −0.039 | 25.8 | 12.12 | 199.8 | 0.058 | 0.008 | +9.34 |
| fs_hot_3v6 | fs | 3.6 | 125 | typical | −0.039 | 22.9 | 13.57 | 225.9 | 0.191 | 0.134 | +9.73 |
| ss_cold_rc_bcs | ss | 3.0 | −40 | bcs | −0.039 | 14.3 | 10.28 | 0.0 | 0.352 | 0.311 | +19.73 |
| ss_hot_rc_bcs | ss | 3.0 | 125 | bcs | −0.039 | 29.1 | 11.88 | 175.4 | 0.040 | −0.010 | +9.41 |
| ff_cold_rc_wcs | ff | 3.6 | −40 | wcs | −0.039 | 11.1 | 12.03 | 0.1 | 0.499 | 0.449 | +20.59 |
| ff_hot_rc_wcs | ff | 3.6 | 125 | wcs | −0.039 | 21.9 | 13.57 | 466.9 | 0.224 | 0.166 | +9.65 |

Every row is met at every crossing, and both spec faults are caught in the same run (pair_double_width at all 19 corners, +9.26 % to +20.82 %, and booster_pair_unequal at ss_hot, ss_hot_rc_bcs, sf_hot_3v0 and fs_hot_3v0). resolve_low counts 2 errors at every corner, as in the specification run. The knee margin is least at the hot corners with the low supply, where VREF is lowest and the selected node at 20 µA highest. It is 40 mV at ss_hot, 58 mV at fs_hot_3v0 and 71 mV at sf_hot_3v0.

Note that the four res and cap crossings gave every figure of ss_cold, ss_hot, ff_cold and ff_hot to the last printed digit. The res and cap corners select only the kit's resistor and MIM models, and the kit ships one typical interconnect description for Magic, so the extracted wiring is the same at every corner.

The crossing run took 2 min 11 s of wall time on 8 cores, with the drawing and the sizing study before it taking 4 min 11 s.

## Run times

The lta run (`signoff run signoff/lta.toml`) took 76 s in its checks on this machine's 8 cores in the clean-clone run of commit 480eb4a. lock took 0 s, drc 6 s, lvs 0 s, pex 1 s, spec 40 s and the four faults 29 s, inside the 10 minute budget. The whole `bash .ci/run` took 7 min 6 s with the package installation, the sizing study, the drawing, the unit tests (204 passed and one listed miss, 97 s) and the primitives run included. Each ngspice run took the wall times below in that run, with signoff's runs side by side on the 8 cores.

| bench | runs in the lta run | time per run (s) |
|---|---|---|
| offset | 5 corners and 40 samples | 4.9 to 10.9 |
| drop | 5 | 1.1 to 1.2 |
| settle | 5 | 3.5 to 3.6 |
| idle | 5 | 0.2 to 0.3 |
| resolve_low | 5 | 0.8 to 1.0 |
| booster | 5 | 0.8 to 0.9 |
