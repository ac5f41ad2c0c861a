import pytest

from cases import pair_fingers as cases
from checks import pairs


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


def test_cdl_pairs(tmp_path):
    cdl = tmp_path / "cell.cdl"
    body = ".SUBCKT cell INP INN Z\n*.PAIR M1 M2\nM1 x INP t VSS sg13_lv_nmos w=6u l=0.13u\nM2 y INN t VSS sg13_lv_nmos w=6u l=0.13u\n.ENDS\n"
    cdl.write_text(body)
    assert pairs.named_pairs(cdl, "cell") == [("M1", "M2")]
    cdl.write_text(body.replace("M2 y INN t", "M2 y INN u"))
    with pytest.raises(pairs.PairError, match="no pair"):
        pairs.named_pairs(cdl, "cell")
    cdl.write_text(body.replace("*.PAIR M1 M2", "*.PAIR M1 M9"))
    with pytest.raises(pairs.PairError, match="does not hold"):
        pairs.named_pairs(cdl, "cell")
    cdl.write_text(body.replace("*.PAIR M1 M2", "*.PAIR M1"))
    with pytest.raises(pairs.PairError, match="names no two"):
        pairs.named_pairs(cdl, "cell")
    with pytest.raises(pairs.PairError, match="no such CDL"):
        pairs.named_pairs(tmp_path / "absent.cdl", "cell")


def test_a_pair_missing_from_the_gds_fails(monkeypatch):
    monkeypatch.setattr(pairs, "gds_fingers", lambda path: cases.separate())
    found, faults = pairs.check_cell("eph_m2c_x1")
    assert found is None and faults == ["rule 2: the GDS holds 0 pairs and the CDL names 2"]
    monkeypatch.setattr(pairs, "gds_fingers", lambda path: cases.interleaved())
    found, faults = pairs.check_cell("eph_m2c_x1")
    assert faults == ["rule 2: the GDS holds 1 pairs and the CDL names 2"]


def test_swapped_halves_are_two_pairs():
    found = pairs.find_pairs(cases.swapped_halves())
    assert found == [("t", ("INP", "x"), ("INN", "y")), ("u", ("INN", "v"), ("INP", "w"))]


def test_swapped_halves_on_one_tail_are_no_pair():
    # Each gate net then drives two drain nets, so eph_m2c_x1 gives each half a tail of its own
    fingers = cases.interleaved() + cases.interleaved(gate_a="INN", gate_b="INP", drains=("v", "w"), start=8.0)
    assert pairs.find_pairs(fingers) == []


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(pairs.PairError):
        pairs.gds_fingers(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbage" * 10)
    with pytest.raises(pairs.PairError):
        pairs.gds_fingers(garbled)


def test_built_cells_meet_rule_two():
    for cell in ("eph_cmlbias", "eph_c2m_x1", "eph_m2c_x1"):
        found, faults = pairs.check_cell(cell)
        assert faults == [] and found is not None


def test_the_check_fails_a_cell_just_past_the_limit_and_passes_one_on_it(monkeypatch):
    limit = pairs.limit_um()
    for gap, failing in ((limit + 0.005, True), (limit, False)):
        monkeypatch.setattr(pairs, "gds_fingers", lambda path, gap=gap: cases.swapped_halves((("b", 0.5), ("a", 0.5), ("b", gap), ("a", 0))))
        found, faults = pairs.check_cell("eph_m2c_x1")
        assert bool(faults) == failing and found == pytest.approx(gap)
