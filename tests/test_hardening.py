import os
from pathlib import Path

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


@pytest.mark.parametrize("bottom, tie", [(cases.PTAP_BOTTOM, "ptap1"), (cases.NTAP_BOTTOM, "ntap1")])
def test_ring_sides_meeting_at_one_point_fail(tmp_path, bottom, tie):
    faults = faults_of(cases.left_side_at_corner(cases.pair(), bottom, 0), tmp_path)
    assert len(faults) == 1 and f"lies in no hole of a closed {tie} ring" in faults[0]


@pytest.mark.parametrize("bottom, tie", [(cases.PTAP_BOTTOM, "ptap1"), (cases.NTAP_BOTTOM, "ntap1")])
def test_ring_sides_one_unit_apart_at_a_corner_fail(tmp_path, bottom, tie):
    faults = faults_of(cases.left_side_at_corner(cases.pair(), bottom, -1), tmp_path)
    assert len(faults) == 1 and f"lies in no hole of a closed {tie} ring" in faults[0]


@pytest.mark.parametrize("bottom", [cases.PTAP_BOTTOM, cases.NTAP_BOTTOM])
def test_ring_sides_overlapping_by_one_unit_pass(tmp_path, bottom):
    assert faults_of(cases.left_side_at_corner(cases.pair(), bottom, 1), tmp_path) == []


@pytest.mark.parametrize("bottom", [cases.PTAP_BOTTOM, cases.NTAP_BOTTOM])
def test_ring_sides_sharing_an_edge_of_one_unit_pass(tmp_path, bottom):
    assert faults_of(cases.left_side_abutting(cases.pair(), bottom, 1), tmp_path) == []


def test_gate_with_a_jog_fails(tmp_path):
    faults = faults_of(cases.gate_jog(cases.pair()), tmp_path)
    assert len(faults) == 1 and faults[0].startswith("rule 3")


def test_device_outside_any_ring_fails(tmp_path):
    faults = faults_of(cases.device_outside(cases.pair()), tmp_path, nmos=2)
    assert len(faults) == 1 and "lies in no hole" in faults[0]


def test_gate_count_other_than_the_cdl_fails(tmp_path):
    faults = faults_of(cases.pair(), tmp_path, nmos=2)
    assert len(faults) == 1 and "the CDL 2 and 1" in faults[0]


def test_a_cell_without_devices_passes_only_where_the_cdl_has_none(tmp_path):
    assert faults_of(cases.filler(), tmp_path, nmos=0, pmos=0) == []
    assert faults_of(cases.filler(), tmp_path, nmos=1, pmos=0) == ["the GDS has 0 NMOS and 0 PMOS gates, the CDL 1 and 0"]
    # A device drawn into it is counted, and its missing ring is named
    shapes = cases.filler()
    shapes[cases.ACTIV] = [(100, 700, 400, 1300)]
    shapes[cases.GATPOLY] = [(185, 500, 315, 1500)]
    faults = faults_of(shapes, tmp_path, nmos=0, pmos=0)
    assert len(faults) == 2 and faults[0] == "the GDS has 1 NMOS and 0 PMOS gates, the CDL 0 and 0" and "closed ptap1 ring" in faults[1]


def test_a_layout_with_no_shape_to_read_fails(tmp_path):
    faults = faults_of({cases.ACTIV: []}, tmp_path, nmos=0, pmos=0)
    assert len(faults) == 1 and "no shape on any layer that the check reads" in faults[0]


def test_a_configured_cell_without_devices_says_so(capsys):
    assert hardening.main(["eph_fill", "eph_inv_x1"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "PASS eph_fill: no device in the GDS and none in the CDL, so rules 1 and 3 have nothing to hold",
        "PASS eph_inv_x1: rules 1 and 3 hold"]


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
    assert len(faults) == 2 and "not on the template's Metal3 track" in faults[0]
    assert faults[1] == "rule 4: VBN reaches no filter resistor"


def test_bias_track_shorted_to_vdd_fails(tmp_path):
    faults = route_faults(bias_cases.track_shorted_to_vdd(bias_cases.filtered()), tmp_path)
    assert faults == ["rule 4: VBN is joined to the VDD rail"]


def test_metal3_strap_to_vdd_names_the_track_and_the_short(tmp_path):
    faults = route_faults(bias_cases.metal3_strap_to_vdd(bias_cases.filtered()), tmp_path)
    assert len(faults) == 2 and "not on the template's Metal3 track" in faults[0]
    assert faults[1] == "rule 4: VBN is joined to the VDD rail"


@pytest.mark.parametrize("top", [bias_cases.METAL4, bias_cases.METAL5, bias_cases.TOPMETAL1, bias_cases.TOPMETAL2])
def test_bias_taken_over_an_upper_metal_to_vdd_fails(tmp_path, top):
    faults = route_faults(bias_cases.over_the_top(bias_cases.filtered(), top), tmp_path)
    assert faults == ["rule 4: VBN is joined to the VDD rail"]


@pytest.mark.parametrize("top", [bias_cases.METAL4, bias_cases.TOPMETAL2])
def test_gate_fed_over_an_upper_metal_fails(tmp_path, top):
    case = bias_cases.over_the_top(bias_cases.filtered(), top, x=3520, down=(1905, 2095))
    faults = route_faults(case, tmp_path)
    assert len(faults) == 1 and "reaches a gate" in faults[0] and "without passing a filter resistor" in faults[0]


def test_upper_metal_beside_the_track_passes(tmp_path):
    shapes, labels = bias_cases.filtered()
    shapes[bias_cases.METAL4] = [(3850, 3100, 4150, 6000)]
    shapes[bias_cases.VIA3] = [(3905, 5755, 4095, 5945)]
    assert route_faults((shapes, labels), tmp_path) == []


def test_traced_metals_and_vias_are_the_kits():
    kit_map = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
    drawn = {}
    for line in kit_map.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and not line.startswith("#") and ("NET" in words[1].split(",") or words[1] == "VIA"):
            drawn[words[0]] = (int(words[2]), int(words[3]))
    names = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
             "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
    assert set(drawn) == set(names)
    assert hardening.STACK == tuple(drawn[name] for name in names)
    assert hardening.STACK_NAMES == tuple(names)


# Track position: the template's box, and up to one Via2 pad end cap beyond it in y
@pytest.mark.parametrize("box", [(105, 2840, 4695, 3040), (105, 2790, 4695, 3090)])
def test_track_within_its_band_passes(tmp_path, box):
    assert route_faults(bias_cases.track_at(bias_cases.filtered(), box), tmp_path) == []


@pytest.mark.parametrize("box", [(105, 2789, 4695, 3040), (105, 2840, 4695, 3091), (106, 2840, 4695, 3040),
                                 (105, 2840, 4694, 3040), (104, 2840, 4695, 3040), (105, 2840, 4696, 3040),
                                 (105, 2841, 4695, 3040), (105, 2840, 4695, 3039)])
def test_track_one_unit_off_its_band_fails(tmp_path, box):
    faults = route_faults(bias_cases.track_at(bias_cases.filtered(), box), tmp_path)
    assert len(faults) == 1 and "not on the template's Metal3 track" in faults[0]


def test_two_vbn_labels_fail_and_both_shapes_are_traced(tmp_path):
    shapes, labels = bias_cases.metal3_strap_to_vdd(bias_cases.filtered())
    shapes[bias_cases.METAL3] = [(105, 2840, 4695, 3040), (3950, 3500, 4150, 5950)]
    labels[bias_cases.METAL3_TEXT].append(("VBN", 4050, 4000))
    faults = route_faults((shapes, labels), tmp_path)
    assert faults[0] == "rule 4: 2 VBN labels on Metal3, not one"
    assert "not on the template's Metal3 track" in faults[1]
    assert faults[2:] == ["rule 4: VBN is joined to the VDD rail"]


def test_no_vbn_label_fails(tmp_path):
    shapes, labels = bias_cases.filtered()
    labels[bias_cases.METAL3_TEXT] = []
    assert route_faults((shapes, labels), tmp_path) == ["rule 4: 0 VBN labels on Metal3, not one"]


def test_vbn_label_off_metal3_fails(tmp_path):
    shapes, labels = bias_cases.filtered()
    labels[bias_cases.METAL3_TEXT] = [("VBN", 2400, 2000)]
    faults = route_faults((shapes, labels), tmp_path)
    assert faults[0] == "rule 4: the VBN label at (2.400, 2.000) um lies on no Metal3 shape"
    assert "not on the template's Metal3 track" in faults[1] and faults[2:] == ["rule 4: VBN reaches no filter resistor"]


@pytest.mark.parametrize("rail", ["VDD", "VSS"])
def test_rail_without_a_label_on_metal1_fails(tmp_path, rail):
    shapes, labels = bias_cases.filtered()
    labels[bias_cases.METAL1_TEXT] = [label for label in labels[bias_cases.METAL1_TEXT] if label[0] != rail]
    faults = route_faults((shapes, labels), tmp_path)
    assert faults == [f"rule 4: the {rail} rail has no label on a Metal1 shape, so a join to it cannot be judged"]


def test_missing_cell_boundary_fails(tmp_path):
    shapes, labels = bias_cases.filtered()
    del shapes[bias_cases.BOUNDARY]
    assert route_faults((shapes, labels), tmp_path) == ["rule 4: no cell boundary on 189/4, so the VBN track cannot be placed"]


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


# Template numbers, from the row template's document

def test_template_numbers_come_from_the_document():
    assert hardening.template() == bias_cases.NUMBERS


def test_template_numbers_of_a_written_document(tmp_path):
    numbers = hardening.template(bias_cases.template_doc(tmp_path / "template.rst"))
    assert numbers == bias_cases.NUMBERS


def test_track_off_the_documented_centre_fails(tmp_path):
    rows = {"Centre": "y = 2.945 um", "Width": "0.20 um", "End gap": "0.105 um"}
    numbers = hardening.template(bias_cases.template_doc(tmp_path / "template.rst", rows))
    faults = hardening.bias_route(bias_cases.write(bias_cases.filtered(), tmp_path / "case.gds"), numbers)
    assert len(faults) == 1 and "not on the template's Metal3 track" in faults[0]


def test_missing_template_document_fails(tmp_path):
    with pytest.raises(hardening.TemplateError, match="track numbers cannot be read"):
        hardening.template(tmp_path / "absent.rst")


@pytest.mark.parametrize("item", ["Centre", "Width", "End gap"])
def test_template_without_a_row_fails(tmp_path, item):
    rows = {"Centre": "y = 2.94 um", "Width": "0.20 um", "End gap": "0.105 um"}
    del rows[item]
    with pytest.raises(hardening.TemplateError, match=f"the table has no {item} row"):
        hardening.template(bias_cases.template_doc(tmp_path / "template.rst", rows))


@pytest.mark.parametrize("value, reason", [("y = two um", "holds no length in um"), ("2.94", "holds no length in um"),
                                           ("", "holds no length in um"), ("2.94 mm", "holds no length in um"),
                                           ("y = 2.9405 um", "not a whole number of nm")])
def test_garbled_centre_fails(tmp_path, value, reason):
    rows = {"Centre": value, "Width": "0.20 um", "End gap": "0.105 um"}
    with pytest.raises(hardening.TemplateError, match=reason):
        hardening.template(bias_cases.template_doc(tmp_path / "template.rst", rows))


def test_zero_width_fails_and_one_nm_passes(tmp_path):
    rows = {"Centre": "y = 2.94 um", "Width": "0.001 um", "End gap": "0.105 um"}
    assert hardening.template(bias_cases.template_doc(tmp_path / "template.rst", rows))["vbn_width_nm"] == 1
    rows["Width"] = "0 um"
    with pytest.raises(hardening.TemplateError, match="no positive width"):
        hardening.template(bias_cases.template_doc(tmp_path / "template.rst", rows))


def test_template_without_its_section_or_table_fails(tmp_path):
    with pytest.raises(hardening.TemplateError, match="0 sections titled Bias track"):
        hardening.template(bias_cases.template_doc(tmp_path / "template.rst", title="Bias rail"))
    path = tmp_path / "bare.rst"
    path.write_text("Bias track\n----------\n\nCentre y = 2.94 um.\n")
    with pytest.raises(hardening.TemplateError, match="no table"):
        hardening.template(path)


def test_template_with_a_row_twice_fails(tmp_path):
    path = bias_cases.template_doc(tmp_path / "template.rst")
    text = path.read_text().replace("Width         0.20 um", "Width         0.20 um\nWidth         0.30 um")
    path.write_text(text)
    with pytest.raises(hardening.TemplateError, match="two Width rows"):
        hardening.template(path)
