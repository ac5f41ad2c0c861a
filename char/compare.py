"""Writes doc/kit_comparison.rst: eph_inv_x1 beside the kit's sg13g2_inv_1 at tt,
both characterised by char/ on the netlists that signoff extract gives."""

from char import liberty, setup

OURS, KIT = "eph_inv_x1", "sg13g2_inv_1"
SLEW, LOADS = 1, (1, 2, 3)


def figures(path, cell):
    group = liberty.read(path).one("cell", cell)
    timing = group.one("pin", "Y").one("timing")
    found = {"Area (um2)": setup.area_um2(cell)}
    for table, label in (("cell_rise", "Rise delay"), ("cell_fall", "Fall delay")):
        row = timing.table(table)[2][SLEW]
        for at in LOADS:
            found[f"{label} at {setup.LOADS_PF[at] * 1e3:g} fF (ps)"] = row[at] * 1e3
    found["Input capacitance of A (fF)"] = group.one("pin", "A").number("capacitance") * 1e3
    found["Leakage, mean of both states (pW)"] = group.number("cell_leakage_power")
    return found


def main():
    corner = setup.corner("tt")
    ours = figures(setup.ROOT / "build" / "lib" / f"{corner.library}.lib", OURS)
    kit = figures(setup.ROOT / "build" / "compare" / f"{corner.library.replace('eph', 'kit', 1)}.lib", KIT)
    rows = [(name, f"{ours[name]:.4g}", f"{kit[name]:.4g}", f"{ours[name] / kit[name]:.2f}") for name in ours]
    widths = [max(len(row[at]) for row in rows + [("Figure", OURS, KIT, "Ratio")]) for at in range(4)]
    rule = "  ".join("=" * width for width in widths)
    table = [rule, "  ".join(text.ljust(width) for text, width in zip(("Figure", OURS, KIT, "Ratio"), widths)).rstrip(), rule]
    table += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows] + [rule]
    text = f""".. Written by char/compare.py. Rebuild with make compare.

Comparison with the kit's inverter
==================================

eph_inv_x1 is compared here with the kit's sg13g2_inv_1 at tt ({corner.vdd:g} V,
{corner.temp:g} C). Both cells were extracted with ``signoff extract`` and
characterised by the same ``char/`` decks, so the figures differ only by the
layouts. The delays are taken at {setup.SLEWS_NS[SLEW]:g} ns input slew. The run
that made this table is ``make compare``.

{chr(10).join(table)}

Both cells have an NMOS of 0.74/0.13 um and a PMOS of 1.12/0.13 um, so the
devices and their diffusion areas are the same. Our cell is about twice the
area because of the 5.88 um row and the closed tie rings. Its A and Y pins run
side by side for about 2.5 um between the rings, which gives more coupling
from A to Y than the kit's short pins, and that shows in the input capacitance
and in slightly longer delays.
"""
    path = setup.ROOT / "doc" / "kit_comparison.rst"
    path.write_text(text)
    print(f"compare: wrote {path}")


if __name__ == "__main__":
    main()
