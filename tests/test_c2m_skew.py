"""skew_ps of benches/c2m.sp at tt against the tt Liberty of eph_c2m_x1.

The bench drives A with a 0.05 ns edge and loads each output with one input
of a real eph_m2c_x1. The Liberty delays are taken at the same slew, at the
load that the m2c's Liberty gives for the input on each output. That load is
the charge of the whole 200 mV step, more than the m2c input draws before its
own output switches, so at tt the bench's delays run 3 to 5% short of
Liberty's on both outputs alike, and the skews agree within 2 ps.
"""

import bisect

import bench_runs
from char import liberty, setup

LIBERTY = setup.ROOT / "lib" / "eph_tt_1p20V_25C.lib"
SLEW = 1  # 0.05 ns, the bench's edge
DELAY_TOLERANCE = 0.1
SKEW_TOLERANCE_PS = 2.5


def delay_ps(timing, table, load_pf):
    """The table's delay at the bench's slew, linear in load between the grid points."""
    _, loads, values = timing.table(table)
    row = values[SLEW]
    at = min(max(bisect.bisect_left(loads, load_pf), 1), len(loads) - 1)
    share = (load_pf - loads[at - 1]) / (loads[at] - loads[at - 1])
    return (row[at - 1] + share * (row[at] - row[at - 1])) * 1e3


def liberty_delays():
    """{(output, edge of A): ps} with each output loaded by the m2c input that it drives."""
    library = liberty.read(LIBERTY)
    assert setup.SLEWS_NS[SLEW] == 0.05
    cell, load = library.one("cell", "eph_c2m_x1"), library.one("cell", "eph_m2c_x1")
    inputs = {"OUTP": "INP", "OUTN": "INN"}
    found = {}
    for output, table_when_a_rises in (("OUTP", "cell_rise"), ("OUTN", "cell_fall")):
        timing = cell.one("pin", output).one("timing")
        load_pf = load.one("pin", inputs[output]).number("capacitance")
        other = "cell_fall" if table_when_a_rises == "cell_rise" else "cell_rise"
        found[output, "rise"] = delay_ps(timing, table_when_a_rises, load_pf)
        found[output, "fall"] = delay_ps(timing, other, load_pf)
    return found


def bench_delays(tmp_path):
    """{(output, edge of A): ps} and the printed skew_ps of one run of the bench at tt."""
    printed = bench_runs.figures(bench_runs.run(tmp_path, "c2m.sp", ["eph_c2m_x1", "eph_m2c_x1", "eph_cmlbias"]))
    one = {name: values[0] for name, values in printed.items()}
    delays = {("OUTP", "rise"): one["p_rise"] - one["a_rise"], ("OUTN", "rise"): one["n_fall"] - one["a_rise"],
              ("OUTP", "fall"): one["p_fall"] - one["a_fall"], ("OUTN", "fall"): one["n_rise"] - one["a_fall"]}
    return {key: value * 1e12 for key, value in delays.items()}, one["skew_ps"]


def skews(delays):
    """{edge of A: OUTP's delay less OUTN's}."""
    return {edge: delays["OUTP", edge] - delays["OUTN", edge] for edge in ("rise", "fall")}


def swapped(delays):
    """OUTN's delays taken from the other edge of A."""
    found = dict(delays)
    found["OUTN", "rise"], found["OUTN", "fall"] = delays["OUTN", "fall"], delays["OUTN", "rise"]
    return found


def test_skew_agrees_with_the_liberty_delays(tmp_path):
    tables = liberty_delays()
    simulated, printed = bench_delays(tmp_path)

    # Each delay, within a share that a factor of 2 or a wrong table misses by far
    for key, value in tables.items():
        assert abs(simulated[key] / value - 1) < DELAY_TOLERANCE, f"{key}: the bench gives {simulated[key]:.1f} ps, Liberty {value:.1f} ps"

    # The skew on each edge, and the printed figure
    expected, found = skews(tables), skews(simulated)
    for edge in expected:
        assert abs(found[edge] - expected[edge]) < SKEW_TOLERANCE_PS, f"A {edge}: the bench skews {found[edge]:.1f} ps, Liberty {expected[edge]:.1f} ps"
    assert abs(printed - max(abs(value) for value in found.values())) < 0.01
    assert abs(printed - max(abs(value) for value in expected.values())) < SKEW_TOLERANCE_PS

    # The same run with OUTN's edges swapped must miss Liberty's skew
    wrong = skews(swapped(simulated))
    assert max(abs(wrong[edge] - expected[edge]) for edge in expected) > SKEW_TOLERANCE_PS, \
        f"a swapped edge gives {wrong}, which this tolerance cannot tell from Liberty's {expected}"
