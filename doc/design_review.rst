Design review table
===================

This is the project's review table. It has one row for each hazard of the design review of the architecture (R1 to R9), each later case (C1 to C4), each case of the review of the changed plan (D1 to D8), the survivors of the random fault draw (S1), the cases of the review of the sharp booster in a tree (E1 to E4), the findings of the review of the keeper plan (F1 to F10), the cases of the review of the keeper and the schematic tree (G1 to G4, H1 to H5), and each hazard that the project found itself (P1 onwards). Every row gives the failing case, its severity, the fix or the reason for none, the test or run that covers it, and its state.

A state of open means that the covering part is not built yet, and the part stands in signoff/pending under the name given. The lta figures of the keeper booster come from two runs. The specification run is ``bash .ci/run`` on a clean clone of commit 1a4fa65, as doc/lta.md gives it, and the crossing run is ``make crossings`` at commit 888c35a, as doc/lta.md gives it under Corner crossings. Both used the same sizes and layout. The sizing figures are those of the study at commit 624c660 (doc/sizing.md), which the CI run repeats. Rows that the keeper did not touch keep the runs that they name.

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
     - Caught at all five locked corners and at all 19 corners of the crossing run at 888c35a (+8.2 % to +18.5 %). The prediction with the extracted wiring is +13.0 % against +13.4 % measured at tt (P3).
   * - R2
     - fixed stagger against selection at 1 µA and settling in 100 ns
     - A layer-1 decision at 1 µA took 19.5 ns at ss_cold, and a rejected node at 1 µA against 1.1 µA took 70 ns to 220 ns to reach 1.5 V, so three fixed delays exceed 100 ns before layer 4 starts.
     - high
     - A self-timed stagger releases RST[k+1] when every cell of layer k has one input above the detection threshold.
     - The sizing study at 624c660 (doc/sizing.md) gives the keeper's detection level (1.30 V to 1.57 V, S at VDD/2), the decision time of each layer and the release delay of 6.5 ns. At 10 µA the four layers decide within 47 ns with steps and 75 ns with 0.1 % ties at every corner, and at 1 µA with a tied sibling within 573 ns. The select and settle benches of tree16 are still to be built.
     - Met on the schematic. The self-timed stagger of tree16 picked right in all 12 select cases and settled within 93.5 ns at every corner in the local tree16 run at 6041ee3 (doc/tree16.md, Results). Open on the extracted tree (tree16:spec:\*).
   * - R3
     - VREF ladder in the wrong sense, booster leakage into selected nodes
     - At ss_cold, a loser of 18 µA against 19.8 µA meeting at layer 4 left a layer-1 selected leaf near 1.2 V while layer 4 decided, and the plan's ladder made VREF[1] the lowest.
     - high
     - The keeper needs no VREF. Its knee, the IN voltage at which it passes 1 % of the input, must clear the highest selected-node voltage of every layer by four sigma of the knee's mismatch (F1).
     - knee_margin of lta (least 64 mV at ss_hot on the schematic in the study at 624c660), the sizing study at every locked corner and crossing. The transient test of each layer's peak selected node against the knee belongs to the tree.
     - Fixed for the cell. On the schematic, test_selected_node_peaks_stay_below_the_knee in tests/test_tree16.py holds each layer's peak selected node at 1 µA and 20 µA below the knee by the knee row's margin at the corner of least margin. Open on the extracted tree.
   * - R4
     - exact ties in the tree and the CAM
     - A cell decided 11 ns after reset at a 10 % split and 46 ns at an exact tie, so a late subtree looks smaller at the next layer and can be picked over the loser. A fully masked key ties every row.
     - high
     - Tied siblings with a 0.1 % split in both orders in the select bench, a set-valued nearest row in rodmin.nearest, and tied-minimum and fully masked searches in the pattern.
     - The sizing study at 624c660 gives each layer's decision time at a 0.1 % split beside the 10 % step, with the tie's regeneration measured on layers 1 and 2 (at ss_cold, 184 ns against 154 ns for layer 4 at 1 µA). The select bench of tree16 and the pattern bench and rodmin.nearest of tcam16x8 are still to be built.
     - Met on the schematic for the tree, both split orders and the exact ties in the local tree16 run at 6041ee3. Open on the extracted tree and for tcam16x8 (tcam16x8:\*).
   * - R5
     - settle measured where a layout fault can't probe, or against creeping nodes
     - Under a layout fault only labelled top-cell nets can be probed, and inner rejected nodes that stall below VDD count as settled when judged against the end of the run.
     - high
     - Settled is judged against the rails on the IN and WIN ports and on labelled inner nodes.
     - settle bench of lta on the ports INA, INB and OUT, and the settle bench of tree16 with the booster_gate_tied_off fault. The sizing study at 624c660 predicts that with the pull-up's gate on VDD an inner rejected node stops at 2.17 V to 3.04 V, below 0.95·VDD at every corner, so the tree's settle row reports the whole window. A three-cell tree at tt stopped at 2.35 V against 2.58 V predicted.
     - Met for lta (8.5 ns worst at ff_hot in the specification run at 1a4fa65, 8.7 ns worst over the crossings at fs_hot_3v6). Caught on the schematic tree at every corner in the local tree16 run at 6041ee3 (settle_ns 149.8 ns to 150.0 ns). The layout fault is the next issue's.
   * - R6
     - a frozen tree voids the run instead of failing
     - With the stagger reversed, layer 4 is released first, never reports, and every WIN stays high, so a crossing measure fails and voids the run.
     - high
     - Errors are counted from WIN sampled at a fixed read time, and settle_ns is the window length unless WIN ends one-hot on the expected row.
     - settle bench of lta (a wrong or missing decision reports the whole 150 ns window), select bench and fault reset_stagger_reversed of tree16
     - Caught on the schematic tree, 12 errors of 12 at every corner in the local tree16 run at 6041ee3.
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
     - With the keeper there is no reference to carry between comparisons. The select and settle benches judge the second of two comparisons at the shortest RESET-high time, which catches memory in the keeper's inner node (F7).
     - settle bench of lta (two comparisons at reset_high_ns, 5 ns)
     - Met for lta. Met on the schematic tree, whose select and settle decks judge comparisons after reset_high_ns (5 ns) in the local tree16 run at 6041ee3.
   * - R9
     - CI time not derived from runs and cases
     - A select bench of 128 or more transients on an extracted tree16 takes 15 minutes or more a run, over many corners and faults.
     - medium
     - Budgets derived from runs × cases × measured time per case, one thread for every ngspice run, chained select cases.
     - bench times in doc/lta.md, one thread in rodmin.spice and in signoff
     - lta and tree16 timed in thread-minutes. In the clean-clone CI run at 3b58ba1 the whole CI took 85.2 thread-minutes of its 180, lta 3.1 and tree16 57.0 with its rows on the schematic. On the extracted tree the rows alone took 153.6 thread-minutes outside CI at f5a0d7b, against 80, at 3.2 times the cost of a comparison (README, Set-up, doc/tree16.md, Budget). The tcam16x8 budget is open.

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
     - Met for lta (0.50 % in the specification run at 1a4fa65). Open for the tree and the CAM.
   * - C2
     - memory of the previous decision hidden by equal currents
     - With the same currents in both comparisons, a RESET-high time of 0.3 ns still passed the lta settle deck at ss_cold.
     - high
     - In the first comparison the judged loser carries 20 µA and the judged runner-up is the least input.
     - settle bench of lta. With copies of the deck at a fixed RESET-high time, run by ``signoff sim`` on the extracted cell at ss_cold at commit a773580, 0.3 ns and 1 ns gave a wrong second decision (the whole 150 ns window) and 3 ns settled in 8.3 ns.
     - Fixed for lta. The tree's select and settle chains give every judged loser about 20 µA in the comparison before. Met on the schematic in the local tree16 run at 6041ee3.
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
     - The shortest RESET-high time of the lta cell is reset_high_ns of the study (5 ns). The study publishes t_read (780 ns on the code of d1523e0, H1) and reset_high_ns in build/spice/study.spice, and every tree16 bench reads them.
     - fixed for the tree on the schematic. The SEARCH-to-RESET time belongs to tcam16x8 (tcam16x8:\*).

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
     - The keeper replaced the sharp booster. Below the inverter's threshold its pull-up is off, and its off current into a selected node is 0.2 % to 0.3 % of 0.1 µA at ff_hot (F6).
     - knee_margin of lta and the sizing study at 624c660
     - Fixed for the cell. The tree's measured peaks are open (tree16:\*).
   * - D2
     - a row on the booster's half-tail point passes a soft booster
     - The half point stays within 16 mV of VREF at every corner, while the knee lies 0.5 V to 1.1 V below it.
     - high
     - The row holds the knee (0.01·Iin for 1 µA and 20 µA) above the highest selected-node voltage.
     - knee_margin in signoff/lta.toml, from the booster bench and its post script benches/lta/knee.py, at least 50 mV at every corner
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
     - met on the schematic. The select bench runs 16 chained cases and a warm-up a corner, every loser position once, in 41 of the run's 77 thread-minutes in the clean-clone CI run at b494f2a (doc/tree16.md, Budget). The whole list runs outside CI (G2).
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
     - The keeper needs no reference, so the tree carries no VREF or BIAS and no decoupling, and this charge case does not arise.
     - none needed
     - closed, the reference is gone

Review of the sharp booster in a tree
-------------------------------------

These rows are the cases of the last review of the architecture, which built a 16-input schematic tree from the sharp booster. The keeper booster answers them.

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
   * - E1
     - the first select family picks the loser's rival
     - Loser L at input 0, 1.1·L at inputs 1, 2, 4 and 8, 20 µA elsewhere. The tree of sharp boosters rejected the loser at all five corners for L = 1, 5 and 18 µA, because a rejected input held only by its mirror and a 1 µA to 2.5 µA tail lets the gate of the conducting device below the selected path bootstrap, and its last climb coupled about 0.3 V into the selected path as the next layer was released.
     - high
     - The booster is a keeper that ties a rejected input to VDD, and each layer is released a delay after the layer below has decided. The study sizes the delay from the keeper's climb and the time for the coupled charge to drain through the next layer's reset devices.
     - test_first_family_on_two_layers in tests/test_sizing.py (three lta cells, layer 2 released at the study's decision time plus the delay, L = 1, 5 and 18 µA at tt and at the study's slowest corner), and the select bench of tree16
     - Fixed on two layers, 14 of 15 cases right over the five corners and three currents with the study's release times. The case at ss_cold and 1 µA is wrong because the study's release comes early (P19). On four layers the first family at 1 µA and 18 µA, loser positions 5 and 10, picked right at every corner in the local tree16 run at 6041ee3.
   * - E2
     - the rejected root path creeps to the rail
     - Settle at 10 µA took 61 ns to 92 ns before any logic delay or wiring, because above VDD minus a threshold each inner node of the rejected root path was carried by its booster's tail alone.
     - medium
     - The keeper carries the last climb. The study predicts settle as the layer decisions plus the delays plus the last climb.
     - test_settle_prediction_against_a_tree in tests/test_sizing.py (16 inputs at tt, layers released at the study's times), the settle bench of tree16
     - The study predicts 73 ns to 97 ns at 10 µA with 0.1 % ties on the schematic, and the 16-input tree at tt settled in 76.0 ns against 84.7 ns predicted. The settle bench gave 59.2 ns to 77.4 ns with 0.1 % steps in the local tree16 run at 6041ee3. Open on the extracted tree, which the wiring puts at risk (F5).
   * - E3
     - exact ties decide through numerical asymmetry
     - With every input but the 10 µA loser at exactly 11 µA, the ss_cold tree rejected the loser, while 0.1 % splits gave the right pick.
     - high
     - The settle bench gives the other inputs fixed 0.1 % steps, and separate settle and select cases keep exact ties and are judged like the rest.
     - the settle and select benches of tree16. The study measures the regeneration of a 0.1 % tie on layers 1 and 2 (doc/sizing.md, Decision time).
     - met on the schematic. The exact-tie settle case and both ties select cases were right at every corner in the local tree16 run at 6041ee3. Open on the extracted tree.
   * - E4
     - a booster device whose fault only slows the boost
     - In the draw with seed 122426, M8 at half its W passed every lta row, because half the tail moves the knee up and only slows the boost.
     - medium
     - The keeper has no tail, no M5, M6 or M8 and no reference, so rodmin:survivor:booster_tail_width and rodmin:survivor:booster_pair_width leave signoff/pending. The keeper's own knee-up direction is a listed miss (F3).
     - none until a random fault draw is run on the keeper
     - closed for the old devices. No draw has been run on the keeper yet.

Review of the keeper plan
-------------------------

Before the keeper was designed, one reviewer who had no part in the change read the requirements and the changed plan and tried to break it with short ngspice runs. The probes used the landed lta sizes, a keeper with an inverter of 0.6/0.45 µm and 0.9/0.45 µm and a switch and pull-up of 1/0.45 µm each, the benches' 2/2 µm PMOS mirrors and an ideal stagger without logic delay, on schematic netlists at the five locked corners. One probe added 13.6 fF to every tree node for wiring. The figures in the failing cases are the reviewer's.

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
   * - F1
     - the knee margin counts the inverter's sigma only, for one keeper
     - A 40-sample mismatch run of the keeper gave σ of the threshold 10.4 mV and σ of the 200 nA knee 12.3 mV at ss_hot. A margin of 36 mV passes three sigma of the threshold and misses three sigma of the knee. With 30 keepers in a tree, three sigma per keeper leaves about 4 % of dies with one keeper below the bound (reasoning).
     - medium
     - The study's sigma of the knee includes the pull-up through the inverter's gain (12.2 mV at ff_hot, 9.5 mV at ss_hot), and the knee row's minimum is 50 mV, four sigma of the study's worst corner and of the reviewer's run.
     - knee_margin of lta, test_knee_margin_of_the_row_covers_four_sigma and test_knee_sigma_against_a_shifted_threshold in tests/test_sizing.py
     - fixed. The knee margin is 64 mV at ss_hot on the extracted cell in the specification run.
   * - F2
     - the knee bound is conservative against the real failure
     - At ss_hot with 20 µA against 22 µA meeting at layer 4, the leaf peaked at 1.106 V against the study's bound of 1.223 V. The keeper latched only with 0.2 V of inverter offset, and the pick went wrong at 0.25 V.
     - low
     - None needed. The study keeps the summed bound. The transient test of each layer's peak selected node against the knee belongs to the tree.
     - the peak-against-knee test of tree16
     - met on the schematic by test_selected_node_peaks_stay_below_the_knee in tests/test_tree16.py. Open on the extracted tree.
   * - F3
     - a fault that raises the knee is seen by no row
     - The knee row has only a lower limit. The planted fault that doubles the inverter's NMOS lowers the knee and is caught, but a narrower NMOS raises the knee and only slows the rejection (reasoning).
     - low
     - The project's knee_window row holds the knee at each corner within four knee sigmas plus the study's error of its knee (H3), and the fault inverter_long_nmos raises the knee.
     - inverter_double_width (knee_margin) and inverter_long_nmos (knee_window) in signoff/lta.toml
     - Fixed. Both directions are caught at every locked corner (G3).
   * - F4
     - the release delay must hold at the corner where the drain is slowest
     - In a two-layer tree with the first family at 1 µA, no delay picked wrong at all five corners and 3 ns picked right. The least delay that picked right was 1.0 ns to 2.0 ns, most at ss_hot. Layers 3 and 4 were not probed.
     - medium
     - The study takes the delay as the largest, over layers 1 to 3 and the five corners, of the keeper's climb plus the drain of the coupled charge to 1 % of the decision voltage. ss_hot sets it. The stagger logic's own delay must count inside it.
     - test_first_family_on_two_layers and test_drain_against_a_climbing_sibling in tests/test_sizing.py, the select bench of tree16
     - Met on two layers at four of the five corners, and wrong at ss_cold and 1 µA only where the study's release comes early (P19). On four layers the stagger's measured delays cover 1.2 times the study's layer delays at every corner (doc/tree16.md, Stagger), and the first family was right at every corner in the local tree16 run at 6041ee3.
   * - F5
     - settle at 10 µA fails at ff_hot with exact ties and wiring
     - With a 3 ns delay the four-layer tree settled in 52 ns to 66 ns with 0.1 % steps and 68 ns to 83.5 ns with exact ties. With 13.6 fF more on every node, ff_hot took 86.7 ns and 114.2 ns. The inverter's threshold rises with the supply, so a rejected input climbs farther on its own current at ff_hot.
     - high
     - None yet. The study's settle prediction carries the ties, the delays and the last climb, and leaves 3.5 ns at ff_hot on the schematic. The tree issue must win time back, from a detection level that does not rise with the supply, a delay set for each layer, or a faster regeneration of ties.
     - the settle prediction of the study (doc/sizing.md, Settle), the settle bench of tree16 on the extracted tree
     - Failing on the extracted tree. The drawn tree at f5a0d7b settled in up to 130 ns at ss_hot and 128 ns at ff_hot with exact ties, since the wiring about doubles every path node's capacitance and each layer decides 1.5 to 2.0 times slower (doc/tree16.md, Extracted tree). Twice the keeper width gained 1.5 ns, and dropping the release loads 8 ns to 11 ns. The row stays pending (tree16:spec:settle) and CI judges it on the schematic (P26).
   * - F6
     - 0.1 µA rejected inputs are not at the rail by the 400 ns read
     - With 13.6 fF per input the rejected 0.11 µA input reached 0.95·VDD in 395 ns to 456 ns, so resolve_low counts 2 errors at four corners. The keeper's off current into a selected node is 0.2 % to 0.3 % of 0.1 µA at ff_hot, and the gate leakage is below 1 pA.
     - low
     - None. Below the knee a rejected input climbs on its own current, which the keeper does not change. The read time of select_low is the tree's to derive.
     - resolve_low of lta
     - listed, stretch row missed (P17)
   * - F7
     - memory and reset of the keeper's inner node
     - After 30 ns of RESET high the second comparison's trip moved by 0.03 % to 0.04 %, through the node between the switch and the pull-up, which is left at 2.3 V to 2.8 V on the side rejected before and 0.06 V to 0.36 V above VDD on the other. 3 ns of RESET high gave the right pick and 1 ns the wrong one. A slow RST edge draws a crowbar of up to 0.25 pC per cell through the switch, the pull-up and M3 at ff_hot.
     - low
     - The study judges reset by the inputs and S, not by the inner nodes, which never agree during reset. reset_high_ns is twice the measured reset time, rounded up to 5 ns.
     - test_reset_settles_within_the_reset_high_time in tests/test_sizing.py, the settle bench of lta (second comparison after reset_high_ns)
     - fixed for lta
   * - F8
     - the settling fault must name its gate
     - With the switch's gate tied to VDD the four-layer settle case reported the whole window at all five corners, and with the pull-up's gate tied to VDD at ss_hot the same. A gate tied to VSS would hold the keeper on, which is another fault.
     - low
     - The tree issue plants the pull-up's gate (MK) tied to VDD in the booster cell, as the plan names it. The study predicts where an inner rejected node stops with it.
     - the fault booster_gate_tied_off of tree16, the stop prediction in doc/sizing.md
     - fixed. The fault is planted and was caught at every corner in the local tree16 run at 6041ee3.
   * - F9
     - ties in a two-layer tree
     - The second family with the runner-up's sibling exactly tied or split by 0.1 % picked right at all five corners at 1 µA and 18 µA. An exact tie delayed layer 1's detection to 50 ns to 81 ns at 1 µA, against 29 ns to 40 ns with a 0.1 % split.
     - low
     - None needed. The exact-tie cases stay in the tree's benches (E3).
     - the select and settle benches of tree16
     - met on the schematic tree in the local tree16 run at 6041ee3. Open on the extracted tree.
   * - F10
     - the WIN load on the keeper's gate
     - With 50 fF and 200 fF on every leaf S the pick stayed right, but detection came 2.9 ns and 7.2 ns later. The selected leaf's S dips to 2.57 V at ss_hot while layer 4 decides.
     - low
     - WIN gets its own inverter on every leaf in tree16, so that the port load stays off the keeper's gate.
     - the tree16 netlist
     - fixed in the tree16 netlist (W<i>_1, W<i>_2). Open on the extracted tree.

Review of the keeper and the schematic tree
-------------------------------------------

These rows are the cases of the review after the keeper and the schematic tree landed (b30257c) and of the second reading of the changed plan that followed it. The figures in the failing cases are the reviewers'.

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
   * - G1
     - CI time given in wall minutes on eight cores
     - The clean-clone run at b30257c took 111 thread-minutes, 34 minutes on eight cores and about an hour on the two cores that a CI machine may have, and each extracted block costs more.
     - medium
     - Budgets in thread-minutes, 180 for the whole ``bash .ci/run``. The Makefile prints the user and system time of the study, the unit tests and each signoff run, and .ci/run prints its own. The study runs its independent ngspice runs side by side, which cut its wall time from 31.6 to 9.7 minutes with byte-identical results (doc/sizing.md), and leaves its thread time as it was.
     - the clean-clone CI run at b494f2a (README, Set-up), doc/lta.md, doc/primitives.md and doc/tree16.md (Budget)
     - Met with the tree's rows on the schematic. 85.2 thread-minutes of 180 at 3b58ba1, 18.4 minutes of wall time on eight cores. The study took 20.6 thread-minutes against its 15 and stays over its row (H2). With the tree's rows on the extracted tree CI would take at least 181.8 before the faults (P26).
   * - G2
     - the select bench judges two of the sixteen loser positions
     - The bench ran loser positions 5 and 10 only, 12 of the 96 cases of the project's own list, so 14 loser positions that the selection row names were judged at no corner.
     - high
     - Each corner runs its own deck of 16 chained cases and a warm-up, one case a loser position, with the families, split orders and currents of rodmin.benches.ROTATION rotated over the positions and another rotation at each corner. The signoff bench is a command that runs the deck of SIGNOFF_CORNER. The whole list of 160 cases runs outside CI with ``make select-full``.
     - tests/test_tree_benches.py (every position once a corner, every family, split and current at every corner, another rotation at each corner, a missing position and a garbled case fail), tests/test_selection.py, the select bench, the select-full run
     - Met on the schematic at every corner in the clean-clone CI run at b494f2a. The whole list, 160 cases at each of the five corners, gave no wrong pick in the select-full run on the build of b494f2a (doc/tree16.md, Whole list), so rodmin:gap:tree16_select_positions left signoff/pending.
   * - G3
     - survivors of the fault draw with seed 241224
     - Booster MN at 1.5 times its L raised the knee (margin 0.196 V at ss_hot) and passed every lta row. Pair dummy MD2 at 1.5 times the pair's L passed every row and the matching check. MS at twice its W passed every row.
     - high
     - MN at 1.5 times its L is caught by the project's knee_window row (H3). The study predicted the fault's window ratio at 2.21 to 4.32 over the locked corners and at least 2.53 at every crossing (doc/sizing.md, Inverter NMOS at 1.5 times its L), and the planted fault inverter_long_nmos measured 2.22 to 4.32 on extraction in the clean-clone CI run at 6d633c1. MD2 at 1.5 times the pair's L is caught by the matching check, which now compares each declared dummy with one gate of the pair's unit, in L, finger W and finger count (doc/checks.md). MS at twice its W is explained and not caught. MS only closes the keeper's path to VDD while RST is low, and MK sets the keeper's current, so a wider MS meets every row. Its costs are the RST load and the area. One lta run with the mutant, outside CI on the build of 8b4c80f, measured settle 0.20 ns to 0.40 ns shorter, the knee margin 0.4 mV lower and the idle current 2.6 % higher at ff_hot. The area stretch row sees it, at 253.60 µm² against 250 µm² and 246.21 µm² for the clean cell, but signoff does not judge a stretch row as a fault's catch. A trial fault switch_double_width aimed at spec:area, run outside CI, ended with "no item of spec:area went from pass to fail (error run: the check judged nothing)", so it was not planted. The offset sigma came out at 0.572 % against 0.502 %, because Magic lists the redrawn cell's devices in another order and the 40 fixed-seed samples fall on other devices. That move lies inside the 11 % standard error of a 40-sample sigma. In a transient of the schematic lta cell on the same sizes, run outside the project, the RST charge of one cell rose from 5.30 fF to 7.23 fF at tt, which the tree's stagger drivers carry. The study's whole-tree reset takes 1.13 ns to 2.26 ns, and even slowed by the same 1.36 times it would take 3.1 ns at ss_hot, inside the 5 ns RESET-high time. No binding row should fail for a switch that is wider than needed. Its area shows in the stretch row, and its RST load is for the drawn tree's benches to judge.
     - knee_window and inverter_long_nmos, dummy_longer and the dummy tests of tests/test_checks.py, the run with MS at twice its W
     - Fixed for MN and MD2 in the clean-clone CI run at 6d633c1, and rodmin:survivor:keeper_knee_up and rodmin:survivor:dummy_length left signoff/pending. rodmin:survivor:switch_width stays listed with this reason.
   * - G4
     - the cost of a comparison
     - A chained comparison took about 2,760 time points, half of them at the 0.5 ns maximum step while nothing moved. A 5 ns step saved 17 % of the time, and the default truncation tolerance halved the points again but stopped 140 ns into the second comparison at tt (P20).
     - medium
     - The cost was measured by phase, P20 was traced to its Newton iterate, and twenty option sets were tried against a 0.1 ns reference (doc/tree16.md, Simulation). The decisions take 56 % to 75 % of the Newton iterations and the quiet read 12 % to 29 %, so a longer step in the quiet read cannot reach 60 %. Every looser truncation control stopped a select deck somewhere or moved settle by more than 0.2 ns.
     - doc/tree16.md (Simulation), the runs it names
     - Goal missed. The cheapest trtol=1 set, at a 2 ns step, cost 84 % to 88 % of today's thread-seconds side by side, but stopped the select deck at ff_cold and moved settle by up to 0.42 ns, so select, select_low and settle keep their options. The drop bench runs at 1 ns.
   * - H1
     - the slowest legal input set is missing from t_read
     - With every input but the 1 µA loser at 1.1 µA, in 0.1 % steps or exactly tied, every cell off the loser's path decides a near tie at the lowest current. The review saw WIN one-hot for good 484 ns to 548 ns after RESET fell at ff_hot, against the 441 ns that set t_read at 670 ns.
     - high
     - The level family joins rodmin.benches.select_cases(), the study's read cases and the select bench at 1 µA, with steps and exactly tied. The read cases run at the select bench's options.
     - the study's read time (doc/tree16.md, Read time and reset), the select bench at every corner, tests/test_tree_benches.py
     - Fixed on the schematic. The longest valid time is 519.2 ns at ff_hot (level, exact ties), so t_read is 780 ns, 1.50 times it at ff_hot and 1.57 to 1.91 times at the other corners (study on the code of d1523e0). On the extracted tree at f5a0d7b the level family was not one-hot at t_read in 3 of 16 cases at ff_hot and 1 each at tt and ss_hot, so t_read must be derived again there.
   * - H2
     - the thread-minute table does not hold by the plan's own costs
     - 85 tree comparisons at 25 to 48 thread-seconds are 35 to 68 thread-minutes before settle, select_low and the faults, the CAM's pattern is about 17 minutes a corner, and the own Monte Carlo rows are in no budget.
     - medium
     - Each block's thread-minutes are measured in the clean-clone CI run and given in its report, with a split by bench for tree16. The tree16 row is to be derived again from one timed extracted case with a tenth in reserve once the tree is drawn, and the CAM's from one timed schematic search. The own Monte Carlo rows run outside CI.
     - README (Set-up), doc/tree16.md (Budget)
     - Open. At 3b58ba1 tree16 took 57.0 thread-minutes on the schematic and the study 20.6 against 15. One extracted settle comparison at tt was timed at f5a0d7b, 71.5 thread-seconds against 22.1 on the schematic, and the extracted rows alone took 153.6 thread-minutes against the tree's 80, so the row is not derived again until the extracted tree meets its rows. The CAM has no timed case yet.
   * - H3
     - one upper limit on the knee margin cannot catch a raised knee
     - The clean margin runs from 64 mV at ss_hot to over 0.4 V at ff_cold, so the mutant's 0.196 V at ss_hot lies inside that span.
     - high
     - The booster bench's post script reads SIGNOFF_CORNER and build/sizes.json and prints knee_window_ratio, the larger distance of the 1 µA and 20 µA knees from the study's knees over four knee sigmas plus the study's error at that corner. The study's error is the knee's move with 100 Ω in one rail at a time, added over the rails, plus one sweep step. It is 3.8 mV to 9.4 mV, and the window 40.3 mV to 54.8 mV (doc/sizing.md, Knee window). The knee_window row holds the ratio at 1 or less.
     - knee_window in signoff/lta.toml, the knee tests of tests/test_benches.py (a knee just past each side of the window at both currents, the worst current in both orders, an aliased crossing, a missing corner, garbled rows and sizes files), test_knee_error_against_the_crossing_current in tests/test_sizing.py
     - Fixed. In the clean-clone CI run at 6d633c1 the clean cell's ratio is 0.006 to 0.018 on extraction, and inverter_long_nmos fails the row at every locked corner. The crossing run at dac7a7c caught it at all 19 corners.
   * - H4
     - the plan switched the bench currents as RESET rose
     - With 5 ns of RESET high the fixture's mirror takes about 30 ns to fall from 20 µA to 1 µA, so the loser is rejected at layer 1.
     - high
     - The currents switch just after each sample, at least the mirrors' settling time before RESET rises (P21). They now change over 1 ns (P20).
     - select, select_low and settle of tree16
     - fixed in the benches (P21)
   * - H5
     - nodes of the stagger logic float in reset
     - The nodes inside the release stacks float while RESET is high, drift by leakage during a long reset and shorten the first release after idle. No bench judges a first comparison after a long reset.
     - high
     - An NMOS on RESET holds each inner stack node of the release gates and of the collecting NANDs (logic_nand4, reset_nand2) at VSS in reset, the level that a chained comparison leaves there. The G NANDs see both booster outputs high in reset and pull their stack node down themselves (doc/tree16.md, Reset levels). The study's release delays moved by 0.1 ns at most and its loads stayed 0, 1 and 1.
     - rodmin/cells.py, the drawn stagger cells (signoff/tree16.toml, drc and lvs), the study's release delays
     - Fixed in the cells and their layouts. The 1 µA select case after a long RESET-high time at the hot corners is not built yet (the next issue).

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
     - The keeper has no M5, M6 or M8. The knee row and the fault inverter_double_width (MN at twice its W) aim at the keeper's switching point instead.
     - inverter_double_width in signoff/lta.toml, knee_margin of lta
     - closed for the old devices, and rodmin:survivor:booster_pair_width left signoff/pending. No draw has been run on the keeper yet (E4).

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
     - The study now takes the node capacitances from the charging slopes of the clean and the faulted cell, which share the doubled gate between INA and INB as the cell does. The operating-point matrix put it all on INB and predicted +63 % against +28.4 % with the keeper's smaller node.
     - test_pair_double_width_shift in tests/test_sizing.py holds the ratio between 0.5 and 2 (0.96 at 624c660, +29.4 % predicted against +28.4 % measured)
     - fixed on the schematic. The extracted comparison is in doc/lta.md.
   * - P4
     - the lta benches were never run at the corner crossings
     - The locked corners hold process, supply and temperature together, so a failure at ss with 3.6 V, ff with 3.0 V, sf or fs, or the res and cap corners against the opposite devices would not show.
     - medium
     - signoff/lta-crossings.toml adds 14 crossing corners to the lta configuration, and ``make crossings`` runs it outside CI.
     - the crossing run of doc/lta.md
     - Fixed for lta. In the crossing run at 888c35a every row but the resolve_low stretch row (P17) is met at every crossing, and every fault is caught. Open for tree16 and tcam16x8 (rodmin:unbuilt:crossings/tree16, crossings/tcam16x8).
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
     - the sizing study at 480eb4a (doc/sizing.md at that commit, Booster reference)
     - closed, the reference is gone with the keeper
   * - P14
     - the booster's M5 runs in moderate inversion at the cold corners
     - The booster issue asked for a pair in weak inversion at the largest tail. At 2.5 µA (ff_cold) M5 at 6/0.5 µm has an inversion coefficient of 2.7 from its gm/Id, and 1.0 to 1.6 at tt and ss_cold. Weak inversion there would need M5 about ten times wider and tens of femtofarads more on every input.
     - medium
     - Accepted. The study holds the knee for 1 µA within 1.5·ηVT of the weak-inversion law at every locked corner and crossing (1.21·ηVT at most), and the knee row measures the knee itself.
     - the sizing study at 480eb4a (doc/sizing.md at that commit, Booster)
     - closed, M5 is gone with the keeper
   * - P15
     - the sharp booster's M5 slows every layer's decision
     - M5 at 6/0.5 µm adds about 7 fF to every input node, so the path capacitance of layer 4 rose from 129 fF to 157 fF at tt. The four layers at 10 µA now decide in 45 ns to 57 ns, against 36 ns to 47 ns, inside the tree's 100 ns settling row.
     - medium
     - The keeper's input node is 10.1 fF at tt against 16.3 fF, and layer 4's path 122 fF against 157 fF. The decisions now include the rejected path's climb and the measured tie regeneration, 35 ns to 47 ns with steps and 52 ns to 75 ns with ties at 10 µA.
     - the sizing study at 624c660 (doc/sizing.md, Decision time), the settle row of tree16
     - open for the tree's settle row (F5)
   * - P16
     - BIAS falls when RESET falls and lowers the knee at the start of a comparison
     - M8's drain swings when M7 switches, and its gate-drain capacitance pulls BIAS down by 0.73 fC to 1.11 fC per booster as RESET falls. With 30 boosters and no capacitance on BIAS but the M8 gates (about 0.36 pF, estimated from their gate area) that is about 90 mV, which gives a larger tail and a lower knee while the first layer decides. The lta benches see one cell's share of it.
     - high
     - MIM decoupling of 3.3 pF on BIAS, sized in the sizing study for a 10 mV step.
     - the reference load in the sizing study at 480eb4a (doc/sizing.md at that commit)
     - closed, BIAS is gone with the keeper
   * - P17
     - a 0.11 µA rejected input is not at the rail within 400 ns
     - resolve_low (stretch) counts 2 errors at every corner on the extracted cell. The decision is right, but below the knee a rejected input climbs on its own current, and with 13.6 fF of wiring a 0.11 µA input needs 395 ns to 456 ns to reach 0.95·VDD (F6).
     - medium
     - None. The row is a stretch row at a tenth of the specified least current, and the keeper cannot help below its knee.
     - resolve_low of lta
     - listed, stretch row missed
   * - P18
     - the lta cell outgrew its area stretch row
     - The cell is 347.0 µm² against the stretch row's 250 µm² (243.2 µm² with the first booster). Each booster now holds four devices, with M5 at 6/0.5 µm and M8 at 4/1 µm, and is 78 µm².
     - low
     - The keeper cell is 47.7 µm², and the lta cell 246.2 µm².
     - area of lta
     - fixed, stretch row met
   * - P19
     - the study's decision time is short at ss_cold
     - The layer-1 decision with a 10 % step at 1 µA is 19.4 ns in the study against 24.3 ns in a lone cell at ss_cold, and up to 14 % short at the other corners. Released at the study's time plus the 6.5 ns delay, the two-layer first family at 1 µA and ss_cold picked input 2, the runner-up beside 20 µA.
     - medium
     - None yet. The real stagger releases each layer from the cells' own S outputs, so only the read time and the settle prediction depend on this figure, and they must carry the error. A model with nine samples of the rejected-path capacitance was 10 % to 20 % short everywhere, so the missing charge is elsewhere, probably the selected sibling's fall through the pair's gate-drain capacitance.
     - test_first_family_on_two_layers[ss_cold-1e-06] in tests/test_sizing.py, a strict expected failure
     - listed miss
   * - P20
     - the tree's transients stop on longer time steps
     - Chained select decks of tree16 stopped with "time step too small" with the default truncation control, and the clean-clone run at 261922a stopped the twelve-case deck at all five corners even at a 0.2 ns step. In the clean-clone run at c389dce the frozen tree of reset_stagger_reversed stopped at tt and ss_cold. The trace of the review's case (twelve-case deck of b30257c, tt, default trtol, 5 ns step): a 2.5 ns step at the onset of firing keeper loops did not converge, the Newton iterates left the rails from the floating stack nodes of the NAND4 and release gates, and at the 71st iterate, near 5·10^10 V, PSP's drain junction model returned NaN. ngspice takes every transient Newton update whole, raises any iteration limit below 100 to 100, and starts each retry from the last iterate, so the NaN ends the run.
     - medium
     - The benches add trtol=1 to the study's options and take a 0.5 ns step in select, and the input currents change over 1 ns, with which the reversed-stagger fault ran to the end at every corner (doc/tree16.md, Simulation). Stagger cells without floating nodes (H5) may let a looser control run.
     - select, select_low, settle, drop and idle of tree16, the clean-clone CI run at b494f2a
     - fixed in the benches. The stop moves with any change of option, edge or corner, so nothing shows that a run cannot stop this way again, and a stopped run in CI is read as this hazard first.
   * - P21
     - the bench's mirrors carry the last comparison's current into the next
     - With the input currents switched as RESET rose and 5 ns of RESET high, the 1 µA loser of the first chained case drew the previous 20 µA at release, because the reference current alone charges the mirror's gates (about 30 ns at 1 µA), and the loser was rejected at layer 1 at all five corners.
     - high
     - The currents switch just after each sample, a lead of 60 ns, 500 ns and 20 ns before RESET rises in select, select_low and settle. The tree still holds the comparison before while they change.
     - select, select_low and settle of tree16, test_tree_benches.py
     - fixed in the benches. The CAM's shortest SEARCH-to-RESET time must cover the settling of its own row mirrors.
   * - P22
     - the first family at 0.1 µA picks the runner-up in the other half
     - Loser 0.1 µA at input 5, 0.11 µA at inputs 0, 4, 6 and 8, about 20 µA elsewhere, read at ten times t_read. Input 8 won at tt, ss_hot, ff_cold and ff_hot in the local tree16 run at 6041ee3, so layer 4 chose wrongly between its two paths. ss_cold was right.
     - low
     - None yet. The row is a stretch row. The mirrors settle within about 300 ns at 0.1 µA, inside the 500 ns lead, so the bench is not expected to cause it. The cause has not been traced.
     - select_low of tree16
     - listed miss, stretch row missed on the schematic
   * - P23
     - a redrawn cell changes the Monte Carlo's sample set
     - The fixed-seed Monte Carlo draws each device's mismatch in the order that Magic lists the extracted devices. With MS at twice its W the lta cell's devices came out in another order, and the offset sigma at 5 µA moved from 0.502 % to 0.572 % although no pair or reset device changed (G3).
     - low
     - None. The move lies inside the 11 % standard error of a 40-sample sigma, and the budget row's 1.5 % leaves three times the measured sigma. A sigma that moves after an unrelated redraw must be read against that error before it is taken as a design change.
     - offset_sigma and offset_sigma_budget of lta
     - known property of the bench, no row at risk
   * - P24
     - the extracted tree stops on the falling edge of a fast RESET
     - Every extracted settle run stopped with "time step too small" at a VSS node of the root cell 75 ps into the first rising RESET, which took 0.1 ns, with the trapezoidal and gear rules, without KLU, without the shunt, with gmin 1e-10 and with maxord 2 (runs outside CI on the first drawing, before e6decf9). That extracted netlist held 1,671 nodes without any capacitance.
     - medium
     - The benches' RESET takes 1 ns (rodmin.benches.RESET_EDGE). With it, or with 0.1 fF added on each node without capacitance, the same deck ran to the end. The schematic benches run at the same edge.
     - settle, select, select_low and drop of tree16 on both netlists
     - fixed in the benches. The extracted runs at f5a0d7b ran to the end at every corner.
   * - P25
     - the extracted operating point fails with KLU at ss_cold
     - The idle bench's operating point on the extracted tree failed at ss_cold through gmin and source stepping with KLU, and the default solver converged there (runs outside CI on the build of e6decf9). On the extracted tree the 10 pS shunt gives nearly all of the idle figure at ss_cold: 0.050 µA with it and 0.505 µA with a 100 pS shunt.
     - low
     - The idle bench uses the default solver, which costs little for an operating point. The idle figure is read as an upper bound that holds the shunt.
     - idle of tree16
     - fixed in the bench
   * - P26
     - the planted faults cannot be judged on an extracted tree that misses settle
     - signoff judges a fault by a row item that passes on the clean tree and fails with the fault. On the extracted tree settle misses at every corner but ss_cold and selection misses at tt, ss_hot and ff_hot, so neither booster_gate_tied_off nor reset_stagger_reversed can be caught there, and the locked pending list holds no row for a fault.
     - high
     - CI judges the tree's rows and faults on the schematic until settle and selection pass on the extracted tree, and runs the drawn tree's lock, drc, lvs and pex apart. Both fault patches change netlist and layout together, and both faulted layouts are clean in DRC and LVS.
     - signoff/tree16.toml ([vars] tree), the Makefile's test target, the extracted run outside CI at f5a0d7b
     - open until settle passes on the extracted tree (F5)
   * - P27
     - the tiler loads one input of a cell more than the other
     - On the first drawing a WIN buffer pushed beside the IN8 line put 0.89 fF on IN8 alone (−4.15 % predicted and −3.50 % simulated for C1_4), and the RST4 and Q4_1 edges coupled 1.29 fF more into N4_1 than into N4_0, so C4_0 measured +2.91 % against +0.97 % predicted by the static term (doc/tree16.md, Input balance).
     - high
     - The tiler keeps logic 2 µm from every input line, mirrors each INB's WIN buffers, runs crossing tracks 1 µm past the last input line, puts Metal3 pads at both gate levels on each input, and moves the release chain of RST4 out of the root's channel. rodmin.extracted holds the largest predicted offset against 1.06 %.
     - rodmin.extracted in make test, benches/tree16/balance.py
     - Open. The report passes at −1.03 % for C1_5, and C4_0 simulated +0.66 % (from +2.91 %), but C1_5 simulated −1.45 % at tt against the bound of 1.06 % (benches/tree16/balance.py outside CI on f5a0d7b, doc/tree16.md, Input balance). The static term leaves out the RST1 edge, and the report's PASS does not yet hold for the layer-1 cells.
