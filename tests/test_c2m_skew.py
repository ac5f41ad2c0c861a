"""skew_ps of benches/c2m.sp at tt against the tt Liberty of eph_c2m_x1.

The bench drives A with a 0.05 ns edge and loads each output with one input
of a real eph_m2c_x1. The Liberty delays are taken at the same slew, at the
load that the m2c's Liberty gives for the input on each output.
"""

import bisect

import bench_runs
from char import liberty, setup

LIBERTY = setup.ROOT / "lib" / "eph_tt_1p20V_25C.lib"
SLEW = 1  # 0.05 ns, the bench's edge
TOLERANCE_PS = 3.0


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
    printed = bench_runs.figures(bench_runs.run(tmp_path, "c2m.sp", ["eph_c2m_x1", "eph_m2c_x1", "eph_cmlbias"]))
    one = {name: values[0] for name, values in printed.items()}
    delays = {("OUTP", "rise"): one["p_rise"] - one["a_rise"], ("OUTN", "rise"): one["n_fall"] - one["a_rise"],
              ("OUTP", "fall"): one["p_fall"] - one["a_fall"], ("OUTN", "fall"): one["n_rise"] - one["a_fall"]}
    return {key: value * 1e12 for key, value in delays.items()}, one["skew_ps"]


def skew(delays):
    return max(abs(delays["OUTP", edge] - delays["OUTN", edge]) for edge in ("rise", "fall"))


def test_skew_agrees_with_the_liberty_delays(tmp_path):
    tables = liberty_delays()
    simulated, printed_skew = bench_delays(tmp_path)
    for key, value in tables.items():
        assert abs(simulated[key] - value) < TOLERANCE_PS, f"{key}: the bench gives {simulated[key]:.1f} ps, Liberty {value:.1f} ps"
    assert abs(printed_skew - skew(simulated)) < 0.01
    assert abs(printed_skew - skew(tables)) < 2 * TOLERANCE_PS, f"skew_ps {printed_skew:.1f}, from Liberty {skew(tables):.1f}"


def test_this_point_can_tell_a_swapped_edge():
    """Pairing OUTN's delays with the other edge of A moves the skew by more than the test's tolerance."""
    tables = liberty_delays()
    swapped = dict(tables)
    swapped["OUTN", "rise"], swapped["OUTN", "fall"] = tables["OUTN", "fall"], tables["OUTN", "rise"]
    assert abs(skew(swapped) - skew(tables)) > 2 * TOLERANCE_PS, f"{skew(swapped):.1f} against {skew(tables):.1f} ps"
