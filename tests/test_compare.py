import os
import re
import subprocess
import sys

import pytest

from cases import compare_libraries as cases
from char import compare, setup

INV_PAIR = compare.Pair("eph_inv_x1", ("sg13g2_inv_1",), "logic")
TIE_PAIR = compare.Pair("eph_tie", ("sg13g2_tiehi", "sg13g2_tielo"), "tie")
FILL_PAIR = compare.Pair("eph_fill", ("sg13g2_fill_1",), "filler")
KIT_AREAS = {"sg13g2_inv_1": 5.4432, "sg13g2_inv_4": 10.8864, "sg13g2_buf_2": 9.072, "sg13g2_tiehi": 7.2576,
             "sg13g2_tielo": 7.2576, "sg13g2_fill_1": 1.8144}
SLOW = dict(rise=0.06, fall=0.05, capacitance=0.004, leakage=60e-12, rise_energy=0.005, fall_energy=-0.0005)
FAST = dict(rise=0.04, fall=0.02, capacitance=0.003, leakage=40e-12, rise_energy=0.004, fall_energy=-0.0002)


def _library(tmp_path, cells, areas, name="both.lib"):
    path = tmp_path / name
    path.write_text(cases.text(cells, areas))
    return compare.library(path)


def _inverters(tmp_path, ours, kit, areas=(11.29, 5.4432), name="both.lib"):
    """One library with eph_inv_x1 and sg13g2_inv_1 of the figures and areas given."""
    return _library(tmp_path, {"eph_inv_x1": (cases.INVERTER, cases.inverter(**ours)),
                               "sg13g2_inv_1": (cases.INVERTER, cases.inverter(**kit))},
                    dict(zip(("eph_inv_x1", "sg13g2_inv_1"), areas)), name)


def _expected(figures):
    """The page's figures of an inverter made by cases.inverter, at 0.05 ns and each load."""
    point = lambda value, load: cases.grid(value)[compare.SLEW][load]
    found = {"Area (um2)": None}
    for label, key in (("Rise", "rise"), ("Fall", "fall")):
        for at in compare.LOADS:
            found[f"{label} delay at {setup.LOADS_PF[at] * 1e3:g} fF (ps)"] = point(figures[key], at) * 1e3
    found["Input capacitance (fF)"] = figures["capacitance"] * 1e3
    found["Leakage, mean of input states (pW)"] = figures["leakage"] * 1e12
    load = setup.LOADS_PF[compare.ENERGY_LOAD]
    found["Energy from VDD, output rising, 12 fF (fJ)"] = (point(figures["rise_energy"], compare.ENERGY_LOAD) + load * 1.44) * 1e3
    found["Energy from VDD, output falling, 12 fF (fJ)"] = point(figures["fall_energy"], compare.ENERGY_LOAD) * 1e3
    return found


# Pairs and the cells that are built

def test_the_kit_file_pairs_each_cell_of_ours_with_its_nearest_kit_cells():
    assert compare.pairs() == [INV_PAIR, compare.Pair("eph_inv_x4", ("sg13g2_inv_4",), "logic"),
                               compare.Pair("eph_buf_x2", ("sg13g2_buf_2",), "logic"), TIE_PAIR, FILL_PAIR]


def test_a_kit_file_that_pairs_wrongly_or_cannot_be_read_fails(tmp_path):
    path = tmp_path / "kit.toml"
    inverter = 'inputs = ["A"]\noutputs = { Y = "!A" }\narcs = [{ from = "A", to = "Y", sense = "negative_unate" }]\n'
    for text, says in (("[sg13g2_inv_1]\n" + inverter, "names no cell of ours"),
                       ('[sg13g2_inv_1]\nours = "eph_inv_x1"\n', "no figure applies"),
                       (f'[sg13g2_inv_1]\nours = "eph_inv_x1"\n{inverter}[sg13g2_inv_4]\nours = "eph_inv_x1"\n{inverter}', "only tie cells"),
                       ('[sg13g2_tiehi]\nours = "eph_tie"\noutputs = { L_HI = "1" }\n[sg13g2_fill_1]\nours = "eph_tie"\nphysical = true\n', "only tie cells"),
                       ('[sg13g2_inv_1\nours = "eph_inv_x1"\n', "kit.toml")):
        path.write_text(text)
        with pytest.raises(compare.CompareError, match=says):
            compare.pairs(path)


def test_a_cell_of_ours_that_is_not_built_fails_make_compare_naming_it(tmp_path):
    config = tmp_path / "eph.toml"
    config.write_text('[library]\ncells = ["eph_inv_x1", "eph_tap"]\n')
    page = tmp_path / "page.rst"
    done = subprocess.run([sys.executable, "-m", "char.compare", "--config", str(config), "--out", str(page)],
                          cwd=setup.ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and not page.exists()
    for cell, kit in (("eph_inv_x4", "sg13g2_inv_4"), ("eph_buf_x2", "sg13g2_buf_2"), ("eph_tie", "sg13g2_tiehi + sg13g2_tielo"),
                      ("eph_fill", "sg13g2_fill_1")):
        assert f"compare: {cell} is not built yet: {config} does not list it, so it cannot stand beside {kit}" in done.stderr
    assert "eph_inv_x1 is not built" not in done.stderr

    # make compare asks for every pair unless PAIRS names some
    quiet = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    dry = subprocess.run(["make", "-n", "compare"], cwd=setup.ROOT, capture_output=True, text=True, env=quiet)
    assert re.search(r"-m char\.compare\s*$", dry.stdout, re.M), dry.stdout[-2000:]
    dry = subprocess.run(["make", "-n", "compare", "PAIRS=eph_inv_x1"], cwd=setup.ROOT, capture_output=True, text=True, env=quiet)
    assert re.search(r"-m char\.compare --pairs eph_inv_x1\s*$", dry.stdout, re.M), dry.stdout[-2000:]


def test_only_the_pairs_named_are_held_to_being_built(tmp_path):
    config = tmp_path / "eph.toml"
    config.write_text('[library]\ncells = ["eph_inv_x1"]\n')
    assert compare.unbuilt(compare.chosen(compare.pairs(), ["eph_inv_x1"]), config) == []
    assert [line.split()[0] for line in compare.unbuilt(compare.chosen(compare.pairs(), ["eph_tie", "eph_inv_x1"]), config)] == ["eph_tie"]
    with pytest.raises(compare.CompareError, match="eph_nand2 stands beside no kit cell"):
        compare.chosen(compare.pairs(), ["eph_nand2"])


# Figures and ratios

def test_figures_are_read_at_the_pages_points(tmp_path):
    found = _inverters(tmp_path, SLOW, FAST)
    for cell, figures, area in (("eph_inv_x1", SLOW, 11.29), ("sg13g2_inv_1", FAST, 5.4432)):
        expected = _expected(figures) | {"Area (um2)": area}
        assert compare.figures(found, cell, "logic") == pytest.approx(expected)
        assert list(compare.figures(found, cell, "logic")) == list(expected)


def test_energy_adds_the_loads_share_to_the_rising_output_only(tmp_path):
    found = _inverters(tmp_path, SLOW, FAST)
    pin = found.one("cell", "eph_inv_x1").one("pin", "Y")
    rising, falling = compare.energies(pin, 1.2)
    point = cases.grid(1.0)[compare.SLEW][compare.ENERGY_LOAD]
    assert rising == pytest.approx((0.005 * point + 0.012 * 1.44) * 1e3)
    assert falling == pytest.approx(-0.0005 * point * 1e3)


def test_each_ratio_is_ours_over_the_kits_in_both_orders(tmp_path):
    ahead = compare.rows(*(compare.figures(_inverters(tmp_path, SLOW, FAST), cell, "logic") for cell in ("eph_inv_x1", "sg13g2_inv_1")))
    behind = compare.rows(*(compare.figures(_inverters(tmp_path, FAST, SLOW, (5.4432, 11.29), "swapped.lib"), cell, "logic")
                            for cell in ("eph_inv_x1", "sg13g2_inv_1")))
    assert len(ahead) == len(behind) == 11
    for (name, ours, kit, share), (_, back_ours, back_kit, back_share) in zip(ahead, behind):
        assert ours != kit and share == pytest.approx(ours / kit), name
        assert (back_ours, back_kit) == pytest.approx((kit, ours)) and back_share == pytest.approx(kit / ours), name
    assert dict((row[0], row[3]) for row in ahead)["Input capacitance (fF)"] == pytest.approx(4 / 3)
    assert dict((row[0], row[3]) for row in behind)["Input capacitance (fF)"] == pytest.approx(3 / 4)
    assert compare.ratio(2.0, 1.0) == 2.0 and compare.ratio(1.0, 2.0) == 0.5


def test_a_kit_figure_of_zero_or_unlike_figures_give_no_ratio():
    with pytest.raises(compare.CompareError, match="Leakage.*is 0"):
        compare.ratio(1.0, 0.0, "Leakage (pW)")
    with pytest.raises(compare.CompareError, match="different figures"):
        compare.rows({"Area (um2)": 1.0}, {"Area (um2)": 1.0, "Leakage (pW)": 1.0})


def test_the_kits_tie_side_is_both_tie_cells_in_either_order(tmp_path):
    for ours, expected in ((200e-12, 200 / 110), (50e-12, 50 / 110)):
        found = _library(tmp_path, {"eph_tie": (cases.TIE, cases.static(ours)),
                                    "sg13g2_tiehi": ({"outputs": {"L_HI": "1"}}, cases.static(50e-12)),
                                    "sg13g2_tielo": ({"outputs": {"L_LO": "0"}}, cases.static(60e-12))},
                         {"eph_tie": 8.4672, "sg13g2_tiehi": 7.2576, "sg13g2_tielo": 7.2576})
        table = compare.rows(compare.figures(found, "eph_tie", "tie"), compare.kit_figures(found, TIE_PAIR))
        assert [row[0] for row in table] == ["Area (um2)", "Leakage (pW)"]
        assert table[0][2:] == pytest.approx((14.5152, 8.4672 / 14.5152))
        assert table[1][2:] == pytest.approx((110, expected))


def test_a_filler_has_its_area_only(tmp_path):
    found = _library(tmp_path, {"eph_fill": (cases.FILLER, cases.static(0.0)), "sg13g2_fill_1": (cases.FILLER, cases.static(0.0))},
                     {"eph_fill": 2.8224, "sg13g2_fill_1": 1.8144})
    table = compare.rows(compare.figures(found, "eph_fill", "filler"), compare.kit_figures(found, FILL_PAIR))
    assert table == [("Area (um2)", 2.8224, 1.8144, pytest.approx(2.8224 / 1.8144))]


def _edited(tmp_path, old, new):
    """Our inverter's Liberty with every occurrence of old replaced."""
    text = cases.text({"eph_inv_x1": (cases.INVERTER, cases.inverter(**SLOW))}, {"eph_inv_x1": 11.29})
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


def test_a_missing_file_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="absent.lib"):
        compare.library(tmp_path / "absent.lib")
    with pytest.raises(compare.CompareError, match="no complete library group"):
        compare.library(_edited(tmp_path, "  }\n}\n", "  }\n"))
    with pytest.raises(compare.CompareError, match="leakage_power_unit is '1nW'"):
        compare.library(_edited(tmp_path, '"1pW"', '"1nW"'))
    with pytest.raises(compare.CompareError, match="time_unit is None"):
        compare.library(_edited(tmp_path, '  time_unit : "1ns";\n', ""))


@pytest.mark.parametrize("old, new, says", [
    ("cell (eph_inv_x1)", "cell (eph_inv_x2)", "eph_inv_x1: library .* has 0 cell eph_inv_x1 groups"),
    ("      timing () {", "      timings () {", "0 timed outputs"),
    ("      internal_power () {", "      power () {", "0 internal_power"),
    ("    cell_leakage_power", "    leakage", "no cell_leakage_power"),
    ("    area : ", "    size : ", "no area"),
    ("      capacitance : ", "      pin_capacitance : ", "no capacitance"),
    ('index_1 ("0.01, 0.05,', 'index_1 ("0.01, 0.06,', "slew 1 is 0.06 ns"),
], ids=["cell", "timing", "internal_power", "leakage", "area", "capacitance", "grid"])
def test_a_missing_liberty_group_or_figure_fails_naming_the_cell(tmp_path, old, new, says):
    found = compare.library(_edited(tmp_path, old, new))
    with pytest.raises(compare.CompareError, match=says):
        compare.figures(found, "eph_inv_x1", "logic")


def test_the_texts_delay_spread_takes_the_least_and_greatest_in_either_order():
    for shares, words in (([1.03, 1.06, 1.04], "3 to 6% longer than"), ([0.9, 0.95], "5 to 10% shorter than"),
                          ([0.98, 1.04], "within 4% of"), ([1.05, 0.97], "within 5% of"), ([1.02, 1.021], "2% longer than"),
                          ([1.004, 1.03], "within 3% of")):
        assert compare._spread(shares) == words
        assert compare._spread(shares[::-1]) == words


# Extracted netlists and the page

def _netlist(tmp_path, cell, to_vdd="1e-16", to_vss="2e-16", across="1e-16"):
    path = tmp_path / f"{cell}.spice"
    path.write_text(cases.INVERTER_NETLIST.format(cell=cell, to_vdd=to_vdd, to_vss=to_vss, across=across))
    return path


def test_netlist_reader_takes_devices_and_wiring_and_refuses_what_it_cannot_read(tmp_path):
    devices, wiring = compare.netlist(_netlist(tmp_path, "eph_inv_x1", across="4.5e-16"), "eph_inv_x1")
    assert [device[:4] for device in devices] == [("n", "A", 0.74, 0.13), ("p", "A", 1.12, 0.13)]
    assert compare.coupling(wiring, "A", {"Y"}) == pytest.approx(0.45)
    assert compare.coupling(wiring, "A", {"VDD", "VSS"}) == pytest.approx(0.3)
    with pytest.raises(compare.CompareError, match="no .subckt eph_inv_x4"):
        compare.netlist(tmp_path / "eph_inv_x1.spice", "eph_inv_x4")
    for old, new in (("w=1.12u", "w=wide"), ("Cw2 A Y", "Lw2 A Y")):
        path = tmp_path / "garbled.spice"
        path.write_text((tmp_path / "eph_inv_x1.spice").read_text().replace(old, new))
        with pytest.raises(compare.CompareError, match="cannot read"):
            compare.netlist(path, "eph_inv_x1")


def test_tie_filler_and_unlike_devices_have_their_own_text(monkeypatch, tmp_path):
    widths = {"eph_tie": 1.92, "sg13g2_tiehi": 1.92, "sg13g2_tielo": 1.92, "eph_fill": 0.48, "sg13g2_fill_1": 0.48,
              "eph_inv_x4": 2.88, "sg13g2_inv_4": 2.88}
    monkeypatch.setattr(setup, "size_um", lambda cell: (widths[cell], 5.88 if cell.startswith("eph") else 3.78))
    text = " ".join(compare.pair_text(TIE_PAIR, [("Area (um2)", 11.29, 14.52, 11.29 / 14.52), ("Leakage (pW)", 54.0, 107.5, 54 / 107.5)],
                                      {}, {}, 1.2))
    assert text.startswith("eph_tie gives both levels in 4 sites, where sg13g2_tiehi and sg13g2_tielo take 8 sites together. "
                           "That is 0.78 times their area, and its leakage is 54 pW against their 108 pW.")
    text = compare.pair_text(FILL_PAIR, [("Area (um2)", 2.8224, 1.8144, 2.8224 / 1.8144)], {}, {}, 1.2)
    assert text == ["eph_fill and sg13g2_fill_1 both take 1 site, so the area ratio of 1.56 is the ratio of the row heights."]
    widths["eph_fill"] = 0.96
    text = compare.pair_text(FILL_PAIR, [("Area (um2)", 5.6448, 1.8144, 5.6448 / 1.8144)], {}, {}, 1.2)
    assert text == ["eph_fill takes 2 sites where sg13g2_fill_1 takes 1 site, and 3.11 times its area."]
    table = compare.rows(*(compare.figures(_inverters(tmp_path, SLOW, FAST), cell, "logic") for cell in ("eph_inv_x1", "sg13g2_inv_1")))
    ours = compare.netlist(_netlist(tmp_path, "eph_inv_x4"), "eph_inv_x4")
    kit = compare.netlist(_netlist(tmp_path, "sg13g2_inv_4"), "sg13g2_inv_4")
    ours = ([device[:2] + (device[2] * 2,) + device[3:] for device in ours[0]], ours[1])
    pair = compare.Pair("eph_inv_x4", ("sg13g2_inv_4",), "logic")
    text = compare.pair_text(pair, table, {"eph_inv_x4": ("A", "Y"), "sg13g2_inv_4": ("A", "Y")},
                             {"eph_inv_x4": ours, "sg13g2_inv_4": kit}, 1.2)
    assert text[1] == "Our cell's devices are 1.48 um of NMOS and 2.24 um of PMOS, the kit's 0.74 um and 1.12 um."


def test_the_page_of_one_pair_names_those_left_out_and_its_run(tmp_path):
    (tmp_path / "ours").mkdir()
    (tmp_path / "kit").mkdir()
    (tmp_path / "netlists").mkdir()
    config = tmp_path / "eph.toml"
    config.write_text('[library]\ncells = ["eph_inv_x1"]\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    _library(tmp_path / "ours", {"eph_inv_x1": (cases.INVERTER, cases.inverter(**SLOW))}, {"eph_inv_x1": 11.29},
             "eph_tt_1p20V_25C.lib")
    kit = {"sg13g2_inv_1": (cases.INVERTER, cases.inverter(**FAST)), "sg13g2_inv_4": (cases.INVERTER, cases.inverter(**FAST)),
           "sg13g2_buf_2": ({**cases.INVERTER, "outputs": {"Y": "A"}, "arcs": [{"from": "A", "to": "Y", "sense": "positive_unate"}]},
                            cases.inverter(**FAST)),
           "sg13g2_tiehi": ({"outputs": {"L_HI": "1"}}, cases.static(50e-12)),
           "sg13g2_tielo": ({"outputs": {"L_LO": "0"}}, cases.static(60e-12)),
           "sg13g2_fill_1": (cases.FILLER, cases.static(0.0))}
    _library(tmp_path / "kit", kit, KIT_AREAS, "kit_tt_1p20V_25C.lib")
    _netlist(tmp_path / "netlists", "eph_inv_x1", to_vdd="1.5e-16", to_vss="3e-16", across="4.5e-16")
    for cell in kit:
        _netlist(tmp_path / "netlists", cell)
    page = tmp_path / "page.rst"
    compare.main(["--pairs", "eph_inv_x1", "--config", str(config), "--ours", str(tmp_path / "ours"), "--theirs", str(tmp_path / "kit"),
                  "--netlists", str(tmp_path / "netlists"), "--out", str(page)])
    text = page.read_text()
    words = " ".join(text.split())
    assert re.search(r"^Input capacitance \(fF\) +4 +3 +1\.33$", text, re.M)
    # 0.05 and 0.10 fF more to the rails, and 0.35 fF more to Y that counts twice
    assert "0.15 fF more to the rails than the kit's, and 0.35 fF more to Y" in words and "That makes 0.85 fF" in words
    for cell in ("eph_inv_x4", "eph_buf_x2", "eph_tie", "eph_fill"):
        assert f"{cell} is not in the library yet, so this run left it out." in words
    assert "``make compare PAIRS=eph_inv_x1`` wrote this page with ngspice-" in words
    assert text.count(".spice  ") == 7
