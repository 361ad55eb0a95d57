"""The LTA cell and its booster, described once for the netlister and the drawing code."""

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
    pair, tail = sizes["booster_pair"], sizes["booster_tail"]
    return Cell("booster", ["IN", "RST", "VREF", "VDD", "VSS"], devices=[
        Device("M5", "pmos", "VSS", "IN", "TAIL", "VDD", pair["w"], pair["l"]),
        Device("M6", "pmos", "IN", "VREF", "TAIL", "VDD", pair["w"], pair["l"]),
        Device("M7", "pmos", "TAIL", "RST", "VDD", "VDD", tail["w"], tail["l"]),
    ])


def lta(sizes):
    pair, reset = sizes["pair"], sizes["reset"]
    boost = booster(sizes)
    return Cell("lta", ["INA", "INB", "OUT", "RST", "VREF", "VDD", "VSS"], devices=[
        Device("M1", "nmos", "INA", "INB", "OUT", "VSS", pair["w"], pair["l"], pair["fingers"]),
        Device("M2", "nmos", "INB", "INA", "OUT", "VSS", pair["w"], pair["l"], pair["fingers"]),
        Device("M3", "nmos", "INA", "RST", "VSS", "VSS", reset["w"], reset["l"]),
        Device("M4", "nmos", "INB", "RST", "VSS", "VSS", reset["w"], reset["l"]),
        Device("MD1", "nmos", "OUT", "VSS", "OUT", "VSS", pair["w"] / pair["fingers"], pair["l"]),
        Device("MD2", "nmos", "OUT", "VSS", "OUT", "VSS", pair["w"] / pair["fingers"], pair["l"]),
    ], instances=[
        Instance("BA", boost, {"IN": "INA", "RST": "RST", "VREF": "VREF", "VDD": "VDD", "VSS": "VSS"}),
        Instance("BB", boost, {"IN": "INB", "RST": "RST", "VREF": "VREF", "VDD": "VDD", "VSS": "VSS"}),
    ], matched=[Matched(("M1", "M2"), ("MD1", "MD2"), "ptap")])


def sense(sizes):
    """Inverter on a tree node, whose threshold is the stagger's detection threshold."""
    low, high = sizes["sense"]["nmos"], sizes["sense"]["pmos"]
    return Cell("sense", ["IN", "OUT", "VDD", "VSS"], devices=[
        Device("MN", "nmos", "OUT", "IN", "VSS", "VSS", low["w"], low["l"]),
        Device("MP", "pmos", "OUT", "IN", "VDD", "VDD", high["w"], high["l"]),
    ])


def reference(sizes):
    """Booster reference: a long PMOS stack from VDD into two diode-connected hv NMOS."""
    found = sizes["reference"]
    leaker, upper, lower = found["leaker"], found["upper"], found["lower"]
    stack = [f"S{index}" for index in range(1, leaker["count"])]
    nodes = ["VDD", *stack, "VREF"]
    devices = [Device(f"ML{index + 1}", "pmos", nodes[index + 1], "VSS", nodes[index], "VDD", leaker["w"], leaker["l"])
               for index in range(leaker["count"])]
    devices += [Device("MU", "nmos", "VREF", "VREF", "MID", "VSS", upper["w"], upper["l"]),
                Device("MB", "nmos", "MID", "MID", "VSS", "VSS", lower["w"], lower["l"])]
    return Cell("reference", ["VREF", "VDD", "VSS"], devices=devices)


CELLS = {"booster": booster, "lta": lta, "sense": sense, "reference": reference}


def build(name, sizes=None):
    if name not in CELLS:
        raise KeyError(f"no cell {name!r}; cells are {', '.join(CELLS)}")
    return CELLS[name](sizes if sizes is not None else load_sizes())
