"""One delay point of the tt Liberty of each kind of cell against a second simulation of our own.

The decks in benches/ drive the extracted cells from a pulse source, not
char/'s ramps, and measure both edges in one run. The CML cells take their
VBN from a bias cell there, where char/ holds VBN with a source. Rise and
fall differ by more than twice the tolerance at these points, so a swapped
edge fails as well as a factor of 2. eph_m2c_x2 is characterised as
eph_m2c_x1 is, but its delays at this point differ from eph_m2c_x1's by more
than twice the tolerance, so it is compared too and tables written under the
wrong one of the two names fail.
"""

import functools
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from char import liberty

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "eph_tt_1p20V_25C.lib"
SLEW, LOAD = 1, 3  # 0.05 ns and 0.03 pF
TOLERANCE = 0.01

# (cell, output pin, related pin, deck, extracted cells)
CASES = [("eph_inv_x1", "Y", "A", "inv_delay_check.sp", ["eph_inv_x1"]),
         ("eph_c2m_x1", "OUTP", "A", "c2m_delay_check.sp", ["eph_c2m_x1", "eph_cmlbias"]),
         ("eph_m2c_x1", "Z", "INP", "m2c_delay_check.sp", ["eph_m2c_x1", "eph_m2c_x2", "eph_cmlbias"]),
         ("eph_m2c_x2", "Z", "INP", "m2c_delay_check.sp", ["eph_m2c_x1", "eph_m2c_x2", "eph_cmlbias"])]


@functools.lru_cache
def deck_delays(deck, cells):
    """{cell: (rise, fall)} in ns of each 'DELAYS cell rise fall' line that the deck prints."""
    for cell in cells:
        assert (ROOT / "build" / "extracted" / f"{cell}.spice").is_file(), f"no extracted netlist of {cell}; make char writes it"
    run = ROOT / "build" / "crosscheck"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run)
    shutil.copy(ROOT / "benches" / deck, run)
    result = subprocess.run(["ngspice", "-b", deck], cwd=run, capture_output=True, text=True,
                            env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, f"ngspice failed on {deck}:\n{result.stdout[-2000:]}"
    lines = [line.split() for line in result.stdout.splitlines() if line.startswith("DELAYS ")]
    assert all(len(line) == 4 for line in lines), f"{deck} printed a garbled delay line:\n{result.stdout[-2000:]}"
    delays = {line[1]: (float(line[2]), float(line[3])) for line in lines}
    assert len(delays) == len(lines), f"{deck} printed one cell's delays twice"
    return delays


def simulated_delays(deck, cells, cell):
    delays = deck_delays(deck, tuple(cells))
    assert cell in delays, f"{deck} printed no delays of {cell}"
    return delays[cell]


def liberty_delays(cell, pin, related):
    """(cell_rise, cell_fall) in ns of one arc at the compared point."""
    timings = [timing for timing in liberty.read(LIBERTY).one("cell", cell).one("pin", pin).all("timing")
               if timing.attributes.get("related_pin", "").strip('"') == related]
    assert len(timings) == 1, f"{cell} pin {pin} has {len(timings)} timing groups from {related}, not one"
    return timings[0].table("cell_rise")[2][SLEW][LOAD], timings[0].table("cell_fall")[2][SLEW][LOAD]


def mismatches(expected, simulated):
    """Edges whose simulated delay is not within the tolerance of the Liberty's."""
    found = []
    for edge, table, measured in zip(("cell_rise", "cell_fall"), expected, simulated):
        if not abs(measured / table - 1) < TOLERANCE:
            found.append(f"{edge} {table:.4f} ns, simulated {measured:.4f} ns")
    return found


def compare(cell, pin, related, deck, cells):
    rise, fall = liberty_delays(cell, pin, related)
    assert abs(rise - fall) > 2 * TOLERANCE * max(rise, fall), "this point cannot tell a swapped edge"
    found = mismatches((rise, fall), simulated_delays(deck, cells, cell))
    assert not found, "; ".join(found)


def test_inverter_delays_match_a_second_simulation():
    compare(*CASES[0])


def test_cml_driver_delays_match_a_second_simulation():
    compare(*CASES[1])


def test_cml_receiver_delays_match_a_second_simulation():
    compare(*CASES[2])


def test_stronger_cml_receiver_delays_match_a_second_simulation():
    compare(*CASES[3])


def test_the_two_receivers_differ_by_more_than_twice_the_tolerance():
    x1, x2 = (liberty_delays(*case[:3]) for case in CASES[2:])
    for edge, one, other in zip(("cell_rise", "cell_fall"), x1, x2):
        assert abs(one - other) > 2 * TOLERANCE * max(one, other), f"{edge}: {one:.4f} against {other:.4f} ns"
    assert mismatches(x1, x2) and mismatches(x2, x1)


@pytest.mark.parametrize("case", CASES, ids=[case[0] for case in CASES])
def test_a_swapped_edge_a_factor_of_two_and_one_just_past_the_tolerance_fail(case):
    rise, fall = liberty_delays(*case[:3])
    assert mismatches((rise, fall), (fall, rise))
    assert mismatches((rise, fall), (2 * rise, 2 * fall))
    assert mismatches((rise, fall), (rise * 1.0101, fall)) and mismatches((rise, fall), (rise, fall * 0.9899))
    assert not mismatches((rise, fall), (rise * 1.0099, fall * 0.9901))
