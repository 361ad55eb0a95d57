# tree16

tree16 picks the least of 16 input currents. Fifteen lta cells sit in four layers of 8, 4, 2 and 1 cells. Each OUT of layer k is an input of layer k+1, and OUT of the layer-4 cell is VSS, so the selected current flows through four conducting pair devices to ground. Every other input is pulled to VDD by its keeper. WIN[i] is high only for the selected input once the tree has settled.

The tree is described once in rodmin/cells.py (`tree16`) and written by rodmin/netlist.py to build/spice/tree16.spice with every subcircuit that it uses. It has no layout yet, so signoff/tree16.toml judges every row on the schematic (`layout = ""`), and the next issue draws it.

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
| H1_0, H1_1, H2_0, H3_0 | logic_nand4, logic_nand2 | low once every cell of a layer is done |
| E1 to E3 | release | release node X<k>, rises through a weak PMOS stack once layer k is done and RESET is low |
| L<k>_<n> | delay_load | NMOS gate loads on X<k>, their count set by the study |
| V<k>_1, V<k>_2, D<k> | logic_inverter, driver_inverter | RST<k> from X<k-1>, k = 2 to 4 |
| W<i>_1, W<i>_2 | logic_inverter | WIN<i> buffered from the leaf's booster output S_IN<i> |

All devices are sg13_hv_nmos and sg13_hv_pmos. The logic gates use 0.6/0.45 µm NMOS and 1.2/0.45 µm PMOS devices, with a NAND's series NMOS widened by its number of inputs. The drivers use 2/0.45 µm and 4/0.45 µm devices. Each release gate's stack has three PMOS devices of 0.5/2 µm, and each delay load is a 2/2 µm NMOS gate. These sizes are the study's conditions (rodmin/sizing/conditions.py).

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

The study publishes t_read as 1.5 times the longest time from the falling RESET to a valid one-hot WIN over the slowest select cases at 1 µA (the first family, the second split both ways and the ties family at loser position 0) at the five corners, on a 10 ns grid. The longest was 440.9 ns at ff_hot, so t_read is 670 ns. The margin covers the wiring and the mismatch that the schematic leaves out. The shortest RESET-high time stays 5 ns, twice the longest reset of the whole tree, 2.26 ns at ss_hot, rounded up to 5 ns. Both are .param lines of build/spice/study.spice, which every bench reads.

A node in the NAND stacks and the release stacks floats between off devices while RESET is high. That is normal for static CMOS, but see Simulation below.

## Benches

The decks in benches/tree16 are written by rodmin/benches.py from its case lists (`make benches`) and committed, and a unit test holds them equal to a fresh generation. Every input comes from a 2/2 µm PMOS mirror on its own supply VBUS, whose reference current is a PWL source.

| bench | prints | how |
|---|---|---|
| select | errors | chained comparisons at the published read time t_read, WIN sampled t_read after each falling RESET |
| select_low | errors | as select at 0.1 µA, read at ten times t_read |
| settle | settle_ns, twice | four comparisons at 10 µA, the second with the others at 11 µA in 0.1 % steps, the fourth with them exactly at 11 µA |
| drop | layer_drop_v | the largest drop of one layer on the selected path at 10 µA against 11 µA |
| idle | idd_ua | supply current at the VDD pin with RESET high, which includes up to about 20 nA of the simulator's shunt (Simulation) |

Each select case belongs to a family. In the first family an input of 1.1 times the loser sits in each opposing subtree. In the second the loser's sibling carries 20 µA and the runner-up's sibling is 0.1 % above or below it. The ties family is the first family with every other input at exactly 20 µA. Other inputs carry 20 µA in fixed 0.05 % steps. The chain puts the winner of each comparison among the runner-ups of the next, and the next case's loser at about 20 µA, so a tree that keeps its last decision gives the wrong answer. The expected winner of each case comes from rodmin.picker, which returns every input within 0.1 % of the least. A case counts as an error unless WIN is one-hot on that set when sampled, so a frozen tree counts every case.

The bench's mirror takes about 30 ns at 1 µA and 300 ns at 0.1 µA to settle from 20 µA, since the reference current alone charges its gates. In a first chained run with the currents switched as RESET rose and 5 ns of RESET high, the 1 µA loser of the first case still drew the previous 20 µA at release and was rejected at layer 1 at every corner. The currents now switch just after each sample, 60 ns (select), 500 ns (select_low) or 20 ns (settle) before RESET rises, while the tree still holds the comparison before.

## Simulation

Every tree deck and the study's tree runs use `.option reltol=1e-4 method=gear rshunt=1e11` (rodmin.benches.TREE_OPTIONS) and a maximum time step of 0.2 ns, 0.1 ns in the settle bench.

- With the default options the operating point at ss_cold failed with every node at NaN, because of the floating stack nodes. A shunt of 10 pS from every node to ground (33 pA at 3.3 V, about 20 nA over the tree) lets it converge.
- With the trapezoidal rule a selected path rang from step to step.
- With a maximum step of 0.5 ns to 10 ns, chained select runs stopped with "time step too small" at every corner, at release edges, at exact ties and in cases with neither, also with KLU, a larger gmin, looser or tighter tolerances and without the stagger logic. A lone lta cell and the release chain on its own ran cleanly at 10 ns. With ideal current sources in place of the mirrors the bare tree ran at 10 ns. No cause was found. At 0.2 ns a local eight-case chain ran to the end at all five corners, but in the clean-clone run at 261922a the twelve-case select deck stopped with a time step too small at all five corners and select_low at three, so the select row has no value yet (P20).

The 0.2 ns step costs about 45 s of one thread for a 1 µA case of about 900 ns. The full case list of rodmin.benches.select_cases() has 96 cases, every loser position in both families at 1 µA and 18 µA, the ties family at one current a position and the second family split both ways. That is about 70 minutes of one thread a corner, and it does not fit the 20 minute budget. The select bench in CI therefore runs the chosen loser positions 5 and 10 only, 12 cases a corner, and select_low one position, two cases, at a 1 ns step. The whole list has not been run. This is an open gap of the selection row (doc/design_review.rst, D4 and P20).

## Budget

| run | corners | comparisons | time a comparison (thread-s) | thread-minutes |
|---|---|---|---|---|
| select | 5 | 13 | 45 | 49 |
| select with reset_stagger_reversed | 5 | 13 | 45 at most | 49 at most |
| select_low | 5 | 3 | 60 | 15 |
| settle, and with booster_gate_tied_off | 10 | 4 | 20 | 13 |
| drop and idle | 10 | 1 | 5 | 1 |

Times a comparison are estimates from the local eight-case run above (working tree of 2a344e5, five busy cores), not measured bench times. The clean-clone run at 261922a took 636 s for the specification and 487 s for the faults of tree16, beside lta. The sum is about 127 thread-minutes, or 16 minutes over the eight cores that signoff uses, against the 20 minute budget.

## Faults

| fault | patch | aimed at | predicted |
|---|---|---|---|
| booster_gate_tied_off | MK's gate on VDD in the booster cell | settle/schematic | every keeper is off, so an inner rejected node stops where its source follower leaves it, 2.17 V to 3.04 V (doc/sizing.md), below 0.95·VDD, and settle_ns reports the 150 ns window |
| reset_stagger_reversed | layer k gets RST[5-k] | selection/schematic | layer 4 is released first and layer 1 last, after layer 3 is done, which waits on layer 1, so the tree never decides and every WIN stays high, and every case is an error |

## Results

Single benches run with `signoff sim --schematic` on the sizes of that study gave a layer drop of 17.4 mV at tt (the study's on-conductance gives 17.1 mV), an idle current of 0.030 µA at ss_cold, and settling at ff_hot of 77.4 ns with the others in 0.1 % steps and 96.7 ns with them exactly at 11 µA, against the 100 ns row. The exact-tie case leaves 3.3 ns. The specification table of the whole tree16 run is not written here yet, because the clean-clone run that carries it had not ended when this report was written.
