"""Every configured cell's GDS, record by record and through two readers."""

import pytest

from checks import library
from checks.gds_readers import ReaderError, gdstk_counts, klayout_counts
from checks.gds_records import RecordError, check_file

CELLS = library.cells()


@pytest.mark.parametrize("cell", CELLS)
def test_records(cell):
    check_file(library.view(cell, "layout"))


@pytest.mark.parametrize("cell", CELLS)
def test_readers_agree(cell):
    path = library.view(cell, "layout")
    assert path.is_file(), f"{cell}: no GDS at {path}"
    by_klayout, by_gdstk = klayout_counts(path), gdstk_counts(path)
    assert by_klayout, f"{cell}: KLayout finds no polygon"
    assert by_klayout == by_gdstk, f"{cell}: polygons per layer differ, KLayout {dict(by_klayout)}, gdstk {dict(by_gdstk)}"


def test_a_reader_that_raises_is_named(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02")
    with pytest.raises(ReaderError, match="klayout.db could not read"):
        klayout_counts(path)
    with pytest.raises(ReaderError, match="gdstk could not read"):
        gdstk_counts(path)


def test_a_configured_cell_without_gds_fails(tmp_path):
    config = tmp_path / "eph.toml"
    config.write_text('[library]\ncells = ["nocell"]\nlayout = "build/gds/{cell}.gds"\n')
    cell = library.cells(config)[0]
    with pytest.raises(RecordError, match="no such GDS file"):
        check_file(library.view(cell, "layout", config))
