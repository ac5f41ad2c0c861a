"""Our LEF as a block user reads it into OpenROAD, with a floorplan on our site,
taps, one instance of each cell and detailed placement."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "lef"
CASES = Path(__file__).resolve().parent / "cases"

# The tap distance that the README gives, and the width of eph_cmlbias
TAP_DISTANCE_UM = 61.44
WIDEST_UM = 60.48
MESSAGE = re.compile(r"\[(WARNING|ERROR) (ODB|IFP|DPL|TAP|PPL)-(\d+)\]")


def c_order(names):
    return sorted(names)


def utf8_order(names):
    """The order of a UTF-8 locale such as en_US.UTF-8, where punctuation and case
    count only when the letters and digits tie."""
    return sorted(names, key=lambda name: (re.sub(r"[^0-9A-Za-z]", "", name).lower(), name.lower(), name))


def place(lef, distance=None, verilog=CASES / "block_cells.v", folder=LEF):
    """OpenROAD's output for the LEF files in reading order, or 'glob' for Tcl's unsorted glob."""
    assert shutil.which("openroad"), "openroad is not on PATH"
    environment = dict(os.environ, EPH_LEF=lef if lef == "glob" else " ".join(str(path) for path in lef),
                       EPH_LEF_DIR=str(folder), EPH_VERILOG=str(verilog))
    if distance is not None:
        environment["EPH_TAP_DISTANCE"] = f"{distance:g}"
    run = subprocess.run(["openroad", "-no_init", "-exit", str(CASES / "block_place.tcl")], env=environment,
                         capture_output=True, text=True, timeout=300)
    return run.returncode, run.stdout + run.stderr


def messages(output):
    return sorted({f"{kind} {tool}-{number}" for kind, tool, number in MESSAGE.findall(output)})


def row_gaps(output):
    """{row: [um between neighbouring taps]}."""
    rows = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["ROW"]:
            rows[words[1]] = [int(gap) / 1000 for gap in words[3:]]
    if not rows:
        raise AssertionError("OpenROAD printed no tap rows")
    return rows


def site_blocks(folder):
    """{file: the SITE block of the file, or None}."""
    found = {}
    for path in sorted(folder.glob("*.lef")):
        block = re.search(r"^SITE \w+\n.*?^END \w+\n", path.read_text(), re.S | re.M)
        found[path.name] = block[0] if block else None
    return found


def test_the_site_is_in_every_cell_lef_and_the_same():
    blocks = site_blocks(LEF)
    assert blocks and None not in blocks.values(), blocks
    assert len(set(blocks.values())) == 1, "OpenROAD keeps the first SITE of a name, so every copy must be the same"
    assert "SIZE 0.48 BY 5.88 ;" in next(iter(blocks.values()))


def test_a_site_that_differs_or_is_missing_is_found(tmp_path):
    for path in LEF.glob("*.lef"):
        shutil.copy(path, tmp_path)
    changed = tmp_path / "eph_tap.lef"
    changed.write_text(changed.read_text().replace("SIZE 0.48 BY 5.88 ;", "SIZE 0.96 BY 5.88 ;", 1))
    assert len(set(site_blocks(tmp_path).values())) == 2
    missing = tmp_path / "eph_inv_x1.lef"
    missing.write_text(re.sub(r"^SITE eph_core\n.*?^END eph_core\n\n", "", missing.read_text(), flags=re.S | re.M))
    assert site_blocks(tmp_path)["eph_inv_x1.lef"] is None


@pytest.mark.parametrize("order", ["c", "utf8", "reversed", "glob"])
def test_lef_loads_and_places_in_any_order(order):
    names = [path.name for path in LEF.glob("*.lef")]
    assert names, f"no LEF in {LEF}"
    files = {"c": c_order(names), "utf8": utf8_order(names), "reversed": c_order(names)[::-1], "glob": None}[order]
    code, output = place("glob" if files is None else [LEF / name for name in files])
    assert code == 0 and "PLACED" in output.splitlines(), output[-3000:]
    assert messages(output) == [], messages(output)
    masters = [line.split() for line in output.splitlines() if line.startswith("MASTER ")]
    assert sorted(words[1] for words in masters) == sorted(Path(name).stem for name in names)
    assert all(words[2:] == ["eph_core", "480", "5880"] for words in masters), masters


def test_orders_differ_where_a_locale_would():
    names = ["eph_c2m_x1.lef", "eph_cmlbias.lef", "eph_c_z.lef", "eph_C2.lef"]
    assert c_order(names) == ["eph_C2.lef", "eph_c2m_x1.lef", "eph_c_z.lef", "eph_cmlbias.lef"]
    assert utf8_order(names) == ["eph_C2.lef", "eph_c2m_x1.lef", "eph_cmlbias.lef", "eph_c_z.lef"]


def used_cells(verilog=CASES / "block_cells.v"):
    """The cells that a netlist instantiates."""
    return set(re.findall(r"^\s*(eph_\w+)\s+\w+\s*\(", Path(verilog).read_text(), re.M))


def test_a_cell_lef_read_before_any_site_fails(tmp_path):
    # The first file in C order of a cell that the block places loses its SITE
    # and is read first, as the library was before every cell file carried one.
    # A cell that the block does not place gives only the warning ODB-0186.
    for path in LEF.glob("*.lef"):
        shutil.copy(path, tmp_path)
    names = c_order(path.name for path in tmp_path.glob("*.lef"))
    used = used_cells()
    assert used and used <= {Path(name).stem for name in names}, used
    first = next(name for name in names if Path(name).stem in used)
    stripped = tmp_path / first
    stripped.write_text(re.sub(r"^SITE eph_core\n.*?^END eph_core\n\n", "", stripped.read_text(), flags=re.S | re.M))
    code, output = place([stripped] + [tmp_path / name for name in names if name != first])
    assert code != 0
    assert {"WARNING ODB-0186", "WARNING IFP-0052", "ERROR DPL-0036"} <= set(messages(output)), messages(output)


def test_the_stated_tap_distance_leaves_room_for_every_cell():
    names = sorted(LEF.glob("*.lef"))
    widths = [float(re.search(r"^MACRO \w+\n.*?^\s*SIZE ([\d.]+) BY", path.read_text(), re.M | re.S)[1]) for path in names]
    assert max(widths) == pytest.approx(WIDEST_UM)
    code, output = place([LEF / path.name for path in names], TAP_DISTANCE_UM)
    assert code == 0 and "PLACED" in output.splitlines(), output[-3000:]
    assert messages(output) == [], messages(output)
    gaps = row_gaps(output)
    assert all(gaps[row] for row in ("ROW_0", "ROW_3")), gaps
    assert min(min(found) for found in gaps.values() if found) == pytest.approx(WIDEST_UM), gaps


def test_just_under_the_stated_distance_the_edge_rows_are_too_narrow():
    # tapcell spaces the taps of the core's top and bottom rows by the distance,
    # in whole tap widths, and the rows between by twice the distance
    code, output = place(sorted(LEF.glob("*.lef")), TAP_DISTANCE_UM - 0.01)
    gaps = row_gaps(output)
    assert max(gaps["ROW_0"]) == pytest.approx(WIDEST_UM - 0.96) and max(gaps["ROW_3"]) == pytest.approx(WIDEST_UM - 0.96), gaps
    assert min(gaps["ROW_1"]) > WIDEST_UM, gaps


def test_a_tap_distance_of_20_um_leaves_no_room_for_eph_cmlbias():
    code, output = place(sorted(LEF.glob("*.lef")), 20)
    assert code != 0 and "PLACED" not in output.splitlines()
    assert "ERROR DPL-0036" in messages(output)
    failed = re.findall(r"\[INFO DPL-0035\]\s+(\S+)", output)
    assert "u_bias" in failed, failed
    assert max(max(found) for found in row_gaps(output).values() if found) < WIDEST_UM
