"""Yosys and its abc on our Liberty, beside the kit's Liberty of the same corner."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from char import liberty, setup

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
CRASH = re.compile(r"ABC failed with status|Assertion .* failed|Segmentation fault|core dumped")


def ours():
    found = sorted((ROOT / "lib").glob("eph_*.lib"))
    assert len(found) == 2, f"expected the tt and ss Liberty in lib/, found {found}"
    return found


def kit_of(path):
    """The kit's Liberty of the same voltage and temperature, such as 1p20V_25C."""
    conditions = re.fullmatch(r"eph_[a-z]+_(\w+)\.lib", path.name)[1]
    found = list(KIT_LIB.glob(f"sg13g2_stdcell_*_{conditions}.lib"))
    assert len(found) == 1, f"no single kit Liberty for {conditions} in {KIT_LIB}: {found}"
    return found[0]


def synthesise(tmp_path, libraries, abc_options=""):
    """(exit code, log, {cell type: count}) of Yosys on the inverters and buffers."""
    assert shutil.which("yosys"), "yosys is not on PATH"
    netlist = tmp_path / "mapped.json"
    liberties = " ".join(f"-liberty {path}" for path in libraries)
    script = (f"read_verilog {CASES / 'inverters_buffers.v'}; synth -top inverters_buffers; "
              f"abc {liberties} {abc_options}; opt_clean; write_json {netlist}")
    run = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    log = run.stdout + run.stderr
    used = {}
    if run.returncode == 0:
        for cell in json.loads(netlist.read_text())["modules"]["inverters_buffers"]["cells"].values():
            used[cell["type"]] = used.get(cell["type"], 0) + 1
    return run.returncode, log, used


def dont_use(path):
    return {cell.name for cell in liberty.read(path).all("cell") if cell.attributes.get("dont_use") == "true"}


def test_liberty_dont_use_follows_cells_toml():
    described = {name: entry for name, entry in setup.cells().items() if not entry.get("kit")}
    for path in ours():
        cells = {cell.name for cell in liberty.read(path).all("cell")}
        assert cells == set(described), path
        assert dont_use(path) == {name for name, entry in described.items() if entry["dont_use"]}, path


def test_cells_that_synthesis_must_not_pick_are_dont_use():
    for name, entry in setup.cells().items():
        if entry.get("physical") or entry.get("analog_inputs") or entry.get("analog_outputs") or entry.get("cml_outputs"):
            assert entry["dont_use"], f"{name} has no logic that synthesis may use"
    assert setup.cells()["eph_inv_x1"]["dont_use"] is False


@pytest.mark.parametrize("script", ["", "-script +strash;map"])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_abc_maps_onto_our_inverter_and_nothing_dont_use(tmp_path, corner, script):
    # With the kit's inverters out of the way, abc must take ours or a CML cell
    # that also inverts
    path = next(path for path in ours() if path.name.startswith(f"eph_{corner}_"))
    code, log, used = synthesise(tmp_path, [kit_of(path), path], f"{script} -dont_use sg13g2_inv_*")
    assert code == 0 and not CRASH.search(log), log[-3000:]
    assert used == {"eph_inv_x1": 2}, used
    assert not set(used) & dont_use(path)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_abc_maps_onto_our_large_inverter_when_it_is_the_only_one(tmp_path, corner):
    # abc takes the smallest inverter, so eph_inv_x4 is used only with
    # eph_inv_x1 and the kit's inverters out of the way
    path = next(path for path in ours() if path.name.startswith(f"eph_{corner}_"))
    code, log, used = synthesise(tmp_path, [kit_of(path), path], "-dont_use sg13g2_inv_* -dont_use eph_inv_x1")
    assert code == 0 and not CRASH.search(log), log[-3000:]
    assert used == {"eph_inv_x4": 2}, used


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_abc_with_the_kit_picks_no_cell_of_ours_that_is_dont_use(tmp_path, corner):
    path = next(path for path in ours() if path.name.startswith(f"eph_{corner}_"))
    code, log, used = synthesise(tmp_path, [kit_of(path), path])
    assert code == 0 and not CRASH.search(log), log[-3000:]
    assert sum(used.values()) == 2 and not set(used) & dont_use(path), used


def usable_functions(path):
    """The output functions of the cells that synthesis may pick, one for each gate class of abc."""
    return {pin.attributes["function"] for cell in liberty.read(path).all("cell") if cell.attributes.get("dont_use") != "true"
            for pin in cell.all("pin") if "function" in pin.attributes}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_constants_map_onto_eph_tie(tmp_path, corner):
    # The cell types come from our Liberty, and check -assert fails on any cell that it does not describe
    path = next(path for path in ours() if path.name.startswith(f"eph_{corner}_"))
    tie = liberty.read(path).one("cell", "eph_tie")
    assert {pin.name: pin.attributes["function"] for pin in tie.all("pin")} == {"HI": "1", "LO": "0"}
    netlist = tmp_path / "mapped.json"
    script = (f"read_liberty -lib {path}; read_verilog {CASES / 'constants.v'}; synth -top constants; "
              f"abc -liberty {kit_of(path)} -liberty {path} -dont_use sg13g2_inv_*; "
              "hilomap -singleton -hicell eph_tie HI -locell eph_tie LO; opt_clean; check -assert; "
              f"write_json {netlist}")
    run = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert run.returncode == 0 and not CRASH.search(run.stdout + run.stderr), (run.stdout + run.stderr)[-3000:]
    cells = json.loads(netlist.read_text())["modules"]["constants"]["cells"].values()
    ties = sorted(tuple(cell["connections"]) for cell in cells if cell["type"] == "eph_tie")
    assert ties == [("HI",), ("LO",)], ties
    assert sorted(cell["type"] for cell in cells) == ["eph_inv_x1", "eph_tie", "eph_tie"]
    assert not {cell["type"] for cell in cells} & dont_use(path)


def test_our_liberty_alone_maps_inverters_and_buffers(tmp_path):
    # abc's read_lib takes a library of at least three gate classes. Our usable
    # cells make four, an inverter, a buffer and the two constants of eph_tie.
    for path in ours():
        assert usable_functions(path) == {"!A", "A", "0", "1"}
        code, log, used = synthesise(tmp_path, [path])
        assert code == 0 and not CRASH.search(log), log[-3000:]
        assert used == {"eph_inv_x1": 2}, used


def test_our_liberty_without_the_tie_is_refused(tmp_path):
    # A copy with eph_tie dont_use keeps two classes, which read_lib refuses
    for path in ours():
        planted = tmp_path / path.name
        text = path.read_text()
        start = text.index("  cell (eph_tie) {")
        opening = "  cell (eph_tie) {\n"
        planted.write_text(text[:start] + text[start:].replace(opening, opening + "    dont_use : true;\n", 1))
        assert usable_functions(planted) == {"!A", "A"}
        code, log, used = synthesise(tmp_path, [planted])
        assert code != 0 and not CRASH.search(log), log[-3000:]
        assert "Library with only 2 cell classes cannot be used" in log, log[-3000:]


def test_a_cml_cell_offered_to_abc_is_caught(tmp_path):
    # eph_m2c_x1 without dont_use, as the Liberty was: abc's map asserts on VBN,
    # an input with no timing arc
    path = next(path for path in ours() if path.name.startswith("eph_tt_"))
    planted = tmp_path / path.name
    text = path.read_text()
    start = text.index("  cell (eph_m2c_x1) {")
    planted.write_text(text[:start] + text[start:].replace("    dont_use : true;\n", "", 1))
    assert "eph_m2c_x1" not in dont_use(planted)
    code, log, used = synthesise(tmp_path, [kit_of(path), planted], "-script +strash;map -dont_use sg13g2_inv_*")
    assert code != 0 and CRASH.search(log), log[-3000:]
