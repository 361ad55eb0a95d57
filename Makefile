PYTHON ?= python3
KLAYOUT ?= klayout
# bash for its time keyword, which gives each sign-off's user and system time
SHELL := /bin/bash
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK := ihp-sg13g2

LOGIC := logic_inverter driver_inverter logic_nand2 logic_nand4 reset_nand2 release delay_load
CELLS := booster lta mirror_pmos mirror_nmos unit_array guard_rings $(LOGIC) tree16
NETLISTS := $(CELLS)
BLOCKS := lta primitives tree16
CROSSINGS := lta
SOURCES := $(wildcard rodmin/*.py rodmin/layout/*.py)

# The study imports the cell description, the ngspice runner and the tree's bench cases, and reads the lta
# corners, its knee row and its crossings.
STUDY := $(wildcard rodmin/sizing/*.py) rodmin/cells.py rodmin/circuit.py rodmin/spice.py rodmin/benches.py \
	rodmin/picker.py \
	signoff/lta.toml signoff/lta.limits.toml signoff/lta-crossings.toml

all: build/sizes.json $(NETLISTS:%=build/spice/%.spice) $(CELLS:%=build/gds/%.gds)

sizes: build/sizes.json

# ngspice runs of the study at once, one thread each. Empty runs one on every core.
JOBS =

build/sizes.json build/spice/study.spice: $(STUDY)
	TIMEFORMAT="thread time of the sizing study: %3U s user, %3S s system"; \
	time $(PYTHON) -m rodmin.sizing $(if $(JOBS),--jobs $(JOBS) )build/sizes.json build/spice/study.spice

build/spice/%.spice: build/sizes.json $(SOURCES)
	$(PYTHON) -m rodmin.netlist build/spice $*

# The kit's PCell library writes each preprocessed module under a fixed name in the temporary
# folder and deletes it once loaded, so two drawings that start together can break each other
# (signoff builds its faults side by side). Each drawing gets a temporary folder of its own.
build/gds/%.gds: build/sizes.json $(SOURCES)
	@mkdir -p build/gds
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -zz -r rodmin/layout/draw.py -rd cell=$* -rd output=$@; \
	status=$$?; rm -rf $$scratch; exit $$status

test: all
	TIMEFORMAT="thread time of the unit tests: %3U s user, %3S s system"; time $(PYTHON) -m pytest -q tests
	status=0; for cell in $(CELLS); do $(PYTHON) -m rodmin.checks.matching build/gds/$$cell.gds $$cell || status=1; done; exit $$status
	@# tree16 runs beside the other blocks, in its own build folder, and its log is printed once it ends.
	status=0; (TIMEFORMAT="thread time of signoff run tree16: %3U s user, %3S s system"; \
	time signoff run signoff/tree16.toml) > build/tree16-signoff.log 2>&1 & tree=$$!; \
	for block in $(filter-out tree16,$(BLOCKS)); do TIMEFORMAT="thread time of signoff run $$block: %3U s user, %3S s system"; \
	time signoff run signoff/$$block.toml || status=1; done; \
	wait $$tree || status=1; cat build/tree16-signoff.log; exit $$status
	@# The drawn tree's lock, drc, lvs and pex, which the run above leaves out while its rows stay on the schematic
	signoff run signoff/tree16.toml -D tree=build/gds/tree16.gds --only lock,drc,lvs,pex
	$(PYTHON) -m rodmin.extracted build/signoff/lta/netlists/lta.spice build/sizes.json
	$(PYTHON) -m rodmin.extracted tree16 build/signoff/tree16/netlists/tree16.spice build/sizes.json

# Corner crossings of each block, outside CI. Every block is run, and the
# target fails afterwards if any of them failed.
crossings: all
	status=0; for block in $(CROSSINGS); do signoff run signoff/$$block-crossings.toml || status=1; done; exit $$status

# Every case of the whole select list at every corner, on the schematic tree, outside CI. The decks run side by
# side, one thread each, and the run fails on any wrong pick or any deck that does not run to the end.
select-full: all
	$(PYTHON) -m rodmin.selection full build/select-full

# The tree16 decks are generated from their case lists and committed, and a unit test holds them equal.
benches:
	$(PYTHON) -m rodmin.benches benches/tree16

clean:
	rm -rf build

.PHONY: all sizes test crossings select-full benches clean

doc/lta_layout.png: build/gds/lta.gds rodmin/layout/picture.py
	$(KLAYOUT) -zz -r rodmin/layout/picture.py -rd gds=$< -rd output=$@

doc/tree16_layout.png: build/gds/tree16.gds rodmin/layout/picture.py
	$(KLAYOUT) -zz -r rodmin/layout/picture.py -rd gds=$< -rd output=$@ -rd width=1600 -rd height=300
