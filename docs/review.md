# Review table

This table follows each hazard of the design review of the architecture (R1 to R9), the cases of the second review of the plan (C1 to C4) and the hazards that the project found itself (P1 onwards) to the test or run that covers it. A state of open means that the covering part is not built yet, and its row stands in signoff/pending. The lta figures are from `bash .ci/run` on a clean clone of commit 43a2297, as docs/lta.md gives them.

## Design review

| id | hazard | covered by | state |
|---|---|---|---|
| R1 | wider-M1 fault hidden by its own gate capacitance | offset_nominal row of lta, fault pair_double_width, the study's prediction in rodmin/sizing.py and rodmin/extracted.py | caught at all five corners (+9.6 % to +21.6 %). The prediction at the drawn node capacitance is +29.8 % at tt against +15.2 % measured, a factor of 2.0 with the right sign. The cause of the factor is open. |
| R2 | fixed stagger against selection at 1 µA and settling in 100 ns | self-timed stagger, select and settle benches of tree16 | open, the tree is not built |
| R3 | VREF ladder sense and booster leakage | VREF bound of layer 1 in the sizing study (1.463 V at ss_hot and 20 µA, vref_layer1 1.6 V). The bound of each layer, the VREF generator and the transient test of the peak node against VREF belong to the tree. | layer 1 bound met, the rest open |
| R4 | exact ties in the tree and the CAM | tied cases in the select and pattern benches, the set-valued nearest row | open, the tree and the CAM are not built |
| R5 | settle probed where a layout fault can't reach, or against creeping nodes | settle bench of lta, judged against the rails on the ports INA, INB and OUT. The inner nodes of the tree and the booster_gate_tied_off fault belong to the tree. | lta met (9.3 ns worst, ss_hot), tree open |
| R6 | a frozen tree voids the run instead of failing | errors from WIN sampled at the read time in the tree. In the lta settle bench a wrong or missing decision reports the whole 150 ns window. | lta bench built, tree open |
| R7 | omitted compare device gives at most a tie | fault compare_device_omitted in the ternary cell, pattern built to expose it | open, the CAM is not built |
| R8 | booster reference and memory carried between comparisons | settle bench of lta with two comparisons back to back at reset_high_ns (25 ns), judging the second. VREF is a bench source here, so its decoupling belongs to the tree. | lta met, the reference generator open |
| R9 | CI time not derived from runs and cases | bench times of lta in docs/lta.md, one thread for every ngspice run made by rodmin.spice | lta timed (52 s for the whole lta run), the tree and CAM budgets open |

## Second review

The second review's cases are entered here in the project's review table, not in a document of their own.

| id | case | covered by | state |
|---|---|---|---|
| C1 | the rows allow 5 % offset sigma while the tree must separate a 10 % step, so normal mismatch can pick the wrong row | own row offset_sigma_budget in signoff/lta.toml. The 10 % step must stay above four sigma of the whole comparison, and the LTA cell's share of that sigma is 1.5 %. Selection and adjacent-distance searches under fixed-seed mismatch belong to the tree and the CAM. | lta met (0.62 %), tree and CAM open (tree16:spec:selection_mismatch, tcam16x8:spec:search_mismatch) |
| C2 | a second comparison with the same currents as the first hides memory of the previous result | settle bench of lta, whose first comparison gives the judged loser 20 µA and makes the judged runner-up the least input | fixed for lta, tree open (tree16:spec:settle) |
| C3 | an unused row can win against a used row when key bits are masked | a valid bit per row that sinks one extra unit whatever the mask when it is clear, and an unused winner counted as a search error | open, the CAM is not built (tcam16x8:spec:valid_bit) |
| C4 | no read time for WIN over the full current range | one read time for 1 µA to 20 µA with ties, from the study, used by the select and pattern benches, the models and the datasheet. The shortest RESET-high time of the lta cell is reset_high_ns of the study (25 ns). | open, the tree is not built (tree16:spec:read_time) |

For C2 we ran the lta settle deck on the extracted cell at ss_cold with shorter RESET-high times. With the same currents in both comparisons (10 µA against 11 µA), a RESET-high time of 0.3 ns still passed (5.4 ns settle). With the bench's first comparison at 20 µA against 10 µA, 0.3 ns and 1 ns gave a wrong second decision, and 3 ns passed. The case therefore held, and the bench as built rejects a RESET-high time that is too short.

## Found in the project

| id | hazard | covered by | state |
|---|---|---|---|
| P1 | unequal coupling from RST to INA and INB gives systematic offset through the reset edge | offset_nominal row of lta on the extracted netlist. The layout rules are in docs/lta.md under Layout. | fixed, from +5.0 % to +6.1 % down to 0.12 % |
| P2 | RST coupling of both inputs pulls them below VSS when RST falls, which slows small-current decisions | resolve_low stretch row of lta | fixed with RST in Metal3 (−0.125 V at ss_cold), resolve_low met at all corners |
| P3 | the study's pair_double_width prediction is about twice the measured shift | tests/test_sizing.py holds the schematic ratio between 0.5 and 2, and the schematic ratio is 0.54 | open, the sizing study of the next issue must find the cause |
