"""input_cap_ratio of benches/m2c.sp at tt against the tt Liberty pin capacitances of eph_m2c_x1 and eph_m2c_x2.

Both take the charge that an input draws over its 200 mV step while the
other input makes the complementary step. The bench drives a 1 GHz square
wave with 20 ps edges and VBN from an eph_cmlbias; char/ drives one 0.05 ns
ramp with VBN held by a source. The bench measures each cell with lines of
its own, so each cell is compared. At tt the two agree within 0.08% on every
pin and edge of eph_m2c_x1. Its two pins differ by only 0.03 to 0.24% in the
tt Liberty, less than twice the tolerance, so this point cannot tell a
swapped pin.
"""

import pytest

import bench_runs
from char import liberty, setup

LIBERTY = setup.ROOT / "lib" / "eph_tt_1p20V_25C.lib"
TOLERANCE = 0.0025
CELLS = ("eph_m2c_x1", "eph_m2c_x2")


def liberty_caps_ff(cell_name):
    """{(pin, edge of INP): fF}: INP's rise capacitance and INN's fall capacitance when INP rises, and so on."""
    cell = liberty.read(LIBERTY).one("cell", cell_name)
    inp, inn = cell.one("pin", "INP"), cell.one("pin", "INN")
    return {("INP", "rise"): inp.number("rise_capacitance") * 1e3, ("INN", "rise"): inn.number("fall_capacitance") * 1e3,
            ("INP", "fall"): inp.number("fall_capacitance") * 1e3, ("INN", "fall"): inn.number("rise_capacitance") * 1e3}


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    """{cell: {name: [values]}} of one run of the bench."""
    found = bench_runs.by_cell(bench_runs.run(tmp_path_factory.mktemp("bench"), "m2c.sp", [*CELLS, "eph_cmlbias"]))
    assert list(found) == list(CELLS), f"the bench measured {list(found)}, not {list(CELLS)}"
    return found


def bench_caps_ff(figures):
    caps = {("INP", "rise"): figures["inp_rise_cap_ff"][0], ("INN", "rise"): figures["inn_fall_cap_ff"][0],
            ("INP", "fall"): figures["inp_fall_cap_ff"][0], ("INN", "fall"): figures["inn_rise_cap_ff"][0]}
    return caps, figures["input_cap_ratio"]


def ratios(caps):
    return [max(caps["INP", edge], caps["INN", edge]) / min(caps["INP", edge], caps["INN", edge]) for edge in ("rise", "fall")]


@pytest.mark.parametrize("cell", CELLS)
def test_input_cap_ratio_agrees_with_the_liberty_pin_capacitances(printed, cell):
    tables = liberty_caps_ff(cell)
    simulated, printed_ratios = bench_caps_ff(printed[cell])
    assert len(printed_ratios) == 2, f"the bench printed {len(printed_ratios)} ratios of {cell}, not one for each edge"
    for key, value in tables.items():
        assert abs(simulated[key] / value - 1) < TOLERANCE, f"{cell} {key}: the bench gives {simulated[key]:.2f} fF, Liberty {value:.2f} fF"
    for figure, expected in zip(printed_ratios, ratios(simulated)):
        assert abs(figure - expected) < 1e-3
    for figure, expected in zip(printed_ratios, ratios(tables)):
        assert abs(figure / expected - 1) < 2 * TOLERANCE, f"{cell}: input_cap_ratio {figure:.3f}, from Liberty {expected:.3f}"


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.xfail(strict=True, reason="INP and INN load alike within less than twice the tolerance in the tt Liberty")
def test_this_point_can_tell_a_swapped_pin(cell):
    """Reading INN's capacitance for INP's moves each pin's figure by more than the test's tolerance."""
    tables = liberty_caps_ff(cell)
    for edge in ("rise", "fall"):
        assert abs(tables["INN", edge] / tables["INP", edge] - 1) > 2 * TOLERANCE, f"{edge}: {tables['INP', edge]:.2f} against {tables['INN', edge]:.2f} fF"


@pytest.mark.xfail(strict=True, reason="the two cells' pins load alike within less than twice the tolerance in the tt Liberty")
def test_this_point_can_tell_the_cells_apart():
    """A bench that measured one cell's inputs for both would miss the other's Liberty by more than the tolerance."""
    first, second = (liberty_caps_ff(cell) for cell in CELLS)
    for key in first:
        assert abs(second[key] / first[key] - 1) > 2 * TOLERANCE, f"{key}: {first[key]:.2f} against {second[key]:.2f} fF"
