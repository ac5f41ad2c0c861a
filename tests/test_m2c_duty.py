"""The duty cycle of eph_m2c_x1 and eph_m2c_x2 at tt from their bench against a second measure.

benches/m2c.sp times Z's edges; benches/m2c_duty_check.sp drives the inputs
from a repeating PWL source and takes the share of time that Z spends above
VDD/2. Both run on the extracted cells with VBN from an eph_cmlbias. The
bench measures each cell with lines of its own, so each cell is compared.
"""

import re

import pytest

import bench_runs

TOLERANCE_POINTS = 1.0
CELLS = ("eph_m2c_x1", "eph_m2c_x2")
EXTRACTED = [*CELLS, "eph_cmlbias"]


@pytest.fixture(scope="module")
def duties(tmp_path_factory):
    """{cell: (the bench's duty cycle, the second measure's)} in %."""
    printed = bench_runs.by_cell(bench_runs.run(tmp_path_factory.mktemp("bench"), "m2c.sp", EXTRACTED))
    assert list(printed) == list(CELLS), f"the bench measured {list(printed)}, not {list(CELLS)}"
    text = bench_runs.run(tmp_path_factory.mktemp("check"), "m2c_duty_check.sp", EXTRACTED)
    checked = dict(re.findall(r"^DUTY (\S+) (\S+)$", text, re.M))
    assert sorted(checked) == sorted(CELLS), f"the second measure printed no duty cycle of {set(CELLS) - set(checked)}:\n{text[-2000:]}"
    found = {}
    for cell in CELLS:
        assert len(printed[cell].get("duty_pct", [])) == 1, f"the bench printed no single duty cycle of {cell}"
        found[cell] = printed[cell]["duty_pct"][0], float(checked[cell])
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_duty_cycle_agrees_with_a_second_measure(duties, cell):
    bench, check = duties[cell]
    assert abs(bench - check) < TOLERANCE_POINTS, f"{cell}: the bench gives {bench:.2f} %, the second measure {check:.2f} %"
    # A swapped polarity or a half period would miss by far more than the tolerance
    assert abs(bench - 50) < 10


@pytest.mark.xfail(strict=True, reason="the two cells' duty cycles lie within the tolerance of each other at tt")
def test_this_point_can_tell_the_cells_apart(duties):
    """A bench that timed one cell's Z for both would miss the second measure of the other by more than the tolerance."""
    first, second = (duties[cell][0] for cell in CELLS)
    assert abs(first - second) > 2 * TOLERANCE_POINTS, f"{first:.2f} against {second:.2f} %"
