"""ngspice decks of char/: one per timing arc, output edge and corner, and one
for the leakage states of each cell and corner."""

import dataclasses
import itertools
from pathlib import Path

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
    cml: bool = False  # the arc's output swings below VDD only
    outputs: int = 1   # outputs that switch together
    swing: float = 0.0  # of the arc's input, over which its capacitance is taken


def ramp_ns(slew_ns):
    """Full length of a straight input ramp whose 20 to 80% time is slew_ns."""
    return slew_ns / (setup.SLEW_UPPER - setup.SLEW_LOWER)


def stop_ns(slew_ns, load_pf):
    return START_NS + ramp_ns(slew_ns) + SETTLE_NS + SETTLE_NS_PER_PF * load_pf


def _header(cell, corner, netlist, title, description, held=None):
    """Models, conditions, the cell's netlist and, where the cell has one, its fixture with the fixture's cells.

    Where held gives the DC levels that the fixture sets, sources hold them instead, which is as exact for a
    bias that the cell filters and runs several times faster."""
    lines = [f"* {cell} {title}, corner {corner.name}: written by char/decks.py", *setup.conditions(corner),
             ".option seed=1", f".include {netlist}"]
    if held:
        return lines + [f"V{node} {node} 0 {volts:.6g}" for node, volts in held.items()]
    lines += [f".include {Path(netlist).parent / (other + '.spice')}" for other in description.get("fixture_cells", [])]
    return lines + description.get("fixture", [])


def fixture_deck(cell, description, corner, netlist):
    """The DC levels that the fixture sets on the nodes it holds."""
    lines = _header(cell, corner, netlist, "fixture levels", description)
    lines += ["Vdd VDD 0 {vdd}", ".control", "op", *(f"echo HELD {node} $&v({node})" for node in description["held"]), ".endc", ".end"]
    return Deck(f"{cell}.{corner.name}.fixture", cell, corner, "fixture", "\n".join(lines) + "\n", points=tuple(description["held"]))


def _instance(cell, ports):
    return f"Xdut {' '.join(ports)} {cell}"


def levels(description, pin, vdd):
    """(low, high) that an input is driven between: the rails, or the levels that the configuration gives it."""
    given = description.get("input_levels", {}).get(pin)
    return tuple(setup.level(expression, vdd) for expression in given) if given else (0.0, vdd)


def legal(description, state):
    """Whether an input state keeps every complementary pair complementary."""
    inputs = description.get("inputs", [])
    return all(state[inputs.index(a)] != state[inputs.index(b)] for a, b in description.get("complements", []))


def input_edge(arc, output_edge):
    return output_edge if arc["sense"] == "positive_unate" else 1 - output_edge


def arc_deck(cell, description, arc, output_edge, corner, netlist, ports, held=None):
    """All 5 by 5 points of one arc's output edge, one transient each."""
    vdd = corner.vdd
    pin, out = arc["from"], arc["to"]
    rising_in = input_edge(arc, output_edge)
    low, high = levels(description, pin, vdd)
    start, end = (low, high) if rising_in else (high, low)
    share = setup.SLEW_UPPER - setup.SLEW_LOWER
    lines = _header(cell, corner, netlist, f"{pin} to {out}, {out} {'rising' if output_edge else 'falling'}", description, held)

    def edge(first, last):
        return f"pwl(0 {first:g} {START_NS:g}n {first:g} {{{START_NS:g}n+slew/{share:g}}} {last:g})"

    lines += [".param slew=10p load=1f", "Vdd VDD 0 {vdd}", "Vss VSS 0 0", f"V{pin} {pin} 0 {edge(start, end)}"]
    # The complement of a CML input moves with it, the other way
    if arc.get("complement"):
        other = arc["complement"]
        low_other, high_other = levels(description, other, vdd)
        first, last = (high_other, low_other) if rising_in else (low_other, high_other)
        lines.append(f"V{other} {other} 0 {edge(first, last)}")
    for other, level in arc.get("side", {}).items():
        lines.append(f"V{other} {other} 0 {vdd * level:g}")
    # Every output carries the table's load, as the arc check loads them
    lines += [f"Cload{output} {output} 0 {{load}}" for output in description["outputs"]]
    lines += [_instance(cell, ports), ".control"]

    # A CML output's thresholds are shares of its own swing, from where it starts to where it ends
    cml = out in description.get("cml_outputs", [])
    base, span = ("vbegin", "(vend - vbegin)") if cml else ("0", f"{vdd:g}")
    cross_in, cross_out = ("rise" if rising_in else "fall"), ("rise" if output_edge else "fall")
    points = []
    for (i, slew), (j, load) in itertools.product(enumerate(setup.SLEWS_NS), enumerate(setup.LOADS_PF)):
        stop = stop_ns(slew, load)
        step = min(MAX_STEP_PS, ramp_ns(slew) * 100)  # ps, a tenth of the ramp
        points.append((i, j, stop))
        lines += [f"alterparam slew={slew:g}n", f"alterparam load={load:g}p", "reset",
                  f"tran {step / 10:g}p {stop:g}n 0 {step:g}p",
                  f"meas tran vbegin find v({out}) at=0",
                  f"meas tran vend find v({out}) at={stop - 0.001:g}n",
                  f"meas tran vlate find v({out}) at={0.9 * stop:g}n"]
        lines += [f"let {name} = {base} + {share_of:g} * {span}" for name, share_of in
                  (("mid", setup.OUTPUT_THRESHOLD), ("low", setup.SLEW_LOWER), ("high", setup.SLEW_UPPER))]
        lines += [f"meas tran tin when v({pin})={low + (high - low) * setup.INPUT_THRESHOLD:g} {cross_in}=1",
                  f"meas tran tout when v({out})=$&mid {cross_out}=1",
                  f"meas tran tlow when v({out})=$&low {cross_out}=1",
                  f"meas tran thigh when v({out})=$&high {cross_out}=1",
                  f"meas tran qvdd integ i(Vdd) from=0 to={stop:g}n",
                  f"meas tran qin integ i(V{pin}) from=0 to={stop:g}n",
                  f"meas tran ibegin find i(Vdd) at=0",
                  f"meas tran iend find i(Vdd) at={stop - 0.001:g}n",
                  f"echo POINT {i} {j} $&tin $&tout $&tlow $&thigh $&qvdd $&qin $&vbegin $&vend $&vlate $&ibegin $&iend"]
    lines += [".endc", ".end"]
    name = f"{cell}.{corner.name}.{pin}-{out}.{'rise' if output_edge else 'fall'}"
    return Deck(name, cell, corner, "arc", "\n".join(lines) + "\n", arc, output_edge, tuple(points), cml, len(description["outputs"]),
                high - low)


def leakage_deck(cell, description, corner, netlist, ports):
    """The static power from all sources, the supply and the inputs' gate leakage, in every legal input state.

    A cell without inputs has one state, and its outputs are left open."""
    vdd, inputs = corner.vdd, description.get("inputs", [])
    lines = _header(cell, corner, netlist, "leakage", description)
    lines += ["Vdd VDD 0 {vdd}", "Vss VSS 0 0", *(f"V{pin} {pin} 0 0" for pin in inputs), _instance(cell, ports), ".control"]
    states = [state for state in itertools.product((0, 1), repeat=len(inputs)) if legal(description, state)]
    for at, state in enumerate(states):
        volts = [levels(description, pin, vdd)[level] for pin, level in zip(inputs, state)]
        lines += [f"alter V{pin} dc={value:g}" for pin, value in zip(inputs, volts)]
        sources = [f"{vdd:g} * i(Vdd)"] + [f"{value:g} * i(V{pin})" for pin, value in zip(inputs, volts)]
        lines += ["op", f"let watts = -({' + '.join(sources)})", f"echo STATE {at} $&watts"]
    lines += [".endc", ".end"]
    return Deck(f"{cell}.{corner.name}.leakage", cell, corner, "leakage", "\n".join(lines) + "\n", points=tuple(states))
