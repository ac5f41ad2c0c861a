"""Our fillers as a block user places them: OpenROAD's filler_placement after
taps and detailed placement, and every site of every row filled."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from char import liberty, setup
from test_block_user import LEF, TAP_DISTANCE_UM, messages

CASES = Path(__file__).resolve().parent / "cases"
FILLERS = {"eph_fill": 0.48, "eph_fill_2": 0.96, "eph_fill_4": 1.92}


def fill(fillers, verilog=CASES / "block_cells.v"):
    """OpenROAD's output for block_fill.tcl with these filler masters, or none for an empty string."""
    assert shutil.which("openroad"), "openroad is not on PATH"
    environment = dict(os.environ, EPH_LEF=" ".join(str(path) for path in sorted(LEF.glob("*.lef"))), EPH_LEF_DIR=str(LEF),
                       EPH_VERILOG=str(verilog), EPH_TAP_DISTANCE=f"{TAP_DISTANCE_UM:g}", EPH_FILLERS=fillers)
    run = subprocess.run(["openroad", "-no_init", "-exit", str(CASES / "block_fill.tcl")], env=environment,
                         capture_output=True, text=True, timeout=300)
    return run.returncode, run.stdout + run.stderr


def empty_sites(output):
    """{row: (empty sites, remainder in database units)} of the EMPTY lines."""
    rows = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["EMPTY"]:
            if len(words) != 4:
                raise ValueError(f"an EMPTY line without a row and two counts: {line}")
            rows[words[1]] = (int(words[2]), int(words[3]))
    if not rows:
        raise ValueError("OpenROAD printed no row")
    return rows


def masters(output):
    return {words[1]: int(words[2]) for words in (line.split() for line in output.splitlines()) if words[:1] == ["MASTER_COUNT"]}


def test_the_fillers_fill_every_site_of_every_row():
    code, output = fill("eph_fill*")
    assert code == 0 and "FILLED" in output.splitlines(), output[-3000:]
    assert messages(output) == [], messages(output)
    assert re.search(r"\[INFO DPL-0001\] Placed \d+ filler instances", output), output[-3000:]
    rows = empty_sites(output)
    assert len(rows) == 4 and all(found == (0, 0) for found in rows.values()), rows
    used = masters(output)
    assert set(FILLERS) <= set(used), used


def test_without_fillers_the_rows_keep_empty_sites():
    code, output = fill("")
    assert code == 0 and "FILLED" in output.splitlines(), output[-3000:]
    rows = empty_sites(output)
    assert len(rows) == 4 and all(sites > 0 and remainder == 0 for sites, remainder in rows.values()), rows
    assert not set(masters(output)) & set(FILLERS)


def test_a_missing_or_garbled_row_count_fails():
    assert empty_sites("EMPTY ROW_0 3 0\nEMPTY ROW_1 0 0\n") == {"ROW_0": (3, 0), "ROW_1": (0, 0)}
    for text in ("", "EMPTY ROW_0 3\n", "EMPTY ROW_0 x 0\n"):
        with pytest.raises(ValueError):
            empty_sites(text)


@pytest.mark.parametrize("cell, width", FILLERS.items())
def test_each_filler_is_a_physical_spacer_of_its_width(cell, width):
    text = (LEF / f"{cell}.lef").read_text()
    macro = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}\n", text, re.S | re.M)[1]
    assert "CLASS CORE SPACER ;" in macro and f"SIZE {width:g} BY 5.88 ;" in macro
    assert re.findall(r"^  PIN (\S+)", macro, re.M) == ["VDD", "VSS"] and "OBS" not in macro
    description = setup.cells()[cell]
    assert description["physical"] is True and description["dont_use"] is True
    for path in sorted((setup.ROOT / "lib").glob("eph_*.lib")):
        group = liberty.read(path).one("cell", cell)
        assert group.attributes.get("dont_use") == "true" and group.attributes.get("dont_touch") == "true", path
        assert not group.all("pin") and group.number("area") == pytest.approx(width * 5.88), path
