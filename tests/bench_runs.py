"""Runs a bench deck of benches/ on the extracted cells at one corner, as signoff runs it."""

import re
import subprocess
from pathlib import Path

from char import setup

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


def run(folder, deck, cells, corner="tt"):
    """ngspice's printed text of benches/DECK, its title line replaced by the corner's models and the cells."""
    conditions = setup.corner(corner)
    paths = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in cells]
    for path in paths:
        assert path.is_file(), f"no extracted netlist at {path}; make char writes it"
    body = (ROOT / "benches" / deck).read_text().split("\n", 1)[1]
    header = [*setup.conditions(conditions), ".option seed=1", *(f".include {path}" for path in paths)]
    (folder / ".spiceinit").write_text(setup.spiceinit())
    (folder / deck).write_text(f"* {deck} at {corner}\n" + "\n".join(header) + "\n" + body)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0 and "error" not in done.stderr.lower(), f"ngspice failed on {deck}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}"
    return done.stdout


def figures(text):
    """{name: [values]} of every 'name = number' line, in the order printed."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found.setdefault(name, []).append(float(value))
        except ValueError:
            continue
    return found


def by_cell(text):
    """{cell: {name: [values]}} of a deck that prints 'CELL name' ahead of each cell's figures, in the order printed."""
    found, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["CELL"]:
            if len(words) != 2 or words[1] in found:
                raise ValueError(f"garbled or repeated cell line: {line!r}")
            cell = words[1]
            found[cell] = {}
        elif FIGURE.fullmatch(line):
            if cell is None:
                raise ValueError(f"a figure ahead of every cell line: {line!r}")
            for name, values in figures(line).items():
                found[cell].setdefault(name, []).extend(values)
    return found
