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
    dump, feed = sizes["booster_input"], sizes["booster_feed"]
    switch, tail = sizes["booster_switch"], sizes["booster_tail"]
    return Cell("booster", ["IN", "RST", "VREF", "BIAS", "VDD", "VSS"], devices=[
        Device("M5", "pmos", "VSS", "IN", "TAIL", "VDD", dump["w"], dump["l"]),
        Device("M6", "pmos", "IN", "VREF", "TAIL", "VDD", feed["w"], feed["l"]),
        Device("M7", "pmos", "TAIL", "RST", "SOURCE", "VDD", switch["w"], switch["l"]),
        Device("M8", "pmos", "SOURCE", "BIAS", "VDD", "VDD", tail["w"], tail["l"]),
    ])


def lta(sizes):
    pair, reset = sizes["pair"], sizes["reset"]
    boost = booster(sizes)
    return Cell("lta", ["INA", "INB", "OUT", "RST", "VREF", "BIAS", "VDD", "VSS"], devices=[
        Device("M1", "nmos", "INA", "INB", "OUT", "VSS", pair["w"], pair["l"], pair["fingers"]),
        Device("M2", "nmos", "INB", "INA", "OUT", "VSS", pair["w"], pair["l"], pair["fingers"]),
        Device("M3", "nmos", "INA", "RST", "VSS", "VSS", reset["w"], reset["l"]),
        Device("M4", "nmos", "INB", "RST", "VSS", "VSS", reset["w"], reset["l"]),
        Device("MD1", "nmos", "OUT", "VSS", "OUT", "VSS", pair["w"] / pair["fingers"], pair["l"]),
        Device("MD2", "nmos", "OUT", "VSS", "OUT", "VSS", pair["w"] / pair["fingers"], pair["l"]),
    ], instances=[
        Instance("BA", boost, {"IN": "INA", "RST": "RST", "VREF": "VREF", "BIAS": "BIAS", "VDD": "VDD", "VSS": "VSS"}),
        Instance("BB", boost, {"IN": "INB", "RST": "RST", "VREF": "VREF", "BIAS": "BIAS", "VDD": "VDD", "VSS": "VSS"}),
    ], matched=[Matched(("M1", "M2"), ("MD1", "MD2"), "ptap")])


def sense(sizes):
    """Inverter on a tree node, whose threshold is the stagger's detection threshold."""
    low, high = sizes["sense"]["nmos"], sizes["sense"]["pmos"]
    return Cell("sense", ["IN", "OUT", "VDD", "VSS"], devices=[
        Device("MN", "nmos", "OUT", "IN", "VSS", "VSS", low["w"], low["l"]),
        Device("MP", "pmos", "OUT", "IN", "VDD", "VDD", high["w"], high["l"]),
    ])


def reference(sizes):
    """Booster reference: a long PMOS stack from VDD into a long diode-connected hv NMOS, and the booster
    tail bias, a PMOS diode carrying a copy of the stack's current."""
    found = sizes["reference"]
    leaker, lower, diode = found["leaker"], found["lower"], found["tail_diode"]
    stack = [f"S{index}" for index in range(1, leaker["count"])]
    nodes = ["VDD", *stack, "VREF"]
    devices = [Device(f"ML{index + 1}", "pmos", nodes[index + 1], "VSS", nodes[index], "VDD", leaker["w"], leaker["l"])
               for index in range(leaker["count"])]
    devices += [Device("MB", "nmos", "VREF", "VREF", "VSS", "VSS", lower["w"], lower["l"]),
                Device("MC", "nmos", "BIAS", "VREF", "VSS", "VSS", lower["w"], lower["l"]),
                Device("MT", "pmos", "BIAS", "BIAS", "VDD", "VDD", diode["w"], diode["l"])]
    return Cell("reference", ["VREF", "BIAS", "VDD", "VSS"], devices=devices)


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


CELLS = {"booster": booster, "lta": lta, "sense": sense, "reference": reference, "mirror_pmos": mirror_pmos,
         "mirror_nmos": mirror_nmos, "unit_array": unit_array, "guard_rings": guard_rings}


def build(name, sizes=None):
    if name not in CELLS:
        raise KeyError(f"no cell {name!r}; cells are {', '.join(CELLS)}")
    return CELLS[name](sizes if sizes is not None else load_sizes())
