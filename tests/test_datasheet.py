"""Datasheet pages of cells without inputs or without devices."""

import klayout.db as db
import pytest

from cases import signoff_runs
from char import datasheet, measured, setup

CORNERS = setup.corners()
LIBRARIES = {corner.name: setup.ROOT / "lib" / f"{corner.library}.lib" for corner in CORNERS}


def test_a_filler_page_names_what_it_draws():
    # No row of the specification names a filler, so the page needs no signoff run
    text = datasheet.page("eph_fill", CORNERS, LIBRARIES, None)
    assert "| 0.48 um | 5.88 um | 1 | 2.822 um2 |" in text
    assert "Function: none, the cell has no logic." in text
    assert "None. The layout draws Metal1, pSD and NWell only." in text
    assert "## Timing" not in text and "| tt (tt, 1.2 V, 25 C) | 0 uW | one state, no inputs |" in text


def test_a_tie_page_gives_its_constants_devices_and_static_power():
    text = datasheet.page("eph_tie", CORNERS, LIBRARIES, None)
    assert "Function: `HI = 1`, `LO = 0`." in text
    assert "| HI | output | signal |  |  |" in text and "| LO | output | signal |  |  |" in text
    assert len([line for line in text.splitlines() if line.startswith("| M")]) == 4
    assert "## Timing" not in text and "one state, no inputs" in text


def test_a_page_of_a_cell_that_a_row_names_needs_a_run():
    with pytest.raises(measured.MeasuredError, match="names eph_c2m_x1, and no signoff run"):
        datasheet.page("eph_c2m_x1", CORNERS, LIBRARIES, None)


def test_the_c2m_page_gives_the_drive_of_a_ahead_of_its_rows(tmp_path):
    logs = {"c2m/tt": "tail_min_v = 0.36\n", "c2m/ss": "tail_min_v = 0.28\n"}
    _, folder = signoff_runs.write(tmp_path, logs=logs)
    text = datasheet.page("eph_c2m_x1", CORNERS, LIBRARIES, measured.load(folder))
    section = text.split("## Specification", 1)[1]
    drive = ("The c2m rows drive A with an ideal 0.05 ns ramp (20 to 80 %). "
             "Driven by a CMOS cell such as eph_buf_x2, A gives a larger c2m_dcd.")
    assert drive in section and section.index(drive) < section.index("| c2m_dcd |")
    assert drive not in datasheet.page("eph_tie", CORNERS, LIBRARIES, None)


def test_drawn_layers_of_a_written_layout(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("probe")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, -220, 480, 220))
    cell.shapes(layout.layer(31, 0)).insert(db.Box(-240, 2940, 720, 6270))
    cell.shapes(layout.layer(1, 0))  # a layer without shapes is not drawn
    layout.write(str(tmp_path / "probe.gds"))
    assert datasheet.drawn_layers("probe", tmp_path / "probe.gds") == ["Metal1", "NWell"]
    with pytest.raises(measured.MeasuredError, match="no "):
        datasheet.drawn_layers("probe", tmp_path / "absent.gds")
