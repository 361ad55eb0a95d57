"""Conditions, targets and search grids of the sizing study."""

from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
MISMATCH_FILE = Path("libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib")

# offset budget of one cell, as fractions of the input current
OFFSET_TARGET = 0.01
PAIR_SHARE = 0.7
PAIR_ASPECT = 2.0
PAIR_FINGERS = 4
LENGTH_GRID = 0.1

# conditions of the study
DECISION_CURRENT = 5e-6
DECISION_SPLIT = 1.01
BOUND_CURRENTS = (1e-6, 20e-6)
DROP_CURRENTS = (10e-6, 20e-6)
LEAK_FRACTION = 0.01
LAYERS = 4
RAIL_FRACTION = 0.95
RESET_SETTLED = 5e-3
RESET_MARGIN = 2.0

# The benches feed the inputs through PMOS mirrors of this size, and the study uses the same fixture.
MIRROR = {"w": 2.0, "l": 2.0}

# tree layers and stagger
TREE_CURRENTS = (1e-6, 2e-6, 5e-6, 10e-6, 18e-6, 20e-6)
TIE_CURRENTS = (1e-6, 5e-6, 10e-6, 20e-6)
SPLITS = {"step": 0.1, "tie": 0.001}
SETTLE_CURRENT = 10e-6
SETTLE_LIMIT = 100e-9

# Keeper. The inverter's NMOS is fixed and its PMOS is the narrowest on the grid whose knee clears every selected
# node by the knee row's margin, which must cover SIGMA_COUNT sigma of the knee. Four sigma, because any of the
# tree's 30 keepers may sit on a selected path. Switch and pull-up share one width, the narrowest whose
# predicted settle time at 10 uA leaves SETTLE_RESERVE of the settle row for the stagger logic and the wiring.
INVERTER_NMOS = {"w": 0.6, "l": 0.45}
INVERTER_PMOS_LENGTH = 0.45
INVERTER_WIDTH_STEP = 0.05
INVERTER_WIDTHS = (0.4, 3.0)
KEEPER_LENGTH = 0.45
KEEPER_WIDTHS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
PROVISIONAL_KEEPER = {"inverter_pmos": 1.0, "width": 1.0}
SETTLE_RESERVE = 0.2
KNEE_STEP = 0.001
SIGMA_COUNT = 4

# A layer is released once the charge that its rejected inputs couple into the selected paths has drained to this
# fraction of the decision voltage at the least current, a tenth of the 10 % step.
RESIDUAL_FRACTION = 0.01

# Stagger logic of tree16. The weak stack of each release gate charges its release node and the loads on it, whose
# count per layer the study chooses so that each layer's delay covers RELEASE_MARGIN times the study's delay of that
# layer at every corner. The first trial puts RELEASE_TRIAL loads on every layer.
LOGIC = {"nmos": {"w": 0.6, "l": 0.45}, "pmos": {"w": 1.2, "l": 0.45}}
DRIVER = {"nmos": {"w": 2.0, "l": 0.45}, "pmos": {"w": 4.0, "l": 0.45}}
RELEASE_PULLUP = {"w": 0.5, "l": 2.0}
DELAY_LOAD = {"w": 2.0, "l": 2.0}
RELEASE_MARGIN = 1.2
RELEASE_TRIAL = 4
RELEASE_ROUNDS = 6

# t_read is READ_MARGIN times the longest time to a valid WIN of the slowest select cases at READ_CURRENT over the
# corners, on READ_GRID. The margin covers the wiring and the mismatch that the schematic leaves out.
READ_CURRENT = 1e-6
READ_POSITION = 0
READ_MARGIN = 1.5
READ_GRID = 10e-9
READ_STOP = 1.0e-6

# The read cases run at the select bench's options and maximum step, so that t_read is measured as the bench sees
# the tree. On the sizes of b30257c they gave valid times within 5 ns of the study's earlier 0.2 ns runs, at half
# the thread time (doc/tree16.md, Read time and reset).
READ_STEP = 0.5e-9

# Planted faults of the knee rows, each as the device, the dimension and the factor
KEEPER_VARIANTS = {"inverter_double_width": ("MN", "w", 2.0), "inverter_long_nmos": ("MN", "l", 1.5)}

# The study's knee leaves out the drawn booster's wiring, where the inverter's crossing current drops some
# millivolts on each rail. Its error is bounded by the knee's move with RAIL_RESISTANCE in one rail at a time, over
# three times the 29.7 ohm that Magic extracts from the drawn booster's VSS to MN, plus one sweep step.
RAIL_RESISTANCE = 100.0

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "lta.toml"
CROSSINGS = CONFIG.with_name("lta-crossings.toml")
KNEE_ROW = "knee_margin"

TERMINALS = "dgsb"
CAPACITANCES = [f"c{x}{y}" for x in TERMINALS for y in TERMINALS] + ["cgdol", "cgsol", "cjd", "cjs"]
MODELS_BY_KIND = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
