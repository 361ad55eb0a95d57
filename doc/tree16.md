# tree16

tree16 picks the least of 16 input currents. Fifteen lta cells sit in four layers of 8, 4, 2 and 1 cells. Each OUT of layer k is an input of layer k+1, and OUT of the layer-4 cell is VSS, so the selected current flows through four conducting pair devices to ground. Every other input is pulled to VDD by its keeper. WIN[i] is high only for the selected input once the tree has settled.

The tree is described once in rodmin/cells.py (`tree16`) and written by rodmin/netlist.py to build/spice/tree16.spice with every subcircuit that it uses. The tiler (rodmin/layout/tree.py) draws it from the same description into build/gds/tree16.gds. CI runs the drawn tree's drc, lvs and pex with `signoff run signoff/tree16.toml -D tree=build/gds/tree16.gds --only lock,drc,lvs,pex`, and `signoff run signoff/tree16.toml` judges the rows and the planted faults on the schematic. The rows stay there until settle passes on the extracted tree, because signoff can judge a fault only against a row that the clean tree meets (Extracted tree). The same command with `-D tree=build/gds/tree16.gds` judges every row on the netlist that Magic extracts with R and C.

## Ports

| port | direction | use |
|---|---|---|
| IN0 to IN15 | inout | current inputs, IN[15:0] of the architecture, reset to VSS |
| WIN0 to WIN15 | output | high for the selected input once settled, all high while RESET is high |
| RESET | input | high resets every layer, the falling edge starts a comparison |
| VDD, VSS | supply | 3.3 V nominal |

## Cells and nets

| instances | cell | use |
|---|---|---|
| C1_0 to C4_0 | lta | the tree, C<layer>_<index>, inputs IN<i> on layer 1 and N<layer>_<index> above |
| U1 to U3, D1 | logic_inverter, driver_inverter | RST1 from RESET |
| G1_0 to G3_1 | logic_nand2 | DONE of a cell, high once one of its booster outputs SA, SB is low |
| H1_0, H1_1, H2_0, H3_0 | logic_nand4, reset_nand2 | low once every cell of a layer is done |
| E1 to E3 | release | release node X<k>, rises through a weak PMOS stack once layer k is done and RESET is low |
| L<k>_<n> | delay_load | NMOS gate loads on X<k>, their count set by the study |
| V<k>_1, V<k>_2, D<k> | logic_inverter, driver_inverter | RST<k> from X<k-1>, k = 2 to 4 |
| W<i>_1, W<i>_2 | logic_inverter | WIN<i> buffered from the leaf's booster output S_IN<i> |

All devices are sg13_hv_nmos and sg13_hv_pmos. The collecting NANDs (logic_nand4 and reset_nand2) and the release gates carry one 0.6/0.45 µm NMOS on RESET for each inner node of their series stack, which holds that node at VSS while RESET is high (Reset levels). The logic gates use 0.6/0.45 µm NMOS and 1.2/0.45 µm PMOS devices, with a NAND's series NMOS widened by its number of inputs. The drivers use 2/0.45 µm and 4/0.45 µm devices. Each release gate's stack has three PMOS devices of 0.5/2 µm, and each delay load is a 2/2 µm NMOS gate. These sizes are the study's conditions (rodmin/sizing/conditions.py).

## Layout

![tree16 layout](tree16_layout.png)

The block is 403.2 µm by 67.5 µm, 27,204 µm² in the area stretch row of the extracted run at f5a0d7b (Extracted tree), as drawn in every build since. The fifteen lta cells stand in four rows, one a layer, with layer 1 at the bottom. The layer-1 cells sit on a 50 µm pitch, and every cell above sits midway between its two children, so the two inputs of a cell are mirror images of each other about its axis. Below each row lies a channel: a row of logic cells on shared VSS and VDD rails, the horizontal tracks of the channel's nets, the tracks of the layer's reset tree and, above layer 1, the track on which the children's OUT lines turn towards the parent. The stagger cells of layer k sit in the channel of layer k, the release chain that makes RST[k+1] in the channel of layer k+1, and the WIN buffers and the RST1 chain in the channel of layer 1. The root's channel holds no logic, because the root's input lines run over most of it, so the chain that makes RST4 sits in the channel of layer 3 and RST4 rises to the root on a spine.

The logic cells are drawn by rodmin/layout/logic.py as row cells 4.8 µm high on a 0.36 µm site (the widths below are those of the drawings in the clean-clone CI run at 3b58ba1), each with its own ptap under the VSS rail and ntap under the VDD rail.

| cell | width (µm) | use |
|---|---|---|
| logic_inverter | 1.44 | U1 to U3, V<k>_1, V<k>_2, the WIN buffers |
| driver_inverter | 3.96 | D1 to D4 |
| logic_nand2 | 2.52 | G<k>_<j> |
| logic_nand4 | 11.52 | H1_0, H1_1, H2_0 |
| reset_nand2 | 3.60 | H3_0 |
| release | 7.92 | E1 to E3 |
| delay_load | 5.40 | L<k>_<n> |

The tiler keeps to these rules.

| rule | how |
|---|---|
| layers | the cells use Metal1 to Metal3, the tiler adds Metal3 along x, Metal4 along y and Metal5 for the supplies |
| inputs | each input is reached from below on its own gate track inside the lta cell, and its Metal4 runs on to the higher of the two gate tracks, so both inputs cross RST and each other's track once |
| children | a child's OUT rises in Metal4 through a gap in the lta's VDD line at the cell's axis, turns on the parent's entry track and rises to the parent's input, so both inputs of a cell have the same length, width and crossings |
| crossings | a channel track that crosses one of a cell's input lines is widened until it crosses the other too, and runs 1 µm past the last input line that it crosses |
| logic beside inputs | a logic cell keeps 2 µm from every input line that passes through its row, and the WIN buffers of each cell's INB are drawn mirrored, so the logic beside a cell's two inputs is a mirror image |
| input pads | each input line carries a Metal3 pad at both gate-track levels of its cell, joined by a Via2 only to its own track |
| reset trees | RST[k] runs from its driver to the middle of the block and then through a binary tree whose branches at each level have equal length, to every cell of layer k at its axis |
| supplies | each row has a Metal5 VSS strap below its cells and a VDD strap above them, tied to the lta's ring and booster walls, and the logic rails run out to a Metal5 VDD strap at the left edge and a VSS strap at the right edge |
| crossing nets | RESET, the ALL nets and RST4 cross the rows on Metal4 spines in the gap at the middle of the block, and a net that the description places in other channels than the floor plan does (the reversed-stagger fault) takes a corridor left of the tree |
| pins | IN, WIN and RESET are labelled on Metal4 at the bottom edge, VDD and VSS on the Metal5 edge straps, and every inner node N<k>_<j>, every RST[k] and every release node X<k> carries a text label in the top cell |

In the clean-clone CI run at 3b58ba1 the drawn tree and its seven row cells passed the kit's DRC, LVS and extraction, and the project's matching check found all 15 pair rows of the tree with their dummies and rings (doc/checks.md). The project's own reading of the latch-up rule LU.b is not written yet, so only the kit's deck judges it, and the item stays listed (rodmin:unbuilt:check/rule_lu_b).

Note that the OUT line of a cell rises over the top half of that cell and so passes over its INB drain track and not over its INA track. This adds a coupling from OUT to one input only. It is counted in each cell's input wiring under Input balance.

## Stagger

All four layer resets rise with RESET, RST1 through four inverters and RST2 to RST4 through the NMOS of their release gate and three inverters. RST1 falls with RESET. A cell of layer k is done when one of its keepers has fired, and RST[k+1] falls once every cell of layer k is done and the release node has charged through the weak stack to the threshold of the first inverter. That charging time is the release delay. It lets every rejected input of layer k finish its climb, and the charge that the climb couples into the selected paths drain through the reset devices of layer k+1, which are still on.

The study sets the number of loads on each release node so that the delay measured on the whole tree, from the last booster output of layer k falling through VDD/2 to RST[k+1] falling through VDD/2, covers 1.2 times the study's delay of that layer (the climb and the drain, doc/sizing.md) at every locked corner. The counts and delays are in build/sizes.json under release_loads and study.release_measured_ns. In the study of the clean-clone run at commit 95110a8 (byte-identical to a study run on the code of 2a344e5), layer 1 needs no load and layers 2 and 3 one each.

| corner | layer 1 (ns) | layer 2 (ns) | layer 3 (ns) | needed, layer 3 (ns) |
|---|---|---|---|---|
| tt | 2.91 | 5.63 | 5.61 | 4.86 |
| ss_cold | 2.90 | 5.32 | 5.30 | 4.54 |
| ss_hot | 4.54 | 8.83 | 8.78 | 7.55 |
| ff_cold | 2.04 | 4.00 | 3.99 | 3.41 |
| ff_hot | 3.22 | 6.61 | 6.59 | 5.97 |

The last column is 1.2 times the study's delay of layer 3. The delay follows the keeper's climb over the corners, since both are set by a PMOS current, so ss_hot is slowest for both. With these delays the study predicts settling at 10 µA with 0.1 % ties in 67.4 ns (ss_cold) to 93.4 ns (ff_hot), against 100 ns.

## Read time and reset

The study publishes t_read as 1.5 times the longest time from the falling RESET to a valid one-hot WIN over the slowest select cases at 1 µA at the five corners, on a 10 ns grid. The cases are every family and split order of the select bench with the loser at input 0 (rodmin.sizing.tree16.read_cases), and the slowest of them is the level family, in which every other input sits at the runner-up level (the review's H1). The margin covers the wiring and the mismatch that the schematic leaves out. The read cases run at the select bench's options and 0.5 ns step and stop at 1 µs. The table is from the study on the code of d1523e0, with the stagger's reset pull-downs (Reset levels).

| corner | first (ns) | second, up and down (ns) | ties (ns) | level, 0.1 % steps (ns) | level, exact ties (ns) | t_read over the longest |
|---|---|---|---|---|---|---|
| tt | 412.6 | 145.2, 145.4 | 412.6 | 447.6 | 469.6 | 1.66 |
| ss_cold | 372.9 | 128.4, 128.5 | 372.9 | 403.0 | 408.9 | 1.91 |
| ss_hot | 403.8 | 147.1, 147.2 | 403.9 | 454.2 | 498.0 | 1.57 |
| ff_cold | 430.4 | 146.9, 147.0 | 430.4 | 455.8 | 470.4 | 1.66 |
| ff_hot | 440.9 | 162.7, 162.8 | 440.9 | 491.7 | 519.2 | 1.50 |

The longest was 519.2 ns at ff_hot, so t_read is 780 ns, and the margin is least at ff_hot, 261 ns. The study at c389dce, before the reset pull-downs, gave 526.2 ns there and 790 ns. Before the level family joined, the longest was the first family's 440.9 ns, and 670 ns would have left the level family only 1.27 times its valid time at ff_hot. The review saw 484 ns to 502 ns in this family at ff_hot with the loser at inputs 5 and 10 and 0.05 % steps, and 548 ns with exact ties. On the sizes of b30257c, the study's valid_time gave 523.8 ns, 523.8 ns and 521.2 ns at ff_hot for the exact ties with the loser at 0, 5 and 10, and 495.2 ns at most with 0.1 % steps, so the study reads position 0 only. The same cases at the study's earlier 0.2 ns step and 1.5 µs stop, without trtol=1, gave valid times within 4.7 ns of those at the bench's options (level, exact ties, at tt), within 2.4 ns for the other exact ties and within 1.5 ns in the other 27 cases, at 62 against 30 thread-seconds a run on average. These comparisons were run outside the study with rodmin.sizing.tree16.valid_time on the sizes of b30257c.

The shortest RESET-high time stays 5 ns, twice the longest reset of the whole tree, 2.26 ns at ss_hot, rounded up to 5 ns. Both are .param lines of build/spice/study.spice, which every bench reads.

### Reset levels

Every node of the stagger logic has a defined level while RESET is high (H5 of the review). The G NANDs see both booster outputs high in reset, so their stack node is pulled down through both NMOS. The collecting NANDs see every DONE low, and the release gates see RESET high on their top PMOS, so their inner stack nodes would float between off devices and drift by leakage during a long reset. An NMOS on RESET now holds each of them at VSS. That is also the level that a chained comparison leaves there, since every DONE was high when RESET rose, so a first comparison after idle starts from the same state as any other. The release delays that the study measures on the whole tree moved by 0.1 ns at most (study at d1523e0 against ed85da2), and the loads stayed at 0, 1 and 1.

## Benches

The decks in benches/tree16 are written by rodmin/benches.py from its case lists (`make benches`) and committed, and a unit test holds them equal to a fresh generation. Every input comes from a 2/2 µm PMOS mirror on its own supply VBUS, whose reference current is a PWL source.

| bench | prints | how |
|---|---|---|
| select | errors | a deck a corner, 16 chained comparisons and a warm-up, WIN sampled t_read after each falling RESET |
| select_low | errors | the first-family case at 0.1 µA, read at ten times t_read |
| settle | settle_ns, twice | four comparisons at 10 µA, the second with the others at 11 µA in 0.1 % steps, the fourth with them exactly at 11 µA |
| drop | layer_drop_v | the largest drop of one layer on the selected path at 10 µA against 11 µA |
| idle | idd_ua | supply current at the VDD pin with RESET high, which includes up to about 20 nA of the simulator's shunt (Simulation) |

Each select case belongs to a family.

| family | loser | other inputs |
|---|---|---|
| first | 1 µA or 18 µA | 1.1 times the loser in each opposing subtree, so the loser meets a runner-up at all four layers, and about 20 µA elsewhere |
| second | 1 µA or 18 µA | the loser's sibling at 20 µA (an early decision), the two leaves of the opposing pair at 1.1 times the loser, 0.1 % apart with the split up or down (the latest decision), about 20 µA elsewhere |
| ties | 1 µA or 18 µA | as the first family, with every input other than the loser and its runner-ups at exactly 20 µA |
| level | 1 µA | every other input at the runner-up level, 1.1 µA, in 0.1 % steps or exactly tied, so every cell off the loser's path decides a near tie at the lowest current |

Inputs "about 20 µA" lie in fixed 0.05 % steps below 20 µA, in a scrambled order, so that they stay above the 19.8 µA runner-up of an 18 µA loser. The whole list of rodmin.benches.select_cases() holds every loser position in each of the ten entries of rodmin.benches.ROTATION, the first, second (split up and down) and ties families at both currents and the level family with steps and exactly tied, 160 cases in all.

Each corner runs its own deck, benches/tree16/select_<corner>.sp, which judges every loser position once. Position p takes entry p + r of the rotation, with r = 0, 2, 4, 6 and 8 at tt, ss_cold, ss_hot, ff_cold and ff_hot, so every family, split order and current appears at every corner and every corner judges each position in another family. The signoff bench is a command (`python3 -m rodmin.selection corner benches/tree16/select`), which reads SIGNOFF_CORNER, puts signoff's header and netlist in front of that corner's deck and runs it in signoff's folder. It fails when ngspice stops, reports an error, or prints no count of errors, and also when the count differs from the cases that the deck names as wrong.

The sixteen cases of a deck follow a warm-up comparison whose least input is the first case's runner-up. They are chained by a depth-first search (rodmin.benches.chain) so that the winner of each comparison is a runner-up of the next and the next case's loser was rejected, at about 20 µA except after a level case, where every input but the winner sat at 1.1 µA. A tree that keeps any memory of its last decision therefore picks wrong. A second-family case must follow a case of its own runner-up pair, which is why the rotation keeps its second-family entries apart. The expected winner of each case comes from rodmin.picker, which returns every input within 0.1 % of the least. A case counts as an error unless WIN is one-hot on that set when sampled at t_read, so a frozen tree counts every case. select_low runs the first-family case at 0.1 µA and position 5 alone, after the warm-up comparison that every chain starts with. Its warm-up is at 1 µA, so it reads for t_read only and takes t_read, the 500 ns lead and RESET high.

The bench's mirror takes about 30 ns at 1 µA and 300 ns at 0.1 µA to settle from 20 µA, since the reference current alone charges its gates. In a first chained run with the currents switched as RESET rose and 5 ns of RESET high, the 1 µA loser of the first case still drew the previous 20 µA at release and was rejected at layer 1 at every corner. The currents now switch just after each sample, 60 ns (select), 500 ns (select_low) or 20 ns (settle) before RESET rises, while the tree still holds the comparison before. They change over 1 ns, because with a 0.1 ns edge the frozen tree of the reversed-stagger fault stopped with a time step too small at tt and ss_cold in the clean-clone run at c389dce (Simulation). RESET also takes 1 ns, because with 0.1 ns the extracted tree stopped the same way (Simulation on the extracted tree).

## Whole list

`make select-full` runs every case of rodmin.benches.select_cases() at all five corners on the schematic tree, as ten decks a corner, one for each turn of the rotation, each with 16 chained cases after its warm-up. The decks run side by side, one thread each, and the target fails on any wrong pick and on any deck that does not run to the end. Its last run was `python3 -m rodmin.selection full build/select-full` on the build of commit b494f2a, the same decks, sizes and netlist as the clean-clone CI run at that commit.

| corner | decks | cases | wrong picks |
|---|---|---|---|
| tt | 10 | 160 | 0 |
| ss_cold | 10 | 160 | 0 |
| ss_hot | 10 | 160 | 0 |
| ff_cold | 10 | 160 | 0 |
| ff_hot | 10 | 160 | 0 |

All 50 decks ran to the end. The run took 376 thread-minutes and 55.6 minutes of wall time on eight cores, with a serial run of the study beside it for its first half. It is to be run again at each change of the tree and before a release. The tree has changed since, by the reset pull-downs of the stagger (Reset levels) and the 1 ns RESET edge of the benches, and the whole list has not been run on the changed tree yet, on either netlist.

## Simulation

The study's tree runs use `.option reltol=1e-4 method=gear rshunt=1e11` (rodmin.benches.TREE_OPTIONS) at a maximum step of 0.2 ns, apart from the read cases. The benches and the read cases add `trtol=1` and the KLU solver (rodmin.benches.BENCH_OPTIONS), and take a maximum step of 0.5 ns in select and in the read cases, 1 ns in select_low and drop, and 0.2 ns in settle.

- With the default options the operating point at ss_cold failed with every node at NaN, because of the floating stack nodes. A shunt of 10 pS from every node to ground (33 pA at 3.3 V, about 20 nA over the tree) lets it converge.
- With the trapezoidal rule a selected path rang from step to step.
- With looser truncation control, chained select runs stop with "time step too small" at places that move with every change of option or corner (P20). The trace below gives the cause.
- KLU and the default solver gave the same 5,957 time points over the first 1.5 µs of the twelve-case select deck at ss_cold, and the same IN5 voltage at 1.5 µs to six digits, and KLU took 8 % less time.

### Trace of P20

The review's case is the twelve-case select deck of b30257c at tt with the default truncation tolerance and a 5 ns maximum step. Here it stopped at 1,575.63 ns, 104 ns into its second case, in three runs alike, and not at the review's 1.61 µs. Without KLU the same deck stopped at 44 ns. We traced the stop with a pass-through library in place of the kit's psp103.osdi, which loads the kit's own binary, hands every call on unchanged and reports every evaluation whose residuals or Jacobian are not finite, with the terminal potentials that the device was given. The run under it stopped at the same point after the same 2,061 time points. A copy of PSP103 compiled with $strobe lines moved the stop to 25 ns, so it was not used.

The steps were 5 ns up to 1,573.76 ns. The next 5 ns step did not converge within 101 iterations but stayed inside the rails, and 0.625 ns and 1.25 ns were then accepted. At that point the keepers of the rejected runner-up path were starting to fire (IN5 and N2_2 at 1.32 V rising at 17 mV/ns, their booster outputs at 2.74 V falling at 47 mV/ns). The truncation control, judging from points where the loops had barely moved, doubled the step to 2.5 ns, longer than the time constant of the firing loops.

| Newton iteration of the 2.5 ns step | what happened |
|---|---|
| 1 to 22 | iterates between −1.8 V and 3.5 V, cycling across the switching of the two loops |
| 23 to 31 | iterates leave the rails first at the WIN5 buffer (5.1 V), the stack node of the NAND4 H2_0 (−21.9 V) and the input of the release gate E2 (10.6 V) |
| 40 to 68 | 88.8 V at a keeper node of C3_0, −2,600 V at C4_0, then 1.3·10^4 V, 2·10^6 V and 2.8·10^8 V |
| 71 | 5.2·10^10 V on the gate of the input mirror XPO13, and the first NaN of the run, from xc2_0.xba.xmk and xc1_0.xba.xmp |

The NaN came from the residuals of the JUNCAP200 drain junction (DI and BD), at about 5·10^6 V and 3·10^7 V of forward bias, from finite potentials. A lone device at a 6·10^6 V drain gave NaN the same way. Every retry started from that iterate, so the step fell by eights to 6·10^-21 s and the run stopped. Three things let the iterate get there. PSP103 has no $limit, and ngspice damps the Newton update only in the operating point, so every transient update is taken whole. The runaway began at the stack nodes of the NAND4 and release gates, which float between off devices with little more than the 10 pS shunt. And ngspice raises any iteration limit below 100 to 100, so itl4 = 10 and itl4 = 100 gave the same trace. These runs and the scripts that made them were kept outside the project. We did not isolate the expression inside JUNCAP200 that gives NaN.

trtol=1 keeps the step short as a loop starts to fire, which is why it carries the benches. The floating stack nodes are also hazard H5 of the review, which the drawing of the stagger cells must answer, and a stagger without floating nodes may allow a looser control.

### Cost of a comparison

A chained comparison at today's options takes about 2,760 accepted time points. The table splits the first two cases of the tt select deck (commit bd774c1) into the decisions (from the falling RESET until WIN stays one-hot), the quiet read up to the sample, and the switch of the inputs with RESET high. Thread-seconds are Newton iterations times the run's 3.04 ms an iteration (tt) and 3.62 ms (ff_hot), since runs stopped at the phase boundaries gave differences below the machine's scatter.

| corner | case | phase | ns | accepted points | rejected points | Newton iterations | thread-s |
|---|---|---|---|---|---|---|---|
| tt | first_0_1ua | decisions | 413 | 1,865 | 515 | 7,772 | 23.6 |
| tt | first_0_1ua | quiet read | 257 | 558 | 7 | 1,205 | 3.7 |
| tt | first_0_1ua | switch and reset | 65 | 380 | 85 | 1,442 | 4.4 |
| tt | second_3_18ua_down | decisions | 45 | 1,060 | 462 | 5,298 | 16.1 |
| tt | second_3_18ua_down | quiet read | 625 | 1,301 | 12 | 2,729 | 8.3 |
| tt | second_3_18ua_down | switch and reset | 65 | 357 | 81 | 1,351 | 4.1 |
| ff_hot | first_0_1ua | decisions | 443 | 1,895 | 513 | 7,698 | 27.9 |
| ff_hot | first_0_1ua | quiet read | 227 | 497 | 10 | 1,091 | 4.0 |
| ff_hot | first_0_1ua | switch and reset | 65 | 368 | 71 | 1,357 | 4.9 |
| ff_hot | second_3_18ua_down | decisions | 54 | 1,094 | 491 | 5,444 | 19.7 |
| ff_hot | second_3_18ua_down | quiet read | 616 | 1,281 | 14 | 2,693 | 9.8 |
| ff_hot | second_3_18ua_down | switch and reset | 65 | 351 | 73 | 1,318 | 4.8 |

The decisions take 56 % (18 µA) to 75 % (1 µA) of the iterations, and the quiet read 12 % to 29 %. Even a free quiet read would leave 70 % to 88 % of the cost, so a cheaper comparison needs cheaper decisions.

### Options tried

Every set below keeps `reltol=1e-4 method=gear rshunt=1e11 klu` unless it says otherwise. The decks were the 17-comparison select decks and the settle and drop decks of commit bd774c1, on the build of b30257c (t_read 670 ns). The reference ran trtol=1 at a 0.1 ns step. A set keeps the picks when every case is right and all 256 WIN samples fall on the same side of VDD/2 as the reference, and keeps settle when both settle figures lie within 0.2 ns of the reference at every corner. Thread-seconds a comparison are for select at tt, from runs with 5 to 20 ngspice processes on the eight cores, which scatter by about 30 %.

| set | maximum step, select / settle | runs to the end | where they stopped | select at tt, thread-s a comparison | settle within 0.2 ns | same picks |
|---|---|---|---|---|---|---|
| reference, trtol=1 | 0.1 / 0.1 ns | 15 of 15 | | 62.2 | yes, itself | yes, itself |
| today, trtol=1 | 0.5 / 0.2 ns | 15 of 15 | | 26.9 | yes at all 5, 0.17 ns at most | yes at all 5 |
| trtol=1 | 1 / 0.5 ns | 14 of 15 | select at ff_cold | 21.9 | no at ff_hot and ss_hot | yes where it ended |
| trtol=1 | 2 / 1 ns | 14 of 15 | select at ff_cold | 20.3 | no at ff_hot, ss_hot and tt | yes where it ended |
| trtol=1 | 5 / 2 ns | 6 of 7 | select at tt | stopped | no at ff_hot, ss_hot and tt | yes at ff_hot |
| trtol=1 | 10 ns, select only | 1 of 2 | select at tt | stopped | not run | yes at ff_hot |
| trtol=1 | settle at 0.3 ns | 10 of 10 | | not run | no, 0.26 ns at ff_hot, 0.37 ns at ss_hot | not run |
| trtol=1, maxord=3 | 2 / 0.3 ns | 7 of 7 | | 20.3, the same points as without | as at 0.3 ns | yes at tt and ff_hot |
| trtol=1, vntol=1e-4 | 0.5 ns, select only | 3 of 3 | | 27.6 | not run | yes at tt, ff_hot and ff_cold |
| trtol=2 | 2 / 0.3 ns | 5 of 7 | select at tt and ff_hot | stopped | no at all 5 | |
| trtol=3 | 2 / 1 ns | 3 of 7 | select at tt and ff_hot, settle at ff_cold and ff_hot | stopped | no | |
| default trtol | 0.5 / 0.2 ns | 5 of 7 | select at tt and ff_hot | stopped | no at all 5, up to 1.73 ns | |
| default trtol | 2 / 1 ns | 2 of 7 | select at tt and ff_hot, settle at ff_hot, ss_cold and tt | stopped | no | |
| default trtol, rshunt=1e9 | 2 ns, select only | 0 of 2 | select at tt and ff_hot | stopped | not run | |
| default trtol, maxord=1 | 2 ns, select only | 1 of 1 | | 48.9 | not run | yes at tt |
| reltol=1e-3, trtol=1 | 0.5 / 0.2 ns | 5 of 7 | select at tt and ff_hot | stopped | no at all 5 | |
| default trtol, breakpoints every 1 ns over each decision window | 5 / 2 ns | 6 of 7 | settle at ff_cold | 22.7 | no | yes at tt and ff_hot |
| the same, every 0.5 ns | 5 ns, select only | 1 of 1 | | 34.2 | not run | yes at tt |
| the same, every 2 ns | 5 ns, select only | 0 of 1 | select at tt | stopped | not run | |
| trtol=1, breakpoints every 1 ns | 5 ns, select only | 1 of 1 | | 30.5 | not run | yes at tt |

Each breakpoint costs two points, because ngspice restarts at the first order with a step of a tenth of the gap after it, so the grids saved little. The drop deck gave the reference's layer_drop_v to 0.01 mV at a 1 ns step at all five corners, 15 of 15 runs to the end, with 9 % to 12 % fewer iterations, and now runs at 1 ns. select_low was not tried. The select decks of tt and ff_cold without the ties cases' breakpoint source (build of b30257c) took 6 % fewer points and 5 % to 7 % fewer thread-seconds and gave the same picks, which is too small a saving to give up a guard against P20.

Side by side, six runs of the tt select deck started together on an otherwise idle machine gave these figures.

| set | maximum step | thread-s a comparison, two runs | against today |
|---|---|---|---|
| today, trtol=1 | 0.5 ns | 26.4, 26.7 | 99 %, 101 % |
| trtol=1 | 1 ns | 25.6, 24.0 | 96 %, 91 % |
| trtol=1 | 2 ns | 22.4, 23.5 | 84 %, 88 % |

The goal of 60 % of today's thread-seconds a comparison was not reached. No set that ran every select deck to the end came under 60 % of today's Newton iterations. The only sets under it on any deck were the default trtol at 2 ns (57 %) and reltol=1e-3 (58 %), both on settle, and both stopped on every select deck that they ran and moved settle by more than 0.2 ns. Both cheaper trtol=1 sets stopped the select deck at ff_cold. select, select_low and settle therefore keep their options and steps. The scripts and logs of these runs were kept outside the project.

## Budget

The budgets are in thread-minutes, the user plus system time that `time` gives, because a CI machine may have only two cores. The architecture gives tree16 80 thread-minutes on the extracted tree, out of 180 for the whole CI. In the clean-clone CI run at commit 3b58ba1 on eight cores, `signoff run signoff/tree16.toml` took 57.0 thread-minutes (3,408 s user and 10 s system) with its rows and faults on the schematic, and the drawn tree's lock, drc, lvs and pex took under a minute more. The whole CI took 85.2 thread-minutes (README, Set-up).

On the extracted tree the rows alone took 153.6 thread-minutes outside CI at f5a0d7b (Extracted tree), against the 80 of the row. A comparison costs 3.2 times as much there, at the same number of Newton iterations, because the extracted netlist nearly doubles the equations. The faults would add their own runs. With the rows on the extracted tree the whole CI would take at least 181.8 thread-minutes, 85.2 less 57.0 plus 153.6, before the faults, so the extracted tree must win time back before it fits its row. The timed case for the row's next derivation is the extracted settle comparison of Simulation on the extracted tree.

The table below splits the earlier clean-clone CI run at b494f2a, on the schematic, by bench, from the wall seconds of each ngspice run, one thread each and at most eight at once. The split adds up to 82 minutes, a little over the measured 77.2, because a run's wall time also holds the waits of a busy machine.

| run | tt (s) | ss_cold (s) | ss_hot (s) | ff_cold (s) | ff_hot (s) | comparisons a run | thread-s a comparison | thread-minutes |
|---|---|---|---|---|---|---|---|---|
| select | 480 | 489 | 482 | 539 | 484 | 17 | 29 | 41.2 |
| select_low | 87 | 94 | 94 | 103 | 93 | 2 | 47 | 7.9 |
| settle | 128 | 126 | 129 | 91 | 86 | 4 | 28 | 9.3 |
| drop and idle | 17 | 17 | 17 | 19 | 15 | 1 | 17 | 1.4 |
| settle with booster_gate_tied_off | 74 | 72 | 66 | 75 | 74 | 4 | 18 | 6.0 |
| select with reset_stagger_reversed | 209 | 202 | 193 | 193 | 203 | 17 | 12 | 16.7 |

The select bench runs 17 comparisons a corner, each 847 ns long with t_read at 780 ns and 1 ns RESET edges. The whole list of 160 cases at all five corners (Whole list) took 376 thread-minutes and runs outside CI.

## Faults

Both patches change the netlist and the layout together. booster_gate_tied_off ties MK's gate to VDD in the booster cell and draws its gate contact up to the booster's ntap ring, and reset_stagger_reversed gives layer k the reset RST[5-k], which the tiler follows, so the faulted tree draws each layer's reset tree on the net that the description gives it. Both faulted layouts passed DRC and LVS in runs outside CI on the code of 3b58ba1. Their builds draw the faulted tree, but signoff judges them on the schematic for as long as the rows stay there, because a fault is caught only by a row that passes on the clean tree, and settle and selection miss on the extracted tree (P26). The measured column is from the run of Results at 3b58ba1, which repeats the CI run's catches.

| fault | patch | aimed at | predicted | measured |
|---|---|---|---|---|
| booster_gate_tied_off | MK's gate on VDD in the booster cell | settle/schematic | every keeper is off, so an inner rejected node stops where its source follower leaves it, 2.17 V to 3.04 V (doc/sizing.md), below 0.95·VDD, and settle_ns reports the 150 ns window | settle_ns of 149.8 ns to 149.95 ns at every corner, both settle cases |
| reset_stagger_reversed | layer k gets RST[5-k] | selection/schematic | layer 4 is released first and layer 1 last, after layer 3 is done, which waits on layer 1, so the tree never decides and every WIN stays high, and every case is an error | 16 errors of 16 cases at every corner |

## Results

CI judges the rows on the schematic netlist (Extracted tree gives them on the drawn tree). The table is from `signoff run signoff/tree16.toml --only spec,faults`, run again on the build of the clean-clone CI run at commit 3b58ba1 after that run ended SIGNOFF OPEN with only the four rows of signoff/pending open, because CI's last step, the drawn tree's drc, lvs and pex, empties the same folder. The sizes are those of the study on the code of d1523e0, which the CI run repeated byte for byte.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| selection (wrong picks of 16) | 0 | 0 | 0 | 0 | 0 | 0 |
| settle, 0.1 % steps (ns) | 100 | 67.1 | 59.5 | 76.3 | 63.8 | 77.9 |
| settle, exact ties (ns) | 100 | 78.0 | 67.5 | 92.4 | 71.3 | 92.4 |
| layer_drop (mV) | 100 | 17.4 | 14.4 | 30.0 | 11.0 | 22.1 |
| idle (µA) | 1 | 0.033 | 0.030 | 0.032 | 0.036 | 0.061 |
| selection_low, stretch (wrong picks) | 0 | 1 | 0 | 1 | 1 | 1 |

Both faults were caught in the CI run and in the run again, as the Faults table gives. Against the CI run at b494f2a, before the reset pull-downs and the 1 ns RESET edge, no settle figure moved by more than 1.0 ns.

The settle figures at the 0.2 ns step are within 0.17 ns of a 0.1 ns run at every corner (Simulation). The study predicted 67.4 ns at ss_cold and 93.4 ns at ff_hot with 0.1 % steps, 8 ns and 16 ns above the bench, so its prediction is conservative there. The layer drop at tt agrees with the 17.1 mV of the study's on-conductance. The 1 ns input edge moved no settle figure by more than 0.06 ns against the CI run at c389dce.

selection_low is a stretch row. The first-family case at 0.1 µA picked input 8, the runner-up at 0.11 µA in the other half of the tree, at tt, ss_hot, ff_cold and ff_hot, so layer 4 chose wrongly between its two paths. The bench's mirrors settle within about 300 ns at 0.1 µA, inside the 500 ns lead, so we do not expect the bench to cause it. The cause has not been traced (doc/design_review.rst, P22).

## Input balance

Each cell decides by which of its two inputs charges faster, so wiring that loads one input more than the other moves the trip just as an offset does. `python3 -m rodmin.extracted tree16 EXTRACTED.spice SIZES.json` reports this for every cell of the extracted tree. For each cell it sums the wiring of each input to every net but the cell's two inputs, which rise together until the decision, and it predicts the systematic offset from the difference with the study's capacitance term (the term that rodmin/extracted.py uses for pair_double_width). The node of a cell is the study's path capacitance of its layer plus the mean wiring of its two inputs. The study's path capacitance is that of the schematic, from an operating point of the layer's cell with its selected path below INA and the bench mirror at the leaf, both inputs moving together, averaged from 0 V to the 5 µA decision voltage (doc/sizing.md, Path capacitance). It holds no wiring. The report takes each layer's least figure over the study's five corners, which is ss_cold for every layer, because the extracted wiring is the same at every corner (doc/design_review.rst, P5) and the least node gives the largest offset.

The report judges the cell with the largest predicted offset. That need not be the cell with the largest difference, because a layer-4 node is about six times a layer-1 node. It fails on a missing, garbled or truncated netlist, on a cell input without wiring, on a missing study key and on any capacitor line or node name that it cannot read, and it exits non-zero when the largest offset lies outside the bound. `make test` runs it on the netlist of the drawn tree's pex run.

### Bound

The review's case C1 asks that the 10 % step stay above four sigma of the whole comparison, so that sigma may be at most 2.5 %, and it gives the lta cell 1.5 % of it. The study adds the offset terms of a cell in quadrature (doc/sizing.md, Offset), so the rest of the comparison holds √(2.5² − 1.5²) = 2.0 %. A systematic offset does not add in quadrature. It moves the trip and takes its whole value off the step. The cell is sized for 1 % sigma, and the bound is what four sigma of the comparison leaves of the step with the cell at that sigma.

| figure | value |
|---|---|
| four sigma of the comparison, 4·√(1² + 2.0²) | 8.94 % |
| bound on the systematic offset of one cell, 10 % less that | 1.06 % |

Note that a cell that used its whole 1.5 % share would leave no room at all, so a systematic offset must not be held against the share itself or against four times it. The report reads the share from the offset_sigma_budget row of signoff/lta.toml and the sized sigma from the study (offset_budget.target).

### First drawing

The figures below are from the report on a copy of the extracted tree16 netlist (sha256 ad7cd80d7c9fc078…), with the build/sizes.json whose path capacitances doc/sizing.md gives, at commit 6006796. The report ended with FAIL.

| layer | mean wiring of an input (fF) | study's path at ss_cold (fF) | largest difference (fF) | at | predicted offset (%) |
|---|---|---|---|---|---|
| 1 | 14.19 | 10.62 | −1.047 | C1_4 | −4.15 |
| 2 | 30.44 | 46.55 | −0.173 | C2_1 | −0.22 |
| 3 | 36.82 | 82.48 | +0.313 | C3_0 | +0.26 |
| 4 | 32.84 | 118.41 | +1.495 | C4_0 | +0.99 |

The wiring is larger than the study's path capacitance on layer 1, and 28 % of it on layer 4. Three cells lie outside the bound, C1_4 at −4.15 %, C1_5 at −1.23 % and C1_3 at −1.22 %. In every layer-1 cell the INA leaf carries the heavier wiring. In C1_4 the WIN buffer's inner node WB8 takes 0.889 fF and WIN8 0.142 fF of IN8 and nothing of IN9, while the keeper outputs S_IN8 and S_IN9 each couple to their own input and cancel. In C1_3 and C1_5 it is WB6 and WB10, with about 0.2 fF each, and VSS. The WIN buffers of the even leaves must be routed away from their inputs. C4_0 has the largest difference, +1.495 fF, mostly RST4 (+0.549 fF) and Q4_1 (+0.740 fF) on N4_1, and the simulation below shows that it is worse than its prediction.

### Comparison with a simulation

benches/tree16/balance.py measures the trip of one cell on the extracted tree and on the schematic tree (build/spice/tree16.spice), and takes the difference as the wiring's offset. Two leaves that meet at the cell carry 5 µA and 5 µA times the ratio, and every other input sits in the benches' fixed 0.05 % steps below 20 µA, so that the layers below pass the two leaves and no cell holds an exact tie. RESET falls at 1 ns from the operating point. The script bisects the ratio from 0.95 to 1.05 in 10 steps to 0.0098 %, eight times finer than the lta offset bench, since the layer-2 prediction is only 0.17 %. A run is read at a fixed stop time for its layer (150 ns for layers 1 and 2, 350 ns for layer 4), and one in which the rejected input is not at 0.95·VDD or the selected one is above VDD/2 fails. The runs use the benches' options (rodmin.benches.BENCH_OPTIONS), a 0.2 ns maximum step, one thread each and the kit's tt models, and they draw no mismatch, so no seed enters. Each bisection is 12 runs, and the two netlists run side by side. The script also prints the prediction at its own corner, and a second prediction with the wiring of the whole selected path on each side, from the leaf to the cell's input.

The runs were `python3 benches/tree16/balance.py tt EXTRACTED build/spice/tree16.spice build/sizes.json --leaves FIRST SECOND` at commits 68c3a39 (C1_4, and C2_0 with IN0 and IN2) and 0755e53 (the others), whose decks are those of 6006796, on the same netlist copy and sizes as the report. The predictions are from `--prediction` at 6006796.

| cell | leaves | extracted trip | schematic trip | offset of the wiring (%) | predicted (%) | predicted with the path below (%) |
|---|---|---|---|---|---|---|
| C1_4 | IN8, IN9 | 0.964990 | 0.999951 | −3.496 | −4.115 | −4.115 |
| C2_0 | IN0, IN2 | 1.003369 | 1.000049 | +0.332 | +0.171 | +0.414 |
| C2_0 | IN1, IN3 | 1.001904 | 1.000049 | +0.186 | +0.171 | +0.217 |
| C4_0 | IN0, IN8 | 1.029053 | 0.999951 | +2.910 | +0.967 | +1.557 |
| C4_0, release edges moved to VSS | IN0, IN8 | 1.013525 | 0.999951 | +1.357 | +0.967 | +1.557 |

The schematic tree trips within one step of 1 in every case, so the offsets are the wiring's. With IN0 and IN2 the offset of C2_0 was twice the prediction. The cause is the path below the cell. IN2 carries 0.219 fF more wiring than IN0, and every node of a selected path rides up with the cell's input. IN1 and IN3 differ by only 0.051 fF, and with them the cell's own wiring gives +0.186 % against +0.171 % predicted. We therefore take the pair with the balanced path below as the comparison for the layer-2 cell, and the report's term holds there to 9 %. On layer 1, where there is no path below, it holds to 15 %.

C4_0 came out at three times its prediction. The static wiring of the whole path on each side, with WB8 on IN8, predicts +1.56 %, and the rest comes from the release edges. RST4 and Q4_1 both fall as layer 4 is released, and they couple 1.29 fF more into N4_1 than into N4_0. In a copy of the extracted netlist in which the far ends of those 1.29 fF were moved to VSS, keeping the static capacitance, the offset fell to +1.357 %, against +1.557 % predicted with the path below. The edges were therefore worth 1.55 % for 1.29 fF on the layer-4 node, about 2.6 times what the same capacitance gives as a static load. The lta cell showed the same kind of excess for RST (doc/lta.md, Layout). The copy was made outside the project. The report's term leaves both the path below and the release edges out. C4_0 passes in the report at +0.99 %, but it measured +2.91 % at tt, so its RST4 and Q4_1 routing must be balanced as well, and a report that passes is not yet proof of a balanced tree.

### Redrawn tree

The tiler was changed for the two causes (P27 of doc/design_review.rst). Logic keeps 2 µm from every input line, the WIN buffers of each INB are drawn mirrored, crossing tracks run 1 µm past the last input line, each input carries Metal3 pads at both gate-track levels, and the release chain of RST4 sits a channel lower, out from under the root's input lines. The report on the extracted netlist of f5a0d7b (the pex run of the extracted run under Extracted tree) ends with PASS.

| layer | least wiring of an input (fF) | mean (fF) | greatest (fF) | study's path at ss_cold (fF) | largest difference (fF) | at | predicted (%) |
|---|---|---|---|---|---|---|---|
| 1 | 14.163 | 14.341 | 14.535 | 10.623 | −0.258 | C1_5 | −1.03 |
| 2 | 30.443 | 30.639 | 30.869 | 46.551 | −0.232 | C2_1 | −0.30 |
| 3 | 36.819 | 37.040 | 37.246 | 82.480 | +0.234 | C3_0 | +0.20 |
| 4 | 32.017 | 32.314 | 32.612 | 118.408 | +0.595 | C4_0 | +0.39 |

Every layer-1 cell still has 0.07 fF to 0.26 fF more on INA than on INB. In C1_5 the keeper outputs and the WIN buffers now cancel, and what is left is VSS (−0.20 fF), RST1 (−0.10 fF) and the WIN buffer's inner nodes (−0.03 fF), against VDD (+0.06 fF). The same bench at tt, on this netlist and the schematic of f5a0d7b (run outside CI), gave these offsets.

| cell | leaves | offset of the wiring (%) | predicted (%) | predicted with the path below (%) |
|---|---|---|---|---|
| C1_5 | IN10, IN11 | −1.445 | −1.021 | −1.021 |
| C2_0 | IN1, IN3 | +0.068 | +0.082 | +0.143 |
| C4_0 | IN0, IN8 | +0.664 | +0.386 | +0.761 |

C4_0 fell from +2.91 % to +0.66 %, inside the bound, so the release edges no longer load one root input. C2_0 agrees with its prediction to 0.02 %. C1_5 measured 1.4 times its prediction and lies outside the bound of 1.06 %, so the report's PASS does not yet hold for the layer-1 cells. The static term leaves out the RST1 edge, which falls while the leaves charge, as the release edges did at the root. This miss is listed (P27) and stays open for the next issue.

## Extracted tree

Magic's extraction of the drawn tree at commit f5a0d7b holds 540 devices, 6,307 resistors and 4,089 capacitors, and ngspice solves 6,140 equations for one settle comparison against 3,373 on the schematic. The figures below are from `signoff run signoff/tree16.toml -D tree=build/gds/tree16.gds --only lock,drc,lvs,pex,spec`, run once outside CI on the build of f5a0d7b with the sizes of the study on the code of d1523e0. drc, lvs and pex passed.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | state |
|---|---|---|---|---|---|---|---|
| selection (wrong picks of 16) | 0 | 1 | 0 | 1 | 0 | 3 | missed |
| settle, 0.1 % steps (ns) | 100 | 108.0 | 98.4 | 123.6 | 101.5 | 122.1 | missed |
| settle, exact ties (ns) | 100 | 113.0 | 102.4 | 130.1 | 105.5 | 128.5 | missed |
| layer_drop (mV) | 100 | 18.8 | 15.7 | 30.9 | 12.5 | 23.3 | met |
| idle (µA) | 1 | 0.056 | 0.051 | 0.053 | 0.061 | 0.085 | met |
| selection_low, stretch (wrong picks) | 0 | 0 | 0 | 0 | 0 | 1 | missed |

The area stretch row measured 27,204 µm², the bounding box of the drawn tree. The run took 153.6 thread-minutes (9,198 s user and 17 s system) and 36.6 minutes of wall time beside other jobs on eight cores, without the faults, which cannot be judged on this tree (P26). The wrong picks were level_14_1ua_steps at tt, level_5_1ua_tied at ss_hot, and level_1_1ua_tied, level_6_1ua_steps and level_11_1ua_tied at ff_hot.

### What moved

The wiring about doubles the capacitance of every path node. The Input balance section gives 14 fF to 37 fF of wiring on each input, against the study's path capacitance of 10.6 fF to 118 fF, and most of it lies inside the lta cell, whose input tracks run from join to join for balance (doc/lta.md). Every decision then needs its input to climb further on its own current before the keeper fires. Settle moved by 20 ns to 40 ns, more than a tenth of its limit, and selection by up to 3 wrong picks. Layer drop moved by 1.4 mV at tt and idle by 0.026 µA at ff_hot, less than a tenth of theirs. The table splits the case with 0.1 % steps at ff_hot, from RESET falling through VDD/2, on both netlists of f5a0d7b (two comparisons of the settle deck, run outside CI).

| phase | schematic (ns) | extracted (ns) |
|---|---|---|
| RST1 falls | 0.49 | 0.81 |
| every cell of layer 1 done (ALL1 falls) | 6.42 | 12.40 |
| RST2 falls | 9.36 | 15.76 |
| every cell of layer 2 done | 23.50 | 36.78 |
| RST3 falls | 29.85 | 45.19 |
| every cell of layer 3 done | 50.13 | 77.38 |
| RST4 falls | 56.44 | 86.46 |
| rejected root input N4_1 at 0.95·VDD | 77.36 | 121.10 |

Each layer's decision takes 1.5 to 2.0 times as long, and each release delay 0.4 ns to 2.8 ns longer, since the release nodes carry 5.0 fF to 9.8 fF of wiring. Two trials on the same layout (run outside CI on edited copies of build/sizes.json) show where the time does not lie. Twice the keeper's switch and pull-up width shortened settle by 1.5 ns at ff_hot and 1.7 ns at ss_hot, because the keeper only ends a climb that the input's own current must start. Without the release loads of layers 2 and 3 settle came down by 8 ns to 11 ns, to 120.7 ns at ff_hot and 119.2 ns at ss_hot, which is still 20 ns over the row, and the loads are there for the first select family (E1), so they were kept. Meeting the row needs the circuit work that F5 of doc/design_review.rst names.

Selection missed at tt, ss_hot and ff_hot, every time in the level family at 1 µA, in which every input but the loser sits at 1.1 µA. In each wrong case WIN was high on the expected input and on one input of another subtree, so an upper layer had not decided by t_read, which the study derives on the schematic with a margin of 1.50 at ff_hot, while the layers decide up to 2.0 times slower on extraction. t_read must be derived again on the extracted tree (H1).

### Simulation on the extracted tree

The benches' RESET takes 1 ns on both netlists. With 0.1 ns every extracted settle run stopped with a time step too small at a VSS node of the root cell 75 ps into the first rising RESET, whatever the options (P24). The idle bench's operating point takes the default solver, because KLU failed at ss_cold on the extracted tree (P25). The 10 pS shunt now gives nearly all of the idle figure, since the extracted netlist has about 6,000 nodes.

One settle comparison at tt cost 71.5 thread-seconds on the extracted tree and 22.1 on the schematic (f5a0d7b, run outside CI beside other jobs), with 7,834 against 8,154 Newton iterations. The step count is therefore unchanged, and each iteration costs 3.2 times as much in the larger matrix. A select deck of 17 comparisons then takes longer than the 30 minutes that signoff allows a run, so signoff/tree16.toml gives select 150 minutes and select_low 60.
