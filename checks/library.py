"""The cells that the sign-off configuration lists, and where their views lie."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "eph.toml"


def _config(path=CONFIG):
    return tomllib.loads(Path(path).read_text())


def cells(path=CONFIG):
    """Every configured cell, in the order of [library] and then [[cell]]."""
    config = _config(path)
    names = list(config.get("library", {}).get("cells", []))
    names += [cell["name"] for cell in config.get("cell", []) if cell["name"] not in names]
    if not names:
        raise ValueError(f"{path} configures no cell")
    return names


def view(cell, key, path=CONFIG, index=None):
    """The path of one view of a cell, from [[cell]] or else [library]. A list of paths needs the index of one."""
    config = _config(path)
    own = next((entry for entry in config.get("cell", []) if entry["name"] == cell), {})
    pattern = own.get(key, config.get("library", {}).get(key))
    if isinstance(pattern, list):
        pattern = pattern[index] if index is not None and index < len(pattern) else None
    if not pattern:
        raise ValueError(f"{path} gives no {key} for {cell}")
    return ROOT / pattern.replace("{cell}", cell)


def read_gds(path, error):
    """A KLayout layout of one GDS file and its single top cell, raising error with the reason otherwise."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as reason:
        raise error(f"{path}: KLayout cannot read it: {reason}") from None
    top = layout.top_cell()
    if top is None:
        raise error(f"{path}: no single top cell")
    return layout, top


VIEWS = (".cpp", ".cdl", ".v", ".toml")


def folder_faults(listed, generated, folder=ROOT / "cells"):
    """Faults between the configured list of cells, the folders under cells/ and the cells that the generator
    builds: every listed cell has one folder with its four files, and nothing else is there or built."""
    faults = []
    folder = Path(folder)
    if not folder.is_dir():
        return [f"{folder}: no such folder"]
    present = sorted(path.name for path in folder.iterdir())
    for name in present:
        if name not in listed:
            faults.append(f"{folder / name} is not in the configured list of cells")
    for name in listed:
        for view in VIEWS:
            path = folder / name / f"{name}{view}"
            if not path.is_file():
                faults.append(f"{path}: no such file")
        if name not in generated:
            faults.append(f"the generator builds no {name}")
    for name in generated:
        if name not in listed:
            faults.append(f"the generator builds {name}, which is not in the configured list of cells")
    if len(set(listed)) != len(listed):
        faults.append("the configured list of cells names a cell twice")
    return faults
