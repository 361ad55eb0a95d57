"""Cells described once as devices, nets and sub-cell instances, and written as SPICE subcircuits."""

import re
from dataclasses import dataclass, field

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
NET = re.compile(r"[A-Za-z_][\w\[\]<>.]*")


def plain_net(owner, port, net):
    if not isinstance(net, str) or not NET.fullmatch(net):
        raise ValueError(f"{owner}: {port} = {net!r} is not a net name")


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    fingers: int = 1

    @property
    def model(self):
        return MODELS[self.kind]

    def __post_init__(self):
        for port, net in zip(("drain", "gate", "source", "bulk"), self.nets):
            plain_net(self.name, port, net)

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass
class Instance:
    name: str
    cell: "Cell"
    nets: dict

    # An instance has no multiplier, and a net that carries one is refused, because
    # ngspice can drop m= on a subcircuit without a word. Repeat the instance instead.
    def __post_init__(self):
        for port, net in self.nets.items():
            plain_net(self.name, port, net)


@dataclass
class Matched:
    """Devices drawn as one matched row, its end dummies (left, right) and the tap of its closed guard ring."""
    devices: tuple
    dummies: tuple
    ring: str


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    matched: list = field(default_factory=list)

    def device(self, name):
        return next(device for device in self.devices if device.name == name)

    def subcells(self):
        found = {}
        for instance in self.instances:
            for cell in instance.cell.subcells():
                found.setdefault(cell.name, cell)
            found.setdefault(instance.cell.name, instance.cell)
        return list(found.values())

    def check(self):
        names = [device.name for device in self.devices] + [instance.name for instance in self.instances]
        if len(set(names)) != len(names):
            raise ValueError(f"{self.name}: element names repeat")
        for device in self.devices:
            if device.kind not in MODELS:
                raise ValueError(f"{self.name}.{device.name}: unknown device kind {device.kind!r}")
            if device.w <= 0 or device.l <= 0 or device.fingers < 1:
                raise ValueError(f"{self.name}.{device.name}: size w={device.w} l={device.l} fingers={device.fingers}")
        for group in self.matched:
            missing = [name for name in (*group.devices, *group.dummies) if name not in names]
            if missing or len(group.devices) != 2 or len(group.dummies) != 2 or group.ring not in ("ptap", "ntap"):
                raise ValueError(f"{self.name}: matched row {group} names {missing or 'a wrong count or ring'}")
        for instance in self.instances:
            if set(instance.nets) != set(instance.cell.ports):
                raise ValueError(f"{self.name}.{instance.name}: connects {sorted(instance.nets)}, "
                                 f"but {instance.cell.name} has ports {instance.cell.ports}")


def micron(value):
    return f"{value:.4g}u"


def subcircuit(cell):
    cell.check()
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        lines.append(f"X{device.name} {' '.join(device.nets)} {device.model} "
                     f"w={micron(device.w)} l={micron(device.l)} ng={device.fingers}")
    for instance in cell.instances:
        nets = " ".join(instance.nets[port] for port in instance.cell.ports)
        lines.append(f"X{instance.name} {nets} {instance.cell.name}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines)


def netlist(cell):
    """The cell and every cell below it, lowest first, as one SPICE text."""
    parts = [subcircuit(sub) for sub in cell.subcells()] + [subcircuit(cell)]
    return f"* {cell.name}: written by rodmin.netlist from rodmin.cells\n" + "\n\n".join(parts) + "\n"
