"""Figures from the printed lines of char/'s ngspice runs. A point whose
measurement is missing, not a number or unsettled fails the whole run."""

import math

from char import setup

SETTLED = 0.02  # a CMOS output must end within this share of VDD from its rail
STILL = 0.005   # and any output may move no more than this share of VDD over the last tenth of the run


class MeasureError(Exception):
    pass


def _rows(text, tag, width):
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != width + 1:
            raise MeasureError(f"{tag} line with {len(words) - 1} fields, not {width}: {line.strip()}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"a measurement is missing or not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"a measurement is not finite: {line.strip()}")
        rows[tuple(int(value) for value in values[:2])] = values
    return rows


def settled(end, target, vdd):
    return abs(end - target) <= SETTLED * vdd


def still(late, end, vdd):
    return abs(end - late) <= STILL * vdd


def arc_tables(deck, text):
    """{cell_delay, transition, energy: 5 by 5 lists in ns and pJ, capacitance: pF} of one arc's output edge."""
    vdd, rows = deck.corner.vdd, _rows(text, "POINT", 13)
    tables = {name: [[None] * len(setup.LOADS_PF) for _ in setup.SLEWS_NS] for name in ("delay", "transition", "energy")}
    for i, j, stop_ns in deck.points:
        if (i, j) not in rows:
            raise MeasureError(f"{deck.name}: point ({i}, {j}) printed nothing")
        _, _, t_in, t_out, t_low, t_high, q_vdd, q_in, v_begin, v_end, v_late, i_begin, i_end = rows[i, j]
        target = vdd if deck.edge else 0.0
        if not deck.cml and not settled(v_end, target, vdd):
            raise MeasureError(f"{deck.name}: at point ({i}, {j}) the output ends at {v_end:.4g} V, "
                               f"more than {SETTLED:.0%} of VDD from {target:g} V")
        if not still(v_late, v_end, vdd) or (deck.cml and (v_end > v_begin) != bool(deck.edge)):
            raise MeasureError(f"{deck.name}: at point ({i}, {j}) the output has not settled, {v_late:.4g} V then {v_end:.4g} V")
        load_pf = setup.LOADS_PF[j]
        # The supply's energy less its standing power, taken as the mean of before and after
        supplied_pj = -vdd * (q_vdd - (i_begin + i_end) / 2 * stop_ns * 1e-9) * 1e12
        tables["delay"][i][j] = (t_out - t_in) * 1e9
        tables["transition"][i][j] = abs(t_high - t_low) * 1e9
        # Internal energy leaves out what the supply puts into the load. Outputs
        # that switch together share the rest, each less half its load's C VDD2.
        if deck.cml:
            tables["energy"][i][j] = supplied_pj / deck.outputs - load_pf * vdd ** 2 / 2
        else:
            tables["energy"][i][j] = supplied_pj - (load_pf * vdd ** 2 if deck.edge else 0.0)
        if (i, j) == (setup.CAPACITANCE_SLEW, setup.CAPACITANCE_LOAD):
            tables["capacitance"] = abs(q_in) / (deck.swing or vdd) * 1e12
    return tables


def leakage(deck, text):
    """{state: watts} of one leakage run."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "STATE":
            try:
                rows[int(words[1])] = float(words[2])
            except (IndexError, ValueError):
                raise MeasureError(f"{deck.name}: a state's power is missing or not a number: {line.strip()}") from None
    if sorted(rows) != list(range(len(deck.points))):
        raise MeasureError(f"{deck.name}: {len(rows)} of {len(deck.points)} states printed their power")
    if any(not math.isfinite(watts) or watts < 0 for watts in rows.values()):
        raise MeasureError(f"{deck.name}: a state's power is negative or not finite")
    return {deck.points[at]: watts for at, watts in rows.items()}


def held(deck, text):
    """{node: volts} that a fixture deck printed."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["HELD"] and len(words) == 3:
            try:
                found[words[1].upper()] = float(words[2])
            except ValueError:
                raise MeasureError(f"{deck.name}: the level of {words[1]} is not a number: {line.strip()}") from None
    wanted = {node.upper() for node in deck.points}
    if set(found) != wanted:
        raise MeasureError(f"{deck.name}: levels printed for {sorted(found)}, wanted {sorted(wanted)}")
    return {node: found[node.upper()] for node in deck.points}
