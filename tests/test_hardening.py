import pytest

from cases import hardening_layouts as cases
from checks import hardening


def faults_of(shapes, tmp_path, nmos=1, pmos=1):
    return hardening.check(cases.write(shapes, tmp_path / "case.gds"), nmos, pmos)


def test_clean_pair_passes(tmp_path):
    assert faults_of(cases.pair(), tmp_path) == []


def test_ring_gap_of_one_grid_step_fails(tmp_path):
    faults = faults_of(cases.ring_gap(cases.pair()), tmp_path)
    assert len(faults) == 1 and "NMOS group" in faults[0] and "closed ptap1 ring" in faults[0]


def test_ntap_ring_gap_fails(tmp_path):
    faults = faults_of(cases.ring_gap(cases.pair(), (1000, 4700, 1000 + cases.GRID, 5000)), tmp_path)
    assert len(faults) == 1 and "PMOS group" in faults[0] and "closed ntap1 ring" in faults[0]


def test_gate_with_a_jog_fails(tmp_path):
    faults = faults_of(cases.gate_jog(cases.pair()), tmp_path)
    assert len(faults) == 1 and faults[0].startswith("rule 3")


def test_device_outside_any_ring_fails(tmp_path):
    faults = faults_of(cases.device_outside(cases.pair()), tmp_path, nmos=2)
    assert len(faults) == 1 and "lies in no hole" in faults[0]


def test_gate_count_other_than_the_cdl_fails(tmp_path):
    faults = faults_of(cases.pair(), tmp_path, nmos=2)
    assert len(faults) == 1 and "the CDL 2 and 1" in faults[0]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(hardening.CheckError):
        hardening.check(tmp_path / "absent.gds", 1, 1)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbage" * 10)
    with pytest.raises(hardening.CheckError):
        hardening.check(path, 1, 1)


def test_configured_cell_without_gds_fails(capsys):
    assert hardening.main(["nocell"]) == 1
    assert "no GDS" in capsys.readouterr().out


# Rule 4

from cases import rule4_layouts as bias_cases  # noqa: E402


def route_faults(case, tmp_path):
    return hardening.bias_route(bias_cases.write(case, tmp_path / "case.gds"), bias_cases.NUMBERS)


def test_filtered_bias_passes(tmp_path):
    assert route_faults(bias_cases.filtered(), tmp_path) == []


def test_bias_track_on_the_rail_fails(tmp_path):
    faults = route_faults(bias_cases.track_on_the_rail(bias_cases.filtered()), tmp_path)
    assert len(faults) == 1 and "not on the template's Metal3 track" in faults[0]


def test_bias_track_shorted_to_vdd_fails(tmp_path):
    faults = route_faults(bias_cases.track_shorted_to_vdd(bias_cases.filtered()), tmp_path)
    assert faults == ["rule 4: VBN is joined to the VDD rail"]


def test_gate_fed_around_the_filter_fails(tmp_path):
    faults = route_faults(bias_cases.gate_fed_around_the_filter(bias_cases.filtered()), tmp_path)
    assert any("reaches a gate" in fault and "without passing a filter resistor" in fault for fault in faults)


def test_bias_without_a_filter_resistor_fails(tmp_path):
    faults = route_faults(bias_cases.no_filter(bias_cases.filtered()), tmp_path)
    assert faults == ["rule 4: VBN reaches no filter resistor"]


def test_bias_route_of_a_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(hardening.CheckError):
        hardening.bias_route(tmp_path / "absent.gds", bias_cases.NUMBERS)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbage" * 10)
    with pytest.raises(hardening.CheckError):
        hardening.bias_route(garbled, bias_cases.NUMBERS)


def test_missing_template_numbers_fail(tmp_path):
    with pytest.raises(hardening.CheckError, match="template numbers"):
        hardening.template(tmp_path / "absent.json")
