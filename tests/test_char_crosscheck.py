"""One delay point of the tt Liberty of each kind of cell against a second simulation of our own.

The decks in benches/ drive the extracted cells from a pulse source, not
char/'s ramps, and measure both edges in one run. eph_c2m_x1 takes its VBN
from a bias cell there, where char/ holds VBN with a source. Rise and fall
differ by more than twice the tolerance at these points, so a swapped edge
fails as well as a factor of 2.
"""

import os
import shutil
import subprocess
from pathlib import Path

from char import liberty

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "eph_tt_1p20V_25C.lib"
SLEW, LOAD = 1, 3  # 0.05 ns and 0.03 pF
TOLERANCE = 0.01


def simulated_delays(deck, cells):
    for cell in cells:
        assert (ROOT / "build" / "extracted" / f"{cell}.spice").is_file(), f"no extracted netlist of {cell}; make char writes it"
    run = ROOT / "build" / "crosscheck"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run)
    shutil.copy(ROOT / "benches" / deck, run)
    result = subprocess.run(["ngspice", "-b", deck], cwd=run, capture_output=True, text=True,
                            env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    lines = [line.split() for line in result.stdout.splitlines() if line.startswith("DELAYS ")]
    assert result.returncode == 0 and len(lines) == 1, f"ngspice did not print both delays:\n{result.stdout[-2000:]}"
    return float(lines[0][1]), float(lines[0][2])


def compare(cell, pin, deck, cells):
    timing = liberty.read(LIBERTY).one("cell", cell).one("pin", pin).one("timing")
    rise = timing.table("cell_rise")[2][SLEW][LOAD]
    fall = timing.table("cell_fall")[2][SLEW][LOAD]
    assert abs(rise - fall) > 2 * TOLERANCE * max(rise, fall), "this point cannot tell a swapped edge"
    simulated_rise, simulated_fall = simulated_delays(deck, cells)
    assert abs(simulated_rise / rise - 1) < TOLERANCE, f"cell_rise {rise:.4f} ns, simulated {simulated_rise:.4f} ns"
    assert abs(simulated_fall / fall - 1) < TOLERANCE, f"cell_fall {fall:.4f} ns, simulated {simulated_fall:.4f} ns"


def test_inverter_delays_match_a_second_simulation():
    compare("eph_inv_x1", "Y", "inv_delay_check.sp", ["eph_inv_x1"])


def test_cml_driver_delays_match_a_second_simulation():
    compare("eph_c2m_x1", "OUTP", "c2m_delay_check.sp", ["eph_c2m_x1", "eph_cmlbias"])
