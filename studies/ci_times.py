"""Processor and wall time of a CI run, by step of signoff: check, bench and planted fault.

`shims` writes a wrapper of signoff and one of each tool that signoff starts. The signoff wrapper puts the
tool wrappers first on PATH, and every tool wrapper appends one line of times to a log of its own signoff
subcommand. `table` adds the times of a run's log up by the folder each tool worked in, which names the
check, bench or fault, and prints them beside the wall time of each check from signoff's report.
"""

import argparse
import json
import math
import os
import shutil
import sys
from pathlib import Path

# Tools that signoff starts, by the name it gives them
TOOLS = ("bash", "stdbuf", "ngspice", "iverilog", "vvp", "magic", "netgen", "klayout", "yosys", "sta", "openroad", "patch", "make")
FIELDS = ("depth", "place", "tool", "job", "start", "wall", "user", "system", "code")
COPIES = "/var/tmp/signoff-"

# Deck and log stems of the models folders, by the check that runs them
MODEL_CHECKS = {"logic": "logic", "bench": "logic", "arcs": "arcs", "leakage": "arcs"}

# Shell lines that time one command and append its record to the log
TIMED = """times=$(mktemp)
start=$(date +%s.%N)
/usr/bin/time -q -f "%e %U %S" -o "$times" {real} "$@"
code=$?
read -r wall user system < "$times"
rm -f "$times"
printf '%s\\t%s\\t%s\\t%s\\t%s\\t%s\\t%s\\t%s\\t%s\\n' "$depth" "$place" {name} "${{job//[$'\\t\\n']/ }}" \\
    "$start" "$wall" "$user" "$system" "$code" >> "${{CI_TIMES_LOG:?}}"
exit $code
"""

WRAPPER = """#!/bin/bash
# Timing wrapper of {name}, written by studies/ci_times.py
depth=${{CI_TIMES_DEPTH:-0}}
export CI_TIMES_DEPTH=$((depth + 1))
place=${{SIGNOFF_DIR:-$PWD}}
job=${{*: -1}}
""" + TIMED

SIGNOFF = """#!/bin/bash
# Timing wrapper of signoff, written by studies/ci_times.py
export PATH={tools}:$PATH
export CI_TIMES_LOG={folder}/$1.tsv
export CI_TIMES_DEPTH=0
depth=whole
place=$PWD
job=$1
""" + TIMED


class TimesError(Exception):
    pass


def shims(folder):
    """Wrappers in folder/bin (signoff) and folder/tools (the rest). Each wraps the tool that PATH gives now."""
    folder = Path(folder).resolve()
    ours = {str(folder / "bin"), str(folder / "tools")}
    path = os.pathsep.join(part for part in os.environ.get("PATH", "").split(os.pathsep) if part not in ours)
    (folder / "bin").mkdir(parents=True, exist_ok=True)
    (folder / "tools").mkdir(parents=True, exist_ok=True)
    for name in ("signoff", *TOOLS):
        real = shutil.which(name, path=path)
        if not real:
            if name == "signoff":
                raise TimesError("signoff is not on PATH")
            continue
        text = (SIGNOFF.format(tools=folder / "tools", folder=folder, real=real, name=name) if name == "signoff"
                else WRAPPER.format(name=name, real=real))
        wrapper = folder / ("bin" if name == "signoff" else "tools") / name
        wrapper.write_text(text)
        wrapper.chmod(0o755)
    return folder / "bin"


def read(path):
    """Records of a log, each a dict of FIELDS with the times as floats. A short or garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise TimesError(f"{path}: no such log")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("\t")
        if len(words) != len(FIELDS):
            raise TimesError(f"{path}:{number}: {len(words)} fields where {len(FIELDS)} were written")
        record = dict(zip(FIELDS, words))
        try:
            for name in ("start", "wall", "user", "system"):
                record[name] = float(record[name])
        except ValueError:
            raise TimesError(f"{path}:{number}: a time is not a number") from None
        if not all(math.isfinite(record[name]) and record[name] >= 0 for name in ("start", "wall", "user", "system")):
            raise TimesError(f"{path}:{number}: a time is negative or not finite")
        records.append(record)
    if not records:
        raise TimesError(f"{path}: no record")
    return records


def copies(out):
    """{copy folder: fault name} from the command files that the fault check leaves in out/faults."""
    found = {}
    for command in sorted(Path(out, "faults").glob("**/*.cmd")):
        line = command.read_text().strip()
        if not line.startswith(f"cd {COPIES}"):
            continue
        root = Path(*Path(line.split()[1]).parts[:4])
        relative = command.relative_to(Path(out, "faults")).parts
        found[str(root)] = relative[0] if len(relative) > 1 else "clean copies"
    return found


def step(record, out, faults):
    """(check, part) that a record belongs to, by the folder its tool worked in."""
    place, out = Path(record["place"]), Path(out).resolve()
    if place.is_relative_to(out):
        parts = place.relative_to(out).parts
        if not parts:
            return "signoff", ""
        if parts[0] == "models":
            stem = Path(record["job"]).name.split(".")[0].rstrip("0123456789-")
            return MODEL_CHECKS.get(stem, "models"), ""
        if parts[0] in ("spec", "faults"):
            return parts[0], parts[1] if len(parts) > 1 else ""
        return parts[0], ""
    for root, fault in faults.items():
        if place.is_relative_to(root):
            return "faults", fault
    return "other", str(place)


def span(records):
    """Seconds from the first start to the last end of the records."""
    if not records:
        raise TimesError("no record to span")
    return max(record["start"] + record["wall"] for record in records) - min(record["start"] for record in records)


def table(log, out):
    """Rows of (check, part, runs, processor seconds, tool seconds end to end, span), the whole run first."""
    records, out = read(log), Path(out)
    whole = [record for record in records if record["depth"] == "whole" and record["job"] == "run"]
    if len(whole) != 1:
        raise TimesError(f"{log}: {len(whole)} whole runs of signoff run, where one was timed")
    faults = copies(out)
    groups = {}
    for record in records:
        if record["depth"] == "0":
            groups.setdefault(step(record, out, faults), []).append(record)
    rows = [("signoff run", "", 1, whole[0]["user"] + whole[0]["system"], whole[0]["wall"], whole[0]["wall"])]
    for (check, part), members in sorted(groups.items()):
        rows.append((check, part, len(members), sum(one["user"] + one["system"] for one in members),
                     sum(one["wall"] for one in members), span(members)))
    return rows


def check_seconds(out):
    """{check: wall seconds} of signoff's report in out."""
    report = Path(out, "report.json")
    if not report.is_file():
        raise TimesError(f"{report}: no report")
    try:
        checks = json.loads(report.read_text())["checks"]
        return {name: float(result["seconds"]) for name, result in checks.items()}
    except (ValueError, KeyError, TypeError) as error:
        raise TimesError(f"{report}: no seconds of each check ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python studies/ci_times.py")
    commands = parser.add_subparsers(dest="command", required=True)
    made = commands.add_parser("shims", help="write the wrappers; put FOLDER/bin first on PATH")
    made.add_argument("folder")
    shown = commands.add_parser("table", help="times of one signoff run by check, bench and fault")
    shown.add_argument("folder", help="the folder of shims, which holds run.tsv")
    shown.add_argument("--out", default="build/signoff/eph", help="signoff's run folder")
    args = parser.parse_args(argv)
    try:
        if args.command == "shims":
            print(shims(args.folder))
            return 0
        rows, walls = table(Path(args.folder) / "run.tsv", args.out), check_seconds(args.out)
    except TimesError as error:
        sys.exit(f"ci times: {error}")
    print(f"{'step':<34} {'runs':>5} {'core s':>8} {'tool s':>8} {'span s':>8}")
    for check, part, runs, core, tools, spread in rows:
        print(f"{(check + ' ' + part).strip():<34} {runs:>5} {core:>8.0f} {tools:>8.0f} {spread:>8.0f}")
    print(f"{'check':<34} {'wall s':>8}")
    for name, seconds in sorted(walls.items(), key=lambda pair: -pair[1]):
        print(f"{name:<34} {seconds:>8.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
