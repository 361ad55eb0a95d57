"""The LTA cell, its booster and the primitive test cells, described once for the netlister and the drawing code."""

import json
from pathlib import Path

from rodmin.circuit import Cell, Device, Instance, Matched

SIZES = Path(__file__).resolve().parent.parent / "build" / "sizes.json"


def load_sizes(path=SIZES):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run 'make sizes' first")
    return json.loads(path.read_text())


def booster(sizes):
    """Keeper on one LTA input: an inverter senses IN, and while RST is low the switch MS and the pull-up MK,
    in series from VDD, tie a rejected IN to VDD."""
    inverter, switch, pullup = sizes["keeper_inverter"], sizes["keeper_switch"], sizes["keeper_pullup"]
    low, high = inverter["nmos"], inverter["pmos"]
    return Cell("booster", ["IN", "RST", "S", "VDD", "VSS"], devices=[
        Device("MN", "nmos", "S", "IN", "VSS", "VSS", low["w"], low["l"]),
        Device("MP", "pmos", "S", "IN", "VDD", "VDD", high["w"], high["l"]),
        Device("MS", "pmos", "KEEP", "RST", "VDD", "VDD", switch["w"], switch["l"]),
        Device("MK", "pmos", "IN", "S", "KEEP", "VDD", pullup["w"], pullup["l"]),
    ])


def lta(sizes):
    pair, reset = sizes["pair"], sizes["reset"]
    boost = booster(sizes)
    return Cell("lta", ["INA", "INB", "OUT", "RST", "SA", "SB", "VDD", "VSS"], devices=[
        Device("M1", "nmos", "INA", "INB", "OUT", "VSS", pair["w"], pair["l"], pair["fingers"]),
        Device("M2", "nmos", "INB", "INA", "OUT", "VSS", pair["w"], pair["l"], pair["fingers"]),
        Device("M3", "nmos", "INA", "RST", "VSS", "VSS", reset["w"], reset["l"]),
        Device("M4", "nmos", "INB", "RST", "VSS", "VSS", reset["w"], reset["l"]),
        Device("MD1", "nmos", "OUT", "VSS", "OUT", "VSS", pair["w"] / pair["fingers"], pair["l"]),
        Device("MD2", "nmos", "OUT", "VSS", "OUT", "VSS", pair["w"] / pair["fingers"], pair["l"]),
    ], instances=[
        Instance("BA", boost, {"IN": "INA", "RST": "RST", "S": "SA", "VDD": "VDD", "VSS": "VSS"}),
        Instance("BB", boost, {"IN": "INB", "RST": "RST", "S": "SB", "VDD": "VDD", "VSS": "VSS"}),
    ], matched=[Matched(("M1", "M2"), ("MD1", "MD2"), "ptap")])


# Unit array test cell: live rows and columns inside its ring of dummies
ARRAY = {"rows": 2, "columns": 4}

# One small device in each ring of the guard_rings test cell
RING_DEVICE = {"w": 1.0, "l": 0.5}


def mirror(name, kind, size, supply, tap):
    """1:1 mirror: diode and output on a common source and gate, with two tied-off end dummies."""
    w, l, fingers = size["w"], size["l"], size["fingers"]
    letter = kind[0].upper()
    return Cell(name, ["IN", "OUT", supply], devices=[
        Device(f"M{letter}1", kind, "IN", "IN", supply, supply, w, l, fingers),
        Device(f"M{letter}2", kind, "OUT", "IN", supply, supply, w, l, fingers),
        Device("MD1", kind, supply, supply, supply, supply, w / fingers, l),
        Device("MD2", kind, supply, supply, supply, supply, w / fingers, l),
    ], matched=[Matched((f"M{letter}1", f"M{letter}2"), ("MD1", "MD2"), tap)])


def mirror_pmos(sizes):
    return mirror("mirror_pmos", "pmos", sizes["row_mirror"], "VDD", "ntap")


def mirror_nmos(sizes):
    return mirror("mirror_nmos", "nmos", sizes["bias_mirror"], "VSS", "ptap")


def unit_array(sizes):
    size = sizes["unit_device"]
    w, l, fingers = size["w"], size["l"], size["fingers"]
    rows, columns = ARRAY["rows"], ARRAY["columns"]
    live = [Device(f"MU{row}_{column}", "nmos", f"ML{row}", "VBN", "VSS", "VSS", w, l, fingers)
            for row in range(rows) for column in range(columns)]
    edges = (rows + 2) * (columns + 2) - rows * columns
    dummies = [Device(f"MD{index}", "nmos", "VSS", "VSS", "VSS", "VSS", w, l, fingers) for index in range(edges)]
    return Cell("unit_array", [f"ML{row}" for row in range(rows)] + ["VBN", "VSS"], devices=live + dummies)


def guard_rings(sizes):
    w, l = RING_DEVICE["w"], RING_DEVICE["l"]
    return Cell("guard_rings", ["NDRAIN", "NGATE", "PDRAIN", "PGATE", "VDD", "VSS"], devices=[
        Device("MN", "nmos", "NDRAIN", "NGATE", "VSS", "VSS", w, l),
        Device("MP", "pmos", "PDRAIN", "PGATE", "VDD", "VDD", w, l),
    ])


CELLS = {"booster": booster, "lta": lta, "mirror_pmos": mirror_pmos, "mirror_nmos": mirror_nmos,
         "unit_array": unit_array, "guard_rings": guard_rings}


def build(name, sizes=None):
    if name not in CELLS:
        raise KeyError(f"no cell {name!r}; cells are {', '.join(CELLS)}")
    return CELLS[name](sizes if sizes is not None else load_sizes())
