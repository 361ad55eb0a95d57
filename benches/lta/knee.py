"""Knee margin of the booster bench: the least distance from the knee for 1 uA and 20 uA down to the sizing
study's highest selected-node voltage of each layer at the run's corner."""

import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SIZES = ROOT / "build" / "sizes.json"
KNEES = {"1ua": "knee_1ua_v", "20ua": "knee_20ua_v"}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_knees(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in KNEES.values():
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{log}: unparsed figure line {line.strip()!r}") from None
    missing = [name for name in KNEES.values() if name not in found]
    if missing:
        raise ValueError(f"{log} holds no {', '.join(missing)}")
    return found


def selected_peaks(sizes, corner):
    study = json.loads(Path(sizes).read_text())["study"]
    corner = study.get("corner_aliases", {}).get(corner, corner)
    rows = study["selected_node_v"].get(corner)
    if rows is None:
        raise ValueError(f"the sizing study has no selected-node voltages at corner {corner!r}")
    return {layer: {current: float(row[current]) for current in KNEES} for layer, row in rows.items()}


def knee_margin(knees, peaks):
    if not peaks:
        raise ValueError("no layers to compare the knee with")
    return min(knees[KNEES[current]] - row[current] for row in peaks.values() for current in KNEES)


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner is None:
        sys.exit("knee.py: SIGNOFF_CORNER is not set")
    log = Path(argv[0]) if argv else folder / "run.log"
    try:
        margin = knee_margin(read_knees(log), selected_peaks(SIZES, corner))
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"knee.py: {error}")
    print(f"knee_margin_v = {margin:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
