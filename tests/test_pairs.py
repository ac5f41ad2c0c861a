import pytest

from cases import pair_fingers as cases
from cases import pair_layouts, pair_views
from checks import library, pairs

BUILT = ("eph_cmlbias", "eph_c2m_x1", "eph_m2c_x1", "eph_m2c_x2")


def extracted(cell):
    return library.ROOT / "build" / "extracted" / f"{cell}.spice"


def cdl_file(tmp_path, *lines, cell="cell"):
    path = tmp_path / f"{cell}.cdl"
    path.write_text(cases.cdl(*lines, cell=cell))
    return path


def synthetic(monkeypatch, tmp_path, fingers, *lines, limit=None):
    """check_cell on drawn fingers and a CDL that names the given pairs."""
    monkeypatch.setattr(pairs, "gds_fingers", lambda path: fingers)
    monkeypatch.setattr(pairs, "gds_labels", lambda path: {net for finger in fingers for net in (finger.gate, *finger.sides)} - {"$1", "$2"})
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"")
    return pairs.check_cell("cell", limit=limit, gds=gds, schematic=cdl_file(tmp_path, *lines))


# Pairs by structure and their distances

def test_an_interleaved_pair_is_found_and_measured():
    fingers = cases.interleaved()
    found = pairs.find_pairs(fingers)
    assert found == [("t", ("INP", "x"), ("INN", "y"))]
    assert pairs.spacing(fingers, found[0]) == pytest.approx(0.64)


def test_tail_and_load_are_no_part_of_the_pair():
    assert len(pairs.find_pairs(cases.with_tail_and_load())) == 1


def test_devices_with_their_own_sources_are_no_pair():
    assert pairs.find_pairs(cases.separate()) == []


def test_the_largest_of_two_unequal_distances_in_either_order():
    # One stripe's nearest partner lies 0.9 um away, every other's 0.5 um, first at the end and then at the start
    for sequence in ((("b", 0.5), ("a", 0.5), ("b", 0.9), ("a", 0)), (("a", 0.9), ("b", 0.5), ("a", 0.5), ("b", 0))):
        fingers = cases.interleaved(sequence)
        assert pairs.spacing(fingers, pairs.find_pairs(fingers)[0]) == pytest.approx(0.9)


def test_one_stripe_just_past_the_limit():
    limit = pairs.limit_um()
    far = cases.interleaved((("b", 0.5), ("a", 0.5), ("b", limit + 0.005), ("a", 0)))
    assert pairs.spacing(far, pairs.find_pairs(far)[0]) == pytest.approx(limit + 0.005)
    near = cases.interleaved((("b", 0.5), ("a", 0.5), ("b", limit), ("a", 0)))
    assert pairs.spacing(near, pairs.find_pairs(near)[0]) == pytest.approx(limit)


def test_distance_of_touching_and_diagonal_boxes():
    assert pairs.distance(list(cases.box(0, 1)), list(cases.box(1, 2))) == 0.0
    assert pairs.distance(list(cases.box(0, 1, 0, 1)), list(cases.box(4, 5, 5, 6))) == pytest.approx(5.0)


def test_swapped_halves_are_two_pairs():
    found = pairs.find_pairs(cases.swapped_halves())
    assert found == [("t", ("INP", "x"), ("INN", "y")), ("u", ("INN", "v"), ("INP", "w"))]


def test_swapped_halves_on_one_tail_are_no_pair():
    # Each gate net then drives two drain nets, so eph_m2c_x1 gives each half a tail of its own
    fingers = cases.interleaved() + cases.interleaved(gate_a="INN", gate_b="INP", drains=("v", "w"), start=8.0)
    assert pairs.find_pairs(fingers) == []


# The CDL's pair lines

def test_cdl_pairs(tmp_path):
    cdl = tmp_path / "cell.cdl"
    body = ".SUBCKT cell INP INN Z\n*.PAIR M1 M2\nM1 x INP t VSS sg13_lv_nmos w=6u l=0.13u\nM2 y INN t VSS sg13_lv_nmos w=6u l=0.13u\n.ENDS\n"
    cdl.write_text(body)
    lines, reference = pairs.pair_lines(cdl, "cell")
    assert [(line.text, line.a.name, line.a.gate, line.a.drain, line.a.source, line.b.name) for line in lines] == [
        ("*.PAIR M1 M2", "M1", "INP", "x", "t", "M2")]
    assert len(reference) == 2 and reference[0].width == 6.0
    for edit, says in ((("M2 y INN t", "M2 y INN u"), "no source in common"), (("*.PAIR M1 M2", "*.PAIR M1 M9"), "does not hold"),
                       (("*.PAIR M1 M2", "*.PAIR M1"), "names no two"), (("M2 y INN", "M2 x INN"), "share their drain x"),
                       (("M2 y INN", "M2 y INP"), "share their gate INP"), (("t VSS", "VSS VSS"), "share the rail VSS"),
                       (("M2 y INN t VSS sg13_lv_nmos", "M2 y INN t VDD sg13_lv_pmos"), "two types"),
                       (("M2 y INN t VSS sg13_lv_nmos w=6u", "M2 y INN t VSS sg13_lv_nmos w=5u"), "differ in fingers or size")):
        cdl.write_text(body.replace(*edit))
        with pytest.raises(pairs.PairError, match=says):
            pairs.pair_lines(cdl, "cell")


def test_missing_or_garbled_cdl_fails(tmp_path):
    with pytest.raises(pairs.PairError, match="no such CDL"):
        pairs.pair_lines(tmp_path / "absent.cdl", "cell")
    garbled = tmp_path / "garbled.cdl"
    garbled.write_bytes(b"\xff\xfe\x00garbage\x81")
    with pytest.raises(pairs.PairError, match="as text"):
        pairs.pair_lines(garbled, "cell")
    garbled.write_text(".SUBCKT cell A\n*.PAIR M1 M2\nM1 x A t VSS sg13_lv_nmos w=6u l=0.13u\nQ1 a b c npn\n.ENDS\n")
    with pytest.raises(pairs.PairError, match="not understood"):
        pairs.pair_lines(garbled, "cell")
    garbled.write_text(".SUBCKT cell A\n*.PAIR M1 M2\nM1 x A t VSS sg13_lv_nmos w=6x l=0.13u\nM2 y B t VSS sg13_lv_nmos w=6u l=0.13u\n.ENDS\n")
    with pytest.raises(pairs.PairError, match="no length"):
        pairs.pair_lines(garbled, "cell")
    garbled.write_text(".SUBCKT cell A\nM1 x A t VSS sg13_lv_nmos w=6u l=0.13u\nX1 a b c npn13G2\n.ENDS\n")
    with pytest.raises(pairs.PairError, match="neither a MOS device nor a resistor"):
        pairs.pair_lines(garbled, "cell")


# Matching each line to the GDS

def test_a_line_is_matched_to_its_own_pair(monkeypatch, tmp_path):
    found, faults = synthetic(monkeypatch, tmp_path, cases.swapped_halves(), cases.INTERLEAVED, cases.SWAPPED_HALF)
    assert faults == [] and found == pytest.approx(0.64)


def test_a_line_whose_drains_the_gds_swaps_fails(monkeypatch, tmp_path):
    swapped = ("INN", "w", "INP", "v", "u", 2)
    found, faults = synthetic(monkeypatch, tmp_path, cases.swapped_halves(), cases.INTERLEAVED, swapped)
    assert any(fault.startswith("rule 2: '*.PAIR M3 M4'") and "M3 drives v in the GDS" in fault for fault in faults)


def test_a_line_with_more_fingers_than_the_gds_fails(monkeypatch, tmp_path):
    found, faults = synthetic(monkeypatch, tmp_path, cases.interleaved(), ("INP", "x", "INN", "y", "t", 4))
    assert any(fault.startswith("rule 2: '*.PAIR M1 M2': the GDS holds no two devices of 4 n-channel gates") for fault in faults)


def test_an_unlabelled_drain_is_matched_by_what_it_connects(monkeypatch, tmp_path):
    fingers = cases.interleaved(drains=("$1", "$2")) + [pairs.Finger("p", "$1", ("VDD", "$1"), (), 0.13, 1.0)]
    found, faults = synthetic(monkeypatch, tmp_path, fingers, cases.INTERLEAVED)
    # x in the CDL drives no PMOS, so the diode-connected $1 is not x and the pair is not measured
    assert found is None and any("M1 drives an unlabelled net in the GDS, which does not connect as x does" in fault for fault in faults)
    found, faults = synthetic(monkeypatch, tmp_path, fingers[:-1], cases.INTERLEAVED)
    assert faults == [] and found == pytest.approx(0.64)


def test_a_pair_missing_from_the_gds_fails(monkeypatch, tmp_path):
    found, faults = synthetic(monkeypatch, tmp_path, cases.separate(), cases.INTERLEAVED, cases.SWAPPED_HALF)
    assert found is None and faults[0] == "rule 2: the GDS holds 0 pairs and the CDL names 2"
    assert all("the GDS holds no two devices" in fault for fault in faults[1:]) and len(faults) == 3
    found, faults = synthetic(monkeypatch, tmp_path, cases.interleaved(), cases.INTERLEAVED, cases.SWAPPED_HALF)
    assert faults[0] == "rule 2: the GDS holds 1 pairs and the CDL names 2" and "'*.PAIR M3 M4'" in faults[1]


def test_the_check_fails_a_cell_just_past_the_limit_and_passes_one_on_it(monkeypatch, tmp_path):
    limit = pairs.limit_um()
    for gap, failing in ((limit + 0.005, True), (limit, False)):
        fingers = cases.swapped_halves((("b", 0.5), ("a", 0.5), ("b", gap), ("a", 0)))
        found, faults = synthetic(monkeypatch, tmp_path, fingers, cases.INTERLEAVED[:5] + (4,), cases.SWAPPED_HALF)
        assert bool(faults) == failing and found == pytest.approx(gap)


def test_the_farther_pair_of_a_cell_in_either_order(monkeypatch, tmp_path):
    # The first pair's farthest stripe lies 0.9 um from its partner's nearest, the second's 0.5 um, and then the reverse
    far = (("b", 0.5), ("a", 0.5), ("b", 0.9), ("a", 0))
    near = (("b", 0.5), ("a", 0.5), ("b", 0.5), ("a", 0))
    for first, second in ((far, near), (near, far)):
        fingers = cases.interleaved(first) + cases.interleaved(second, gate_a="INN", gate_b="INP", shared="u", drains=("v", "w"), start=8.0)
        found, faults = synthetic(monkeypatch, tmp_path, fingers, cases.INTERLEAVED[:5] + (4,), cases.SWAPPED_HALF[:5] + (4,))
        assert faults == [] and found == pytest.approx(0.9)


def test_a_stripe_just_past_the_limit_is_named(monkeypatch, tmp_path):
    limit = pairs.limit_um()
    fingers = cases.interleaved((("b", 0.5), ("a", 0.5), ("b", limit + 0.005), ("a", 0)))
    found, faults = synthetic(monkeypatch, tmp_path, fingers, cases.INTERLEAVED[:5] + (4,))
    assert faults == [f"rule 2: '*.PAIR M1 M2': a drain stripe of M1 lies {limit + 0.005:.3f} um from the nearest of M2, more than {limit:g} um"]


# The built cells and the probes on their views

def test_built_cells_meet_rule_two():
    for cell in BUILT:
        found, faults = pairs.check_cell(cell, extracted(cell))
        assert faults == [] and found is not None and found <= pairs.limit_um()


def test_either_order_of_a_line_matches(tmp_path):
    schematic = tmp_path / "eph_cmlbias.cdl"
    schematic.write_text(pair_views.pair_line_replaced(library.view("eph_cmlbias", "schematic").read_text(), "M1 M2", "M2 M1"))
    assert pairs.check_cell("eph_cmlbias", extracted("eph_cmlbias"), schematic=schematic) == (pytest.approx(0.88), [])


@pytest.mark.parametrize("cell,line", [("eph_cmlbias", "M1 M2"), ("eph_m2c_x1", "M1 M2"), ("eph_m2c_x1", "M5 M6"), ("eph_m2c_x2", "M1 M2"),
                                       ("eph_m2c_x2", "M5 M6")])
def test_a_line_naming_the_pmos_mirror_fails(tmp_path, cell, line):
    mirror = "M3 M4" if line == "M1 M2" else "M7 M8"
    schematic = tmp_path / f"{cell}.cdl"
    schematic.write_text(pair_views.pair_line_replaced(library.view(cell, "schematic").read_text(), line, mirror))
    with pytest.raises(pairs.PairError, match=rf"'\*\.PAIR {mirror}': .* share the rail VDD, not a tail, so they are no pair"):
        pairs.check_cell(cell, extracted(cell), schematic=schematic)


@pytest.mark.parametrize("cell", BUILT)
def test_a_netlist_with_partner_drains_swapped_fails(tmp_path, cell):
    netlist = tmp_path / f"{cell}.spice"
    netlist.write_text(pair_views.netlist_drains_swapped(extracted(cell).read_text(), cell))
    found, faults = pairs.check_cell(cell, netlist)
    named = [fault for fault in faults if "the extracted netlist holds 0 n-channel fingers" in fault]
    assert len(named) == 2 * len(pair_views.PAIRS[cell]) and all(fault.startswith("rule 2: '*.PAIR M") for fault in named)


@pytest.mark.parametrize("cell", BUILT)
def test_a_cdl_with_partner_drains_swapped_fails_on_the_gds(tmp_path, cell):
    schematic = tmp_path / f"{cell}.cdl"
    schematic.write_text(pair_views.cdl_drains_swapped(library.view(cell, "schematic").read_text(), cell))
    found, faults = pairs.check_cell(cell, schematic=schematic)
    assert any(fault.startswith("rule 2: '*.PAIR") and "in the GDS" in fault and "does not connect as" in fault for fault in faults)


# Missing and garbled inputs

def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(pairs.PairError):
        pairs.gds_fingers(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbage" * 10)
    with pytest.raises(pairs.PairError):
        pairs.gds_fingers(garbled)
    with pytest.raises(pairs.PairError, match="no GDS"):
        pairs.check_cell("eph_cmlbias", gds=tmp_path / "absent.gds")


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(pairs.PairError, match="no such netlist"):
        pairs.check_cell("eph_cmlbias", tmp_path / "absent.spice")
    text = extracted("eph_cmlbias").read_text()
    garbled = tmp_path / "garbled.spice"
    for body, says in ((b"\xff\xfe\x00\x81" * 20, "as text"), (text.replace(".ends", ""), "no .subckt eph_cmlbias with its .ends"),
                       (text.replace("eph_cmlbias", "eph_other"), "no .subckt eph_cmlbias"),
                       (text.replace("X13 ta ref VBN VSS", "X13 ta ref VBN"), "not understood"),
                       (text.replace("w=1.4u l=0.25u", "w=1.4u l=0.25x"), "no length"),
                       (text + text, "holds 2 .subckt eph_cmlbias")):
        garbled.write_bytes(body if isinstance(body, bytes) else body.encode())
        with pytest.raises(pairs.PairError, match=says):
            pairs.check_cell("eph_cmlbias", garbled)


def test_only_a_cell_without_pairs_may_stay_out_of_the_netlist(tmp_path):
    netlist = tmp_path / "others.spice"
    netlist.write_text(extracted("eph_cmlbias").read_text())
    found, faults = pairs.check_cell("eph_inv_x1", netlist)
    assert (found, faults) == (None, [])
    with pytest.raises(pairs.PairError, match="no .subckt eph_c2m_x1"):
        pairs.check_cell("eph_c2m_x1", netlist)
    with pytest.raises(pairs.PairError, match="no such netlist"):
        pairs.check_cell("eph_inv_x1", tmp_path / "absent.spice")


def test_a_cell_without_devices_is_read_and_holds_no_pair(tmp_path, capsys):
    # Its extracted netlist carries only wiring capacitance and the floating well and substrate
    assert pairs.netlist_fingers(extracted("eph_fill"), "eph_fill") == []
    assert pairs.gds_fingers(library.view("eph_fill", "layout")) == []
    assert pairs.check_cell("eph_fill", extracted("eph_fill")) == (None, [])
    pairs.main(["eph_fill", "eph_cmlbias"])
    assert capsys.readouterr().out.splitlines() == ["PASS eph_fill: no *.PAIR line in the CDL and no pair in the GDS",
                                                    "PASS eph_cmlbias: rule 2 holds, 0.880 um at most", "pair_spacing_um = 0.88"]
    # A pair line in its CDL finds no device to name
    schematic = tmp_path / "eph_fill.cdl"
    schematic.write_text(library.view("eph_fill", "schematic").read_text().replace(".ENDS", "*.PAIR M1 M2\n.ENDS"))
    with pytest.raises(pairs.PairError, match="names M1, which eph_fill does not hold"):
        pairs.check_cell("eph_fill", schematic=schematic)


def test_a_missing_netlist_fails_the_run_with_its_name(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        pairs.main(["eph_cmlbias", "--netlist", str(tmp_path / "absent.spice")])
    assert stop.value.code == 1
    assert capsys.readouterr().out.strip() == f"FAIL eph_cmlbias: {tmp_path / 'absent.spice'}: no such netlist"


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(pairs.PairError, match="cannot read"):
        pairs.limit_um(tmp_path / "absent.toml")
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]]\nname = \"pair_spacing\"\nmax = \n")
    with pytest.raises(pairs.PairError, match="cannot read"):
        pairs.limit_um(garbled)
    garbled.write_text("[[spec]]\nname = \"pair_spacing\"\nmax = \"1\"\n")
    with pytest.raises(pairs.PairError, match="no pair_spacing row"):
        pairs.limit_um(garbled)


def test_the_widest_cell_in_either_order(monkeypatch, capsys):
    for figures in ({"a": 0.5, "b": 0.9}, {"a": 0.9, "b": 0.5}):
        monkeypatch.setattr(pairs, "check_cell", lambda cell, netlist, figures=figures: (figures[cell], []))
        pairs.main(["a", "b"])
        assert capsys.readouterr().out.splitlines()[-1] == "pair_spacing_um = 0.9"


# A drain stripe moved by 1.5 um

MOVES = [(cell, device, reading, move) for cell, stripes in pair_layouts.STRIPES.items() for device in stripes
         for reading in pair_layouts.READINGS for move in pair_layouts.MOVES]


@pytest.mark.parametrize("cell,device,reading,move", MOVES)
def test_a_drain_stripe_moved_off_its_gates_fails_by_the_pair(tmp_path, cell, device, reading, move):
    point, line, drain = pair_layouts.STRIPES[cell][device]
    gds = pair_layouts.move_stripe(library.view(cell, "layout"), tmp_path / "moved.gds", point, pair_layouts.MOVES[move], reading)
    found, faults = pairs.check_cell(cell, extracted(cell), gds=gds)
    # The stripe leaves its gates, so the device has no drain to measure, or its drain is cut off
    named = f"rule 2: '*.PAIR {line}': "
    says = [named + f"{device} has no drain stripe, so the pair cannot be measured: its 2 gates border the tail",
            named + f"{device} drives an unlabelled net in the GDS, which does not connect as {drain} does"]
    if cell == "eph_cmlbias":
        says = says[:1] if "activ" in reading.split("_") else says[1:]
    else:
        # Contacts moved onto a rail's Activ can short the pair's gates to the rails, which leaves no device to find
        says.append(named + "the GDS holds no two devices of 2 n-channel gates")
    assert any(fault.startswith(one) for one in says for fault in faults)
    assert not any("touches" in fault for fault in faults)
    if len(pair_layouts.STRIPES[cell]) == 2:
        assert found is None


@pytest.mark.parametrize("by_um,failing", [(1.5, True), (0.125, True), (0.12, False)])
def test_a_drain_stripe_moved_with_its_device_is_measured(tmp_path, by_um, failing):
    # M1 with its gates moves right of the middle source, which stretches; the drains lie 0.88 um apart as built
    gds = pair_layouts.stretch(library.view("eph_cmlbias", "layout"), tmp_path / "stretched.gds", pair_layouts.CMLBIAS_MIDDLE_CUT_UM, by_um)
    found, faults = pairs.check_cell("eph_cmlbias", extracted("eph_cmlbias"), gds=gds)
    assert found == pytest.approx(0.88 + by_um)
    if failing:
        assert faults == [f"rule 2: '*.PAIR M1 M2': a drain stripe of M1 lies {0.88 + by_um:.3f} um from the nearest of M2, more than 1 um"]
    else:
        assert faults == []
