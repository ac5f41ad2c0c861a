"""Start-up bench of eph_tie on its extracted netlist.

Each transient sets HI, LO and the inner nodes a and b to the levels of the
right or of the wrong state and lets the cell go, with the supply up and the
largest load of the Liberty grid on each output. The operating point with
nothing held gives the state that the cell keeps for good, since the diode
node a settles over far longer than a transient runs. Both run at every PVT
point of both corners, and the cell passes where HI and LO end settled at their
rails in every run.
"""

import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from analysis import AnalysisError, read_columns  # noqa: E402
from char import runner, setup  # noqa: E402

CELL = "eph_tie"
NETLIST = setup.ROOT / "build" / "extracted" / f"{CELL}.spice"
OUT = setup.ROOT / "build" / "tie"

# Start states, each node's level as a share of VDD
STATES = {"right": {"HI": 1, "LO": 0, "a": 0, "b": 1},
          "wrong": {"HI": 0, "LO": 1, "a": 1, "b": 0}}
INNER = ("a", "b")
RAILS = {"HI": 1, "LO": 0}

TEMPS = (-55, 25, 125)
VOLTS = (1.08, 1.2, 1.32)
LOAD_PF = setup.LOADS_PF[-1]
STOP_NS = 20
STEP_PS = 10

SETTLED = 0.02   # share of VDD within which an output must end from its rail
STILL = 0.005    # share of VDD that an output may move over the last tenth of the run
APPLIED = 0.001  # volts by which a node may miss its start level at time zero
WAVES = "outputs.txt"


class BenchError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    corner: setup.Corner
    temp: float
    vdd: float

    @property
    def name(self):
        return f"{self.corner.name} {self.temp:g} C {self.vdd:g} V"

    @property
    def folder(self):
        return f"{self.corner.name}_{self.temp:g}C_{self.vdd:g}V".replace("-", "m")


def points(corners):
    return [Point(corner, temp, vdd) for corner in corners for temp in TEMPS for vdd in VOLTS]


def ports(netlist):
    """Port order of the cell's .subckt line, with a and b checked to be nodes of its body."""
    if not Path(netlist).is_file():
        raise BenchError(f"no extracted netlist at {netlist}; run signoff extract signoff/eph.toml {CELL}")
    text = Path(netlist).read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{CELL}\s+(.*?)$(.*?)^\.ends\b", text)
    if not found:
        raise BenchError(f"{netlist} has no .subckt {CELL} with its .ends")
    names = found[1].split()
    if sorted(names) != sorted(["HI", "LO", "VDD", "VSS"]):
        raise BenchError(f"{netlist}: {CELL} has the ports {' '.join(names)}, not HI, LO, VDD and VSS")
    nodes = {word for line in found[2].splitlines() for word in line.split()[1:]}
    missing = [node for node in INNER if node not in nodes]
    if missing:
        raise BenchError(f"{netlist}: no node {', '.join(missing)} in {CELL}, so its start state cannot be set")
    return names


@dataclasses.dataclass(frozen=True)
class Deck:
    name: str
    text: str


def deck(netlist, names, point, state, waves=WAVES):
    levels = STATES[state]
    node = lambda name: f"xdut.{name}" if name in INNER else name
    lines = [f"* {CELL} start-up from the {state} state at {point.name}: written by benches/tie.py",
             *setup.model_lines(point.corner), f".temp {point.temp:g}", f".param vdd={point.vdd:g}", ".option seed=1",
             f".include {netlist}", "Vdd VDD 0 {vdd}", "Vss VSS 0 0", f"Xdut {' '.join(names)} {CELL}",
             *(f"Cload{pin} {pin} 0 {LOAD_PF:g}p" for pin in RAILS),
             # The operating point holds the state and the transient starts from it, so every other node starts
             # consistent with it. With uic, the first point of a run at tt lay up to 0.68 V from the state.
             ".ic " + " ".join(f"v({node(name)})={level * point.vdd:g}" for name, level in levels.items()),
             ".control", f"tran {STEP_PS / 10:g}p {STOP_NS:g}n 0 {STEP_PS:g}p"]
    for name in levels:
        lines += [f"let {name}_start = v({node(name)})[0]",
                  f"meas tran {name}_late find v({node(name)}) at={0.9 * STOP_NS:g}n",
                  f"meas tran {name}_end find v({node(name)}) at={STOP_NS:g}n",
                  f"echo NODE {name} $&{name}_start $&{name}_late $&{name}_end"]
    lines += [f"meas tran supply_end find i(Vdd) at={STOP_NS:g}n", "echo SUPPLY $&supply_end",
              f"wrdata {waves} " + " ".join(f"v({name})" for name in RAILS)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def moving(state):
    """The outputs that a start state puts away from their rails."""
    return [name for name, level in RAILS.items() if STATES[state][name] != level]


def read(text, state):
    """{node: (start, late, end) in volts, and "supply": the current that the supply delivers at the end, in amps}
    of one run's printed lines. Every node must print three finite numbers once, and the supply one."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] not in (["NODE"], ["SUPPLY"]):
            continue
        named = words[0] == "NODE"
        if len(words) != (5 if named else 2):
            raise BenchError(f"a {words[0]} line without " + ("a name and three values" if named else "one value") + f": {line.strip()}")
        name = words[1] if named else "supply"
        try:
            values = tuple(float(word) for word in words[2 if named else 1:])
        except ValueError:
            raise BenchError(f"a value of {name} is missing or not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"a value of {name} is not finite: {line.strip()}")
        if name in found:
            raise BenchError(f"{name} is printed twice")
        # ngspice counts a source's current into its positive node
        found[name] = values if named else -values[0]
    missing = [name for name in (*STATES[state], "supply") if name not in found]
    if missing:
        raise BenchError(f"nothing printed for {', '.join(missing)}")
    return found


def dc_deck(netlist, names, point):
    lines = [f"* {CELL} operating point at {point.name}: written by benches/tie.py",
             *setup.model_lines(point.corner), f".temp {point.temp:g}", f".param vdd={point.vdd:g}", ".option seed=1",
             f".include {netlist}", "Vdd VDD 0 {vdd}", "Vss VSS 0 0", f"Xdut {' '.join(names)} {CELL}", ".control", "op"]
    lines += [f"echo LEVEL {name} $&v({f'xdut.{name}' if name in INNER else name})" for name in STATES["right"]]
    return "\n".join(lines + ["echo SUPPLY $&i(Vdd)", ".endc", ".end"]) + "\n"


def read_dc(text):
    """{node: volts, "supply": amps that the supply delivers} of an operating point's printed lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] not in (["LEVEL"], ["SUPPLY"]):
            continue
        named = words[0] == "LEVEL"
        if len(words) != (3 if named else 2):
            raise BenchError(f"a {words[0]} line without " + ("a name and one value" if named else "one value") + f": {line.strip()}")
        name = words[1] if named else "supply"
        try:
            value = float(words[-1])
        except ValueError:
            raise BenchError(f"the level of {name} is missing or not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise BenchError(f"the level of {name} is not finite: {line.strip()}")
        if name in found:
            raise BenchError(f"{name} is printed twice")
        found[name] = value if named else -value
    missing = [name for name in (*STATES["right"], "supply") if name not in found]
    if missing:
        raise BenchError(f"nothing printed for {', '.join(missing)}")
    return found


def dc_faults(levels, vdd):
    """An output of the operating point that lies off its rail."""
    return [f"{name} rests at {levels[name]:.4g} V, more than {SETTLED:.0%} of VDD from {level * vdd:g} V"
            for name, level in RAILS.items() if abs(levels[name] - level * vdd) > SETTLED * vdd]


def entered(times, values, target, band):
    """The time at which values last enter the band around target, 0 if they never leave it, None if they end outside."""
    if len(times) != len(values) or len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("a waveform needs two or more points at increasing times")
    outside = [at for at, value in enumerate(values) if abs(value - target) > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(values) - 1:
        return None
    # Between the last point outside and the next
    a, b = abs(values[last] - target) - band, abs(values[last + 1] - target) - band
    return times[last] + a / (a - b) * (times[last + 1] - times[last])


def settle_times(path, vdd, state):
    """{output: seconds or None} of entered() for each output that the state puts off its rail."""
    try:
        rows = read_columns(path, len(RAILS))
    except AnalysisError as error:
        raise BenchError(str(error)) from None
    times = [row[0] for row in rows]
    columns = dict(zip(RAILS, zip(*(row[1:] for row in rows))))
    return {name: entered(times, list(columns[name]), RAILS[name] * vdd, SETTLED * vdd) for name in moving(state)}


def faults(values, vdd, state):
    """What one run did wrong: a start level not applied, or an output that ends off its rail or still moving."""
    found = []
    for name, level in STATES[state].items():
        start = values[name][0]
        if abs(start - level * vdd) > APPLIED:
            found.append(f"{name} starts at {start:.4g} V, not at the {state} state's {level * vdd:g} V")
    for name, level in RAILS.items():
        _, late, end = values[name]
        rail = level * vdd
        if abs(end - rail) > SETTLED * vdd:
            found.append(f"{name} ends at {end:.4g} V, more than {SETTLED:.0%} of VDD from {rail:g} V")
        if abs(end - late) > STILL * vdd:
            found.append(f"{name} still moves, {late:.4g} V then {end:.4g} V over the last tenth of the run")
    return found


def worst(rows):
    """The least HI and the greatest LO at their ends, as (volts from the rail, where), and the latest time, in
    seconds, at which an output that started off its rail entered its band for good, as (seconds, where) or None.
    An operating point's levels count as ends."""
    if not rows:
        raise BenchError("no run to take the worst of")
    where = lambda point, state: f"{point.name}, " + ("operating point" if state == "dc" else f"{state} start")
    end = lambda values, name: values[name] if isinstance(values[name], float) else values[name][2]
    hi = max(((point.vdd - end(values, "HI"), where(point, state)) for point, state, values in rows), key=lambda one: one[0])
    lo = max(((end(values, "LO"), where(point, state)) for point, state, values in rows), key=lambda one: one[0])
    times = [(time, where(point, state)) for point, state, values in rows for time in values.get("settle", {}).values() if time is not None]
    return hi, lo, max(times, key=lambda one: one[0]) if times else None


def run(netlist, out, chosen, jobs=None):
    """([(point, state, values)], [fault lines]) of each chosen point's operating point, state "dc", and its runs
    from both states. values holds each node's level, start, late and end level under the transients, the supply
    current at the end and, under "settle", the times of settle_times()."""
    names = ports(netlist)
    netlist, out = Path(netlist).resolve(), Path(out).resolve()

    # Decks, each transient writing its waveforms into a folder of its own
    planned = []
    for point in chosen:
        planned.append((point, "dc", Deck(f"{point.folder}_dc", dc_deck(netlist, names, point))))
        for state in STATES:
            waves = out / point.folder / state / WAVES
            waves.parent.mkdir(parents=True, exist_ok=True)
            waves.unlink(missing_ok=True)
            planned.append((point, state, Deck(f"{point.folder}_{state}", deck(netlist, names, point, state, waves))))

    try:
        printed = runner.run_all([one for *_, one in planned], out / "runs", jobs or len(os.sched_getaffinity(0)), "tie bench")
    except runner.RunError as error:
        raise BenchError(str(error)) from None

    rows, found = [], []
    for point, state, one in planned:
        if state == "dc":
            try:
                levels = read_dc(printed[one.name])
            except BenchError as error:
                raise BenchError(f"{point.name}, operating point: {error}") from None
            rows.append((point, "dc", levels))
            found += [f"{point.name}, operating point: {fault}" for fault in dc_faults(levels, point.vdd)]
            continue
        try:
            values = {**read(printed[one.name], state), "settle": settle_times(out / point.folder / state / WAVES, point.vdd, state)}
        except BenchError as error:
            raise BenchError(f"{point.name}, {state} start: {error}") from None
        rows.append((point, state, values))
        found += [f"{point.name}, {state} start: {fault}" for fault in faults(values, point.vdd, state)]
    return rows, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/tie.py")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--corners", nargs="*", help="corners of the sign-off configuration (default: all)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")
    corners = [corner for corner in setup.corners() if not args.corners or corner.name in args.corners]
    if not corners or (args.corners and len(corners) != len(args.corners)):
        sys.exit("tie bench: a corner asked for is not in the sign-off configuration")
    try:
        rows, found = run(args.netlist, args.out, points(corners), args.jobs)
        (hi_gap, hi_where), (lo_end, lo_where), latest = worst(rows)
    except BenchError as error:
        sys.exit(f"tie bench: {error}")
    for line in found:
        print(f"FAIL {line}")
    print(f"tie bench: {len(rows)} runs, an operating point and a start from each state at {len(points(corners))} points, "
          f"{LOAD_PF:g} pF on each output in the starts")
    print(f"HI ends at most {hi_gap * 1e3:.4g} mV below VDD, at {hi_where}")
    print(f"LO ends at most {lo_end * 1e3:.4g} mV above VSS, at {lo_where}")
    if latest:
        print(f"From the wrong state both outputs lie within {SETTLED:.0%} of VDD of their rails after {latest[0] * 1e9:.3g} ns "
              f"at the latest, at {latest[1]}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
