"""Run costs: processor and wall seconds of single ngspice runs, for the CI budget.

We time the extracted chain of eph_cmlbias, eph_c2m_x1 and eph_m2c_x1 under a 1 Gb/s PRBS7 pattern at two step
limits, a strike run, a setup trial and a divide-by-two of a schematic flip-flop, as drawn and with every finger
its own device as Magic extracts it, and one strike of each other case of the critical-charge study, on the
extracted eph_m2c_x1 and on VBN of an eph_cmlbias with eight loads. Each run repeats three times at tt and ss, and
the table gives the medians. The runs that store a starting point are made once and not timed.
"""

import collections
import math
import os
import re
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import prbs  # noqa: E402
from benches.analysis import AnalysisError, read_columns  # noqa: E402
from char import setup  # noqa: E402

WORK = ROOT / "build" / "studies" / "run_costs"
EXTRACTED = ROOT / "build" / "extracted"
FLIP_FLOP = ROOT / "studies" / "run_costs" / "cml_msff.spice"
LOAD_CDL = ROOT / "cells" / "eph_m2c_x1" / "eph_m2c_x1.cdl"

CORNERS = ("tt", "ss")
REPEATS = 3
JOBS = 2

# Chain
CHAIN = ("eph_cmlbias", "eph_c2m_x1", "eph_m2c_x1")
CHAIN_NS = 20
STEPS_PS = (2, 10)

# Flip-flop
# VBN is held at the level that the extracted eph_cmlbias gives in the chain.
VBN = {"tt": 0.677112, "ss": 0.700521}
CLOCK_GHZ = 1.5
SNAPSHOT_PS = 3 * 1000 / CLOCK_GHZ
STRIKE_PS, STRIKE_FC, RISE_PS, FALL_PS = 230, 20, 10, 150
CLOSING_PS, SETUP_PS, D_EDGE_PS = 211, 30, 30
STOP_PS = 600
DIVIDER_NS = 20
SAVED = "save v(Q) v(QN) v(QM) v(QMN) v(xff.ck) v(xff.ckn)"

# Strikes of the critical-charge study's other cases, from 0.1 ns
M2C_NS, BIAS_NS = 1.2, 3.0
CASE_STRIKE_PS = 100

# Clock levels at the latches of the running flip-flop, as held by the bias study's latch cores
CLOCK_LEVELS = {"tt": (0.986, 0.671), "ss": (0.892, 0.624)}

Run = collections.namedtuple("Run", "label folder corner stop_ns text files result")


class RunCostError(Exception):
    pass


def fingers(line):
    """A MOS line of ng = N as N lines of one finger each, w/N wide. Any other line stays as it is."""
    words, count = line.split(), re.search(r"\bng=(\d+)\b", line)
    if not words or words[0][0] not in "Xx" or not any(word.startswith("sg13_lv_") for word in words) or not count or int(count[1]) < 2:
        return [line]
    width = re.search(r"\bw=(\d+(?:\.\d*)?)u(?=\s|$)", line)
    if not width:
        raise RunCostError(f"no width in um on a line of {count[1]} fingers: {line.strip()}")
    one = line[:width.start()] + f"w={float(width[1]) / int(count[1]):.6g}u" + line[width.end():]
    one = re.sub(r"\bng=\d+\b", "ng=1", one).split(None, 1)[1]
    return [f"{words[0]}_{finger} {one}" for finger in range(int(count[1]))]


def netlists():
    """{"schematic" and "fingers": (flip-flop, load)}. The load is the hand CDL of eph_m2c_x1 with each M line
    made an X line, since the kit's MOS models are subcircuits in ngspice."""
    for path in (FLIP_FLOP, LOAD_CDL, *(EXTRACTED / f"{cell}.spice" for cell in CHAIN)):
        if not path.is_file():
            raise RunCostError(f"no netlist at {path}" + ("; make char writes it" if path.parent == EXTRACTED else ""))

    # Load, then both as fingers
    folder = WORK / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    load = folder / "eph_m2c_x1.spice"
    load.write_text("".join(("X" if re.match(r"(?i)m\S*\s", line) else "") + line + "\n" for line in LOAD_CDL.read_text().splitlines()))
    split = tuple(folder / f"{path.stem}_fingers.spice" for path in (FLIP_FLOP, load))
    for path, target in zip((FLIP_FLOP, load), split):
        target.write_text("".join(one + "\n" for line in path.read_text().splitlines() for one in fingers(line)))
    return {"schematic": (FLIP_FLOP, load), "fingers": split}


def deck(corner, title, lines, control, results=()):
    """A deck that prints, when it has results, RESULT stop with the last time simulated and RESULT of each."""
    printed = ["let stop = vecmax(time)", *(f"echo RESULT {name} $&{name}" for name in ("stop", *results))] if results else []
    return "\n".join([f"* run costs: {title}, {corner.name}", *setup.conditions(corner), ".option seed=1", *lines,
                      ".control", *control, *printed, ".endc", ".end"]) + "\n"


def chain(corner, step_ps=None):
    """20 ns of the pattern from the stored operating point, or with no step limit the run that stores it."""
    lines = [*(f".include {EXTRACTED / cell}.spice" for cell in CHAIN), "Vdd VDD 0 {vdd}", "Xbias VBN VDD 0 eph_cmlbias",
             "Xc2m A OUTP OUTN VBN VDD 0 eph_c2m_x1", "Xm2c OUTP OUTN Z VBN VDD 0 eph_m2c_x1", "Cz Z 0 10f",
             f"Va A 0 {prbs.pwl(prbs.prbs7(CHAIN_NS + 1), corner.vdd)}"]
    if step_ps is None:
        return deck(corner, "extracted chain, operating point", lines, ["op", "wrnodev start.ic"])

    # The stored point goes in as .ic without uic, so ngspice solves the rest with every node held, at almost no
    # cost. Taken with uic, it does not hold and VBN falls from it at once.
    control = ["save v(Z)", f"tran 1p {CHAIN_NS}n 0 {step_ps}p", f"meas tran z_last when v(Z)={corner.vdd / 2:g} cross=LAST",
               "wrdata z.txt v(Z)"]
    return deck(corner, f"extracted chain, PRBS7, {step_ps} ps step limit", [*lines, ".include start.ic"], control, ["z_last"])


def flip_flop(corner, netlist, kind):
    """One run of the flip-flop. "d1" and "d0" store a snapshot with D held at 1 or 0, "strike" starts from the
    first and "setup" from the second, and "divider" feeds the slave's outputs back to D. The clock is at its
    peak at time 0, so the master starts open."""
    vdd, swing = corner.vdd, corner.vdd / 4
    low, high = vdd - swing, vdd
    held = lambda value: [f"Vd D 0 {high if value else low:g}", f"Vdn DN 0 {low if value else high:g}"]
    sampled = lambda first_ps: [f"tran 1p {STOP_PS}p 0 2p", "let slave_diff = v(Q) - v(QN)",
                                f"meas tran sampling when v(xff.ck)=v(xff.ckn) rise=1 from={first_ps}p", "meas tran slave find slave_diff at=sampling"]

    # Left free, the slave settles balanced in ngspice's operating point, so the runs from there hold its state
    slave = lambda value: f".ic v(Q)={high if value else low:g} v(QN)={low if value else high:g}"

    # Clock and flip-flop
    lines = [*(f".include {path}" for path in netlist), "Vdd VDD 0 {vdd}", f"Vbn VBN 0 {VBN[corner.name]}",
             f"Vck CKI 0 sin({vdd - swing / 2:g} {swing / 2:g} {CLOCK_GHZ}G 0 0 90)",
             f"Vckn CKIN 0 sin({vdd - swing / 2:g} {swing / 2:g} {CLOCK_GHZ}G 0 0 270)",
             "Xff " + ("QN Q" if kind == "divider" else "D DN") + " CKI CKIN Q QN QM QMN VBN VDD 0 cml_msff"]

    # Data, start and measures
    if kind in ("d1", "d0"):
        # A clocked circuit's stored point must be a snapshot of it running, taken at a clock peak. Its DC point
        # lacks the running levels, so a strike from there finds a weaker slave.
        value = kind == "d1"
        data, extra, control, results = held(value), [slave(value)], [f"tran 1p {SNAPSHOT_PS:.3f}p 0 2p", "wrnodev start.ic"], ()
    elif kind == "strike":
        data, extra, control, results = held(1), [pulse("QM", STRIKE_PS), ".include start.ic"], sampled(STRIKE_PS - 20), ["slave"]
    elif kind == "setup":
        begin = CLOSING_PS - SETUP_PS
        data = [f"Vd D 0 pwl(0 {low:g} {begin}p {low:g} {begin + D_EDGE_PS}p {high:g})",
                f"Vdn DN 0 pwl(0 {high:g} {begin}p {high:g} {begin + D_EDGE_PS}p {low:g})"]
        extra, control, results = [".include start.ic"], sampled(begin), ["slave"]
    else:
        data, extra, results = [], [slave(1)], ["swing"]
        control = [f"tran 1p {DIVIDER_NS}n 0 2p", f"meas tran swing pp v(Q) from={DIVIDER_NS - 5}n to={DIVIDER_NS}n"]

    # Load
    load = ["Xload Q QN Z VBN VDD 0 eph_m2c_x1", "Cz Z 0 10f", "Cq Q 0 20f", "Cqn QN 0 20f"]
    return deck(corner, f"flip-flop, {kind}", [*lines, *data, *load, *extra], [SAVED, *control], results)


def pulse(node, at_ps):
    """A double-exponential current of STRIKE_FC drawn out of node from at_ps."""
    peak, at = STRIKE_FC * 1e-15 / ((FALL_PS - RISE_PS) * 1e-12), f"{at_ps}e-12"
    return (f"Bstrike {node} 0 i = (time > {at}) ? {peak:.6g} * (exp(-(time - {at}) / {FALL_PS}e-12) "
            f"- exp(-(time - {at}) / {RISE_PS}e-12)) : 0")


def m2c_case(corner, kind):
    """The m2c case: extracted eph_m2c_x1 with VBN from an extracted eph_cmlbias, INP high, struck on its mirror
    output y. "point" stores the operating point and "strike" runs from it."""
    lines = [*(f".include {EXTRACTED / cell}.spice" for cell in ("eph_cmlbias", "eph_m2c_x1")), "Vdd VDD 0 {vdd}",
             "Xbias VBN VDD 0 eph_cmlbias", "Xdut INP INN Z VBN VDD 0 eph_m2c_x1", "Cz Z 0 10f",
             f"Vinp INP 0 {corner.vdd:g}", f"Vinn INN 0 {corner.vdd - 0.2:g}"]
    if kind == "point":
        return deck(corner, "extracted m2c, operating point", lines, ["op", "wrnodev start.ic"])
    control = ["save v(xdut.y) v(Z)", f"tran 1p {M2C_NS}n 0 2p", "let y_least = vecmin(v(xdut.y))"]
    return deck(corner, "extracted m2c, strike on y", [*lines, pulse("xdut.y", CASE_STRIKE_PS), ".include start.ic"], control, ["y_least"])


def bias_case(corner, netlist, kind):
    """The bias case: extracted eph_cmlbias feeding two eph_c2m_x1 and two eph_m2c_x1 in opposite states and four
    latch cores, two holding each state, struck on VBN. "push", then "point", store the operating point."""
    vdd, (high, low) = corner.vdd, CLOCK_LEVELS[corner.name]
    latches = (("a1", 1), ("b1", 1), ("a0", 0), ("b0", 0))
    lines = [*(f".include {EXTRACTED / cell}.spice" for cell in ("eph_cmlbias", "eph_c2m_x1", "eph_m2c_x1")),
             f".include {netlist[0]}", "Vdd VDD 0 {vdd}", "Xbias VBN VDD 0 eph_cmlbias",
             "Xc2m1 VDD outp1 outn1 VBN VDD 0 eph_c2m_x1", "Xc2m0 0 outp0 outn0 VBN VDD 0 eph_c2m_x1",
             f"Vcml cml 0 {vdd - 0.2:g}", "Xm2c1 VDD cml z1 VBN VDD 0 eph_m2c_x1", "Xm2c0 cml VDD z0 VBN VDD 0 eph_m2c_x1",
             "Cz1 z1 0 10f", "Cz0 z0 0 10f", f"Vck ck 0 {low:g}", f"Vckn ckn 0 {high:g}", f"Vdata dlow 0 {vdd * 3 / 4:g}",
             *(f"Xlatch_{name} {'VDD dlow' if state else 'dlow VDD'} ck ckn q_{name} qn_{name} VBN VDD 0 cml_latch_core"
               for name, state in latches)]

    # Left alone, or given .nodeset values, the operating point finds every latch balanced. So a first run pushes
    # 50 uA out of each latch's low side, and the stored point is solved again from the pushed one without it.
    if kind == "push":
        pushes = [f"Ipush_{name} {'qn' if state else 'q'}_{name} 0 dc 50u" for name, state in latches]
        return deck(corner, "bias case, latches pushed", [*lines, *pushes], ["op", "wrnodev push.ic"])
    if kind == "point":
        return deck(corner, "bias case, operating point", [*lines, ".include push.nodeset"], ["op", "wrnodev start.ic"])
    control = ["save v(VBN) v(z1) v(z0)", f"tran 1p {BIAS_NS}n 0 2p", "let vbn_least = vecmin(v(VBN))"]
    return deck(corner, "bias case, strike on VBN", [*lines, pulse("VBN", CASE_STRIKE_PS), ".include start.ic"], control, ["vbn_least"])


def run(folder, text, files=(), stop_ns=None, result=None):
    """(processor s, wall s) of the deck text in folder, the processor time being ngspice's user plus system time.
    With stop_ns the run must print its stop and result as read() takes them."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(setup.spiceinit())
    (folder / "deck.sp").write_text(text)
    for path in files:
        if not path.is_file():
            raise RunCostError(f"no stored point at {path}")
        (folder / path.name).write_bytes(path.read_bytes())

    # ngspice, timed
    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": "", "PDK": "ihp-sg13g2"}
    with open(folder / "deck.out", "w") as out:
        begun = time.monotonic()
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        wall = time.monotonic() - begun
    process.returncode = os.waitstatus_to_exitcode(status)

    # Failures
    text = (folder / "deck.out").read_text(errors="replace")
    if process.returncode != 0 or any(line.lstrip().lower().startswith(("error", "fatal")) for line in text.splitlines()):
        raise RunCostError(f"ngspice failed in {folder} (exit {process.returncode}); see {folder / 'deck.out'}")
    if stop_ns is not None:
        try:
            read(text, stop_ns, [result])
        except RunCostError as error:
            raise RunCostError(f"{folder}: {error}") from None
    return usage.ru_utime + usage.ru_stime, wall


def run_all(runs):
    """run() of each tuple of its arguments, two at a time."""
    with ThreadPoolExecutor(JOBS) as pool:
        futures = [pool.submit(run, *one) for one in runs]
        try:
            return [future.result() for future in futures]
        except Exception:
            pool.shutdown(cancel_futures=True)
            raise


def read(text, stop_ns, names=()):
    """{name: value} of a run's RESULT lines. stop and each of names must come once as a finite number, and stop
    must be the end of the run."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["RESULT"]:
            continue
        number = len(words) == 3 and re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", words[2])
        if not number or not math.isfinite(float(words[2])):
            raise RunCostError(f"a RESULT line without a name and one finite number: {line.strip()}")
        if words[1] in found:
            raise RunCostError(f"{words[1]} is printed twice")
        found[words[1]] = float(words[2])
    missing = [name for name in ("stop", *names) if name not in found]
    if missing:
        raise RunCostError(f"nothing printed for {', '.join(missing)}")
    if abs(found["stop"] - stop_ns * 1e-9) > 1e-12:
        raise RunCostError(f"the run stopped at {found['stop'] * 1e9:.4g} ns, not at {stop_ns:g} ns")
    return found


def crossings(path, level):
    """Times at which the waveform of a wrdata file crosses level, by straight lines between its points."""
    try:
        rows = read_columns(path, 1)
    except AnalysisError as error:
        raise RunCostError(str(error)) from None
    found = []
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return found


def largest_shift(fine, coarse):
    """Largest time between matching crossings of a fine-step and a coarse-step run, which must cross alike."""
    if not fine or len(fine) != len(coarse):
        raise RunCostError(f"the runs cross {len(fine)} and {len(coarse)} times, so their crossings do not match")
    return max(abs(one - other) for one, other in zip(fine, coarse))


def median(values):
    if not values:
        raise RunCostError("no repeat to take the median of")
    return statistics.median(values)


def study():
    netlist = netlists()
    corners = [setup.corner(name) for name in CORNERS]

    # Starting points, once each
    starts = {(corner.name, "chain"): chain(corner) for corner in corners}
    starts |= {(corner.name, f"{variant}_{kind}"): flip_flop(corner, netlist[variant], kind)
               for corner in corners for variant in netlist for kind in ("d1", "d0")}
    starts |= {(corner.name, "m2c"): m2c_case(corner, "point") for corner in corners}
    starts |= {(corner.name, "push"): bias_case(corner, netlist["fingers"], "push") for corner in corners}
    run_all([(WORK / corner_name / f"start_{name}", text) for (corner_name, name), text in starts.items()])
    start = lambda corner, name: WORK / corner.name / f"start_{name}" / "start.ic"

    # The bias case's point, from its pushed point as .nodeset lines
    for corner in corners:
        pushed = (WORK / corner.name / "start_push" / "push.ic")
        if not pushed.is_file():
            raise RunCostError(f"no pushed point at {pushed}")
        folder = WORK / corner.name / "start_bias"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "push.nodeset").write_text(re.sub(r"(?m)^\.ic\b", ".nodeset", pushed.read_text()))
    run_all([(WORK / corner.name / "start_bias", bias_case(corner, netlist["fingers"], "point")) for corner in corners])

    # Timed runs
    runs = [Run(f"chain, {step} ps step limit", f"chain_{step}ps", corner, CHAIN_NS, chain(corner, step), (start(corner, "chain"),), "z_last")
            for step in STEPS_PS for corner in corners]
    kinds = (("strike", "strike", STOP_PS / 1000, "d1", "slave"), ("setup", "setup trial", STOP_PS / 1000, "d0", "slave"),
             ("divider", "divide-by-two", DIVIDER_NS, None, "swing"))
    runs += [Run(f"{variant}, {label}", f"{variant}_{kind}", corner, stop_ns, flip_flop(corner, files, kind),
                 (start(corner, f"{variant}_{snapshot}"),) if snapshot else (), result)
             for variant, files in netlist.items() for kind, label, stop_ns, snapshot, result in kinds for corner in corners]
    runs += [Run("m2c case, strike", "m2c_strike", corner, M2C_NS, m2c_case(corner, "strike"), (start(corner, "m2c"),), "y_least")
             for corner in corners]
    runs += [Run("bias case, strike", "bias_strike", corner, BIAS_NS, bias_case(corner, netlist["fingers"], "strike"),
                 (start(corner, "bias"),), "vbn_least") for corner in corners]

    # Repeats interleaved
    order = [(one, WORK / one.corner.name / one.folder / f"repeat{repeat}") for repeat in range(1, REPEATS + 1) for one in runs]
    timed = collections.defaultdict(list)
    for (one, _), times in zip(order, run_all([(folder, one.text, one.files, one.stop_ns, one.result) for one, folder in order])):
        timed[one].append(times)
    medians = [(one, median([each[0] for each in timed[one]]), median([each[1] for each in timed[one]])) for one in runs]

    # Coarse step against fine, on the first repeat
    waves = lambda corner, step: WORK / corner.name / f"chain_{step}ps" / "repeat1" / "z.txt"
    shifts = []
    for corner in corners:
        fine = crossings(waves(corner, min(STEPS_PS)), corner.vdd / 2)
        shifts.append((corner, len(fine), largest_shift(fine, crossings(waves(corner, max(STEPS_PS)), corner.vdd / 2))))
    return medians, shifts


def main():
    try:
        medians, shifts = study()
    except RunCostError as error:
        sys.exit(f"run costs: {error}")

    # Table
    print(f"{'Run':28}{'Corner':8}{'Simulated ns':>14}{'Median processor s':>20}{'Median wall s':>15}{'Processor s per ns':>20}")
    for one, processor, wall in medians:
        print(f"{one.label:28}{one.corner.name:8}{one.stop_ns:>14g}{processor:>20.2f}{wall:>15.2f}{processor / one.stop_ns:>20.3f}")
    for corner, count, shift in shifts:
        print(f"chain at {corner.name}: Z crosses VDD/2 {count} times, and the {max(STEPS_PS)} ps step limit moves a crossing "
              f"by at most {shift * 1e12:.3f} ps from the {min(STEPS_PS)} ps run")


if __name__ == "__main__":
    os.environ.setdefault("PDK", "ihp-sg13g2")
    main()
