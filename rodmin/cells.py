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


def inverter(name, size):
    low, high = size["nmos"], size["pmos"]
    return Cell(name, ["A", "Y", "VDD", "VSS"], devices=[
        Device("MN", "nmos", "Y", "A", "VSS", "VSS", low["w"], low["l"]),
        Device("MP", "pmos", "Y", "A", "VDD", "VDD", high["w"], high["l"]),
    ])


def nand(name, size, inputs, reset=False):
    """NAND of inputs A, B, ... with the series NMOS widened by their count. With reset, an NMOS on RESET holds each
    node of the series stack at VSS while RESET is high, when every input of a collecting NAND is low and the
    stack would float (H5 of the review)."""
    low, high = size["nmos"], size["pmos"]
    names = "ABCD"[:inputs]
    chain = ["Y"] + [f"N{index}" for index in range(1, inputs)] + ["VSS"]
    devices = [Device(f"MN{pin}", "nmos", chain[index], pin, chain[index + 1], "VSS", inputs * low["w"], low["l"])
               for index, pin in enumerate(names)]
    devices += [Device(f"MP{pin}", "pmos", "Y", pin, "VDD", "VDD", high["w"], high["l"]) for pin in names]
    if reset:
        devices += [Device(f"MR{node}", "nmos", node, "RESET", "VSS", "VSS", low["w"], low["l"]) for node in chain[1:-1]]
    return Cell(name, [*names, *(["RESET"] if reset else []), "Y", "VDD", "VSS"], devices=devices)


def release(sizes):
    """X rises once A, B and RESET are all low, through a weak PMOS stack, and falls at once through any NMOS. The
    load devices on X set the stagger's release delay. While RESET is high an NMOS holds each inner node of the
    stack at VSS, so that no node of the stagger floats in reset (H5 of the review)."""
    low, weak = sizes["logic"]["nmos"], sizes["release_pullup"]
    chain = ["VDD", "P1", "P2", "X"]
    pins = ["RESET", "A", "B"]
    devices = [Device(f"MP{pin}", "pmos", chain[index + 1], pin, chain[index], "VDD", weak["w"], weak["l"])
               for index, pin in enumerate(pins)]
    devices += [Device(f"MN{pin}", "nmos", "X", pin, "VSS", "VSS", low["w"], low["l"]) for pin in pins]
    devices += [Device(f"MR{node}", "nmos", node, "RESET", "VSS", "VSS", low["w"], low["l"]) for node in chain[1:-1]]
    return Cell("release", ["A", "B", "RESET", "X", "VDD", "VSS"], devices=devices)


def delay_load(sizes):
    size = sizes["delay_load"]
    return Cell("delay_load", ["X", "VSS"], devices=[
        Device("MC", "nmos", "VSS", "X", "VSS", "VSS", size["w"], size["l"])])


LAYERS = 4
INPUTS = 2 ** LAYERS


def tree_node(layer, index):
    """Input index of a layer: IN<index> for layer 1, N<layer>_<index> above it."""
    return f"IN{index}" if layer == 1 else f"N{layer}_{index}"


def tree16(sizes):
    """Four layers of lta cells with the self-timed reset stagger and the WIN buffers. RST1 follows RESET, and
    RST<k+1> falls a release delay after every cell of layer k has one booster output low."""
    cell = lta(sizes)
    small, strong = logic_inverter(sizes), driver_inverter(sizes)
    both, four, last = logic_nand2(sizes), logic_nand4(sizes), reset_nand2(sizes)
    stage, load = release(sizes), delay_load(sizes)
    power = {"VDD": "VDD", "VSS": "VSS"}
    ports = [f"IN{index}" for index in range(INPUTS)] + [f"WIN{index}" for index in range(INPUTS)]
    instances = []

    def place(name, kind, **nets):
        instances.append(Instance(name, kind, {**nets, **power}))

    # cells
    for layer in range(1, LAYERS + 1):
        for index in range(2 ** (LAYERS - layer)):
            first, second = tree_node(layer, 2 * index), tree_node(layer, 2 * index + 1)
            out = tree_node(layer + 1, index) if layer < LAYERS else "VSS"
            place(f"C{layer}_{index}", cell, INA=first, INB=second, OUT=out, RST=f"RST{layer}",
                  SA=f"S_{first}", SB=f"S_{second}")

    # RST1
    chain = ["RESET", "R1", "R2", "R3"]
    for number in range(1, 4):
        place(f"U{number}", small, A=chain[number - 1], Y=chain[number])
    place("D1", strong, A="R3", Y="RST1")

    # decided cells, layers 1 to 3
    for layer in range(1, LAYERS):
        for index in range(2 ** (LAYERS - layer)):
            first, second = tree_node(layer, 2 * index), tree_node(layer, 2 * index + 1)
            place(f"G{layer}_{index}", both, A=f"S_{first}", B=f"S_{second}", Y=f"DONE{layer}_{index}")

    # every cell of a layer decided, low
    done = {layer: [f"DONE{layer}_{index}" for index in range(2 ** (LAYERS - layer))] for layer in range(1, LAYERS)}
    place("H1_0", four, **dict(zip("ABCD", done[1][:4])), RESET="RESET", Y="ALL1_0")
    place("H1_1", four, **dict(zip("ABCD", done[1][4:])), RESET="RESET", Y="ALL1_1")
    place("H2_0", four, **dict(zip("ABCD", done[2])), RESET="RESET", Y="ALL2_0")
    place("H3_0", last, A=done[3][0], B=done[3][1], RESET="RESET", Y="ALL3_0")
    waiting = {1: ("ALL1_0", "ALL1_1"), 2: ("ALL2_0", "VSS"), 3: ("ALL3_0", "VSS")}

    # release delay and RST2 to RST4
    for layer in range(1, LAYERS):
        upper = layer + 1
        first, second = waiting[layer]
        place(f"E{layer}", stage, A=first, B=second, RESET="RESET", X=f"X{layer}")
        for number in range(sizes["release_loads"][f"layer{layer}"]):
            instances.append(Instance(f"L{layer}_{number}", load, {"X": f"X{layer}", "VSS": "VSS"}))
        place(f"V{upper}_1", small, A=f"X{layer}", Y=f"Q{upper}_1")
        place(f"V{upper}_2", small, A=f"Q{upper}_1", Y=f"Q{upper}_2")
        place(f"D{upper}", strong, A=f"Q{upper}_2", Y=f"RST{upper}")

    # WIN buffers on the leaves
    for index in range(INPUTS):
        place(f"W{index}_1", small, A=f"S_IN{index}", Y=f"WB{index}")
        place(f"W{index}_2", small, A=f"WB{index}", Y=f"WIN{index}")

    return Cell("tree16", ports + ["RESET", "VDD", "VSS"], instances=instances)


def logic_inverter(sizes):
    return inverter("logic_inverter", sizes["logic"])


def driver_inverter(sizes):
    return inverter("driver_inverter", sizes["driver"])


def logic_nand2(sizes):
    return nand("logic_nand2", sizes["logic"], 2)


def logic_nand4(sizes):
    return nand("logic_nand4", sizes["logic"], 4, reset=True)


def reset_nand2(sizes):
    return nand("reset_nand2", sizes["logic"], 2, reset=True)


# Cells of the stagger and the WIN buffers, which the tiler places in rows
LOGIC = {"logic_inverter": logic_inverter, "driver_inverter": driver_inverter, "logic_nand2": logic_nand2,
         "logic_nand4": logic_nand4, "reset_nand2": reset_nand2, "release": release, "delay_load": delay_load}

CELLS = {"booster": booster, "lta": lta, "mirror_pmos": mirror_pmos, "mirror_nmos": mirror_nmos,
         "unit_array": unit_array, "guard_rings": guard_rings, **LOGIC, "tree16": tree16}


def build(name, sizes=None):
    if name not in CELLS:
        raise KeyError(f"no cell {name!r}; cells are {', '.join(CELLS)}")
    return CELLS[name](sizes if sizes is not None else load_sizes())
