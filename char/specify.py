"""Copies delays of the tt Liberty into the specify blocks of the Verilog models.

Each delay is the table's value at its middle point, the third input slew and
the third load. With --check nothing is written, and a model whose block
differs makes the run fail.
"""

import argparse
import re
import sys
from pathlib import Path

from char import liberty, setup

MIDDLE = 2


def block(cell, path):
    """The specify block of one cell, or None for a cell without arcs."""
    group = liberty.read(path).one("cell", cell)
    lines = []
    for pin in group.all("pin"):
        for timing in pin.all("timing"):
            related = timing.attributes["related_pin"]
            rise = timing.table("cell_rise")[2][MIDDLE][MIDDLE]
            fall = timing.table("cell_fall")[2][MIDDLE][MIDDLE]
            lines.append(f"    ({related} => {pin.name}) = ({rise:.4f}, {fall:.4f});")
    if not lines:
        return None
    slew, load = setup.SLEWS_NS[MIDDLE], setup.LOADS_PF[MIDDLE]
    return "\n".join([f"  // Written by char/specify.py from {Path(path).name} at {slew:g} ns input slew and {load:g} pF",
                      "  specify", *lines, "  endspecify"]) + "\n"


def updated(text, specify):
    """The model with its specify block, and its comment line, replaced or added before endmodule. A cell
    without arcs, whose specify is None, keeps no block."""
    text = re.sub(r"  // Written by char/specify\.py[^\n]*\n  specify\n.*?  endspecify\n", "", text, flags=re.S)
    if "specify" in text:
        raise ValueError("a specify block that char/specify.py did not write")
    if "endmodule" not in text:
        raise ValueError("no endmodule")
    if specify is None:
        return text
    return text.replace("endmodule", ("\n" if not text.split("endmodule")[0].endswith("\n\n") else "") + specify + "endmodule", 1)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.specify")
    parser.add_argument("--liberty", default=str(setup.ROOT / "lib" / "eph_tt_1p20V_25C.lib"))
    parser.add_argument("--check", action="store_true", help="fail if a model's block differs, write nothing")
    args = parser.parse_args(argv)
    stale = []
    for cell, description in setup.cells().items():
        if description.get("physical") or description.get("kit"):
            continue
        model = setup.ROOT / "cells" / cell / f"{cell}.v"
        specify = block(cell, args.liberty)
        text = model.read_text()
        new = updated(text, specify)
        if new != text:
            stale.append(str(model))
            if not args.check:
                model.write_text(new)
    if args.check and stale:
        sys.exit(f"specify blocks differ from {args.liberty}: {', '.join(stale)}; run make specify")
    print("specify: " + (f"updated {', '.join(stale)}" if stale and not args.check else "all blocks are current"))


if __name__ == "__main__":
    main()
