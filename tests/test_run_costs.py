"""studies/run_costs.py: its finger splitting, its median and its reading of what ngspice printed."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies"))
import run_costs  # noqa: E402
from run_costs import RunCostError  # noqa: E402

STRIKE = Path(__file__).resolve().parent / "cases" / "run_costs_strike.out"


# Fingers

def test_a_device_of_15_fingers_becomes_15_devices_of_one():
    lines = run_costs.fingers("XD1 QN D sd VSS sg13_lv_nmos w=21.96u l=0.13u ng=15")
    assert len(lines) == 15
    assert lines[0] == "XD1_0 QN D sd VSS sg13_lv_nmos w=1.464u l=0.13u ng=1"
    assert lines[-1] == "XD1_14 QN D sd VSS sg13_lv_nmos w=1.464u l=0.13u ng=1"


def test_a_cdl_device_keeps_its_multiplier():
    lines = run_costs.fingers("XMT1 tw vbf m VSS sg13_lv_nmos w=12u l=0.13u ng=8 m=1")
    assert lines == [f"XMT1_{finger} tw vbf m VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1" for finger in range(8)]


@pytest.mark.parametrize("line", [
    "XM1 xy INP ty VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
    "XRLP VDD Q VDD rppd w=0.61u l=2.6u",
    "* hold pair, ng=19",
    ".subckt cml_latch D DN CK CKN Q QN VBF VDD VSS",
    "",
])
def test_other_lines_stay_as_they_are(line):
    assert run_costs.fingers(line) == [line]


@pytest.mark.parametrize("line", [
    "XCF VSS vbf VSS VSS sg13_lv_nmos l=1u ng=4",
    "XCF VSS vbf VSS VSS sg13_lv_nmos w=6e-6 l=1u ng=4",
])
def test_fingers_without_a_width_in_um_fail(line):
    with pytest.raises(RunCostError, match="no width in um"):
        run_costs.fingers(line)


# Median

def test_the_median_of_three_repeats_is_the_middle_one():
    assert run_costs.median([13.4, 12.6, 21.0]) == 13.4


def test_no_repeat_has_no_median():
    with pytest.raises(RunCostError, match="no repeat"):
        run_costs.median([])


# Printed results

def test_a_strike_run_reads_its_stop_and_slave():
    assert run_costs.read(STRIKE.read_text(), 0.6, ["slave"]) == {"stop": 6e-10, "slave": 0.286755}


def test_a_result_that_was_not_printed_fails():
    with pytest.raises(RunCostError, match="nothing printed for swing"):
        run_costs.read(STRIKE.read_text(), 0.6, ["swing"])


def test_a_run_without_any_result_fails():
    with pytest.raises(RunCostError, match="nothing printed for stop, slave"):
        run_costs.read("Note: Simulation executed from .control section\n", 0.6, ["slave"])


def test_a_run_that_stopped_early_fails():
    with pytest.raises(RunCostError, match="stopped at 0.6 ns, not at 20 ns"):
        run_costs.read(STRIKE.read_text(), 20, ["slave"])


@pytest.mark.parametrize("garbled", [
    "RESULT slave\n",
    "RESULT slave $&slave\n",
    "RESULT slave nan\n",
    "RESULT slave 1e999\n",
    "RESULT slave 0.28 0.29\n",
])
def test_a_garbled_result_fails(garbled):
    with pytest.raises(RunCostError, match="without a name and one finite number"):
        run_costs.read("RESULT stop 6E-10\n" + garbled, 0.6, ["slave"])


def test_a_result_printed_twice_fails():
    with pytest.raises(RunCostError, match="slave is printed twice"):
        run_costs.read(STRIKE.read_text() + "RESULT slave 0.1\n", 0.6, ["slave"])


# Crossings of the step-limit comparison

def test_crossings_fall_on_the_straight_line_between_points(tmp_path):
    waves = tmp_path / "z.txt"
    waves.write_text("0 0\n1e-9 1.2\n2e-9 0.3\n3e-9 0.9\n")
    assert run_costs.crossings(waves, 0.6) == pytest.approx([0.5e-9, 1.6666667e-9, 2.5e-9])


def test_a_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(RunCostError, match="no such data file"):
        run_costs.crossings(tmp_path / "absent.txt", 0.6)
    garbled = tmp_path / "z.txt"
    garbled.write_text("0 0\n1e-9 high\n")
    with pytest.raises(RunCostError, match="not a row of numbers"):
        run_costs.crossings(garbled, 0.6)


def test_the_largest_shift_is_found_in_either_order():
    fine, coarse = [1.0, 2.0, 3.0], [1.1, 2.0, 2.7]
    assert run_costs.largest_shift(fine, coarse) == pytest.approx(0.3)
    assert run_costs.largest_shift(fine[::-1], coarse[::-1]) == pytest.approx(0.3)
    assert run_costs.largest_shift(coarse, fine) == pytest.approx(0.3)


@pytest.mark.parametrize("fine, coarse", [([1.0, 2.0], [1.0]), ([], [])])
def test_runs_that_cross_unlike_fail(fine, coarse):
    with pytest.raises(RunCostError, match="do not match"):
        run_costs.largest_shift(fine, coarse)
