"""Edited copies of a cell's CDL and extracted netlist, for the rule-2 tests."""

import re

# The pairs of the built cells: (gate a, drain a, gate b, drain b, tail), as their CDL names them
PAIRS = {
    "eph_cmlbias": [("rep", "o1", "ref", "VBN", "ta")],
    "eph_c2m_x1": [("ap", "OUTN", "an", "OUTP", "t")],
    "eph_m2c_x1": [("INP", "xy", "INN", "y", "ty"), ("INN", "xw", "INP", "w", "tw")],
    "eph_m2c_x2": [("INP", "xy", "INN", "y", "ty"), ("INN", "xw", "INP", "w", "tw")],
}


def pair_line_replaced(text, old, new):
    """A CDL with one '*.PAIR' line replaced."""
    if f"*.PAIR {old}\n" not in text:
        raise ValueError(f"no line '*.PAIR {old}'")
    return text.replace(f"*.PAIR {old}\n", f"*.PAIR {new}\n")


def _swap_drains(words, cell):
    """Transistor words [name, d, g, s, ...] with each pair device's drain given to its partner."""
    for gate_a, drain_a, gate_b, drain_b, tail in PAIRS[cell]:
        for gate, mine, theirs in ((gate_a, drain_a, drain_b), (gate_b, drain_b, drain_a)):
            if words[2] == gate and sorted((words[1], words[3])) == sorted((mine, tail)):
                words[1], words[3] = [theirs if word == mine else word for word in (words[1], words[3])]
                return words
    return words


def netlist_drains_swapped(text, cell):
    """An extracted netlist whose pair devices of cell each drive their partner's drain."""
    block = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b", text)
    if not block:
        raise ValueError(f"no .subckt {cell}")
    lines = []
    for line in block[0].splitlines():
        words = line.split()
        if len(words) > 5 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            line = " ".join(_swap_drains(words, cell))
        lines.append(line)
    swapped = "\n".join(lines)
    if swapped == block[0]:
        raise ValueError(f"no pair device of {cell} found to swap")
    return text[:block.start()] + swapped + text[block.end():]


def cdl_drains_swapped(text, cell):
    """A CDL whose pair devices of cell each drive their partner's drain."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("M") and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            line = " ".join(_swap_drains(words, cell))
        lines.append(line)
    return "\n".join(lines) + "\n"
