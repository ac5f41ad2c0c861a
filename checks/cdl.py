"""Devices of one subcircuit of a hand-written CDL file."""

import re
from pathlib import Path


class CdlError(Exception):
    pass


def _lines(text):
    """Logical lines: comments dropped, '+' continuations joined."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise CdlError("a continuation line opens the file")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def devices(path, cell):
    """[(instance, model, nodes, {parameter: value})] of cell's transistors and resistors."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{path}: no such CDL file")
    found, inside = None, False
    for line in _lines(path.read_text()):
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            if len(words) < 2:
                raise CdlError(f"{path}: .SUBCKT without a name")
            inside = words[1] == cell
            if inside:
                found = []
        elif head == ".ENDS":
            inside = False
        elif inside:
            if head[0] not in "MXR":
                raise CdlError(f"{path}: line not understood in {cell}: {line}")
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(re.findall(r"(\w+)=(\S+)", line))
            if len(positional) < 2:
                raise CdlError(f"{path}: device without a model in {cell}: {line}")
            found.append((words[0], positional[-1], positional[:-1], parameters))
    if found is None:
        raise CdlError(f"{path}: no subcircuit {cell}")
    return found


def fingers(path, cell, model):
    """Gates of one MOS model: ng times m over its devices."""
    total = 0
    for _, name, _, parameters in devices(path, cell):
        if name == model:
            total += int(parameters.get("ng", 1)) * int(parameters.get("m", 1))
    return total
