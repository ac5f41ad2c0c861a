"""The duty cycle of eph_m2c_x1 at tt from its bench against a second measure.

benches/m2c.sp times Z's edges; benches/m2c_duty_check.sp drives the inputs
from a repeating PWL source and takes the share of time that Z spends above
VDD/2. Both run on the extracted cells with VBN from an eph_cmlbias.
"""

import re
import subprocess
from pathlib import Path

from char import setup

ROOT = Path(__file__).resolve().parent.parent
TOLERANCE_POINTS = 1.0


def run(tmp_path, deck, pattern):
    corner = setup.corner("tt")
    cells = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("eph_m2c_x1", "eph_cmlbias")]
    for path in cells:
        assert path.is_file(), f"no extracted netlist at {path}; make char writes it"
    body = (ROOT / "benches" / deck).read_text().split("\n", 1)[1]
    header = [*setup.conditions(corner), *(f".include {path}" for path in cells)]
    (tmp_path / ".spiceinit").write_text(setup.spiceinit())
    (tmp_path / deck).write_text(f"* {deck} at tt\n" + "\n".join(header) + "\n" + body)
    done = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(pattern, done.stdout, re.M)
    assert done.returncode == 0 and len(found) == 1, f"{deck} printed no duty cycle:\n{done.stdout[-2000:]}"
    return float(found[0])


def test_duty_cycle_agrees_with_a_second_measure(tmp_path):
    bench = run(tmp_path, "m2c.sp", r"^duty_pct = (\S+)$")
    check = run(tmp_path, "m2c_duty_check.sp", r"^DUTY (\S+)$")
    assert abs(bench - check) < TOLERANCE_POINTS, f"the bench gives {bench:.2f} %, the second measure {check:.2f} %"
    # A swapped polarity or a half period would miss by far more than the tolerance
    assert abs(bench - 50) < 10
