"""Corners of the study and the knee row that it reads from the lta configuration."""

import tomllib
from pathlib import Path

from rodmin import spice
from rodmin.sizing.conditions import CONFIG, CROSSINGS, KNEE_ROW


def study_corners(corners, crossings=CROSSINGS):
    """The locked corners and the crossings of the lta block that differ from them in process, supply or
    temperature. Resistor and capacitor corners do not reach the schematic."""
    found = dict(corners)
    for row in tomllib.loads(Path(crossings).read_text())["corner"]:
        corner = spice.Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]))
        if same_corner(found, corner) is None:
            found[corner.name] = corner
    return found


def corner_aliases(corners, crossings=CROSSINGS):
    """Crossings that study_corners leaves out, each with the name of the corner that stands for it."""
    kept = study_corners(corners, crossings)
    aliases = {}
    for row in tomllib.loads(Path(crossings).read_text())["corner"]:
        if row["name"] not in kept:
            corner = spice.Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]))
            aliases[row["name"]] = same_corner(kept, corner)
    return aliases


def same_corner(corners, corner):
    for name, other in corners.items():
        if (other.process, other.vdd, other.temp) == (corner.process, corner.vdd, corner.temp):
            return name
    return None


def knee_row_margin(config=CONFIG):
    """The least knee margin that the lta block's knee row allows, in V."""
    table = tomllib.loads(Path(config).read_text())
    rows = [row for row in table.get("spec", []) if row.get("name") == KNEE_ROW]
    if len(rows) != 1 or "min" not in rows[0]:
        raise ValueError(f"{config} has no single {KNEE_ROW} row with a min")
    return float(rows[0]["min"])
