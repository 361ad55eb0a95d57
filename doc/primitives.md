# Layout primitives

The layout primitives draw the matched structures of rodmin from the kit's nmosHV and pmosHV PCells. The pair row and the guard ring serve the LTA cell. The mirror and the unit-cell array serve the ternary CAM, where each row line ML is the diode of a PMOS row mirror into the tree and every mismatching bit sinks one unit current from ML through a unit device whose gate is VBN. VBN comes from an NMOS bias mirror fed by IREF (the rodmin architecture, section The ternary CAM).

| primitive | what it draws | returns |
|---|---|---|
| `pair_row` | common-centroid row of two devices on a common source, two-finger units in ABBA groups, one dummy at each end | the placed units and dummies, the Metal2 tracks above and below the row, the dummy gate contacts |
| `guard_ring` | closed ptap or ntap ring of diffusion and Metal1, contacts on the 0.36 µm pitch with one in every corner, NWell over all that an ntap ring encloses | the ring's inner, outer and centre-line boxes and its contacts |
| `mirror` | 1:1 mirror of a diode device and an output device as a pair row, in a closed ring of the tap its kind needs | the row, the ring and the pins |
| `unit_array` | rows and columns of a unit cell on a fixed pitch, inside a ring of dummy cells one cell deep | the displacement of every live and every dummy cell, and the array's outline |

## Mirror

The mirror takes the diode device, the output device and two dummies from a cell description. The diode and the output must be of one kind and size, share their gate and their source, and have the source as bulk. The mirror draws them with `pair_row` in the order dummy, diode, output, output, diode, dummy, so the two centroids fall on the middle of the row. The tracks above the row carry the common source, the diode's drain and the output from the row outwards, and the gate track lies below. A Metal1 join left of the row ties the diode's drain track to the gate track.

The ring is the common source net, an ntap ring for a PMOS mirror on VDD and a ptap ring for an NMOS mirror on VSS. The source track is tied to the ring's right side, and each dummy gate runs down in Metal1 to the ring's lower side. Every terminal of a dummy must be on the common source, so the dummies are tied off entirely. The diode's drain leaves on Metal2 at the left edge of the outline and the output at the right edge, so that a caller can route both over the ring.

The mirror refuses unequal devices, finger counts that are not a multiple of four (the two-finger ABBA groups need them), a diode whose drain is not its gate, an output on the diode's drain or on the supply, and dummies that are missing or touch any other net.

## Unit-cell array

The array places (rows + 2) × (columns + 2) cells on a fixed pitch, with the lower left corner of each cell's bounding box on the grid. The outer ring of positions holds the dummy cell and the inside holds the unit cell. The dummy cell must have the unit's outline, and the pitch must be at least the cell's size. The array returns the displacement of every cell by its (row, column), counted from 0 for the live cells and from −1 for the dummy row and column before the first, so that a caller finds each live unit's pins and routes them. Rows and columns must be whole numbers of at least 1.

The unit cell of the unit_array test cell has its gates joined by a poly bar below the device with one contact under the first drain strip. Its source strips run down to a Metal1 source line as wide as the cell, so the source lines of one array row abut into one line, which is tied to the ring at both ends. The drain strips run up to a drain line. The dummy cell is the same device with its drain line and its gate also tied to the source line. Note that the array must leave a gap of 0.25 µm above each cell (the unit_array cell's pitch is the cell's height plus that gap), because the drain line of one row and the source line of the next would otherwise be closer than the Metal1 space.

## Sizes

The sizes are entries of the size table at the top of the sizing study, so they reach build/sizes.json and are read by the netlister and the drawing code from there.

| key | device | W (µm) | L (µm) | fingers | use |
|---|---|---|---|---|---|
| row_mirror | sg13_hv_pmos | 8.0 | 4.0 | 4 | ML diode and tree input of each CAM row, 2 µA to 20 µA |
| bias_mirror | sg13_hv_nmos | 2.0 | 4.0 | 4 | VBN diode fed by IREF |
| unit_device | sg13_hv_nmos | 2.0 | 4.0 | 4 | one unit current of 2 µA |

The mismatch budget sets the areas. The 10 % step between the loser and the runner-up must stay above four sigma of the whole comparison, 2.5 %, and the LTA cell takes 1.5 % of it, which leaves 2.0 % for the two rows being compared. We hold the row mirror's own ratio sigma to 1 % at 2 µA, the least row current, so that the two row mirrors of a comparison take at most 1.41 % of the 2.0 % at any current of the tree's range. At 2 µA the PMOS is in moderate inversion, where mismatch is largest, and the 8/4 µm devices (32 µm² each) give a ratio sigma of 0.86 %. At 20 µA it falls to 0.30 %. The row_mirror_sigma row holds the 1 % bound.

The unit device carries a row current in steps of one unit, so the closest comparison that the CAM makes is 18 µA against 20 µA. There each row averages nine or ten units, and the units add only σu/3 to the row. With σu = 1.58 % for one 2/4 µm unit and the row mirror's 0.30 % at 20 µA, the comparison sigma is 0.84 %, well inside the 2.0 %. At 2 µA against 4 µA the step is 100 %. A larger unit would buy nothing that the CAM needs and would widen every ternary cell. L = 4 µm keeps the unit's output resistance high, so the row current stays linear in the number of misses while ML moves with the row current.

The bias mirror's mismatch is common to all rows and only scales every row current, so its area is not set by the budget. Its devices are the unit device itself, four fingers of 0.5 µm by 4 µm, so VBN gives the units the same current as IREF without a narrow-width offset. A unit drawn as one wide finger would not share the diode's narrow-finger geometry, so the diode repeats the unit exactly.

Headroom decides the W/L of the row mirror. At 20 µA and ss_cold its gate voltage is 1.53 V below VDD, so ML stays at 1.47 V with VDD at 3.0 V, which leaves the compare stack and the unit device below it well in saturation.

## Test cells

Each test cell is described once in the cell descriptions, drawn by the drawing code and signed off in signoff/primitives.toml. The ports are labelled on metal in the top cell.

| cell | contents | ring | ports | size (µm) |
|---|---|---|---|---|
| mirror_pmos | PMOS row mirror | ntap, VDD | IN, OUT, VDD | 47.26 × 6.58 |
| mirror_nmos | NMOS bias mirror | ptap, VSS | IN, OUT, VSS | 46.70 × 4.58 |
| unit_array | 2 rows by 4 columns of unit devices inside 16 dummy units | ptap, VSS | ML0, ML1, VBN, VSS | 112.22 × 10.70 |
| guard_rings | one NMOS in a ptap ring and one PMOS in an ntap ring | ptap, VSS and ntap, VDD | NDRAIN, NGATE, PDRAIN, PGATE, VDD, VSS | 7.37 × 4.42 |

| cell | device | kind | drain | gate | source, bulk | W / L (µm) | fingers |
|---|---|---|---|---|---|---|---|
| mirror_pmos | MP1 (diode) | pmos | IN | IN | VDD | 8.0 / 4.0 | 4 |
| mirror_pmos | MP2 (output) | pmos | OUT | IN | VDD | 8.0 / 4.0 | 4 |
| mirror_pmos | MD1, MD2 (dummies) | pmos | VDD | VDD | VDD | 2.0 / 4.0 | 1 |
| mirror_nmos | MN1 (diode) | nmos | IN | IN | VSS | 2.0 / 4.0 | 4 |
| mirror_nmos | MN2 (output) | nmos | OUT | IN | VSS | 2.0 / 4.0 | 4 |
| mirror_nmos | MD1, MD2 (dummies) | nmos | VSS | VSS | VSS | 0.5 / 4.0 | 1 |
| unit_array | MU0_0 to MU1_3 (live) | nmos | ML0 or ML1 by row | VBN | VSS | 2.0 / 4.0 | 4 |
| unit_array | MD0 to MD15 (dummies) | nmos | VSS | VSS | VSS | 2.0 / 4.0 | 4 |
| guard_rings | MN | nmos | NDRAIN | NGATE | VSS | 1.0 / 0.5 | 1 |
| guard_rings | MP | pmos | PDRAIN | PGATE | VDD | 1.0 / 0.5 | 1 |

mirror_pmos and mirror_nmos declare their rows as matched, (MP1, MP2) with dummies (MD1, MD2) in an ntap ring and (MN1, MN2) with (MD1, MD2) in a ptap ring, so the project's matching check reads them as it reads the LTA pair. The array's dummy ring has no such declaration, because a matched row names two devices and two dummies. The layout tests check it instead.

## Bench and bounds

The mirror bench holds each mirror's output at a fixed voltage and prints the output current over the input current, minus one, in percent, at 2 µA and 20 µA. The PMOS output sits at 1.0 V, near the highest voltage of a selected tree input while the tree decides (0.89 V to 1.05 V at 20 µA over the five corners of the sizing study). The NMOS output sits at 1.2 V, near the drain of a unit device under ML. The bench also prints the diode's gate voltage at 20 µA, from VDD for the PMOS mirror.

The devices of a 1:1 mirror are equal, so its error comes from the drain-voltage difference between diode and output through the output conductance. At 20 µA the PMOS output at 1.0 V sees 0.47 V more source-drain voltage than its diode at ss_cold, from the diode voltages that the bench prints, and more at the other corners and at 2 µA. The 8/4 µm PMOS devices keep the error to a few tenths of a percent (the table below), and the rows allow ±1 %, which leaves room for the wiring. The NMOS output at 1.2 V sits on either side of its diode's voltage, and the 2/4 µm NMOS has the lower output resistance of the two, so its rows allow ±2 %. Each bound has a minimum and a maximum, because a layout error can move the ratio either way. The output conductances behind these bounds were not kept as a bench, so the bounds rest on the measured rows only.

## The primitives run

The table below is signoff's spec/table.md from `signoff run signoff/primitives.toml` at commit 7fea162. Every row is measured on the netlists that Magic extracted with wiring capacitance and resistance, at tt, ss_cold and ff_hot with the values of the LTA specification, and the sigma row on 100 fixed-seed samples at tt. The run ended SIGNOFF PASS, with drc, lvs and pex passed for all four cells.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PMOS row mirror output over input, minus one, at 2 uA with the output at 1.0 V | at least -1, at most 1 | 0.43288 | % | ff_hot | 0.23963 | 0.43288 | met |
| PMOS row mirror output over input, minus one, at 20 uA with the output at 1.0 V | at least -1, at most 1 | 0.22082 | % | ff_hot | 0.081498 | 0.22082 | met |
| NMOS bias mirror output over input, minus one, at 2 uA with the output at 1.2 V | at least -2, at most 2 | 1.3833 | % | ff_hot | 0.99839 | 1.3833 | met |
| NMOS bias mirror output over input, minus one, at 20 uA with the output at 1.2 V | at least -2, at most 2 | -0.69324 | % | ff_hot | -0.69324 | -0.55193 | met |
| sigma of the PMOS row mirror's ratio at 2 uA, 100-run fixed-seed Monte Carlo | at most 1 | 0.90092 | % | tt, sigma of 100 samples | 0.90092 | 0.90092 | met |

| cell | area (µm²) |
|---|---|
| mirror_pmos | 310.97 |
| mirror_nmos | 213.89 |
| unit_array | 1200.8 |
| guard_rings | 32.575 |

The extracted wiring moved no ratio by more than 0.04 % against the schematic (`signoff sim signoff/primitives.toml mirror --schematic` at the same commit). The printed gate voltages at 20 µA were 1.50 V, 1.53 V and 1.48 V for the PMOS diode and 1.50 V, 1.49 V and 1.53 V for the NMOS diode at tt, ss_cold and ff_hot (`signoff sim signoff/primitives.toml mirror` at the same commit).

The mismatch figures of the Sizes section are from `signoff sim signoff/primitives.toml mirror --corner tt --samples 300` at the same commit, on the extracted netlists. It gave ratio sigmas of 0.856 % and 0.298 % for the row mirror and 2.23 % and 0.873 % for the bias mirror at 2 µA and 20 µA. One unit's sigma is the bias mirror's 2.23 % divided by √2, since the bias mirror's devices are the unit device. The first 100 of those samples give the 0.901 % of the table, so the row has 10 % of margin to its bound.

In the clean-clone CI run at commit 6d633c1 on eight cores, `signoff run signoff/primitives.toml` took 1.2 thread-minutes (66 s user and 5 s system), against its 2 in the budget of the architecture, and ended SIGNOFF PASS. In the earlier run the block took 14 s of wall time on 8 cores. drc took 12.4 s and spec 12.3 s side by side, lvs 1.1 s and pex 2.3 s. `make test` at the same commit, which draws every cell, runs the 93 unit tests and runs the lta and primitives blocks, took 1 min 9 s and ended SIGNOFF PASS for both blocks.

## Open points

No bench measures unit_array or guard_rings, and signoff notes this. Their drc, lvs and pex are signed off, and the layout tests check the array's dummy ring, its pitch and its live units. The unit device's mismatch and the row current's linearity in the number of misses are measured through the bias mirror only, and the CAM's inl rows will measure them in place. The sizes were not run at the corner crossings outside CI, and no fault is planted in this block.
