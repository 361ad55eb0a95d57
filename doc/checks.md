# Own layout checks

The project's layout checks read a drawn cell from its GDS and judge it from the geometry. They add a second, independent reading beside the kit's deck, which stays the sign-off. `make test` runs them on every cell in CELLS, and a check fails when the layout is missing or unreadable as well as when its rule is broken.

## Matching

The LTA pair is drawn as a common-centroid row of two-finger units in the order MD1, M1, M2, M2, M1, MD2. The end dummies have their gates tied to a closed ptap guard ring, and the ring carries contacts on a fixed pitch of CONTACT_PITCH (0.36 µm) with one in every corner (the lta report, section Layout). Each cell declares its matched rows in rodmin.cells, and lta declares M1 and M2 with the dummies MD1 and MD2 inside a ptap ring. tree16 declares no row of its own, and its rows are those of its 15 lta instances.

The matching check confirms for each declared row that

- the row has a dummy at its left end and at its right end, each with its gate on the ring's net,
- each dummy is declared as one gate of the pair's unit, the same L and the same finger W as the devices' gates,
- the gates between the dummies are as many as the declared devices' fingers together,
- the row lies inside a closed ring of the declared tap, in diffusion and in Metal1,
- the largest spacing between neighbouring ring contacts, all the way round, is at most the contact pitch.

It is run as

    python3 -m rodmin.checks.matching build/gds/lta.gds lta

and reads the declaration with the sizes of build/sizes.json (another sizes file is given with `--sizes`). It takes nothing else from the drawing code and reads no labels. A cell that declares no matched row, neither itself nor in its instances, such as booster, passes with a line that says so, once its GDS has been read.

### Finding a row

A gate is the overlap of GatPoly and Activ. An NMOS gate lies outside NWell and a PMOS gate inside it. A row is a diffusion of the declared kind that carries at least as many gates of the declared device size (length along the row, finger width across it) as the two devices have fingers, all of them side by side. A row drawn along y is found too, and its ends are then named bottom and top. Where a cell declares several rows, they are matched in order to the rows found, from the bottom left.

The nets of the flattened cell are traced through poly, diffusion (Activ outside the gates), contacts and every via and metal up to TopMetal2. An end gate of the row is taken as the dummy when it has the dummy's size and its gate net reaches no gate between the two ends. A device finger at the end of a row without dummies shares its net with the device's other fingers, so it is never taken for a dummy.

A ptap is Activ under pSD outside NWell, and an ntap is Activ inside NWell without pSD. The ring is the innermost closed tap diffusion whose hole holds the row's diffusion. Its band runs from the outer edge to the edge of the hole, and Metal1 must cover the whole band. The contacts that lie inside the band are placed on its centre line and taken in order round it. The largest step between neighbours, including the step that closes the loop, is the worst spacing. Note that a missing corner contact therefore shows as a step of two pitches.

An end gate is found by the size that its dummy is declared with, so the check compares each declared dummy with the pair's unit on its own. A dummy declared longer than the unit would otherwise be drawn longer and found at its declared size, and the row would pass (G3 in doc/design_review.rst). Sizes are compared in database units with one unit of tolerance, as the gates are.

When no closed ring holds the row, the smallest piece of tap diffusion whose extent holds it is judged as an open ring. Its width is measured where a line through the middle of the row crosses its first whole side, and every part of the band that the tap diffusion leaves uncovered is reported as a gap.

### Rows in instances

The declared rows are gathered through the instances of the description at any depth, and each instance of a cell that declares a row must have a row of its own. An instance is found in the GDS as an instance of the cell of the same name, or of a variant of it such as lta$1. The instances of one cell are paired in the order of the description with the drawn instances from the bottom left, which is the order in which the tiler places C1_0 to C4_0. The row of an instance is then looked for only inside that instance's extent, and is judged as above. Note that the layout is flattened before the rows are found, so the 15 rows of tree16 stand side by side in one geometry. A row once taken is not taken again, and two instances drawn on the same spot therefore find one row between them and fail.

A cell that the layout draws with no instance at all is taken as drawn flat. Its rows are then matched in order from the bottom left, as the rows of one cell are. A layout that draws more or fewer instances of a cell than the description has fails.

Each found line and each problem of a row in an instance begins with the instance path, for example `C2_1: row M1/M2` in tree16, with a dot between the levels of a deeper path. A line before the verdict gives the rows found against the rows expected. A cell that declares its rows itself prints its lines without a path and without that count.

### Messages

Each line begins with the cell's name. The found line is printed for every row that was found, whether it passes or not, and each problem follows on a line of its own after `FAIL`. The last line is `matching PASS` or `matching FAIL, N problems`, and the exit status is 1 on any failure (2 for a wrong command line).

| message | meaning |
|---|---|
| `row M1/M2 at (x, y) to (x, y): 10 gates, dummies MD1 and MD2, ptap ring closed, 156 ring contacts, worst contact spacing 0.360 um` | what was found for the row |
| `C2_1: row M1/M2 at (x, y) to (x, y): 10 gates, ...` | what was found for the row of instance C2_1, whose problems begin with `C2_1:` too |
| `15 of 15 matched rows found` | the rows found against the rows expected, for a cell whose rows sit in instances |
| `no matched row declared, nothing to check` | the cell declares no matched row, and it passes |
| `left dummy MD1 missing: the end gate at (x, y) shares its net with the row's own gates` | no dummy at that end (right, bottom and top likewise) |
| `left dummy MD1 has its gate off the ptap ring` | the dummy is there but its gate is not tied to the ring |
| `the row has 9 gates between its ends, where M1 and M2 have 8` | a gate too many or too few between the dummies |
| `dummy MD2 has 1 gate of 0.75 um by 0.3 um, where the pair's unit is one gate of 0.5 um by 0.3 um` | the dummy's declared L, finger W or finger count differs from the pair's unit |
| `no ptap ring around the row` | no tap diffusion of the declared kind surrounds the row |
| `no ptap ring around the row (the closed diffusion ring around it is not ptap)` | a closed ring is there, but of the other tap or without its implant |
| `the ptap ring diffusion has a gap of W x H um at (x, y)` | the ring is open there |
| `the ptap ring diffusion around the row is open` | the ring is open, and its width could not be measured to place the gap |
| `the ptap ring Metal1 has a gap of W x H um at (x, y)` | the band is not covered by Metal1 there |
| `the ptap ring has no contacts` | no contact inside the band |
| `the ptap ring contacts are S um apart at (x, y), more than the pitch of 0.36 um` | a contact is missing or off the pitch, at the middle of the largest step |
| `no matched row M1/M2 found: no nmos diffusion carries 8 gates of 1.5 um by 0.75 um` | the declared row is not in the layout |
| `C1_3: no matched row M1/M2 found: no nmos diffusion inside its lta instance at (x, y) to (x, y) carries ...` | the instance is drawn but holds no row |
| `C4_0: no matched row M1/M2 found: no nmos diffusion carries ... apart from the other rows` | an instance paired with no drawn instance finds no row left over |
| `tree16 has 14 drawn instances of lta, where the description has 15` | the layout draws more or fewer instances of the cell than the description has |
| `GDS: the file is missing` | |
| `GDS: unreadable (reason)` | the reader refused the file, for example an empty, garbled or truncated file |
| `GDS: top cell lta absent (top cells: ...)` | |
| `no cell 'name'; cells are booster, lta` | the cell is not described in rodmin.cells |
| `build/sizes.json is missing: run 'make sizes' first` | |

### Tests

The tests build their layouts at test time with the code in tests/cases, either as edited copies of build/gds/lta.gds or as a small row of 0.5 µm by 0.3 µm gates drawn for the test. They cover the clean lta and booster cells, each dummy removed on its own and both removed, a row along y, untied dummies, an extra gate, and a PMOS row inside an ntap ring under a test cell that declares it. On the ring they cover a gap of one contact pitch, a Metal1 gap, one contact left out on a side and in a corner, a ring without its implant, an ntap ring and no ring at all. The worst spacing is tried at 0.355, 0.359 and 0.360 µm, which pass, and at 0.361 and 0.365 µm, which fail. Two unequal wide steps are tried in both orders, as are nested rings with the fault on the inner or the outer one. Missing, empty, garbled and truncated files, an absent top cell, a layout without the pair, an unknown cell and a missing sizes file all fail. A right dummy declared and drawn at 0.500 and 0.501 µm passes, and at 0.502, 0.505 and 0.75 µm fails with only MD2 named. A dummy of another finger W, of two fingers or shorter than the unit fails too.

For rows in instances, a top cell with two instances of the small row passes with 2 of 2 rows found, as do two instances of the drawn lta cell and the same two instances one level deeper. With the right dummy left out of either instance, the check fails and names that instance only. A third instance declared but not drawn, an instance drawn without its row and two instances drawn on the same spot all fail, and in the second case the other instance keeps its own row. Rows drawn flat are matched in order, and a missing or garbled file fails. The tree16 description is checked to declare one row in each of its 15 lta instances.

One case stands as a listed miss. A dummy on its own diffusion one diffusion space beyond the row, as the pair row primitive draws it when the dummy's finger width differs from the units', is reported missing. lta's dummies share the end strip, so the lta cell is not affected.

### Planted faults

Three faults of the lta configuration are caught by this check. Each is a patch of the drawing code or the cell description, after which the fault's build redraws build/gds/lta.gds in signoff's copy without rerunning the sizing study.

| fault | what the patch does | what the check prints |
|---|---|---|
| pair_dummies_removed | draws the pair row without MD1 and MD2 | `left dummy MD1 missing` and `right dummy MD2 missing`, 8 gates |
| guard_ring_removed | draws the ptap ring into a cell that the drawing script drops | `no ptap ring around the row` |
| dummy_longer | declares MD2 at 1.5 times the pair's L, so it is drawn so | `dummy MD2 has 1 gate of 2.25 um by 0.75 um, where the pair's unit is one gate of 1.5 um by 0.75 um` |

In the clean-clone CI run at commit 3b58ba1 the check passed on every drawn cell, and on tree16 it found all 15 rows, each with MD1 and MD2, a closed ptap ring of 156 contacts and a worst contact spacing of 0.360 µm. In `signoff run signoff/lta.toml` of the clean-clone CI run at commit 6d633c1 the faults check passed 6 of 6 items, and the run ended SIGNOFF PASS. The three faults of this check were found as below.

| fault | signoff's finding |
|---|---|
| pair_dummies_removed | the command exited with 1 and printed 'left dummy MD1 missing' |
| guard_ring_removed | the command exited with 1 and printed 'no ptap ring around the row' |
| dummy_longer | the command exited with 1 and printed 'dummy MD2 has 1 gate of' |

Note that the fault builds draw side by side. The kit's PCell library writes each preprocessed module under a fixed name in the temporary folder and deletes it once loaded, so two drawings that start together can break each other. One such run failed the pair_double_width build before each drawing was given a temporary folder of its own in the Makefile.

### Limits of the check

The ring's centre line is taken as the rectangle halfway between the outer edge and the hole, so a ring that is not rectangular is judged on that rectangle. Contacts that stick out of the band are not counted, which can only make the check fail. An open ring's width is measured on one side only, so on an uneven ring a reported gap may be placed inexactly, although the ring still fails. Dummies on their own diffusion are not recognised, as the listed miss shows. Instances are paired with their drawn instances by order alone, because the GDS carries no instance names. When an instance is left out of the drawing, each drawn instance after the gap is therefore named as the one before it, and the last is reported missing. The failure stands, but the named instance may be the wrong one.
