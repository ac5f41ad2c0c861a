"""Bias bench: eph_cmlbias feeding one or eight CML loads.

signoff runs this command once for each corner and condition, with the
extracted cells in $SIGNOFF_NETLIST and the models in $SIGNOFF_HEADER. It
prints the tail current of the first load, the change of that current from one
load to eight and the settling time after a supply ramp with one and with eight
loads. Where the fanout is given, it prints the phase margin of the replica
loop instead, which it opens at the amplifier's input inside a copy of the
cell's netlist. The loads are extracted eph_c2m_x1 cells, the first with its
own ground so that its tail current can be read.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from analysis import AnalysisError, phase_margin, read_columns, settle_time  # noqa: E402

RAMP_NS = 10
# The settle check wants the last tenth of the run inside the band, so a 130 ns
# run reads settling times up to 108 ns, past the row's limit of 100 ns
STOP_NS = 130
BAND = 0.05

# The direct solve of the operating point fails at many PVT points, and gmin
# stepping after it can take far longer than from the start, so every deck skips it
OPTIONS = ".options noopiter"


class BenchError(Exception):
    pass


def loads(count, first_supply):
    """count loads, the first with its own ground source so that its tail current can be read."""
    lines = []
    for at in range(count):
        ground = "VSS0" if at == 0 else "0"
        level = "VDD" if at % 2 else "0"
        lines.append(f"XL{at} {level} op{at} on{at} VBN {first_supply if at == 0 else 'VDD'} {ground} eph_c2m_x1")
    return lines + ["Vss0 VSS0 0 0"]


def replica(netlist):
    """(ports, body lines) of eph_cmlbias with every amplifier gate on rep moved to rep_loop."""
    text = Path(netlist).read_text()
    found = re.search(r"(?ims)^\.subckt\s+eph_cmlbias\s+(.*?)$(.*?)^\.ends\b.*?$", text)
    if not found:
        raise BenchError(f"{netlist} has no .subckt eph_cmlbias")
    body, cut = [], 0
    for line in found[2].splitlines():
        words = line.split()
        if words and words[0][0] in "XxMm" and len(words) > 5 and words[5].startswith("sg13_lv_") and words[2] == "rep":
            words[2] = "rep_loop"
            line, cut = " ".join(words), cut + 1
        body.append(line)
    if not cut:
        raise BenchError("no transistor of eph_cmlbias has its gate on rep, so the loop cannot be opened")
    return found[1].strip(), body


def opened_loop(netlist):
    """The netlist with a copy of eph_cmlbias whose amplifier input is cut from rep and fed through port inj."""
    ports, body = replica(netlist)
    copy = [f".subckt eph_cmlbias_loop {ports} inj", *body, "Lloop rep rep_loop 1G", "Cloop rep_loop inj 1G", ".ends"]
    return Path(netlist).read_text() + "\n" + "\n".join(copy) + "\n"


def simulate(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* bias bench: {name}", *lines, ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
        raise BenchError(f"ngspice failed on {deck}; see {name}.out")
    return done.stdout


def tail_current(folder, common, count):
    """Tail current in uA at the operating point, from a run that then ramps the supply and writes the start-up for start_time."""
    # One run for both saves loading the models and cells a second time. The
    # operating point takes the supply's dc value and the transient its ramp.
    lines = common + [OPTIONS, f"Vdd VDD 0 dc {{vdd}} pwl(0 0 {RAMP_NS}n {{vdd}})", "XB VBN VDD 0 eph_cmlbias",
                      *loads(count, "VDD"), ".control", "op", "let tail = i(Vss0) * 1e6", "echo TAIL $&tail",
                      f"tran 0.1n {STOP_NS}n 0 0.5n", f"wrdata start{count}.txt i(Vss0)", ".endc"]
    (folder / f"start{count}.txt").unlink(missing_ok=True)
    out = simulate(folder, f"supply{count}", lines)
    found = re.findall(r"(?m)^TAIL (\S+)$", out)
    try:
        return float(found[0])
    except (IndexError, ValueError):
        raise BenchError(f"supply{count}: the tail current was not printed") from None


def start_time(folder, count):
    """Settling time in ns after the ramp, from the start-up that tail_current wrote."""
    rows = read_columns(folder / f"start{count}.txt", 1)
    return settle_time([row[0] for row in rows], [row[1] for row in rows], RAMP_NS * 1e-9, BAND) * 1e9


def margin(folder, common, count):
    # The sweep's own operating point serves, so no op runs ahead of it
    lines = common + [OPTIONS, "Vdd VDD 0 {vdd}", "Vinj inj 0 dc 0 ac 1", "XB VBN VDD 0 inj eph_cmlbias_loop",
                      *loads(count, "VDD"), ".control", "ac dec 40 1k 20G", "let gain = -v(xb.rep) / v(xb.rep_loop)",
                      "let gain_re = real(gain)", "let gain_im = imag(gain)", "wrdata loop.txt gain_re gain_im", ".endc"]
    (folder / "loop.txt").unlink(missing_ok=True)
    simulate(folder, f"loop{count}", lines)
    rows = read_columns(folder / "loop.txt", 2)
    return phase_margin([row[0] for row in rows], [complex(row[1], row[2]) for row in rows])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = folder / "opened.spice"
    netlist.write_text(opened_loop(os.environ["SIGNOFF_NETLIST"]))
    common = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}"]
    # Only the stability row sweeps the fanout, and it needs the phase margin alone
    fanout = os.environ.get("SIGNOFF_FANOUT")
    if fanout:
        print(f"phase_margin_deg = {margin(folder, common, int(float(fanout))):.6g}")
        return
    currents = {count: tail_current(folder, common, count) for count in (1, 8)}
    print(f"tail_ua = {currents[1]:.6g}")
    print(f"fanout_shift_pct = {abs(currents[8] / currents[1] - 1) * 100:.6g}")
    for count in (1, 8):
        print(f"start_ns = {start_time(folder, count):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, AnalysisError, KeyError) as error:
        sys.exit(f"bias bench: {error}")
