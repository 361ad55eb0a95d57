import shutil
from pathlib import Path

import pytest

from rodmin import spice

ROOT = Path(__file__).resolve().parents[1]
MIRROR = ROOT / "benches" / "primitives" / "mirror.sp"
FIGURES = ["row_2ua_pct", "row_20ua_pct", "bias_2ua_pct", "bias_20ua_pct"]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# Ideal stand-ins for the two mirrors: each copies its input current times gain into its output.
STAND_INS = """
.param gain={gain}
.subckt mirror_pmos IN OUT VDD
VSENSE VDD IN 0
FCOPY VDD OUT VSENSE {{gain}}
.ends
.subckt mirror_nmos IN OUT VSS
VSENSE IN VSS 0
FCOPY OUT VSS VSENSE {{gain}}
.ends
"""


def run_mirror_bench(gain, cells=True):
    title, rest = MIRROR.read_text().split("\n", 1)
    extra = ".param vdd=3.3\n" + (STAND_INS.format(gain=gain) if cells else "")
    return spice.run(f"{title}\n{extra}{rest}", FIGURES)


@pytest.mark.parametrize("gain, error", [(1.011, 1.1), (0.989, -1.1), (1.021, 2.1), (0.979, -2.1)])
def test_mirror_bench_reads_the_ratio_error_with_its_sign(gain, error):
    found = run_mirror_bench(gain)
    for name in FIGURES:
        assert found[name] == pytest.approx(error, abs=1e-6), name


def test_mirror_bench_without_the_cells_fails():
    with pytest.raises(spice.SpiceError):
        run_mirror_bench(1.0, cells=False)
