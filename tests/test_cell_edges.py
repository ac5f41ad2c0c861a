"""No via or metal of a cell past its top or bottom edge, Metal1 rails aside, nor in the power grid's via band."""

import pytest

from cases import edge_layouts as cases
from checks import cell_edges, library
from checks.cell_edges import EdgeError, violations


@pytest.mark.parametrize("cell", library.cells())
def test_configured_cell(cell):
    assert cell_edges.check_cell(cell) == []


def test_rails_pass(tmp_path):
    assert violations(cases.write(tmp_path / "rails.gds", cases.rails())) == []


@pytest.mark.parametrize("kind", cases.KINDS)
@pytest.mark.parametrize("edge", ["top", "bottom"])
def test_one_dbu_past_an_edge_fails(tmp_path, kind, edge):
    place = cases.at_top if edge == "top" else cases.at_bottom
    past = cases.write(tmp_path / "past.gds", cases.rails() + place(cases.KINDS[kind], 1))
    found = violations(past)
    assert len(found) == 1 and f"past the {edge} edge" in found[0] and kind.split(".")[0] in found[0]


@pytest.mark.parametrize("kind", [kind for kind in cases.KINDS if kind.split(".")[0] not in cases.BANDS])
@pytest.mark.parametrize("edge", ["top", "bottom"])
def test_on_an_edge_passes_where_no_band(tmp_path, kind, edge):
    place = cases.at_top if edge == "top" else cases.at_bottom
    assert violations(cases.write(tmp_path / "on.gds", cases.rails() + place(cases.KINDS[kind], 0))) == []


@pytest.mark.parametrize("kind", [kind for kind in cases.KINDS if kind.split(".")[0] in cases.BANDS])
@pytest.mark.parametrize("edge", ["top", "bottom"])
def test_one_dbu_into_the_band_fails(tmp_path, kind, edge):
    place = cases.at_top if edge == "top" else cases.at_bottom
    band = cases.BANDS[kind.split(".")[0]]
    outside = cases.write(tmp_path / "outside.gds", cases.rails() + place(cases.KINDS[kind], -band))
    inside = cases.write(tmp_path / "inside.gds", cases.rails() + place(cases.KINDS[kind], 1 - band))
    on_edge = cases.write(tmp_path / "on.gds", cases.rails() + place(cases.KINDS[kind], 0))
    assert violations(outside) == []
    for path in (inside, on_edge):
        found = violations(path)
        assert len(found) == 1 and f"within {band / 1000:.3f} um of the {edge} edge" in found[0] and kind.split(".")[0] in found[0]


def test_the_check_reads_the_bands_of_the_cases():
    assert {name: band for name, band in cell_edges.BAND.items() if band} == cases.BANDS


def test_metal1_across_the_cell_off_centre_fails(tmp_path):
    off = [(cases.METAL1, (0, cases.HEIGHT - 220, cases.WIDTH, cases.HEIGHT + 221))]
    assert len(violations(cases.write(tmp_path / "off.gds", cases.rails() + off))) == 1


def test_metal1_centred_but_short_of_the_cell_width_fails(tmp_path):
    short = [(cases.METAL1, (0, cases.HEIGHT - 220, cases.WIDTH - 5, cases.HEIGHT + 220))]
    found = violations(cases.write(tmp_path / "short.gds", cases.rails()[:1] + short))
    assert len(found) == 2 and "Metal1 (8/0) at (0.000, 5.660) to (1.915, 6.100) um reaches past the top edge" in found[0]
    assert found[1] == "no Metal1 rail across the whole cell, centred on its top edge"


@pytest.mark.parametrize("kept, missing", [(0, "top"), (1, "bottom")])
def test_a_missing_rail_fails(tmp_path, kept, missing):
    assert violations(cases.write(tmp_path / "one.gds", [cases.rails()[kept]])) == [
        f"no Metal1 rail across the whole cell, centred on its {missing} edge"]


def test_a_cell_of_rails_alone_passes_and_one_without_metal_fails(tmp_path):
    assert violations(cases.write(tmp_path / "rails.gds", cases.rails())) == []
    assert violations(cases.write(tmp_path / "bare.gds", [])) == [
        "no Metal1 rail across the whole cell, centred on its bottom edge", "no Metal1 rail across the whole cell, centred on its top edge"]


def test_metal1_column_into_the_rail_fails(tmp_path):
    column = [(cases.METAL1, (800, 3000, 1100, cases.HEIGHT + 1))]
    assert len(violations(cases.write(tmp_path / "column.gds", cases.rails() + column))) == 1


def test_lef_size_must_match_the_boundary(tmp_path):
    gds = cases.write(tmp_path / "cell.gds", cases.rails())
    assert violations(gds, cases.write_lef(tmp_path / "same.lef"), "edge_probe") == []
    found = violations(gds, cases.write_lef(tmp_path / "taller.lef", height_um=5.885), "edge_probe")
    assert len(found) == 1 and "LEF SIZE" in found[0]
    with pytest.raises(EdgeError, match="no MACRO"):
        violations(gds, cases.write_lef(tmp_path / "other.lef", name="nocell"), "edge_probe")
    with pytest.raises(EdgeError, match="no such LEF"):
        violations(gds, tmp_path / "missing.lef", "edge_probe")


def test_missing_boundary_fails(tmp_path):
    with pytest.raises(EdgeError, match="prBoundary"):
        violations(cases.write(tmp_path / "open.gds", cases.rails(), boundary=False))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(EdgeError, match="no such GDS"):
        violations(tmp_path / "missing.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02")
    with pytest.raises(EdgeError, match="cannot read"):
        violations(path)


def test_a_configured_cell_without_gds_fails(tmp_path):
    config = tmp_path / "eph.toml"
    config.write_text('[library]\ncells = ["nocell"]\nlayout = "build/gds/{cell}.gds"\nlef = ["lef/{cell}.lef"]\n')
    with pytest.raises(EdgeError, match="no such GDS"):
        cell_edges.check_cell("nocell", config)
