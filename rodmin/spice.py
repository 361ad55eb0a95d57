"""ngspice runs on the kit's hv models, shared by the sizing study and the benches."""

import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "lta.limits.toml"
RESULT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT


def ngspice_folder():
    return kit_root() / "libs.tech" / "ngspice"


def corners(limits=LIMITS):
    """The locked corners of the LTA specification, by name."""
    table = tomllib.loads(Path(limits).read_text())
    return {row["name"]: Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]))
            for row in table["corner"]}


def models(corner):
    library = ngspice_folder() / "models" / "cornerMOShv.lib"
    if not library.is_file():
        raise SpiceError(f"{library} is missing: no hv models for kit {KIT}")
    return f".lib {library} mos_{corner.process}"


def spiceinit():
    plugins = sorted((ngspice_folder() / "osdi").glob("*.osdi"))
    if not plugins:
        raise SpiceError(f"no OSDI models under {ngspice_folder() / 'osdi'}")
    # OSDI starts two threads unless told, and every run here must hold to one.
    return "set num_threads=1\n" + "".join(f"osdi '{plugin}'\n" for plugin in plugins)


def deck(title, corner, body, control):
    """A whole deck: models and conditions of the corner, the circuit, then the control block."""
    return "\n".join([
        title,
        models(corner),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        body.strip(),
        ".control",
        control.strip(),
        ".endc",
        ".end",
        "",
    ])


def parse(text, names):
    """The 'name = value' lines of an ngspice log, as floats, for every name asked for."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"unparsed result line: {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    for name, value in found.items():
        if value != value or abs(value) == float("inf"):
            raise SpiceError(f"ngspice printed {name} = {value}")
    return found


def run(text, names):
    """Run one deck in batch mode in a fresh folder and return the printed results asked for.
    A run is bounded by its own stop time and step, and has no wall-clock limit, so that a slow
    or busy machine gives the same result as a fast one."""
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError("ngspice is not on PATH")
    names = [name.lower() for name in names]

    with tempfile.TemporaryDirectory(prefix="rodmin-spice-") as folder:
        Path(folder, ".spiceinit").write_text(spiceinit())
        Path(folder, "deck.sp").write_text(text)
        environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
        done = subprocess.run([program, "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)

    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise SpiceError(f"ngspice stopped with code {done.returncode}:\n{log[-2000:]}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise SpiceError(f"ngspice reported: {line.strip()}")
    return parse(done.stdout, names)
