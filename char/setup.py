"""Corners, cells and the lines that load the kit's models, as char/ and its
benches take them from the sign-off configuration."""

import dataclasses
import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "eph.toml"
CELLS = ROOT / "cells"
KIT_CELLS = Path(__file__).resolve().parent / "kit_cells.toml"

# Delay and slew grid: 5 input slews (ns) by 5 loads (pF). The second slew is
# the one at which pin capacitance is taken, as signoff takes it.
SLEWS_NS = (0.01, 0.05, 0.15, 0.4, 1.0)
LOADS_PF = (0.0005, 0.004, 0.012, 0.03, 0.07)
CAPACITANCE_SLEW = 1
CAPACITANCE_LOAD = 0

# Thresholds as shares of the swing
INPUT_THRESHOLD = 0.5
OUTPUT_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str

    @property
    def library(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"eph_{self.name}_{volts}V_{temp}C"


def _merged_config(path=CONFIG):
    config = tomllib.loads(Path(path).read_text())
    corners = {}
    for included in [config.get("include")] if isinstance(config.get("include"), str) else config.get("include", []):
        for entry in tomllib.loads((ROOT / included).read_text()).get("corner", []):
            corners.setdefault(entry["name"], {}).update(entry)
    for entry in config.get("corner", []):
        corners.setdefault(entry["name"], {}).update(entry)
    return config, corners


def corners(path=CONFIG):
    _, found = _merged_config(path)
    if not found:
        raise ValueError(f"{path} names no corner")
    return [Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ"))
            for name, entry in found.items()]


def corner(name, path=CONFIG):
    found = [entry for entry in corners(path) if entry.name == name]
    if not found:
        raise ValueError(f"{path} names no corner {name}")
    return found[0]


def cells(config=CONFIG, folder=CELLS, kit=KIT_CELLS):
    """char/'s cell descriptions, with the fixture, input levels and legal states of the sign-off configuration.
    Each cell of the configuration's [library] describes itself in NAME.toml of its folder, and the kit cells
    of the comparison follow, marked kit."""
    listed = tomllib.loads(Path(config).read_text()).get("library", {}).get("cells", [])
    if not listed:
        raise ValueError(f"{config} lists no cell")
    described = {}
    for name in listed:
        path = Path(folder) / name / f"{name}.toml"
        if not path.is_file():
            raise ValueError(f"{path}: no such file, and every listed cell needs one")
        described[name] = _description(path)
    for name, description in _description(kit).items():
        described[name] = {**description, "kit": True}
    unsettled = [name for name, description in described.items() if not isinstance(description.get("dont_use"), bool)]
    if unsettled:
        raise ValueError(f"{', '.join(unsettled)} must say dont_use = true or false")
    for entry in tomllib.loads(Path(config).read_text()).get("cell", []):
        description = described.get(entry["name"])
        if description is None:
            continue
        if "fixture" in entry:
            lines = entry["fixture"].splitlines()
            description["fixture"] = lines
            description["fixture_cells"] = [line.split()[-1] for line in lines if line[:1] in "Xx"]
        inputs = description.get("inputs", [])
        description["input_levels"] = {pin: tuple(pair) for pin, pair in entry.get("levels", {}).items() if pin in inputs}
        if "legal" in entry:
            description["complements"] = complements(entry["legal"])
    return described


def _description(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None


def level(expression, vdd):
    """Volts of a level as the sign-off configuration writes it: a number, vdd, or vdd plus or minus a number."""
    found = re.fullmatch(r"\s*(?:(vdd)\s*(?:([-+])\s*(\d+(?:\.\d*)?))?|(\d+(?:\.\d*)?))\s*", str(expression))
    if not found:
        raise ValueError(f"cannot read the level {expression!r}")
    if found[4] is not None:
        return float(found[4])
    offset = float(found[3] or 0)
    return vdd - offset if found[2] == "-" else vdd + offset


def complements(legal):
    """[(a, b)] of a legal expression that is a conjunction of exclusive pairs, such as 'INP ^ INN'."""
    terms = [term.strip().strip("()").strip() for term in legal.split("&")]
    pairs = [re.fullmatch(r"(\w+)\s*\^\s*(\w+)", term) for term in terms]
    if not all(pairs):
        raise ValueError(f"cannot read the legal states {legal!r}: char/ takes only pairs such as 'A ^ B' joined by &")
    return [(pair[1], pair[2]) for pair in pairs]


def model_lines(corner):
    """The kit's MOS, resistor and capacitor models of one corner, as signoff loads them."""
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    return [f".lib {folder}/cornerMOSlv.lib mos_{corner.process}",
            f".lib {folder}/cornerRES.lib res_{corner.res}",
            f".lib {folder}/cornerCAP.lib cap_{corner.cap}"]


def conditions(corner):
    """Models, temperature and the vdd parameter of one corner."""
    return [*model_lines(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def spiceinit():
    """ngspice start-up lines: one thread and the kit's compiled models."""
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    models = sorted(folder.glob("*.osdi"))
    if not models:
        raise FileNotFoundError(f"no compiled models in {folder}")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in models)]) + "\n"


KIT_LEF = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def size_um(cell):
    """(width, height) from our committed LEF, or from the kit's for a kit cell."""
    ours = ROOT / "lef" / f"{cell}.lef"
    text = ours.read_text() if ours.is_file() else Path(os.path.expandvars(KIT_LEF)).read_text()
    words = text.split(f"MACRO {cell}\n", 1)[-1].split()
    if f"MACRO {cell}\n" not in text or "SIZE" not in words:
        raise ValueError(f"no MACRO {cell} with a SIZE in {ours if ours.is_file() else KIT_LEF}")
    at = words.index("SIZE")
    return float(words[at + 1]), float(words[at + 3])


def area_um2(cell):
    width, height = size_um(cell)
    return round(width * height, 4)


def ports(netlist, cell):
    """Port order of the cell's .subckt line in an extracted netlist."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"{netlist} has no .subckt {cell}")
