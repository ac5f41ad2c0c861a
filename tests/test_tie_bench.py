"""The start-up bench of eph_tie: its reading and judging, the cell itself at tt,
and a copy of the cell without its start stage."""

import re
import sys
from pathlib import Path

import pytest

from char import liberty, setup

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tie  # noqa: E402

NETLIST = setup.ROOT / "build" / "extracted" / "eph_tie.spice"
NOMINAL = tie.Point(setup.corner("tt"), 25, 1.2)
VDD = 1.0


def printed(nodes, supply="-4.4e-11"):
    lines = [f"NODE {name} {' '.join(str(value) for value in values)}\n" for name, values in nodes.items()]
    return "".join(lines) + ("" if supply is None else f"SUPPLY {supply}\n")


def settled(state):
    """Values of a run that ends at the rails, started exactly at the state's levels."""
    nodes = {name: (level * VDD, tie.RAILS.get(name, level) * VDD, tie.RAILS.get(name, level) * VDD)
             for name, level in tie.STATES[state].items()}
    return {**nodes, "settle": {name: 3e-9 for name in tie.moving(state)}}


def with_end(values, name, end, late=None):
    start, old_late, _ = values[name]
    return {**values, name: (start, end if late is None else late, end)}


# Reading

def test_a_run_prints_every_node():
    text = printed({"HI": (0, 1, 1), "LO": (1, 0, 0), "a": (1, 0.3, 0.3), "b": (0, 1, 1)})
    assert tie.read(text, "wrong") == {"HI": (0, 1, 1), "LO": (1, 0, 0), "a": (1, 0.3, 0.3), "b": (0, 1, 1), "supply": 4.4e-11}


@pytest.mark.parametrize("text, says", [
    (printed({"HI": (0, 1, 1), "LO": (1, 0, 0), "a": (1, 0, 0)}), "nothing printed for b"),
    ("NODE HI 0 1\n", "without a name and three values"),
    ("NODE HI 0 &hi_late 1\n", "not a number"),
    ("NODE HI 0 nan 1\n", "not finite"),
    ("NODE HI 0 1 1\nNODE HI 0 1 1\n", "printed twice"),
    (printed({"HI": (0, 1, 1), "LO": (1, 0, 0), "a": (1, 0, 0), "b": (0, 1, 1)}, supply=None), "nothing printed for supply"),
    ("SUPPLY\n", "without one value"),
    ("SUPPLY &supply_end\n", "value of supply is missing or not a number"),
    ("SUPPLY 1e-11\nSUPPLY 1e-11\n", "supply is printed twice"),
    ("", "nothing printed"),
])
def test_a_missing_or_garbled_line_fails(text, says):
    with pytest.raises(tie.BenchError, match=says):
        tie.read(text, "wrong")


def test_an_operating_point_prints_every_level_and_the_supply():
    text = "LEVEL HI 1.2\nLEVEL LO 2e-08\nLEVEL a 0.06\nLEVEL b 1.2\nSUPPLY -4.4e-11\n"
    assert tie.read_dc(text) == {"HI": 1.2, "LO": 2e-08, "a": 0.06, "b": 1.2, "supply": 4.4e-11}
    for garbled, says in ((text.replace("LEVEL b 1.2\n", ""), "nothing printed for b"),
                          (text.replace("SUPPLY -4.4e-11\n", ""), "nothing printed for supply"),
                          (text.replace("LEVEL HI 1.2", "LEVEL HI"), "without a name and one value"),
                          (text.replace("LEVEL HI 1.2", "LEVEL HI v(hi)"), "level of HI is missing or not a number"),
                          (text.replace("LEVEL HI 1.2", "LEVEL HI inf"), "not finite"),
                          (text + "LEVEL a 0.07\n", "a is printed twice")):
        with pytest.raises(tie.BenchError, match=re.escape(says)):
            tie.read_dc(garbled)


@pytest.mark.parametrize("name, inside, past", [("HI", 0.9801, 0.9799), ("LO", 0.0199, 0.0201)])
def test_an_operating_point_just_off_a_rail_fails(name, inside, past):
    levels = {"HI": 1.0, "LO": 0.0, "a": 0.1, "b": 1.0}
    assert tie.dc_faults({**levels, name: inside}, VDD) == []
    assert tie.dc_faults({**levels, name: past}, VDD) == [
        f"{name} rests at {past:.4g} V, more than 2% of VDD from {tie.RAILS[name] * VDD:g} V"]


def test_the_time_an_output_enters_its_band_for_good():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    # Rising to 1 through the band's edge at 0.98, which it crosses halfway between 2 and 3
    assert tie.entered(times, [0.0, 0.5, 0.97, 0.99, 1.0], 1.0, 0.02) == pytest.approx(2.5)
    # Falling to 0, leaving the band once and entering it again
    assert tie.entered(times, [0.0, 0.03, 0.01, 0.03, 0.01], 0.0, 0.02) == pytest.approx(3.5)
    assert tie.entered(times, [1.0, 0.99, 0.985, 0.99, 1.0], 1.0, 0.02) == 0.0
    assert tie.entered(times, [0.0, 0.5, 0.9, 0.97, 0.979], 1.0, 0.02) is None
    with pytest.raises(tie.BenchError):
        tie.entered([0.0, 1.0, 1.0], [0.0, 0.5, 1.0], 1.0, 0.02)
    with pytest.raises(tie.BenchError):
        tie.entered([0.0], [1.0], 1.0, 0.02)


def test_a_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(tie.BenchError, match="no such data file"):
        tie.settle_times(tmp_path / "absent.txt", 1.2, "wrong")
    garbled = tmp_path / "outputs.txt"
    garbled.write_text("0 0 0 1.2\n1e-9 1.2 1e-9 x\n")
    with pytest.raises(tie.BenchError, match="not a row of numbers"):
        tie.settle_times(garbled, 1.2, "wrong")
    garbled.write_text("0 0 0 1.2\n1e-9 1.2\n")
    with pytest.raises(tie.BenchError, match="2 numbers where 4"):
        tie.settle_times(garbled, 1.2, "wrong")
    good = tmp_path / "good.txt"
    good.write_text("0 0 0 1.2\n1e-9 0.6 1e-9 0.6\n2e-9 1.2 2e-9 0\n")
    assert tie.settle_times(good, 1.2, "wrong") == {"HI": pytest.approx(1.96e-9), "LO": pytest.approx(1.96e-9)}
    assert tie.settle_times(good, 1.2, "right") == {}


# Judging, on and just past each limit

def test_a_cell_that_ends_at_its_rails_from_either_state_passes():
    assert tie.faults(settled("right"), VDD, "right") == []
    assert tie.faults(settled("wrong"), VDD, "wrong") == []


@pytest.mark.parametrize("name, inside, past", [("HI", 0.9801, 0.9799), ("LO", 0.0199, 0.0201)])
def test_an_output_just_past_the_band_fails(name, inside, past):
    for state in tie.STATES:
        assert tie.faults(with_end(settled(state), name, inside), VDD, state) == []
        found = tie.faults(with_end(settled(state), name, past), VDD, state)
        assert len(found) == 1 and found[0].startswith(f"{name} ends at {past:.4g} V, more than 2% of VDD"), found


@pytest.mark.parametrize("name", ["HI", "LO"])
def test_an_output_that_still_moves_fails(name):
    end = settled("wrong")[name][2]
    step = 1 if name == "HI" else -1
    inside = with_end(settled("wrong"), name, end, late=end + step * 0.0049)
    past = with_end(settled("wrong"), name, end, late=end + step * 0.0051)
    assert tie.faults(inside, VDD, "wrong") == []
    assert [fault for fault in tie.faults(past, VDD, "wrong") if "still moves" in fault] == [
        f"{name} still moves, {end + step * 0.0051:.4g} V then {end:.4g} V over the last tenth of the run"]


@pytest.mark.parametrize("name", ["HI", "LO", "a", "b"])
def test_a_start_level_that_was_not_applied_fails(name):
    values = settled("wrong")
    _, late, end = values[name]
    level = tie.STATES["wrong"][name] * VDD
    assert tie.faults({**values, name: (level + 0.0009, late, end)}, VDD, "wrong") == []
    found = tie.faults({**values, name: (level - 0.0011 if level else 0.0011, late, end)}, VDD, "wrong")
    assert len(found) == 1 and found[0].startswith(f"{name} starts at"), found


def test_the_worst_run_is_found_in_either_order():
    low = tie.Point(setup.corner("tt"), -55, 1.08)
    rows = [(NOMINAL, "wrong", {**with_end(settled("wrong"), "HI", 1.19), "settle": {"HI": 4e-9, "LO": 1e-9}}),
            (low, "wrong", {**with_end(with_end(settled("wrong"), "HI", 1.075), "LO", 0.004), "settle": {"HI": 2e-9, "LO": 6e-9}}),
            (NOMINAL, "right", with_end(with_end(settled("right"), "HI", 1.195), "LO", 0.003)),
            (NOMINAL, "dc", {"HI": 1.2, "LO": 0.005, "a": 0.06, "b": 1.2, "supply": 4e-11}),
            (low, "dc", {"HI": 1.068, "LO": 0.001, "a": 0.16, "b": 1.08, "supply": 1e-11})]
    for order in (rows, rows[::-1]):
        (hi, hi_where), (lo, lo_where), (time, time_where) = tie.worst(order)
        assert hi == pytest.approx(0.012) and hi_where == "tt -55 C 1.08 V, operating point"
        assert lo == pytest.approx(0.005) and lo_where == "tt 25 C 1.2 V, operating point"
        assert time == pytest.approx(6e-9) and time_where == "tt -55 C 1.08 V, wrong start"
    rows[0][2]["HI"] = (0.0, 1.17, 1.17)
    for order in (rows, rows[::-1]):
        assert tie.worst(order)[0] == (pytest.approx(0.03), "tt 25 C 1.2 V, wrong start")
    with pytest.raises(tie.BenchError):
        tie.worst([])


def test_a_netlist_without_the_cell_or_its_inner_nodes_fails(tmp_path):
    with pytest.raises(tie.BenchError, match="no extracted netlist"):
        tie.ports(tmp_path / "absent.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt eph_inv_x1 A Y VDD VSS\n.ends\n")
    with pytest.raises(tie.BenchError, match="no .subckt eph_tie"):
        tie.ports(other)
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(re.sub(r"(?<= )a(?=[ \n])", "n1", NETLIST.read_text()))
    with pytest.raises(tie.BenchError, match="no node a in eph_tie"):
        tie.ports(renamed)


def test_the_deck_sets_every_node_of_the_state_and_loads_both_outputs():
    text = tie.deck(NETLIST, ["HI", "LO", "VDD", "VSS"], NOMINAL, "wrong")
    assert ".ic v(HI)=0 v(LO)=1.2 v(xdut.a)=1.2 v(xdut.b)=0" in text
    assert re.search(r"(?m)^CloadHI HI 0 0\.07p$", text) and re.search(r"(?m)^CloadLO LO 0 0\.07p$", text)
    assert " uic" not in text, "a start from uic is not the state that .ic holds"
    assert "wrdata outputs.txt v(HI) v(LO)" in text


# The cell

def test_the_cell_settles_at_its_rails_from_both_states_at_tt(tmp_path):
    assert NETLIST.is_file(), f"no extracted netlist at {NETLIST}; make char writes it"
    rows, found = tie.run(NETLIST, tmp_path, tie.points([setup.corner("tt")]))
    assert found == [], found
    assert len(rows) == 3 * len(tie.TEMPS) * len(tie.VOLTS)
    (hi, _), (lo, _), (time, _) = tie.worst(rows)
    assert hi < 0.001 and lo < 0.001
    assert 0 < time < 0.5 * tie.STOP_NS * 1e-9


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_the_static_power_in_liberty_is_what_the_operating_point_draws(tmp_path, corner):
    # signoff's arcs check simulates no leakage of a cell without arcs, so char/'s figure is compared here
    # with the bench's own operating point at the Liberty corner's conditions
    conditions = setup.corner(corner)
    rows, found = tie.run(NETLIST, tmp_path, [tie.Point(conditions, conditions.temp, conditions.vdd)])
    assert found == [], found
    library = liberty.read(setup.ROOT / "lib" / f"{conditions.library}.lib")
    assert library.attributes["leakage_power_unit"] == "1pW"
    static_pw = library.one("cell", "eph_tie").number("cell_leakage_power")
    drawn_pw = next(values["supply"] for point, state, values in rows if state == "dc") * conditions.vdd * 1e12
    assert static_pw == pytest.approx(drawn_pw, rel=0.01), f"Liberty gives {static_pw:.4g} pW, the operating point {drawn_pw:.4g} pW"


def with_pull_down_changed(folder, old, new):
    """A copy of the extracted netlist whose NMOS from LO to VSS, gated by b, has old replaced by new."""
    text = NETLIST.read_text()
    line = re.search(r"(?m)^X\S+ LO b VSS VSS sg13_lv_nmos .*$", text)
    assert line, "no NMOS from LO to VSS with its gate on b in the extracted netlist"
    copy = folder / "eph_tie.spice"
    copy.write_text(text.replace(line[0], line[0].replace(old, new, 1)))
    return copy


def test_a_tie_without_its_start_stage_fails_from_the_wrong_state(tmp_path):
    # A planted fault on a copy of the netlist: MN1 takes its gate from HI, so
    # that HI and LO hold each other and nothing sets them
    copy = with_pull_down_changed(tmp_path, " LO b VSS ", " LO HI VSS ")
    rows, found = tie.run(copy, tmp_path / "runs", [NOMINAL])
    assert any(fault.startswith("tt 25 C 1.2 V, wrong start: HI ends at") for fault in found), found
    # The operating point and the right state hold, so only the start from the wrong state finds it
    assert all("wrong start" in fault for fault in found), found


def test_a_run_that_ngspice_refuses_fails_with_its_deck(tmp_path):
    copy = with_pull_down_changed(tmp_path, "sg13_lv_nmos", "nokit_nmos")
    with pytest.raises(tie.BenchError, match="ngspice failed on tt_25C_1.2V_"):
        tie.run(copy, tmp_path / "runs", [NOMINAL], jobs=1)


@pytest.mark.parametrize("jobs", ["0", "-1", "two"])
def test_a_count_of_runs_below_one_or_garbled_fails(jobs):
    with pytest.raises(SystemExit) as stopped:
        tie.main(["--jobs", jobs])
    assert stopped.value.code == 2
