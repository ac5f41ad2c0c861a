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
