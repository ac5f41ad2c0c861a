"""The duty cycle of eph_m2c_x1 at tt from its bench against a second measure.

benches/m2c.sp times Z's edges; benches/m2c_duty_check.sp drives the inputs
from a repeating PWL source and takes the share of time that Z spends above
VDD/2. Both run on the extracted cells with VBN from an eph_cmlbias.
"""

import re

import bench_runs

TOLERANCE_POINTS = 1.0


def run(tmp_path, deck, pattern):
    text = bench_runs.run(tmp_path, deck, ["eph_m2c_x1", "eph_cmlbias"])
    found = re.findall(pattern, text, re.M)
    assert len(found) == 1, f"{deck} printed no duty cycle:\n{text[-2000:]}"
    return float(found[0])


def test_duty_cycle_agrees_with_a_second_measure(tmp_path):
    bench = run(tmp_path, "m2c.sp", r"^duty_pct = (\S+)$")
    check = run(tmp_path, "m2c_duty_check.sp", r"^DUTY (\S+)$")
    assert abs(bench - check) < TOLERANCE_POINTS, f"the bench gives {bench:.2f} %, the second measure {check:.2f} %"
    # A swapped polarity or a half period would miss by far more than the tolerance
    assert abs(bench - 50) < 10
