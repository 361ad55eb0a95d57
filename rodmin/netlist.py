"""Write each cell's SPICE subcircuit: python3 -m rodmin.netlist FOLDER [CELL ...]."""

import sys
from pathlib import Path

from rodmin import cells
from rodmin.circuit import netlist


def main(argv):
    if not argv:
        sys.exit("usage: python3 -m rodmin.netlist FOLDER [CELL ...]")
    folder = Path(argv[0])
    folder.mkdir(parents=True, exist_ok=True)
    sizes = cells.load_sizes()
    for name in argv[1:] or list(cells.CELLS):
        (folder / f"{name}.spice").write_text(netlist(cells.build(name, sizes)))


if __name__ == "__main__":
    main(sys.argv[1:])
