"""Fingers of differential pairs, drawn as rectangles in um, for the rule-2 tests."""

from checks.pairs import Finger


def box(x0, x1, y0=0.0, y1=1.5):
    return ((x0, y0), (x1, y0), (x1, y1), (x0, y1))


def interleaved(sequence=(("a", 0.64), ("b", 0.0)), gate_a="INP", gate_b="INN", shared="t", drains=("x", "y"), start=0.0):
    """A pair whose drain stripes, each 0.38 um wide between its two fingers, lie in the given order from start.

    Each entry names the device, a or b, and the edge-to-edge gap to the next stripe."""
    fingers, x = [], start
    stripes = []
    for device, gap in sequence:
        net, gate = (drains[0], gate_a) if device == "a" else (drains[1], gate_b)
        stripes.append((net, gate, box(x, x + 0.38)))
        x += 0.38 + gap
    for net, gate, piece in stripes:
        left = box(piece[0][0] - 0.51, piece[0][0] - 0.13)
        right = box(piece[1][0] + 0.13, piece[1][0] + 0.51)
        fingers.append(Finger("n", gate, (shared, net), (left, piece)))
        fingers.append(Finger("n", gate, (net, shared), (piece, right)))
    return fingers


def swapped_halves(sequence=(("a", 0.64), ("b", 0.0))):
    """Two half pairs with their inputs swapped, as in eph_m2c_x1: the first in the given order, the second as drawn."""
    return interleaved(sequence) + interleaved(gate_a="INN", gate_b="INP", shared="u", drains=("v", "w"), start=8.0)


def separate(gate_a="INP", gate_b="INN"):
    """The same devices with their own sources, which is no pair."""
    return [Finger("n", gate_a, ("ta", "x"), (box(0, 0.38), box(0.51, 0.89))),
            Finger("n", gate_b, ("tb", "y"), (box(2, 2.38), box(2.51, 2.89)))]


def with_tail_and_load():
    """A pair with its tail device on the shared net and a PMOS load, neither of which belongs to the pair."""
    return interleaved() + [Finger("n", "vbf", ("t", "m"), (box(9, 9.38), box(9.51, 9.89)))] * 8 + [
        Finger("p", "x", ("VDD", "y"), (box(0, 0.38, 3, 4), box(0.51, 0.89, 3, 4)))]
