import pytest

from cases import char_outputs as cases
from char import decks, liberty, results, setup


def test_well_formed_points_give_tables():
    deck = cases.arc_deck()
    tables = results.arc_tables(deck, cases.point_lines(deck))
    assert tables["delay"][0][0] == pytest.approx(0.02)
    assert tables["transition"][4][4] == pytest.approx(0.015)
    assert tables["capacitance"] == pytest.approx(4e-15 / 1.2 * 1e12)
    # A rising output's internal energy leaves out the load's C V2
    assert tables["energy"][0][1] == pytest.approx(1.2 * 5e-15 * 1e12 - setup.LOADS_PF[1] * 1.44)


def test_settling_limit():
    deck = cases.arc_deck(edge=1)
    results.arc_tables(deck, cases.point_lines(deck, end=1.2 * (1 - 0.019)))
    with pytest.raises(results.MeasureError, match="ends at"):
        results.arc_tables(deck, cases.point_lines(deck, end=1.2 * (1 - 0.021)))


def test_output_still_moving_late_in_the_run_fails():
    deck = cases.arc_deck(edge=1)
    results.arc_tables(deck, cases.point_lines(deck, late=1.2 * (1 - 0.0049)))
    with pytest.raises(results.MeasureError, match="not settled"):
        results.arc_tables(deck, cases.point_lines(deck, late=1.2 * (1 - 0.0051)))


def test_cml_output_needs_no_rail_but_the_right_direction():
    rising = cases.arc_deck(edge=1, cml=True)
    results.arc_tables(rising, cases.point_lines(rising, begin=0.9, end=1.2))
    with pytest.raises(results.MeasureError, match="not settled"):
        results.arc_tables(rising, cases.point_lines(rising, begin=1.2, end=0.9))


def test_standing_current_is_left_out_of_the_energy():
    deck = cases.arc_deck(edge=0)
    quiet = results.arc_tables(deck, cases.point_lines(deck, end=0.0))["energy"][0][0]
    # A standing 100 uA over the run: the supply's charge grows by its share, and the energy stays
    i, j, stop = deck.points[0]
    lines = cases.point_lines(deck, end=0.0, standing=100e-6).replace("-5e-15", str(-5e-15 - 100e-6 * stop * 1e-9), 1)
    assert results.arc_tables(deck, lines)["energy"][0][0] == pytest.approx(quiet, rel=1e-6)


def test_falling_output_must_end_low():
    deck = cases.arc_deck(edge=0)
    with pytest.raises(results.MeasureError, match="ends at"):
        results.arc_tables(deck, cases.point_lines(deck, end=1.2))


def test_missing_point_fails():
    deck = cases.arc_deck()
    with pytest.raises(results.MeasureError, match="printed nothing"):
        results.arc_tables(deck, cases.point_lines(deck, skip=(2, 3)))


def test_failed_measurement_fails():
    deck = cases.arc_deck()
    with pytest.raises(results.MeasureError, match="not a number"):
        results.arc_tables(deck, cases.point_lines(deck, replace=((1, 1), 3, "$&tout")))


def test_infinite_measurement_fails():
    deck = cases.arc_deck()
    with pytest.raises(results.MeasureError, match="not finite"):
        results.arc_tables(deck, cases.point_lines(deck, replace=((0, 4), 6, "nan")))


def test_leakage_states():
    deck = cases.leakage_deck()
    assert results.leakage(deck, "STATE 0 3.7e-11\nSTATE 1 7.8e-11\n") == {(0,): 3.7e-11, (1,): 7.8e-11}
    with pytest.raises(results.MeasureError, match="1 of 2 states"):
        results.leakage(deck, "STATE 0 3.7e-11\n")
    with pytest.raises(results.MeasureError, match="not a number"):
        results.leakage(deck, "STATE 0 3.7e-11\nSTATE 1 &watts\n")
    with pytest.raises(results.MeasureError, match="negative"):
        results.leakage(deck, "STATE 0 3.7e-11\nSTATE 1 -1e-12\n")


def test_a_cell_without_inputs_has_one_static_state(monkeypatch):
    deck = decks.leakage_deck("eph_cmlbias", {"physical": True}, cases.CORNER, "netlist.spice", ["VBN", "VDD", "VSS"])
    assert deck.points == ((),)
    found = results.leakage(deck, "STATE 0 4.3e-04\n")
    monkeypatch.setattr(setup, "area_um2", lambda cell: 1.0)
    text = "\n".join(liberty._cell("eph_cmlbias", {"physical": True}, {"leakage": found}))
    assert "cell_leakage_power : 4.3e+08;" in text and "leakage_power ()" not in text


def _two_arc_capacitance(first, second, monkeypatch):
    monkeypatch.setattr(setup, "area_um2", lambda cell: 1.0)
    description = {"inputs": ["A"], "outputs": {"Y": "!A", "Z": "!A"},
                   "arcs": [{"from": "A", "to": "Y", "sense": "negative_unate"}, {"from": "A", "to": "Z", "sense": "negative_unate"}]}
    grid = [[0.01] * 5 for _ in range(5)]
    tables = lambda cap: {"delay": grid, "transition": grid, "energy": grid, "capacitance": cap}
    arcs = {("A", "Y", 1): tables(first), ("A", "Y", 0): tables(first), ("A", "Z", 1): tables(second), ("A", "Z", 0): tables(second)}
    text = "\n".join(liberty._cell("probe", description, {"arcs": arcs}))
    return float(text.split("rise_capacitance : ")[1].split(";")[0])


def test_pin_capacitance_is_the_largest_in_either_order(monkeypatch):
    assert _two_arc_capacitance(0.003, 0.005, monkeypatch) == pytest.approx(0.005)
    assert _two_arc_capacitance(0.005, 0.003, monkeypatch) == pytest.approx(0.005)


def test_liberty_reader_refuses_garbled_files(tmp_path):
    cases_text = {"unbalanced": "library (x) {\n cell (a) {\n area : 1;\n",
                  "stray": "library (x) { ; }",
                  "empty": ""}
    for name, text in cases_text.items():
        path = tmp_path / f"{name}.lib"
        path.write_text(text)
        with pytest.raises(liberty.LibertyError):
            liberty.read(path)


def test_liberty_reader_refuses_a_short_table(tmp_path):
    path = tmp_path / "short.lib"
    path.write_text('library (x) { cell (a) { pin (Y) { timing () { cell_rise (t) { index_1 ("1, 2"); index_2 ("1, 2"); '
                    'values ("1, 2", "3"); } } } } }')
    timing = liberty.read(path).one("cell", "a").one("pin", "Y").one("timing")
    with pytest.raises(liberty.LibertyError, match="3 values"):
        timing.table("cell_rise")


def test_committed_liberty_reads_back():
    for path in (setup.ROOT / "lib").glob("*.lib"):
        cell = liberty.read(path).one("cell", "eph_inv_x1")
        assert len(cell.one("pin", "Y").one("timing").table("cell_rise")[2]) == len(setup.SLEWS_NS)


def test_specify_block_replaces_its_own_and_refuses_others():
    from char import specify
    model = "module m (A, Y);\n  not (Y, A);\nendmodule\n"
    block = "  // Written by char/specify.py from x.lib at 0.15 ns input slew and 0.012 pF\n  specify\n    (A => Y) = (1, 2);\n  endspecify\n"
    once = specify.updated(model, block)
    assert specify.updated(once, block) == once and once.count("specify\n") == 2
    with pytest.raises(ValueError, match="did not write"):
        specify.updated(model.replace("endmodule", "specify\nendspecify\nendmodule"), block)
    with pytest.raises(ValueError, match="no endmodule"):
        specify.updated("module m;\n", block)


def test_a_cell_without_arcs_keeps_no_specify_block():
    from char import specify
    model = "module t (HI, LO);\n  output HI;\n  output LO;\n\n  buf (HI, 1'b1);\n  buf (LO, 1'b0);\nendmodule\n"
    assert specify.updated(model, None) == model
    block = "  // Written by char/specify.py from x.lib at 0.15 ns input slew and 0.012 pF\n  specify\n    (A => HI) = (1, 2);\n  endspecify\n"
    assert "specify" not in specify.updated(specify.updated(model, block), None)
    with pytest.raises(ValueError, match="did not write"):
        specify.updated(model.replace("endmodule", "  specify\n  endspecify\nendmodule"), None)


def test_a_constant_cell_has_functions_and_leakage_alone(monkeypatch):
    description = {"dont_use": False, "outputs": {"HI": "1", "LO": "0"}}
    deck = decks.leakage_deck("eph_tie", description, cases.CORNER, "netlist.spice", ["HI", "LO", "VDD", "VSS"])
    assert deck.points == ((),) and "VHI" not in deck.text and "VLO" not in deck.text
    monkeypatch.setattr(setup, "area_um2", lambda cell: 1.0)
    text = "\n".join(liberty._cell("eph_tie", description, {"leakage": results.leakage(deck, "STATE 0 5.3e-11\n")}))
    assert 'pin (HI) {\n      direction : output;\n      function : "1";' in text
    assert 'pin (LO) {\n      direction : output;\n      function : "0";' in text
    assert "cell_leakage_power : 53;" in text
    assert "timing ()" not in text and "leakage_power ()" not in text and "direction : input" not in text and "dont_use" not in text


def test_the_committed_liberty_offers_the_tie_constants():
    for path in (setup.ROOT / "lib").glob("*.lib"):
        cell = liberty.read(path).one("cell", "eph_tie")
        assert {pin.name: pin.attributes["function"] for pin in cell.all("pin")} == {"HI": "1", "LO": "0"}, path
        assert "dont_use" not in cell.attributes and cell.number("cell_leakage_power") > 0, path


def test_an_unknown_corner_fails():
    assert setup.corner("tt").name == "tt"
    with pytest.raises(ValueError, match="no corner nocorner"):
        setup.corner("nocorner")


def test_levels_as_the_configuration_writes_them():
    assert setup.level("vdd", 1.2) == 1.2
    assert setup.level("vdd - 0.2", 1.2) == pytest.approx(1.0)
    assert setup.level("vdd+0.1", 1.2) == pytest.approx(1.3)
    assert setup.level("0.4", 1.2) == 0.4
    for garbled in ("vd - 0.2", "vdd * 0.8", "", "vdd - "):
        with pytest.raises(ValueError, match="cannot read the level"):
            setup.level(garbled, 1.2)


def test_legal_states_as_pairs():
    assert setup.complements("INP ^ INN") == [("INP", "INN")]
    assert setup.complements("(A ^ B) & (C ^ D)") == [("A", "B"), ("C", "D")]
    for garbled in ("INP | INN", "INP", "INP ^ INN ^ X"):
        with pytest.raises(ValueError, match="cannot read the legal states"):
            setup.complements(garbled)


def test_cells_take_levels_legal_states_and_fixture_from_the_configuration():
    described = setup.cells()["eph_m2c_x1"]
    assert described["complements"] == [("INP", "INN")]
    assert described["input_levels"]["INP"] == ("vdd - 0.2", "vdd")
    assert described["fixture_cells"] == ["eph_cmlbias"]


def _library(tmp_path, description, kit="[sg13g2_inv_1]\ndont_use = false\n"):
    """A configuration that lists eph_inv_x1, its folder with the description given, and a kit file."""
    (tmp_path / "eph.toml").write_text('[library]\ncells = ["eph_inv_x1"]\n')
    if description is not None:
        (tmp_path / "cells" / "eph_inv_x1").mkdir(parents=True, exist_ok=True)
        (tmp_path / "cells" / "eph_inv_x1" / "eph_inv_x1.toml").write_text(description)
    (tmp_path / "kit.toml").write_text(kit)
    return {"config": tmp_path / "eph.toml", "folder": tmp_path / "cells", "kit": tmp_path / "kit.toml"}


def test_every_cell_must_settle_dont_use(tmp_path):
    for entry in ("", "dont_use = \"yes\"\n", "dont_use = 1\n"):
        with pytest.raises(ValueError, match="eph_inv_x1 must say dont_use"):
            setup.cells(**_library(tmp_path, f"{entry}inputs = [\"A\"]\n"))
    with pytest.raises(ValueError, match="sg13g2_inv_1 must say dont_use"):
        setup.cells(**_library(tmp_path, "dont_use = false\n", kit="[sg13g2_inv_1]\ninputs = [\"A\"]\n"))
    described = setup.cells(**_library(tmp_path, "dont_use = false\n"))
    assert described["eph_inv_x1"]["dont_use"] is False and not described["eph_inv_x1"].get("kit")
    assert described["sg13g2_inv_1"]["kit"] is True


def test_a_listed_cell_without_its_description_fails(tmp_path):
    with pytest.raises(ValueError, match="eph_inv_x1.toml: no such file"):
        setup.cells(**_library(tmp_path, None))
    with pytest.raises(ValueError, match="eph_inv_x1.toml"):
        setup.cells(**_library(tmp_path, "dont_use = fals\n"))
    (tmp_path / "eph.toml").write_text("[library]\ncells = []\n")
    with pytest.raises(ValueError, match="lists no cell"):
        setup.cells(config=tmp_path / "eph.toml", folder=tmp_path / "cells", kit=tmp_path / "kit.toml")


def test_dont_use_and_dont_touch_are_apart(monkeypatch):
    monkeypatch.setattr(setup, "area_um2", lambda cell: 1.0)
    written = lambda description: "\n".join(liberty._cell("probe", description, {}))
    assert "dont_use" not in written({"dont_use": False}) and "dont_touch" not in written({"dont_use": False})
    assert "dont_use : true;" in written({"dont_use": True}) and "dont_touch" not in written({"dont_use": True})
    assert "dont_touch : true;" in written({"physical": True, "dont_use": False}) and "dont_use" not in written({"physical": True, "dont_use": False})
