Design review table
===================

This is the project's review table. It has one row for each hazard of the design review of the architecture (R1 to R9), each later case (C1 to C4), each case of the review of the changed plan (D1 to D8), the survivors of the random fault draw (S1), and each hazard that the project found itself (P1 onwards). Every row gives the failing case, its severity, the fix or the reason for none, the test or run that covers it, and its state.

A state of open means that the covering part is not built yet, and the part stands in signoff/pending under the name given. The lta figures come from two runs at commit 480eb4a. The specification run is ``bash .ci/run`` on a clean clone, as doc/lta.md gives it, and the crossing run is ``make crossings``, as doc/lta.md gives it under Corner crossings. The sizing figures are those of the study in the same CI run (doc/sizing.md). Rows that the sharp booster did not touch keep the runs that they name.

Severity
--------

=========  =====================================================================
severity   meaning
=========  =====================================================================
high       a wrong pick, a wrong read, or a fault or defect that escapes its row
medium     a figure, a budget or a measurement that can be wrong while the
           block still works
low        a gap in a document, a list or the project's process
=========  =====================================================================

Design review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 14 24 7 20 18 12

   * - id
     - hazard
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - R1
     - wider-M1 fault hidden by its own gate capacitance
     - At 5 µA and tt, M1 at twice its W moved the trip by +18 % with no node load, but only by +3 %, −1.4 % or −4.3 % with 20 fF to 150 fF on each input, inside the ±15 % of offset_3sigma.
     - high
     - The locked row offset_nominal holds the offset without mismatch within ±1 % at every corner, and the fault pair_double_width aims at it. The sizing study predicts the shift from the drive and the capacitance term at the drawn node capacitance.
     - fault pair_double_width in signoff/lta.toml, the prediction in rodmin/sizing.py and rodmin/extracted.py, tests/test_sizing.py
     - Caught at all five locked corners (+9.4 % to +20.6 %) and at all 19 corners of the crossing run (+9.3 % to +20.8 %), both at 480eb4a. The prediction is off by a factor of 1.35 on the extracted cell (P3).
   * - R2
     - fixed stagger against selection at 1 µA and settling in 100 ns
     - A layer-1 decision at 1 µA took 19.5 ns at ss_cold, and a rejected node at 1 µA against 1.1 µA took 70 ns to 220 ns to reach 1.5 V, so three fixed delays exceed 100 ns before layer 4 starts.
     - high
     - A self-timed stagger releases RST[k+1] when every cell of layer k has one input above the detection threshold.
     - The sizing study at 480eb4a (doc/sizing.md) gives the sense inverter (threshold 1.29 V to 1.56 V, at least 17 mV above the highest selected input at every corner) and the decision time of each layer. At 10 µA the four layers decide within 57 ns at every corner, and at 1 µA with a tied sibling within 649 ns. The select and settle benches of tree16 are still to be built.
     - Study done. Benches open (tree16:\*).
   * - R3
     - VREF ladder in the wrong sense, booster leakage into selected nodes
     - At ss_cold, a loser of 18 µA against 19.8 µA meeting at layer 4 left a layer-1 selected leaf near 1.2 V while layer 4 decided, and the plan's ladder made VREF[1] the lowest.
     - high
     - One reference meets the layer-1 bound, which is taken from the measured knee and the study's highest selected-node voltage of each layer (D1, D2).
     - The sizing study at 480eb4a gives the bound of every layer at every locked corner and crossing for 1 µA and 20 µA. The 20 µA selected node dominates everywhere, and the layer-1 bound is 0.99 V to 1.19 V. The knee row of lta holds the knee 25 mV above every layer's selected node (lta run at 480eb4a). The transient test of each layer's peak against VREF belongs to the tree.
     - Fixed for the cell. Open for the tree's measured peaks (tree16:\*).
   * - R4
     - exact ties in the tree and the CAM
     - A cell decided 11 ns after reset at a 10 % split and 46 ns at an exact tie, so a late subtree looks smaller at the next layer and can be picked over the loser. A fully masked key ties every row.
     - high
     - Tied siblings with a 0.1 % split in both orders in the select bench, a set-valued nearest row in rodmin.nearest, and tied-minimum and fully masked searches in the pattern.
     - The sizing study at 480eb4a gives each layer's decision time at a 0.1 % split beside the 10 % step (at ss_cold, 212 ns against 198 ns for layer 4 at 1 µA). The select bench of tree16 and the pattern bench and rodmin.nearest of tcam16x8 are still to be built.
     - open (tree16:\*, tcam16x8:\*)
   * - R5
     - settle measured where a layout fault can't probe, or against creeping nodes
     - Under a layout fault only labelled top-cell nets can be probed, and inner rejected nodes that stall below VDD count as settled when judged against the end of the run.
     - high
     - Settled is judged against the rails on the IN and WIN ports and on labelled inner nodes.
     - settle bench of lta on the ports INA, INB and OUT, and the settle bench of tree16 with the booster_gate_tied_off fault. The sizing study at 480eb4a predicts that with the tails off an inner rejected node stops at 2.17 V to 3.04 V, below 0.95·VDD at every corner, so the tree's settle row reports the whole window. A three-cell tree at tt stopped at 2.33 V against 2.58 V predicted.
     - Met for lta (9.3 ns worst at ss_hot, 9.5 ns worst over the crossings at fs_hot_3v0). Predicted caught for the tree, whose bench is open.
   * - R6
     - a frozen tree voids the run instead of failing
     - With the stagger reversed, layer 4 is released first, never reports, and every WIN stays high, so a crossing measure fails and voids the run.
     - high
     - Errors are counted from WIN sampled at a fixed read time, and settle_ns is the window length unless WIN ends one-hot on the expected row.
     - settle bench of lta (a wrong or missing decision reports the whole 150 ns window), select bench and fault reset_stagger_reversed of tree16
     - lta bench built. Open for the tree.
   * - R7
     - an omitted compare device gives at most a tie
     - With one device missing in one cell instance, the affected row loses at most one unit and can only tie the true nearest row.
     - high
     - The fault removes the device from the ternary cell itself, and the pattern has a search in which the faulted rows come nearer than the true nearest row by two units or more.
     - fault compare_device_omitted, pattern bench of tcam16x8
     - open (tcam16x8:\*)
   * - R8
     - booster reference and memory carried between comparisons
     - A reference of about 1 MΩ with 0.2 pF and 15 booster gates rose from 1.0 V to 2.09 V during a comparison and started the next at 0.85 V after a 50 ns reset.
     - high
     - The reference carries decoupling or a gated driver sized from the booster gate charge, and the select and settle benches judge the second of two comparisons at the shortest RESET-high time.
     - settle bench of lta (two comparisons at reset_high_ns, 25 ns). VREF is a bench source in the lta benches, so the reference belongs to the tree.
     - Met for lta. The reference generator is open (tree16:\*).
   * - R9
     - CI time not derived from runs and cases
     - A select bench of 128 or more transients on an extracted tree16 takes 15 minutes or more a run, over many corners and faults.
     - medium
     - Budgets derived from runs × cases × measured time per case, one thread for every ngspice run, chained select cases.
     - bench times in doc/lta.md, one thread in rodmin.spice and in signoff
     - lta timed. The tree16 and tcam16x8 budgets are open.

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 14 24 7 20 18 12

   * - id
     - hazard
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - C1
     - normal mismatch picks the wrong row
     - The locked rows allow 5 % offset sigma, while the tree must separate a 10 % step, which is then only two sigma.
     - high
     - One mismatch budget against the 10 % step at four sigma. The LTA cell's share is 1.5 %, and the tree and the CAM count wrong picks under fixed-seed mismatch.
     - own row offset_sigma_budget in signoff/lta.toml, and own rows of tree16 and tcam16x8 still to be written
     - Met for lta (0.66 %, lta run at 480eb4a). Open for the tree and the CAM.
   * - C2
     - memory of the previous decision hidden by equal currents
     - With the same currents in both comparisons, a RESET-high time of 0.3 ns still passed the lta settle deck at ss_cold.
     - high
     - In the first comparison the judged loser carries 20 µA and the judged runner-up is the least input.
     - settle bench of lta. With copies of the deck at a fixed RESET-high time, run by ``signoff sim`` on the extracted cell at ss_cold at commit a773580, 0.3 ns and 1 ns gave a wrong second decision (the whole 150 ns window) and 3 ns settled in 8.3 ns.
     - Fixed for lta. Open for the tree.
   * - C3
     - an unused row ties or beats a used row under masked key bits
     - A row stored as (1, 1) mismatches only on unmasked bits, so with bits masked it can tie a used row and win.
     - high
     - A valid bit per row sinks one more unit when clear, and an unused winner counts as a search error.
     - pattern bench of tcam16x8
     - open (tcam16x8:\*)
   * - C4
     - no read time for WIN
     - Without one published read time, a bench can wait as long as it likes.
     - medium
     - One t_read for 1 µA to 20 µA with ties, a shortest RESET-high time and a shortest SEARCH-to-RESET time, used by every bench, model and view.
     - The shortest RESET-high time of the lta cell is reset_high_ns of the study (25 ns). The read time belongs to the tree.
     - open (tree16:\*)

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 14 24 7 20 18 12

   * - id
     - hazard
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - D1
     - soft booster leaks into selected nodes
     - The first booster ran a tail of 15 µA to 47 µA with its pair in strong inversion. It passed 10 nA at 0.70 V with VREF at 1.6 V (tt), while a layer-1 selected node peaks at 0.76 V to 1.0 V. The leak on the loser's path reached 9 % at ff 125 °C and 14 % at sf.
     - high
     - A booster whose tail is a copy of the reference's current (1.0 µA to 2.5 µA), M5 at 6/0.5 µm, M6 at 1/0.5 µm, and VREF set from the measured knee and the selected-node voltages. The knee lies 0.11 V to 0.19 V below VREF for 1 µA and within 36 mV of VREF for 20 µA.
     - The knee row of lta (booster bench) and the sizing study at 480eb4a. The leak into a layer-1 selected node at its highest voltage is at most 0.63 % of the input (ss_hot) at every locked corner and crossing. In the study's three-cell tree at tt, a 1 µA layer-2 decision took 88.3 ns with the booster and 92.0 ns with the tails off, where the first booster's leak had cut it to 55.6 ns. The leak's mismatch is part of the knee row's 25 mV margin (three sigma of 7.1 mV). The study's test of the leak at the VREF bound, a strict expected failure with the first booster, passes with 10.2 nA against 10 nA at 1 µA and ss_cold.
     - Fixed for the cell. The tree's measured peaks are open (tree16:\*).
   * - D2
     - a row on the booster's half-tail point passes a soft booster
     - The half point stays within 16 mV of VREF at every corner, while the knee lies 0.5 V to 1.1 V below it.
     - high
     - The row holds the knee (0.01·Iin for 1 µA and 20 µA) above the highest selected-node voltage.
     - knee_margin in signoff/lta.toml, from the booster bench and its post script benches/lta/knee.py, at least 25 mV at every corner (lta run at 480eb4a)
     - Fixed.
   * - D3
     - the valid bit has no column, driver, sense or port
     - The bit powers up undefined, so a matching row with a clear bit ties a valid one-miss row and the search check can't tell why.
     - high
     - A 17th bit column written and read as D[16] and Q[16], every row written before the first search, the bit modelled in rodmin.nearest.
     - pattern bench of tcam16x8
     - open (tcam16x8:\*)
   * - D4
     - the select row as first planned does not fit its budget
     - 1,280 comparisons over five corners, 36 thread-minutes at the cheapest and about 140 in practice, against 20 minutes.
     - medium
     - Budgets in thread-minutes over the cores, chained cases, a time step tied to the slew, fewer chosen select_low positions.
     - select bench of tree16 and its timing in doc/tree16.md
     - open (tree16:\*)
   * - D5
     - own checks that fail when they find nothing
     - A check that demands an N+ area outside NWell or a pair would fail the booster, and every cell would fail the TopMetal2 clause.
     - medium
     - Each cell declares what each check must find, and LU.b is judged on blocks and on cells with their own ties.
     - rodmin/checks, to be built
     - open (rodmin:unbuilt:check/matching, rule_lu_b, rule_wide_metal_space)
   * - D6
     - the kit's LU.b passes a long N+ strip tied at one end
     - The kit's deck grows the ties in octagon steps and flags only an N+ shape that touches no grown tie.
     - medium
     - The own rule is stricter by design and says so, and its comparison case is worked by hand.
     - rodmin/checks, to be built
     - open (rodmin:unbuilt:check/rule_lu_b)
   * - D7
     - one t_read in Liberty tells STA that WIN holds after RESET rises
     - Rejected WIN outputs rise within 0.1 ns of the rising RESET.
     - medium
     - Two arcs from RESET per corner.
     - Liberty views, to be written
     - open (rodmin:unbuilt:views/liberty)
   * - D8
     - one reference for all layers is kicked by 30 booster gates
     - 67 fC to 86 fC left the reference on each RESET edge with the first booster, which needs 8.6 pF for a 10 mV dip or 86 ns to recharge from the idle budget.
     - high
     - M6 at 1/0.5 µm cuts the charge on VREF to 31 fC to 59 fC for 30 boosters, and BIAS takes 22 fC to 33 fC. The study sizes MIM decoupling of 6 pF on VREF and 3.3 pF on BIAS for a 10 mV step. The charge is capacitive and returns when RESET rises, so with these capacitors the shortest RESET-high time is the cell's own 30 ns. A driver that is on while RESET is low would be off at the rising edge that lowers VREF.
     - The reference load in the sizing study at 480eb4a, compared with the step of a 1 pF capacitor in tests/test_sizing.py. The capacitors and the bench on VREF and BIAS at every falling RESET belong to the tree.
     - Study done. Open for the tree (tree16:\*).

Random fault draw
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 14 24 7 20 18 12

   * - id
     - hazard
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - S1
     - an unequal booster pair passes every lta row
     - In the draw with seed 91223, booster M5 at half and at twice its W and M6 at half its W passed every lta row, because both inputs carry the same booster and no row saw its switching point. M2 at 1.5 times its L failed the offset rows, and M2 with its gate on its own drain stopped the sizing study.
     - high
     - The knee row of D2, and the fault booster_pair_unequal (M5 at half its W) aimed at it. M5 at twice its W and M6 at half its W move the knee away from the selected nodes by 42 mV to 49 mV at ss_hot and only delay the boost (27.7 ns against 23.0 ns at 1 µA and tt for the wider M5, less than 1 % for the narrower M6). The lta settle row at 10 µA cannot see that delay.
     - booster_pair_unequal in signoff/lta.toml, caught (lta run at 480eb4a). The sizing study's variant rows (doc/sizing.md, Booster variants and the knee row).
     - M5 at half its W caught. The other two stay listed (rodmin:survivor:booster_pair_width) until a tree bench at 1 µA catches them.

Found in the project
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 14 24 7 20 18 12

   * - id
     - hazard
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - P1
     - unequal coupling from RST to INA and INB
     - The first drawn layout had 3.31 fF from INA to RST against 3.96 fF from INB, and offset_nominal was +5.0 % to +6.1 % over the corners.
     - high
     - Equal track spans and crossings for both inputs, and RST in Metal3 over the free level. The rules are in doc/lta.md under Layout.
     - offset_nominal row of lta on the extracted netlist
     - Fixed. offset_nominal is 0.12 % at every locked corner and crossing.
   * - P2
     - RST coupling pulls both inputs below VSS when RST falls
     - With RST in Metal2 between the gate tracks both inputs fell to −0.51 V, and at 0.1 µA the larger input took 333 ns instead of 218 ns to reach 0.8 V at ss_cold.
     - medium
     - RST in Metal3 (−0.125 V at ss_cold).
     - resolve_low stretch row of lta
     - Fixed for the coupling. resolve_low was met at every locked corner and crossing with the first booster, and now misses for another reason (P17).
   * - P3
     - the study's pair_double_width prediction is above the measured shift
     - With the first booster, +29.8 % predicted at the drawn node capacitance against +15.2 % measured at tt, and +68.1 % against +36.7 % on the schematic. With the sharp booster's larger input node it is +39.0 % against +27.6 % on the schematic.
     - medium
     - None yet. The sign and the order of magnitude are right. The sizing study ruled out most of the devices' non-linearity (a two-node model with weak-inversion devices gives +35.9 % at 480eb4a) and found that the charging slopes of the faulted cell share the doubled gate capacitance between INA and INB (+1.05 fF and +4.90 fF against −0.17 fF and +7.05 fF from the operating point). The cause is not settled.
     - tests/test_sizing.py holds the schematic ratio between 0.5 and 2 (0.71 now)
     - open, listed
   * - P4
     - the lta benches were never run at the corner crossings
     - The locked corners hold process, supply and temperature together, so a failure at ss with 3.6 V, ff with 3.0 V, sf or fs, or the res and cap corners against the opposite devices would not show.
     - medium
     - signoff/lta-crossings.toml adds 14 crossing corners to the lta configuration, and ``make crossings`` runs it outside CI.
     - the crossing run of doc/lta.md
     - Fixed for lta. In the crossing run at 480eb4a every row but the resolve_low stretch row (P17) is met at every crossing, and every fault is caught. Open for tree16 and tcam16x8 (rodmin:unbuilt:crossings/tree16, crossings/tcam16x8).
   * - P5
     - the res and cap corners do not reach the lta cell
     - In the crossing run, ss_cold_rc_bcs, ss_hot_rc_bcs, ff_cold_rc_wcs and ff_hot_rc_wcs gave every figure of ss_cold, ss_hot, ff_cold and ff_hot to the last printed digit. The res and cap corners select only the kit's resistor and MIM models, and the kit ships one typical interconnect description, so the extracted wiring is the same at every corner.
     - low
     - None for lta, which has no kit resistor or capacitor. A tree or CAM that adds a MIM decoupling capacitor or a resistor must run these crossings again, and a wiring spread is not modelled by any run.
     - the crossing run of doc/lta.md
     - listed
   * - P6
     - a wall-clock limit in rodmin.spice
     - Every ngspice run of the study and the tests was stopped after 120 s of wall time, so a correct run on a slow or busy machine (CI may have two cores) could fail where a fast one passes.
     - medium
     - The limit is removed. A run is bounded by its stop time and step, and one that does not end fails through the CI time limit.
     - test_runs_have_no_wall_clock_limit in tests/test_spice.py
     - fixed
   * - P7
     - a multiplier on a subcircuit instance
     - The netlister wrote m=1 on every device. The kit's MOS devices are subcircuits, and ngspice can drop m= on a subcircuit without a word, so a multiplier would count in LVS and vanish from the simulation.
     - medium
     - No m= is written. An Instance or a Device refuses a net name that carries one, and a cell repeats the instance instead.
     - test_netlist_has_no_multiplier, test_instance_refuses_a_multiplier and test_device_refuses_a_garbled_net in tests/test_circuit.py
     - fixed
   * - P8
     - the pending list was copied from an older lock
     - signoff/pending lacked the new locked rows (the kit-rule checks, the crossings of tree16 and tcam16x8, the booster survivors), so open items were missing from the list that CI prints.
     - low
     - The list is copied again from the lock and narrowed. The locked rows lta:lef:\* and lta:faults:\* are dropped, because signoff fails a run in which nothing fails under a pending row, and their items stay open as rodmin:unbuilt:views/lef and rodmin:unbuilt:fault/pair_dummies_removed and guard_ring_removed.
     - the lock and pending items of every signoff run
     - fixed
   * - P9
     - the review table was not where the specification names it
     - The old table was a Markdown file in a folder of another name, without the failing case or the severity of each row.
     - low
     - The documents moved to doc/, and this table replaces the old one.
     - none, it is a document
     - fixed
   * - P10
     - two layout drawings that start together break each other
     - The kit's PCell library writes each preprocessed module under a fixed name in the temporary folder and deletes it once loaded. signoff builds the lta faults side by side, and one ``make test`` run at the matching check's landing failed the pair_double_width build with a missing /tmp/bondpad_code_pre.py. Eight parallel lta drawings failed 2 times in 52.
     - medium
     - Each drawing in the Makefile gets a temporary folder of its own, after which the same eight parallel drawings passed 52 times in 52. signoff's own KLayout runs were not checked for the same race.
     - the drawing rule of the Makefile, every ``make test``
     - fixed for the project's drawings
   * - P11
     - the matching check misses a dummy on its own diffusion
     - A dummy one diffusion space beyond the row, as the pair row primitive draws it when the dummy's finger width differs from the units', is reported missing.
     - low
     - None. Every matched row drawn so far (lta, mirror_pmos, mirror_nmos) has dummies that share the end strip.
     - tests/test_checks.py, test_dummies_on_their_own_diffusion_pass, a strict expected failure
     - listed miss
   * - P12
     - the unit-cell array's dummy ring has no own check
     - A matched row names two devices and two dummies, so the matching check cannot be told about the array's ring of dummy cells, and the array has no bench.
     - low
     - The layout tests check that every edge position of the unit_array test cell holds a dummy and that the live units sit inside. The CAM's inl rows will measure the units in place.
     - tests/test_layout.py, drc and lvs of unit_array in signoff/primitives.toml
     - open until the CAM
   * - P13
     - the reference falls with temperature while the VREF bound rises
     - The bound is set by the selected node at 20 µA, whose decision voltage rises with temperature, from 1.07 V at ss_cold to 1.19 V at ss_hot. The reference's one diode fed by a PMOS stack falls from 1.43 V to 1.23 V over the same range, and rises with the supply. VREF therefore lies 0.35 V to 0.50 V above the bound at the cold corners and crossings, and a rejected input climbs that far by its own current before its booster takes over (94 ns to 141 ns for a layer-4 input at 1 µA).
     - medium
     - None yet. The climb stays within the layer-4 decision time at 1 µA (212 ns to 284 ns). A reference that follows the selected node would be a replica of one pair finger at the 20 µA density, which needs 2 µA to 5 µA of a current that holds over temperature, driven while RESET is low and held on the decoupling capacitor while it is high.
     - the sizing study at 480eb4a (doc/sizing.md, Booster reference)
     - open for the tree issue
   * - P14
     - the booster's M5 runs in moderate inversion at the cold corners
     - The booster issue asked for a pair in weak inversion at the largest tail. At 2.5 µA (ff_cold) M5 at 6/0.5 µm has an inversion coefficient of 2.7 from its gm/Id, and 1.0 to 1.6 at tt and ss_cold. Weak inversion there would need M5 about ten times wider and tens of femtofarads more on every input.
     - medium
     - Accepted. The study holds the knee for 1 µA within 1.5·ηVT of the weak-inversion law at every locked corner and crossing (1.21·ηVT at most), and the knee row measures the knee itself.
     - the sizing study at 480eb4a (doc/sizing.md, Booster), tests/test_sizing.py, knee_margin of lta
     - listed
   * - P15
     - the sharp booster's M5 slows every layer's decision
     - M5 at 6/0.5 µm adds about 7 fF to every input node, so the path capacitance of layer 4 rose from 129 fF to 157 fF at tt. The four layers at 10 µA now decide in 45 ns to 57 ns, against 36 ns to 47 ns, inside the tree's 100 ns settling row.
     - medium
     - None in the booster issue. The settle bench of tree16 measures what is left for the boost to the rail.
     - the sizing study at 480eb4a (doc/sizing.md, Decision time), the settle row of tree16
     - open (tree16:\*)
   * - P16
     - BIAS falls when RESET falls and lowers the knee at the start of a comparison
     - M8's drain swings when M7 switches, and its gate-drain capacitance pulls BIAS down by 0.73 fC to 1.11 fC per booster as RESET falls. With 30 boosters and no capacitance on BIAS but the M8 gates (about 0.36 pF, estimated from their gate area) that is about 90 mV, which gives a larger tail and a lower knee while the first layer decides. The lta benches see one cell's share of it.
     - high
     - MIM decoupling of 3.3 pF on BIAS, sized in the sizing study for a 10 mV step.
     - the reference load in the sizing study at 480eb4a, the bench on VREF and BIAS at every falling RESET of tree16
     - open (tree16:\*)
   * - P17
     - the sharp booster no longer carries a 0.11 µA rejected input to the rail within 400 ns
     - resolve_low (stretch) counts 2 errors at every corner on the extracted cell, against 0 on the schematic and 0 with the first booster. The decision is right, but the rejected input reaches only about 1.18 V at the 400 ns read, below VREF, so its booster never takes over. The first booster's leak below VREF (D1) had carried it there.
     - medium
     - None. The row is a stretch row at a tenth of the specified least current. A lower VREF, which a reference that tracks the bound would give (P13), and a smaller input node would both help.
     - resolve_low of lta (lta run at 480eb4a)
     - listed, stretch row missed
   * - P18
     - the lta cell outgrew its area stretch row
     - The cell is 347.0 µm² against the stretch row's 250 µm² (243.2 µm² with the first booster). Each booster now holds four devices, with M5 at 6/0.5 µm and M8 at 4/1 µm, and is 78 µm².
     - low
     - None. M5's width follows from the knee (P14) and M8's from the headroom near the rail (91 % to 95 % of the tail at 0.95·VDD).
     - area of lta (lta run at 480eb4a)
     - listed, stretch row missed
