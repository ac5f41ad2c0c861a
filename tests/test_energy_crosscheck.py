"""The kit comparison's energy from VDD at one point of eph_inv_x1 against a second simulation of our own.

benches/inv_energy_check.sp drives the extracted inverter from a pulse source,
not char/'s ramps, and integrates the supply current over each output edge in
one run. The rising output draws about forty times what the falling one gives
back, so a swapped edge fails as well as a factor of 2.
"""

import pytest

import bench_runs
from char import compare, setup

LIBERTY = setup.ROOT / "lib" / "eph_tt_1p20V_25C.lib"
TOLERANCE = 0.03


def page_energies():
    """(rising, falling) fJ as the comparison reads them from the committed tt Liberty."""
    found = compare.figures(compare.library(LIBERTY), "eph_inv_x1", "logic")
    rising = [value for name, value in found.items() if name.startswith("Energy from VDD, output rising")]
    falling = [value for name, value in found.items() if name.startswith("Energy from VDD, output falling")]
    assert len(rising) == len(falling) == 1, list(found)
    return rising[0], falling[0]


def simulated(folder):
    printed = bench_runs.run(folder, "inv_energy_check.sp", ["eph_inv_x1"])
    lines = [line.split() for line in printed.splitlines() if line.startswith("ENERGIES ")]
    assert len(lines) == 1 and len(lines[0]) == 3, f"ngspice did not print both energies:\n{printed[-2000:]}"
    return float(lines[0][1]), float(lines[0][2])


def mismatches(expected, measured):
    """Edges whose simulated energy is not within the tolerance of the comparison's."""
    return [f"{edge} {table:.4g} fJ, simulated {value:.4g} fJ" for edge, table, value in zip(("rising", "falling"), expected, measured)
            if not abs(value / table - 1) < TOLERANCE]


def test_inverter_energy_matches_a_second_simulation(tmp_path):
    # The bench's pulse and load are the page's point
    assert setup.SLEWS_NS[compare.SLEW] == 0.05 and setup.LOADS_PF[compare.ENERGY_LOAD] == 0.012
    rising, falling = page_energies()
    load_share = setup.LOADS_PF[compare.ENERGY_LOAD] * setup.corner("tt").vdd ** 2 * 1e3
    assert load_share < rising < 2 * load_share, "a rising output draws its load's C VDD2 and a little more"
    assert abs(rising - falling) > 2 * TOLERANCE * max(abs(rising), abs(falling)), "this point cannot tell a swapped edge"
    found = mismatches((rising, falling), simulated(tmp_path))
    assert not found, "; ".join(found)


def test_a_swapped_edge_a_factor_of_two_and_one_just_past_the_tolerance_fail():
    rising, falling = page_energies()
    assert mismatches((rising, falling), (falling, rising))
    assert mismatches((rising, falling), (2 * rising, 2 * falling))
    assert mismatches((rising, falling), (rising / 2, falling))
    assert mismatches((rising, falling), (rising * 1.0301, falling)) and mismatches((rising, falling), (rising, falling * 0.9699))
    assert not mismatches((rising, falling), (rising * 1.0299, falling * 0.9701))
