"""ngspice decks of char/: one per timing arc, output edge and corner, and one
for the leakage states of each cell and corner."""

import dataclasses
import itertools

from char import setup

START_NS = 0.1          # input edge starts here
SETTLE_NS = 0.5         # least time given to the output after the input edge
SETTLE_NS_PER_PF = 40   # more time for each pF of load
MAX_STEP_PS = 2.0       # time step limit, and at most a tenth of the input ramp


@dataclasses.dataclass(frozen=True)
class Deck:
    name: str        # also the run's file name
    cell: str
    corner: setup.Corner
    kind: str        # "arc" or "leakage"
    text: str
    arc: dict = None
    edge: int = 0    # output edge of an arc: 1 rising, 0 falling
    points: tuple = ()


def ramp_ns(slew_ns):
    """Full length of a straight input ramp whose 20 to 80% time is slew_ns."""
    return slew_ns / (setup.SLEW_UPPER - setup.SLEW_LOWER)


def stop_ns(slew_ns, load_pf):
    return START_NS + ramp_ns(slew_ns) + SETTLE_NS + SETTLE_NS_PER_PF * load_pf


def _header(cell, corner, netlist, title):
    return [f"* {cell} {title}, corner {corner.name}: written by char/decks.py", *setup.model_lines(corner),
            ".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f".include {netlist}"]


def _instance(cell, ports):
    return f"Xdut {' '.join(ports)} {cell}"


def input_edge(arc, output_edge):
    return output_edge if arc["sense"] == "positive_unate" else 1 - output_edge


def arc_deck(cell, description, arc, output_edge, corner, netlist, ports):
    """All 5 by 5 points of one arc's output edge, one transient each."""
    vdd = corner.vdd
    pin, out = arc["from"], arc["to"]
    rising_in = input_edge(arc, output_edge)
    start, end = (0.0, vdd) if rising_in else (vdd, 0.0)
    share = setup.SLEW_UPPER - setup.SLEW_LOWER
    lines = _header(cell, corner, netlist, f"{pin} to {out}, {out} {'rising' if output_edge else 'falling'}")
    lines += [".param slew=10p load=1f", "Vdd VDD 0 {vdd}", "Vss VSS 0 0",
              f"V{pin} {pin} 0 pwl(0 {start:g} {START_NS:g}n {start:g} {{{START_NS:g}n+slew/{share:g}}} {end:g})"]
    for other, level in arc.get("side", {}).items():
        lines.append(f"V{other} {other} 0 {vdd * level:g}")
    lines += [f"Cload {out} 0 {{load}}", _instance(cell, ports), ".control"]

    cross_in, cross_out = ("rise" if rising_in else "fall"), ("rise" if output_edge else "fall")
    points = []
    for (i, slew), (j, load) in itertools.product(enumerate(setup.SLEWS_NS), enumerate(setup.LOADS_PF)):
        stop = stop_ns(slew, load)
        step = min(MAX_STEP_PS, ramp_ns(slew) * 100)  # ps, a tenth of the ramp
        points.append((i, j, stop))
        lines += [f"alterparam slew={slew:g}n", f"alterparam load={load:g}p", "reset",
                  f"tran {step / 10:g}p {stop:g}n 0 {step:g}p",
                  f"meas tran tin when v({pin})={vdd * setup.INPUT_THRESHOLD:g} {cross_in}=1",
                  f"meas tran tout when v({out})={vdd * setup.OUTPUT_THRESHOLD:g} {cross_out}=1",
                  f"meas tran tlow when v({out})={vdd * setup.SLEW_LOWER:g} {cross_out}=1",
                  f"meas tran thigh when v({out})={vdd * setup.SLEW_UPPER:g} {cross_out}=1",
                  f"meas tran qvdd integ i(Vdd) from=0 to={stop:g}n",
                  f"meas tran qin integ i(V{pin}) from=0 to={stop:g}n",
                  f"meas tran vend find v({out}) at={stop - 0.001:g}n",
                  f"echo POINT {i} {j} $&tin $&tout $&tlow $&thigh $&qvdd $&qin $&vend"]
    lines += [".endc", ".end"]
    name = f"{cell}.{corner.name}.{pin}-{out}.{'rise' if output_edge else 'fall'}"
    return Deck(name, cell, corner, "arc", "\n".join(lines) + "\n", arc, output_edge, tuple(points))


def leakage_deck(cell, description, corner, netlist, ports):
    """The DC power from all sources, the supply and the inputs' gate leakage, in every input state."""
    vdd, inputs = corner.vdd, description["inputs"]
    lines = _header(cell, corner, netlist, "leakage")
    lines += ["Vdd VDD 0 {vdd}", "Vss VSS 0 0", *(f"V{pin} {pin} 0 0" for pin in inputs), _instance(cell, ports), ".control"]
    states = list(itertools.product((0, 1), repeat=len(inputs)))
    for at, state in enumerate(states):
        lines += [f"alter V{pin} dc={vdd * level:g}" for pin, level in zip(inputs, state)]
        sources = [f"{vdd:g} * i(Vdd)"] + [f"{vdd * level:g} * i(V{pin})" for pin, level in zip(inputs, state)]
        lines += ["op", f"let watts = -({' + '.join(sources)})", f"echo STATE {at} $&watts"]
    lines += [".endc", ".end"]
    return Deck(f"{cell}.{corner.name}.leakage", cell, corner, "leakage", "\n".join(lines) + "\n", points=tuple(states))
