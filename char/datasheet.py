"""One datasheet page per cell under doc/datasheets/, from the LEF, the Liberty
of each corner, the CDL and the specification table, with a picture of the
layout that KLayout renders from the built GDS."""

import argparse
import os
import tomllib
from pathlib import Path

from char import liberty, setup

OUT = setup.ROOT / "doc" / "datasheets"
SLEW, LOADS = 1, (1, 2, 3)  # 0.05 ns and 4, 12, 30 fF


def lef_pins(cell):
    """[(pin, direction, use)] in the LEF's order."""
    pins, current = [], None
    for line in (setup.ROOT / "lef" / f"{cell}.lef").read_text().splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            current = [words[1], "", ""]
            pins.append(current)
        elif current and words[:1] == ["DIRECTION"]:
            current[1] = words[1].lower()
        elif current and words[:1] == ["USE"]:
            current[2] = words[1].lower()
    return [tuple(pin) for pin in pins]


def devices(cell):
    from checks import cdl
    return cdl.devices(setup.ROOT / "cells" / f"{cell}.cdl", cell)


def spec_rows(cell):
    rows = []
    for path in (setup.ROOT / "signoff" / "eph.limits.toml", setup.ROOT / "signoff" / "eph.toml"):
        rows += [row for row in tomllib.loads(path.read_text()).get("spec", []) if row.get("cell") == cell]
    return rows


def render(cell, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(setup.ROOT / "build" / "gds" / f"{cell}.gds"))
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = 600
    view.save_image(str(png), max(120, round(height * box.width() / box.height())), height)


def page(cell, corners, libraries):
    width, height = setup.size_um(cell)
    lines = [f"# {cell}", "",
             "<!-- Written by char/datasheet.py from the LEF, the Liberty, the CDL and the specification. Rebuild with make datasheets. -->", "",
             f"![{cell} layout]({cell}.png)", "",
             "Timing, capacitance and leakage come from the committed Liberty of each corner, which `make char` "
             "writes from ngspice runs on the netlist that `signoff extract` gives for the built layout.", "",
             "## Size", "",
             "| Width | Height | Sites | Area |", "|---|---|---|---|",
             f"| {width:g} um | {height:g} um | {round(width / 0.48)} | {width * height:.4g} um2 |", ""]
    groups = {corner.name: liberty.read(libraries[corner.name]).one("cell", cell) for corner in corners}

    # Pins
    lines += ["## Pins", "", "| Pin | Direction | Use | " + " | ".join(f"Capacitance at {name}" for name in groups) + " |",
              "|---|---|---|" + "---|" * len(groups)]
    for pin, direction, use in lef_pins(cell):
        caps = []
        for group in groups.values():
            found = group.all("pin", pin)
            caps.append(f"{found[0].number('capacitance') * 1e3:.3g} fF" if found and "capacitance" in found[0].attributes else "")
        lines.append(f"| {pin} | {direction} | {use} | " + " | ".join(caps) + " |")
    functions = [f"{pin.name} = {pin.attributes['function']}" for pin in next(iter(groups.values())).all("pin") if "function" in pin.attributes]
    lines += ["", "Function: " + (", ".join(f"`{text}`" for text in functions) if functions else "none, the cell has no logic") + ".", ""]

    # Devices
    found = devices(cell)
    lines += ["## Devices", ""]
    if found:
        lines += ["| Device | Model | W | L | Fingers |", "|---|---|---|---|---|"]
        lines += [f"| {name} | {model} | {parameters.get('w', '')} | {parameters.get('l', '')} | {parameters.get('ng', '1')} |"
                  for name, model, _, parameters in found]
    else:
        lines.append("None: the cell holds the rings and rail contacts only.")
    lines.append("")

    # Timing and power
    timed = [(corner, group) for corner, group in zip(corners, groups.values()) if any(pin.all("timing") for pin in group.all("pin"))]
    if timed:
        loads = [setup.LOADS_PF[at] for at in LOADS]
        lines += ["## Timing", "", f"Delays and output transitions at {setup.SLEWS_NS[SLEW]:g} ns input slew, in ps.", "",
                  "| Corner | Arc | Table | " + " | ".join(f"{load * 1e3:g} fF" for load in loads) + " |",
                  "|---|---|---|" + "---|" * len(loads)]
        for corner, group in timed:
            for pin in group.all("pin"):
                for timing in pin.all("timing"):
                    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        row = timing.table(table)[2][SLEW]
                        lines.append(f"| {corner.name} | {timing.attributes['related_pin']} to {pin.name} | {table} | "
                                     + " | ".join(f"{row[at] * 1e3:.1f}" for at in LOADS) + " |")
        lines.append("")
    lines += ["## Leakage", ""]
    if all("cell_leakage_power" in group.attributes for group in groups.values()):
        lines += ["| Corner | Mean | States |", "|---|---|---|"]
        for corner, group in zip(corners, groups.values()):
            states = ", ".join(f"{one.attributes['when']}: {one.number('value'):.3g} pW" for one in group.all("leakage_power"))
            lines.append(f"| {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C) | "
                         f"{group.number('cell_leakage_power'):.3g} pW | {states} |")
    elif found:
        lines.append("Not characterised: the cell has no logic, and the benches of its specification rows judge it.")
    else:
        lines.append("None: the cell has no devices.")
    lines.append("")

    # Specification
    rows = spec_rows(cell)
    lines += ["## Specification", ""]
    if rows:
        lines += ["| Row | Figure | Min | Max | Unit |", "|---|---|---|---|---|"]
        lines += [f"| {row['name']} | {row['figure']} | {row.get('min', '')} | {row.get('max', '')} | {row.get('unit', '')} |" for row in rows]
        lines += ["", "Whether each row is met stands in the last sign-off run and in `signoff/pending`."]
    else:
        lines.append("No row of the specification names this cell.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.datasheet")
    parser.add_argument("--cells", nargs="*")
    args = parser.parse_args(argv)
    corners = setup.corners()
    libraries = {corner.name: setup.ROOT / "lib" / f"{corner.library}.lib" for corner in corners}
    OUT.mkdir(parents=True, exist_ok=True)
    for cell in args.cells or [name for name, entry in setup.cells().items() if not entry.get("kit")]:
        render(cell, OUT / f"{cell}.png")
        (OUT / f"{cell}.md").write_text(page(cell, corners, libraries))
        print(f"datasheet: wrote {OUT / cell}.md")


if __name__ == "__main__":
    main()
