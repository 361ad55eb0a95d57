# rodmin

Rodmin is a Python layout-primitive library and array compiler for a nearest-match ternary CAM on IHP SG13G2. Every row of the CAM sinks one unit current for each mismatching bit, and a synchronous loser-take-all (LTA) tree picks the row with the least current. All devices are sg13_hv_nmos and sg13_hv_pmos at a 3.3 V supply.

The library sizes the circuit (the package rodmin/sizing/), describes each cell once as devices, nets and sub-cell instances (rodmin/cells.py), writes the SPICE subcircuits (rodmin/netlist.py) and draws the layouts with klayout.db from the kit's SG13_dev PCells (rodmin/layout/). Benches are plain ngspice decks in benches/.

## Blocks

| block | cells | configuration | state |
|---|---|---|---|
| lta | `booster`, `lta` | signoff/lta.toml | signed off, see doc/lta.md |
| primitives | `mirror_pmos`, `mirror_nmos`, `unit_array`, `guard_rings` | signoff/primitives.toml | test cells of the layout primitives, signed off, see doc/primitives.md |
| tree16 | `tree16` and its seven row cells | signoff/tree16.toml | drawn by the tiler, clean in DRC, LVS and extraction; rows judged on the schematic in CI until settle passes on the extracted tree (doc/tree16.md) |
| tcam16x8 | `tcam16x8` | signoff/tcam16x8.limits.toml | not built yet |

## Tools

| tool | use |
|---|---|
| Python 3.11 with numpy, sympy, pytest and the klayout module (requirements.txt) | sizing, netlists, tests, own layout checks |
| KLayout 0.30 | drawing, run as `klayout -zz -r` |
| ngspice 45 with the kit's OSDI models | benches and sizing comparisons |
| IHP SG13G2 kit under $PDK_ROOT | devices, PCells, DRC deck |
| Magic and Netgen | extraction and LVS, called by signoff |
| `signoff` | the project's sign-off |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, and nothing is released while that list holds a row.

## Set-up

On a fresh machine with the tools above, from the repository's root:

    python3 -m pip install -r requirements.txt && make
    make test

The first command runs the sizing study and builds every layout and netlist from source into build/. The second runs the unit tests, the project's own layout checks on every drawn cell and `signoff run` whole on every block. `bash .ci/run` does both after installing what it needs, and prints signoff/pending and its own user and system time at the end. The study runs its independent ngspice runs side by side on every core, and `make sizes JOBS=N` holds it to N at once.

CI may run on two cores, so its budget is given in thread-minutes, the user plus system time of the whole `bash .ci/run`, 180 in all. The Makefile prints the thread time of the study, the unit tests and each signoff run. The clean-clone run at commit 3b58ba1, on eight cores with an empty HOME, took 85.2 thread-minutes and 18.4 minutes of wall time.

| part | thread-minutes at 3b58ba1 | budget of the architecture |
|---|---|---|
| sizing study | 20.6 | 15 |
| unit tests | 2.8 | 10, with the own checks |
| signoff run of lta, with faults | 3.1 | 15 |
| signoff run of primitives | 0.7 | 2 |
| signoff run of tree16, rows and faults on the schematic | 57.0 | 80, extracted |
| the rest (installs, netlists, drawings, own checks, the drawn tree's drc, lvs and pex) | 1.1 | |
| whole CI | 85.2 | 180 |

The study is over its row. About half of it is the 30 whole-tree runs that set t_read (doc/tree16.md, Read time and reset). `make test` also runs `signoff run signoff/tree16.toml -D tree=build/gds/tree16.gds --only lock,drc,lvs,pex` on the drawn tree, because the tree's rows and faults stay on the schematic until settle passes on the extracted tree (doc/tree16.md, Extracted tree). On the extracted tree the rows alone took 153.6 thread-minutes outside CI at f5a0d7b, about twice the tree's 80, since each comparison costs 3.2 times as much as on the schematic. With the rows judged there, the whole CI would take at least 181.8 thread-minutes before the faults, 1.8 over its 180 (doc/tree16.md, Budget).

`make crossings` runs each block once more at the corner crossings that the locked corners leave out (signoff/lta-crossings.toml). CI does not run it, and doc/lta.md gives its last run. `make select-full` runs every case of the tree16 select list at every corner on the schematic tree, outside CI too, and doc/tree16.md gives its last run.

The design documents are in doc/: the sizing study (doc/sizing.md), one report a block (doc/lta.md, doc/primitives.md) and the own layout checks (doc/checks.md). doc/design_review.rst is the project's review table, with one row for each hazard and its covering test or run.

## Specification

The specification of each block is locked. The project holds equal copies of the locked limits files, made with

    rsync -rl --exclude pending ../shared/lock/ .

and `signoff lock` compares them. signoff/pending started as a copy of the locked pending list and may only be narrowed, apart from rows whose reason starts with 'tool:'.
