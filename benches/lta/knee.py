"""Knee figures of the booster bench at the run's corner, against the sizing study's figures in build/sizes.json.

knee_margin_v is the least distance from the knee for 1 uA and 20 uA down to the study's highest selected-node
voltage of each layer. knee_shift_v is the measured knee's largest distance from the study's knee for the same
current, and knee_window_ratio is that distance over the study's window at the corner, four sigma of the knee plus
the study's error of its knee."""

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


def study_row(sizes, table, corner):
    study = json.loads(Path(sizes).read_text())["study"]
    corner = study.get("corner_aliases", {}).get(corner, corner)
    row = study[table].get(corner)
    if row is None:
        raise ValueError(f"the sizing study's {table} has no corner {corner!r}")
    return row


def selected_peaks(sizes, corner):
    rows = study_row(sizes, "selected_node_v", corner)
    return {layer: {current: float(row[current]) for current in KNEES} for layer, row in rows.items()}


def study_knee(sizes, corner):
    row = study_row(sizes, "knee", corner)
    found = {"knee_v": {current: float(row["knee_v"][current]) for current in KNEES}, "window_v": float(row["window_v"])}
    if not found["window_v"] > 0:
        raise ValueError(f"the sizing study's knee window at corner {corner!r} is {found['window_v']} V")
    return found


def knee_margin(knees, peaks):
    if not peaks:
        raise ValueError("no layers to compare the knee with")
    return min(knees[KNEES[current]] - row[current] for row in peaks.values() for current in KNEES)


def knee_shift(knees, study):
    """(shift, ratio) of the current whose knee lies furthest from the study's, the shift signed."""
    shifts = {current: knees[name] - study["knee_v"][current] for current, name in KNEES.items()}
    worst = max(shifts.values(), key=abs)
    return worst, abs(worst) / study["window_v"]


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner is None:
        sys.exit("knee.py: SIGNOFF_CORNER is not set")
    log = Path(argv[0]) if argv else folder / "run.log"
    try:
        knees = read_knees(log)
        margin = knee_margin(knees, selected_peaks(SIZES, corner))
        shift, ratio = knee_shift(knees, study_knee(SIZES, corner))
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        sys.exit(f"knee.py: {error}")
    print(f"knee_margin_v = {margin:.6g}")
    print(f"knee_shift_v = {shift:.6g}")
    print(f"knee_window_ratio = {ratio:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
