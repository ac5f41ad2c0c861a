"""One datasheet page per cell under doc/datasheets/, from the LEF, the Liberty
of each corner, the CDL, the specification table and the figures of the last
signoff run, with a picture of the layout that KLayout renders from the built
GDS."""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

from char import liberty, measured, setup

OUT = setup.ROOT / "doc" / "datasheets"
SLEW, LOADS = 1, (1, 2, 3)  # 0.05 ns and 4, 12, 30 fF

# Bench figures that no row binds: (bench, printed name, words, unit)
BENCH_FIGURES = {
    "eph_c2m_x1": [("c2m", "tail_min_v", "The least tail-node voltage during a transition of A", "V")],
}

# Input drive of a cell's rows
SPECIFICATION_NOTES = {
    "eph_c2m_x1": "The c2m rows drive A with an ideal 0.05 ns ramp (20 to 80 %). "
                  "Driven by a CMOS cell such as eph_buf_x2, A gives a larger c2m_dcd.",
}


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
    return cdl.devices(setup.ROOT / "cells" / cell / f"{cell}.cdl", cell)


# Layers that a cell without devices may draw, as the kit's layer table names them
LAYER_NAMES = {(1, 0): "Activ", (5, 0): "GatPoly", (6, 0): "Cont", (8, 0): "Metal1", (14, 0): "pSD", (31, 0): "NWell"}


def drawn_layers(cell, path=None):
    """Names of the layers of LAYER_NAMES that the built GDS of the cell draws, in the table's order."""
    import klayout.db as db
    path = Path(path) if path else setup.ROOT / "build" / "gds" / f"{cell}.gds"
    if not path.is_file():
        raise measured.MeasuredError(f"no {path}; run make cells")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = [(layout.find_layer(*layer), name) for layer, name in LAYER_NAMES.items()]
    return [name for index, name in found if index is not None and not top.bbox_per_layer(index).empty()]


def spec_rows(cell, run):
    """[(row, its values for the cell)] of every row that names the cell or whose bench measured it.
    Without a run only the rows that name the cell are known, and a cell that one names fails."""
    rows = []
    for path in (setup.ROOT / "signoff" / "eph.limits.toml", setup.ROOT / "signoff" / "eph.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if run is None:
                if row.get("cell") == cell:
                    raise measured.MeasuredError(f"the row {row['name']} names {cell}, and no signoff run was given to quote")
                continue
            values = measured.row_values(run, row, cell)
            if row.get("cell") == cell or values:
                rows.append((row, values))
    return rows


POWER_UNITS = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0}


def watts_per_unit(library):
    """Watts in one leakage_power_unit of a Liberty library group."""
    found = re.fullmatch(r"(\d+)\s*(pW|nW|uW|mW|W)", library.attributes.get("leakage_power_unit", "").strip())
    if not found:
        raise liberty.LibertyError(f"library {library.name} has no leakage_power_unit that can be read")
    return int(found[1]) * POWER_UNITS[found[2]]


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


def page(cell, corners, paths, run):
    width, height = setup.size_um(cell)
    lines = [f"# {cell}", "",
             "<!-- Written by char/datasheet.py from the LEF, the Liberty, the CDL, the specification and the last signoff run. Rebuild with make datasheets. -->", "",
             f"![{cell} layout]({cell}.png)", "",
             "Timing, capacitance and static power come from the committed Liberty of each corner, which `make char` "
             "writes from ngspice runs on the netlist that `signoff extract` gives for the built layout.", "",
             "## Size", "",
             "| Width | Height | Sites | Area |", "|---|---|---|---|",
             f"| {width:g} um | {height:g} um | {round(width / 0.48)} | {width * height:.4g} um2 |", ""]
    libraries = {corner.name: liberty.read(paths[corner.name]) for corner in corners}
    groups = {name: library.one("cell", cell) for name, library in libraries.items()}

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
        layers = drawn_layers(cell)
        listed = ", ".join(layers[:-1]) + f" and {layers[-1]}" if len(layers) > 1 else "".join(layers)
        lines.append(f"None. The layout draws {listed or 'nothing'} only.")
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
    lines += ["## Static power", ""]
    if all("cell_leakage_power" in group.attributes for group in groups.values()):
        lines += ["The static power is all that the supply delivers with the inputs still, tail and bias currents included. "
                  "Liberty carries it as cell_leakage_power, so that a power report of a block counts it.", "",
                  "| Corner | Static power | By input state |", "|---|---|---|"]
        for corner, group in zip(corners, groups.values()):
            unit = watts_per_unit(libraries[corner.name]) * 1e6
            states = ", ".join(f"{one.attributes['when']}: {one.number('value') * unit:.4g} uW" for one in group.all("leakage_power"))
            lines.append(f"| {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C) | "
                         f"{group.number('cell_leakage_power') * unit:.4g} uW | {states or 'one state, no inputs'} |")
    else:
        lines.append("Not characterised.")
    lines.append("")

    # Specification
    rows = spec_rows(cell, run)
    lines += ["## Specification", ""]
    if rows:
        lines += [f"The figures were measured by `signoff run signoff/eph.toml` (signoff {run.version}, verdict {run.verdict}) on the "
                  f"extracted cell, whose GDS hashed to {run.inputs[f'build/gds/{cell}.gds'][:12]} in that run. "
                  "A row that the run did not measure stays open in `signoff/pending`."
                  + (f" {SPECIFICATION_NOTES[cell]}" if cell in SPECIFICATION_NOTES else ""), "",
                  "| Row | Limit | Least | Greatest | Status |", "|---|---|---|---|---|"]
        for row, values in rows:
            limit = ", ".join(part for part in (f"at least {row['min']:g}" if "min" in row else "",
                                                f"at most {row['max']:g}" if "max" in row else "") if part)
            if values:
                least, greatest = measured.span(values)
                lines.append(f"| {row['name']} | {limit} {row.get('unit', '')} | {least.value:.4g} at {least.where} | "
                             f"{greatest.value:.4g} at {greatest.where} | {'met' if measured.met(values, row) else 'missed'} |")
            else:
                lines.append(f"| {row['name']} | {limit} {row.get('unit', '')} | | | not measured |")
    else:
        lines.append("No row of the specification names this cell.")
    for bench, name, about, unit in BENCH_FIGURES.get(cell, ()):
        values = measured.bench_figure(run, bench, name)
        least = measured.span(values)[0]
        nominal = {one.where: one.value for one in values}
        corners_text = ", ".join(f"{corner.name} {nominal[corner.name]:.3g} {unit}" for corner in corners if corner.name in nominal)
        lines += ["", f"{about} ({name}, printed by the {bench} bench of the same run): {corners_text}, "
                  f"and {least.value:.3g} {unit} at the lowest, at {least.where}."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.datasheet")
    parser.add_argument("--cells", nargs="*")
    parser.add_argument("--run", default=str(measured.RUN), help="folder of the signoff run whose figures the pages quote")
    args = parser.parse_args(argv)
    corners = setup.corners()
    libraries = {corner.name: setup.ROOT / "lib" / f"{corner.library}.lib" for corner in corners}
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        run = measured.load(args.run)
        cells = args.cells or [name for name, entry in setup.cells().items() if not entry.get("kit")]
        for cell in cells:
            measured.check_cell(run, cell)
        for cell in cells:
            render(cell, OUT / f"{cell}.png")
            (OUT / f"{cell}.md").write_text(page(cell, corners, libraries, run))
            print(f"datasheet: wrote {OUT / cell}.md")
    except (measured.MeasuredError, liberty.LibertyError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
