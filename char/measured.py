"""Figures of the last signoff run, as the datasheets quote them.

signoff leaves report.json, the values of every specification row in
spec/values.csv and each bench run's log under spec/BENCH/POINT/run.log. A
datasheet quotes a run only if the run's inputs hash to the cell's present
GDS and CDL, so that a figure always belongs to the layout on the page.
"""

import csv
import dataclasses
import hashlib
import json
import math
import re
from pathlib import Path

from char import setup

RUN = setup.ROOT / "build" / "signoff" / "eph"


class MeasuredError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Value:
    where: str
    value: float


@dataclasses.dataclass(frozen=True)
class Run:
    folder: Path
    version: str
    verdict: str
    inputs: dict
    rows: dict  # {row name: [Value]}


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasuredError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasuredError(f"{what} is not finite: {text!r}")
    return value


def load(folder=RUN):
    """The run in folder, with the values of every row that it measured."""
    folder = Path(folder)
    report, values = folder / "report.json", folder / "spec" / "values.csv"
    for path in (report, values):
        if not path.is_file():
            raise MeasuredError(f"no {path}; run signoff run signoff/eph.toml first")
    try:
        found = json.loads(report.read_text())
        version, verdict, inputs = found["version"], found["verdict"], found["inputs"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MeasuredError(f"{report} cannot be read: {error}") from None
    rows = {}
    with values.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasuredError(f"{values} has no row, where and value columns")
        for line in reader:
            rows.setdefault(line["row"], []).append(Value(line["where"], _number(line["value"], f"{values}: {line['row']} at {line['where']}")))
    return Run(folder, str(version), str(verdict), dict(inputs), rows)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def check_cell(run, cell, root=setup.ROOT):
    """Fails unless the run read the cell's present GDS and CDL."""
    for relative in (f"build/gds/{cell}.gds", f"cells/{cell}/{cell}.cdl"):
        path = Path(root) / relative
        if not path.is_file():
            raise MeasuredError(f"no {path}")
        if run.inputs.get(relative) != digest(path):
            raise MeasuredError(f"the signoff run in {run.folder} did not read the present {relative}; run signoff again")


def span(values):
    """(least, greatest) of a row's values."""
    if not values:
        raise MeasuredError("a row with no values has no span")
    least = min(values, key=lambda one: one.value)
    greatest = max(values, key=lambda one: one.value)
    return least, greatest


def met(values, row):
    """Whether every value lies within the row's min and max."""
    return all(row.get("min", -math.inf) <= one.value <= row.get("max", math.inf) for one in values)


def point(folder_name):
    """signoff's name of a run folder, as values.csv writes it: tt_temp_-55_vdd_1.08 is 'tt temp=-55 vdd=1.08'."""
    corner, *words = folder_name.split("_")
    if len(words) % 2:
        raise MeasuredError(f"cannot read the run folder name {folder_name!r}")
    pairs = [f"{key} {value}" if key == "sample" else f"{key}={value}" for key, value in zip(words[::2], words[1::2])]
    return " ".join([corner, *pairs])


def bench_figure(run, bench, name):
    """[Value] of a figure that a bench printed as 'name = number', one for each run of the bench."""
    folder = run.folder / "spec" / bench
    if not folder.is_dir():
        raise MeasuredError(f"no runs of the bench {bench} in {folder}")
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
    found = []
    for log in sorted(folder.glob("*/run.log")):
        printed = pattern.findall(log.read_text())
        if len(printed) != 1:
            raise MeasuredError(f"{log} prints {name} {len(printed)} times, not once")
        found.append(Value(point(log.parent.name), _number(printed[0], f"{log}: {name}")))
    if not found:
        raise MeasuredError(f"no run of the bench {bench} left a log in {folder}")
    return found


CELL_LINE = re.compile(r"^CELL\b.*$", re.M)
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


def cell_blocks(log):
    """{cell: text} of a bench log that prints 'CELL name' ahead of each cell's figures; {} for one that prints none."""
    text = log.read_text()
    heads = list(CELL_LINE.finditer(text))
    if not heads:
        return {}
    if FIGURE_LINE.search(text, 0, heads[0].start()):
        raise MeasuredError(f"{log} prints a figure ahead of its first CELL line")
    blocks = {}
    for head, following in zip(heads, [*heads[1:], None]):
        words = head[0].split()
        if len(words) != 2 or words[1] in blocks:
            raise MeasuredError(f"{log}: garbled or repeated line {head[0]!r}")
        blocks[words[1]] = text[head.end():following.start() if following else len(text)]
    return blocks


def row_values(run, row, cell):
    """[Value] of a row that belong to one cell.

    A bench that measures several cells prints 'CELL name' ahead of each
    cell's figures. Its values for one cell are read from its logs at the
    points where the row has values, and each point must hold as many values
    in the logs as in values.csv. A bench without such lines measures the
    row's own cell alone.
    """
    values = run.rows.get(row["name"], [])
    bench, _, name = row["figure"].partition(".")
    folder = run.folder / "spec" / bench
    logs = {point(log.parent.name): cell_blocks(log) for log in sorted(folder.glob("*/run.log"))} if folder.is_dir() else {}
    split = {where: blocks for where, blocks in logs.items() if blocks}
    if not split:
        return values if row.get("cell") == cell else []
    found = []
    for where in dict.fromkeys(one.where for one in values):
        if where not in split:
            raise MeasuredError(f"{row['name']} has values at {where}, where the {bench} bench left no log of its cells")
        printed = {one: [_number(text, f"{bench} at {where}: {name} of {one}") for key, text in FIGURE_LINE.findall(block) if key == name]
                   for one, block in split[where].items()}
        expected = sum(one.where == where for one in values)
        if sum(map(len, printed.values())) != expected:
            raise MeasuredError(f"the {bench} bench at {where} prints {sum(map(len, printed.values()))} values of {name} "
                                f"under its cells, and values.csv holds {expected}")
        found += [Value(where, value) for value in printed.get(cell, [])]
    return found
