"""Tail-stack study: writes doc/tail_stack_tables.rst.

Part one sweeps candidate stacks, each at the VBN that an ideal replica loop
sets for it in the latch's series stack, and reports output resistance, knee
and margin at tt, ss and ss at -55 C. Part two takes the chosen stack in the
extracted eph_cmlbias at every PVT point of the specification, where the
replica's tail node sits where the latch's does, and reports its headroom.
"""

import itertools
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.analysis import knee, read_columns  # noqa: E402
from char import setup  # noqa: E402

OUT = ROOT / "doc" / "tail_stack_tables.rst"
WORK = ROOT / "build" / "studies" / "tail_stack"

# Devices as the layout draws them: (total width um, length um, fingers)
DATA = (18, 0.13, 12)
CLOCK = (30, 0.13, 20)
SHIFT = 1 / 6  # clock high level below VDD, as a share of VDD
CANDIDATES = {
    "8.1/0.5 alone": (None, (8.1, 0.5, 6)),
    "8.1/0.13 over 8.1/0.5": ((8.1, 0.13, 6), (8.1, 0.5, 6)),
    "24/0.13 over 8.1/0.5": ((24, 0.13, 16), (8.1, 0.5, 6)),
    "48/0.13 over 8.1/0.5": ((48, 0.13, 32), (8.1, 0.5, 6)),
    "24/0.13 over 12/0.5": ((24, 0.13, 16), (12, 0.5, 8)),
}
CHOSEN = "24/0.13 over 8.1/0.5"
MARGIN_MV = 50
CLOCK_VDS_V = 0.15


def device(name, drain, gate, source, size):
    width, length, fingers = size
    return f"{name} {drain} {gate} {source} 0 sg13_lv_nmos w={width:g}u l={length:g}u ng={fingers}"


def stack(suffix, drain, gate, candidate):
    upper, lower = CANDIDATES[candidate]
    if upper is None:
        return [device(f"Xlow{suffix}", drain, gate, "0", lower)]
    return [device(f"Xup{suffix}", drain, gate, f"mid{suffix}", upper), device(f"Xlow{suffix}", f"mid{suffix}", gate, "0", lower)]


def corner_of(name):
    return next(corner for corner in setup.corners() if corner.name == name)


def header(corner, temp, vdd):
    return [*setup.model_lines(corner), f".temp {temp:g}", f".param vdd={vdd:g}"]


def run(name, lines):
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / ".spiceinit").write_text(setup.spiceinit())
    (WORK / f"{name}.sp").write_text("\n".join([f"* tail-stack study: {name}", *lines, ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=WORK, capture_output=True, text=True)
    if done.returncode != 0 or "rror" in done.stderr:
        sys.exit(f"tail stack: ngspice failed on {name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    values = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if words[:1] == ["OP"]:
            values = {key: float(value) for key, value in zip(words[1::2], words[2::2])}
    return values


def sweep(name, corner, temp, vdd, candidate, vbn):
    """The stack alone, its gate at vbn: (knee, output resistance)."""
    lines = header(corner, temp, vdd) + ["Vd d 0 0.6", f"Vg g 0 {vbn:.6g}", *stack("", "d", "g", candidate),
                                         ".control", "dc Vd 0 1.2 0.005", "let id = -i(Vd)", f"wrdata {name}.txt id", "echo OP done 1", ".endc"]
    run(name, lines)
    rows = read_columns(WORK / f"{name}.txt", 1)
    found, slope = knee([row[0] for row in rows], [row[1] for row in rows])
    return found, 1 / slope


def ideal_replica(name, corner, temp, vdd, candidate):
    """The latch's series stack under an ideal replica loop: VBN, tail node, clock VDS."""
    lines = header(corner, temp, vdd) + [
        "Vdd vdd 0 {vdd}", "XRL vdd rep 0 rppd w=0.5u l=2.6u", device("Xd", "rep", "vdd", "s", DATA),
        f"Vck ck 0 {{vdd * {1 - SHIFT:.6g}}}", device("Xc", "s", "ck", "t", CLOCK), *stack("", "t", "vbn", candidate),
        "Bamp vbn 0 v = max(0, min(v(vdd), 0.5 + 200 * (v(rep) - 0.75 * v(vdd))))", ".nodeset v(vbn)=0.6",
        ".control", "op", "echo OP vbn $&v(vbn) t $&v(t) s $&v(s) i $&i(Vdd)", ".endc"]
    return run(name, lines)


def extracted_replica(name, corner, temp, vdd):
    """The chosen stack in the extracted eph_cmlbias: VBN, tail node, clock VDS."""
    netlist = ROOT / "build" / "extracted" / "eph_cmlbias.spice"
    if not netlist.is_file():
        sys.exit(f"tail stack: no extracted netlist at {netlist}; make char writes it")
    lines = header(corner, temp, vdd) + [f".include {netlist}", "Vdd VDD 0 {vdd}", "XB VBN VDD 0 eph_cmlbias",
                                         ".control", "op", "echo OP vbn $&v(VBN) t $&v(xb.t) s $&v(xb.s) i $&i(Vdd)", ".endc"]
    return run(name, lines)


def table(heads, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(heads, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(heads), rule, *map(line, rows), rule]


def main():
    text = [".. Written by studies/tail_stack.py. Rebuild with make tail-stack.", ""]

    # Part one: candidates at three points
    points = [("tt", 25, 1.2), ("ss", 125, 1.08), ("ss", -55, 1.08)]
    rows = []
    for candidate, (name, temp, vdd) in itertools.product(CANDIDATES, points):
        tag = f"{candidate.replace('/', '_').replace(' ', '_')}_{name}_{temp:g}"
        corner = corner_of(name)
        found = ideal_replica(f"replica_{tag}", corner, temp, vdd, candidate)
        knee_v, resistance = sweep(f"sweep_{tag}", corner, temp, vdd, candidate, found["vbn"])
        rows.append([candidate, f"{name}, {temp:g} C, {vdd:g} V", f"{found['vbn']:.3f}", f"{resistance / 1e3:.1f}", f"{knee_v:.3f}",
                     f"{found['t']:.3f}", f"{(found['t'] - knee_v) * 1e3:.0f}"])
    text += ["Candidate stacks", "----------------", "",
             "Each stack is swept alone with its gate at the VBN that an ideal replica loop sets for it in the latch's",
             "series stack (data 18/0.13 um in 12 fingers, clock 30/0.13 um in 20 fingers, clock high level at 5/6 VDD).", "",
             *table(["Stack", "Point", "VBN (V)", "r_out (kOhm)", "Knee (V)", "V_tail (V)", "Margin (mV)"], rows), ""]

    # Part two: the chosen stack in the extracted cell at every PVT point
    rows, least = [], None
    for name, temp, vdd in itertools.product(("tt", "ss"), (-55, 25, 125), (1.08, 1.2, 1.32)):
        tag = f"{name}_{temp:g}_{vdd:g}"
        corner = corner_of(name)
        found = extracted_replica(f"extracted_{tag}", corner, temp, vdd)
        knee_v, resistance = sweep(f"chosen_{tag}", corner, temp, vdd, CHOSEN, found["vbn"])
        margin = (found["t"] - knee_v) * 1e3
        clock = found["s"] - found["t"]
        verdict = {(True, True): "met", (False, True): "margin short", (True, False): "clock VDS short",
                   (False, False): "both short"}[margin >= MARGIN_MV, clock >= CLOCK_VDS_V]
        least = min(least or (margin, tag), (margin, tag))
        rows.append([name, f"{temp:g}", f"{vdd:g}", f"{found['vbn']:.3f}", f"{found['t']:.3f}", f"{knee_v:.3f}",
                     f"{margin:.0f}", f"{clock:.3f}", f"{resistance / 1e3:.1f}", verdict])
    text += ["Headroom at every PVT point", "---------------------------", "",
             f"The chosen stack is {CHOSEN} um. V_tail and the clock pair's VDS come from the replica in the extracted",
             "eph_cmlbias, the knee and r_out from the stack swept alone at that VBN. A point is met when the margin is at",
             f"least {MARGIN_MV} mV and the clock pair has at least {CLOCK_VDS_V:g} V across it.", "",
             *table(["Corner", "Temp (C)", "VDD (V)", "VBN (V)", "V_tail (V)", "Knee (V)", "Margin (mV)", "Clock VDS (V)",
                     "r_out (kOhm)", "Verdict"], rows), "",
             f"The least margin is {least[0]:.0f} mV, at {least[1].replace('_', ' ')}.", ""]
    OUT.write_text("\n".join(text))
    print(f"tail stack: wrote {OUT}; least margin {least[0]:.0f} mV at {least[1]}")


if __name__ == "__main__":
    os.environ.setdefault("PDK", "ihp-sg13g2")
    main()
