"""The least of a set of input currents, the tree's expected pick."""

import math

# Inputs within this fraction of the least tie with it, so the tree may pick any of them.
TIE = 1e-3


def least(currents, tie=TIE):
    """Indices of the inputs whose current lies within tie of the least, in order."""
    values = list(currents)
    if not values:
        raise ValueError("no input currents")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"input {index} carries {value!r}, not a positive current")
    smallest = min(values)
    return [index for index, value in enumerate(values) if value <= smallest * (1 + tie) * (1 + 1e-12)]


def winner(currents, tie=TIE):
    """The one input that the tree must pick, or an error where the least is tied."""
    found = least(currents, tie)
    if len(found) != 1:
        raise ValueError(f"inputs {found} tie for the least")
    return found[0]
