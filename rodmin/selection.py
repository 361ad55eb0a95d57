"""The tree16 select decks of each corner, run by signoff as a command bench or all at once outside CI.

    python3 -m rodmin.selection corner PREFIX     the deck PREFIX_<SIGNOFF_CORNER>.sp, in signoff's run folder
    python3 -m rodmin.selection full FOLDER       every case of the whole list at every corner, on the schematic
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from rodmin import benches, spice
from rodmin.sizing.pool import in_parallel

ERRORS = re.compile(r"^\s*errors\s*=\s*(\S+)\s*$", re.MULTILINE)
WRONG = re.compile(r"^wrong pick in (\S+)\s*$", re.MULTILINE)


class RunError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise RunError(f"{name} is not set: run this through signoff's command bench")
    return value


def errors_of(log):
    """The error count that the deck printed, and the cases that it named wrong."""
    found = ERRORS.findall(log)
    if len(found) != 1:
        raise RunError(f"the deck printed {len(found)} error counts, not one")
    try:
        count = float(found[0])
    except ValueError:
        raise RunError(f"unparsed error count {found[0]!r}") from None
    if count != int(count) or count < 0:
        raise RunError(f"error count {found[0]} is no whole number")
    wrong = WRONG.findall(log)
    if len(wrong) != int(count):
        raise RunError(f"{int(count)} errors counted but {len(wrong)} cases named wrong")
    return int(count), wrong


def simulate(text, folder):
    """Run a deck with ngspice in folder. Returns its log, and fails on a stopped run or an error line."""
    program = shutil.which("ngspice")
    if program is None:
        raise RunError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    (folder / "deck.sp").write_text(text)
    done = subprocess.run([program, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK=spice.KIT, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise RunError(f"ngspice stopped with code {done.returncode}:\n{log[-2000:]}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise RunError(f"ngspice reported: {line.strip()}")
    return done.stdout


def with_includes(deck, includes):
    title, rest = deck.split("\n", 1)
    return "\n".join([title, *(f".include {path}" for path in includes), rest])


def corner(prefix):
    """signoff's command bench: the corner's own deck on signoff's header and netlist."""
    name = environment("SIGNOFF_CORNER")
    deck = Path(f"{prefix}_{name}.sp")
    if not deck.is_file():
        raise RunError(f"no select deck {deck} for corner {name}")
    text = with_includes(deck.read_text(), [environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")])
    log = simulate(text, environment("SIGNOFF_DIR"))
    errors_of(log)
    print(log, end="")


def full_decks(corners):
    """Every turn of the rotation at every corner: each case of the whole list once a corner."""
    decks = {}
    for name, point in corners.items():
        header = [spice.models(point), f".temp {point.temp:g}", f".param vdd={point.vdd:g}"]
        for turn in range(len(benches.ROTATION)):
            order = benches.chain(benches.each_position_once(benches.rotation_cases(turn)))
            deck = benches.select_deck(f"tree16 selection at {name}, turn {turn} of the whole list", order,
                                       "t_read_ns", benches.SELECT_LEAD, benches.SELECT_STEP)
            title, rest = deck.split("\n", 1)
            decks[(name, turn)] = "\n".join([title, *header, rest])
    return decks


def full_run(folder, decks, includes, jobs=None):
    """Run every deck side by side. Returns {(corner, turn): (errors, wrong cases)} and the runs that failed."""
    def one(key):
        name, turn = key
        place = Path(folder) / f"{name}_{turn}"
        try:
            return errors_of(simulate(with_includes(decks[key], includes), place))
        except RunError as failure:
            return failure

    keys = sorted(decks, key=lambda key: (key[1], key[0]))
    found = dict(zip(keys, in_parallel(one, keys)))
    failed = {key: value for key, value in found.items() if isinstance(value, RunError)}
    return {key: value for key, value in found.items() if key not in failed}, failed


def summary(results, failed, corners):
    lines = ["| corner | turns run | comparisons | wrong picks | wrong cases |", "|---|---|---|---|---|"]
    for name in corners:
        rows = {turn: value for (corner_name, turn), value in results.items() if corner_name == name}
        wrong = [case for _, cases in rows.values() for case in cases]
        count = sum(errors for errors, _ in rows.values())
        lines.append(f"| {name} | {len(rows)} | {len(rows) * benches.INPUTS} | {count} | "
                     f"{', '.join(sorted(wrong)) or 'none'} |")
    for (name, turn), failure in sorted(failed.items()):
        lines.append(f"\nturn {turn} at {name} did not run to the end: {str(failure).splitlines()[0]}")
    return "\n".join(lines) + "\n"


def full(folder):
    corners = spice.corners(Path(__file__).resolve().parent.parent / "signoff" / "tree16.limits.toml")
    build = Path(__file__).resolve().parent.parent / "build" / "spice"
    includes = [build / "study.spice", build / "tree16.spice"]
    for path in includes:
        if not path.is_file():
            raise RunError(f"{path} is missing: run make first")
    results, failed = full_run(folder, full_decks(corners), includes)
    text = summary(results, failed, corners)
    Path(folder, "summary.md").write_text(text)
    print(text, end="")
    return 1 if failed or any(errors for errors, _ in results.values()) else 0


def main(argv):
    if len(argv) != 2 or argv[0] not in ("corner", "full"):
        sys.exit("usage: python3 -m rodmin.selection corner PREFIX | full FOLDER")
    try:
        if argv[0] == "corner":
            corner(argv[1])
            return 0
        return full(argv[1])
    except (RunError, spice.SpiceError, ValueError) as failure:
        print(f"selection: {failure}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
