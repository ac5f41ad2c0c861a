"""Writes doc/kit_comparison.rst: each CMOS row cell of ours beside the kit's cell nearest to it, at tt.

Both sides are characterised by char/ on the netlists that signoff extract
gives, ours by make char and the kit's into build/compare. The ours key of
char/kit_cells.toml pairs the cells, and the kit cell's description decides
which figures apply: a cell with an arc has them all, a tie cell area and
leakage, a physical cell area only. A cell of ours that is not built fails."""

import argparse
import dataclasses
import hashlib
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

from char import liberty, setup
from checks.library import cells as library_cells

SLEW = 1            # 0.05 ns
LOADS = (1, 2, 3)   # 4, 12 and 30 fF
ENERGY_LOAD = 2     # 12 fF
SITE_UM = 0.48      # both rows
UNITS = {"time_unit": "1ns", "capacitive_load_unit": "1 pf", "leakage_power_unit": "1pW", "voltage_unit": "1V"}

AREA = "Area (um2)"
CAPACITANCE = "Input capacitance (fF)"
LEAKAGE = {"logic": "Leakage, mean of input states (pW)", "tie": "Leakage (pW)"}
PAGE = setup.ROOT / "doc" / "kit_comparison.rst"
OURS_LIBERTY = setup.ROOT / "build" / "lib"
KIT_LIBERTY = setup.ROOT / "build" / "compare"
NETLISTS = setup.ROOT / "build" / "extracted"


class CompareError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Pair:
    ours: str
    kit: tuple
    kind: str  # logic, tie or filler

    @property
    def kit_name(self):
        return " + ".join(self.kit)


# Pairs

def pairs(kit=setup.KIT_CELLS):
    """[Pair] in the order of the kit file, kit cells that name the same cell of ours joined."""
    try:
        described = tomllib.loads(Path(kit).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"{kit}: {error}") from None
    found = {}
    for name, description in described.items():
        ours = description.get("ours")
        if not isinstance(ours, str):
            raise CompareError(f"{kit}: {name} names no cell of ours to stand beside")
        if description.get("physical"):
            kind = "filler"
        elif description.get("arcs"):
            kind = "logic"
        elif description.get("outputs"):
            kind = "tie"
        else:
            raise CompareError(f"{kit}: {name} has no arc and no output and is not physical, so no figure applies")
        found.setdefault(ours, []).append((name, kind))
    result = []
    for ours, cells in found.items():
        kinds = {kind for _, kind in cells}
        if len(kinds) != 1 or (len(cells) > 1 and kinds != {"tie"}):
            raise CompareError(f"{kit}: only tie cells may stand together beside one cell of ours, not "
                               + ", ".join(f"{name} ({kind})" for name, kind in cells))
        result.append(Pair(ours, tuple(name for name, _ in cells), kinds.pop()))
    return result


def chosen(every, names):
    """The pairs of the cells of ours named, or every pair."""
    if not names:
        return list(every)
    unknown = [name for name in names if name not in {pair.ours for pair in every}]
    if unknown:
        raise CompareError(f"{', '.join(unknown)} stands beside no kit cell in char/kit_cells.toml")
    return [pair for pair in every if pair.ours in names]


def listed(config=setup.CONFIG):
    try:
        return library_cells(config)
    except (OSError, ValueError) as error:
        raise CompareError(f"{config}: {error}") from None


def unbuilt(compared, config=setup.CONFIG):
    """A line for each cell of ours that the configuration does not list yet."""
    names = listed(config)
    shown = Path(config).resolve()
    shown = shown.relative_to(setup.ROOT) if shown.is_relative_to(setup.ROOT) else config
    return [f"{pair.ours} is not built yet: {shown} does not list it, so it cannot stand beside {pair.kit_name}"
            for pair in compared if pair.ours not in names]


# Figures

def library(path):
    """The library group of a Liberty file in the units that the figures take."""
    try:
        found = liberty.read(path)
    except (OSError, liberty.LibertyError) as error:
        raise CompareError(f"{path}: {error}") from None
    for key, unit in UNITS.items():
        if found.attributes.get(key) != unit:
            raise CompareError(f"{path}: {key} is {found.attributes.get(key)!r}, not {unit!r}")
    return found


def energies(pin, vdd):
    """(rising, falling) fJ that VDD gives over one output transition at the page's slew and load.

    char/'s rise_power leaves out the C VDD2 that the supply puts into the load, so it is added back here.
    fall_power holds no share of the load."""
    power = pin.one("internal_power")
    slews, loads, rise = power.table("rise_power")
    fall = power.table("fall_power")[2]
    _same_grid(slews)
    return (rise[SLEW][ENERGY_LOAD] + loads[ENERGY_LOAD] * vdd ** 2) * 1e3, fall[SLEW][ENERGY_LOAD] * 1e3


def _same_grid(slews):
    if abs(slews[SLEW] - setup.SLEWS_NS[SLEW]) > 1e-9:
        raise liberty.LibertyError(f"a table's slew {SLEW} is {slews[SLEW]:g} ns, not {setup.SLEWS_NS[SLEW]:g} ns")


def arc_pins(group):
    """(input pin, output pin) of a cell with one input and one timed output."""
    inputs = [pin for pin in group.all("pin") if pin.attributes.get("direction") == "input"]
    outputs = [pin for pin in group.all("pin") if pin.all("timing")]
    if len(inputs) != 1 or len(outputs) != 1:
        raise liberty.LibertyError(f"cell {group.name} has {len(inputs)} inputs and {len(outputs)} timed outputs, not one of each")
    return inputs[0], outputs[0]


def figures(found, cell, kind):
    """{figure: value} of one cell, in the page's order and units."""
    try:
        group = found.one("cell", cell)
        result = {AREA: group.number("area")}
        if kind == "filler":
            return result
        if kind == "logic":
            source, out = arc_pins(group)
            timing = out.one("timing")
            slews, loads, rise = timing.table("cell_rise")
            fall = timing.table("cell_fall")[2]
            _same_grid(slews)
            for label, rows in (("Rise", rise), ("Fall", fall)):
                for at in LOADS:
                    result[f"{label} delay at {loads[at] * 1e3:g} fF (ps)"] = rows[SLEW][at] * 1e3
            result[CAPACITANCE] = source.number("capacitance") * 1e3
        result[LEAKAGE[kind]] = group.number("cell_leakage_power")
        if kind == "logic":
            rising, falling = energies(out, found.number("nom_voltage"))
            load = f"{loads[ENERGY_LOAD] * 1e3:g} fF"
            result[f"Energy from VDD, output rising, {load} (fJ)"] = rising
            result[f"Energy from VDD, output falling, {load} (fJ)"] = falling
        return result
    except liberty.LibertyError as error:
        raise CompareError(f"{cell}: {error}") from None


def kit_figures(found, pair):
    """The kit's side: one cell's figures, or the sum of the tie cells that one of ours replaces."""
    each = [figures(found, cell, pair.kind) for cell in pair.kit]
    return {name: sum(one[name] for one in each) for name in each[0]}


def ratio(ours, kit, name="figure"):
    """Ours over the kit's."""
    if kit == 0:
        raise CompareError(f"{name}: the kit's figure is 0, so there is no ratio")
    return ours / kit


def rows(ours, kit):
    """[(figure, ours, kit, ratio)]."""
    if list(ours) != list(kit):
        raise CompareError(f"the two sides have different figures: {list(ours)} and {list(kit)}")
    return [(name, ours[name], kit[name], ratio(ours[name], kit[name], name)) for name in ours]


# Extracted netlists, for the text

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
DIFFUSION = ("ad", "as", "pd", "ps")


def _si(text):
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def netlist(path, cell):
    """(devices, wiring) of one cell's extracted netlist: [(channel, gate, w um, l um, diffusion)] and {(net, net): fF}.
    diffusion holds the areas and perimeters of drain and source as the extraction gives them."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CompareError(f"{path}: {error}") from None
    devices, wiring, inside, found = [], {}, False, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif head == ".ends":
            inside = False
        elif not inside:
            continue
        elif head[0] == "x" and len(words) > 5 and words[5].endswith(("nmos", "pmos")):
            parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            try:
                diffusion = tuple(float(f"{_si(parameters[key]):.4g}") for key in DIFFUSION if key in parameters)
                devices.append((words[5][-4], words[2], round(_si(parameters["w"]) * 1e6, 4), round(_si(parameters["l"]) * 1e6, 4), diffusion))
            except (KeyError, ValueError):
                raise CompareError(f"{path}: cannot read the size of {line.strip()}") from None
        elif head[0] == "c" and len(words) == 4:
            try:
                value = _si(words[3]) * 1e15
            except ValueError:
                raise CompareError(f"{path}: cannot read {line.strip()}") from None
            key = tuple(sorted(words[1:3]))
            wiring[key] = wiring.get(key, 0.0) + value
        # A resistor, such as the tie of a floating net, enters no figure of the text
        elif head[0] != "r":
            raise CompareError(f"{path}: cannot read {line.strip()}")
    if not found:
        raise CompareError(f"{path}: no .subckt {cell}")
    return sorted(devices, key=lambda device: (device[0], *device[2:])), wiring


def coupling(wiring, net, others):
    """fF of wiring between net and any of others."""
    return sum(value for (a, b), value in wiring.items() if (a == net and b in others) or (b == net and a in others))


def total_width(devices, channel):
    return sum(device[2] for device in devices if device[0] == channel)


def digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]
    except OSError as error:
        raise CompareError(f"{path}: {error}") from None


# Text

def _spread(shares):
    """How a set of ours-over-kit delay ratios stands, in words."""
    low, high = round((min(shares) - 1) * 100), round((max(shares) - 1) * 100)
    if low > 0:
        return f"{low}% longer than" if low == high else f"{low} to {high}% longer than"
    if high < 0:
        return f"{-high}% shorter than" if low == high else f"{-high} to {-low}% shorter than"
    return f"within {max(-low, high)}% of"


def _sites(pair):
    width = setup.size_um(pair.ours)[0] / SITE_UM
    kit = sum(setup.size_um(cell)[0] for cell in pair.kit) / SITE_UM
    return f"{width:.0f} {'site' if round(width) == 1 else 'sites'}", f"{kit:.0f} {'site' if round(kit) == 1 else 'sites'}"


def pair_text(pair, table, pins, netlists, vdd):
    """Paragraphs on where our cell stands beside the kit's and why, from the figures and the extracted netlists."""
    found = {name: (ours, kit, share) for name, ours, kit, share in table}
    ours_sites, kit_sites = _sites(pair)
    area = found[AREA][2]
    if pair.kind == "filler" and ours_sites == kit_sites:
        return [f"{pair.ours} and {pair.kit[0]} both take {ours_sites}, so the area ratio of {area:.2f} is the ratio of "
                "the row heights."]
    if pair.kind == "filler":
        return [f"{pair.ours} takes {ours_sites} where {pair.kit[0]} takes {kit_sites}, and {area:.2f} times its area."]
    if pair.kind == "tie":
        leakage = found[LEAKAGE["tie"]]
        return [f"{pair.ours} gives both levels in {ours_sites}, where {' and '.join(pair.kit)} take {kit_sites} together. "
                f"That is {area:.2f} times their area, and its leakage is {leakage[0]:.3g} pW against their {leakage[1]:.3g} pW."]
    kit = pair.kit[0]
    (ours_devices, ours_wiring), (kit_devices, kit_wiring) = netlists[pair.ours], netlists[kit]
    delays = [share for name, (_, _, share) in found.items() if "delay" in name]
    capacitance = found[CAPACITANCE]
    rising = next(value for name, value in found.items() if "rising" in name)
    text = [f"{pair.ours} takes {ours_sites} where {kit} takes {kit_sites}, and with the taller row that is "
            f"{area:.2f} times the area. Its delays are {_spread(delays)} the kit's at the three loads, its input "
            f"capacitance is {capacitance[2]:.2f} times the kit's, and a rising output draws {rising[2]:.2f} times "
            "the kit's energy from VDD."]
    sizes = [[device[:1] + device[2:] for device in devices] for devices in (ours_devices, kit_devices)]
    if sizes[0] != sizes[1]:
        text.append(f"Our cell's devices are {total_width(ours_devices, 'n'):.3g} um of NMOS and "
                    f"{total_width(ours_devices, 'p'):.3g} um of PMOS, the kit's {total_width(kit_devices, 'n'):.3g} um "
                    f"and {total_width(kit_devices, 'p'):.3g} um.")
        return text
    why = [f"Both cells have the same devices with the same diffusions, {total_width(ours_devices, 'n'):.3g} um of "
           f"NMOS and {total_width(ours_devices, 'p'):.3g} um of PMOS, so the figures differ by the wiring alone."]

    # A single inverting stage: its input's coupling to the output turns over by twice VDD
    (source, out), (kit_source, kit_out) = pins[pair.ours], pins[kit]
    if all(device[1] == source for device in ours_devices) and all(device[1] == kit_source for device in kit_devices):
        rails = coupling(ours_wiring, source, {"VDD", "VSS"}) - coupling(kit_wiring, kit_source, {"VDD", "VSS"})
        across = coupling(ours_wiring, source, {out}) - coupling(kit_wiring, kit_source, {kit_out})
        ground = coupling(ours_wiring, out, {"VSS"}) - coupling(kit_wiring, kit_out, {"VSS"})
        why.append(f"The extracted wiring of {source} has {_differ(rails, 'fF', 'more')} to the rails than the kit's, and "
                   f"{_differ(across, 'fF', 'more')} to {out}, which counts twice because {out} moves the other way. That makes "
                   f"{rails + 2 * across:.2f} fF, and the input capacitance is {_differ(capacitance[0] - capacitance[1], 'fF', 'above')} "
                   "the kit's. The coupling also holds the output back, which lengthens the delays.")
        why.append(f"A rising {out} draws {_differ(rising[0] - rising[1], 'fJ', 'more')} from VDD than the kit's. The difference "
                   f"in wiring from {out} to VSS counts once in it, at C VDD2, and the difference in coupling to {source} counts "
                   f"twice, at 2 C VDD2, which makes {(ground + 2 * across) * vdd ** 2:.2f} fJ.")
    return text + [" ".join(why)]


def _differ(value, unit, word):
    """A difference in words: 0.38 fF more, or 0.05 fF less."""
    other = {"more": "less", "above": "below"}[word]
    return f"{abs(value):.2f} {unit} {word if value >= 0 else other}"


def table_lines(header, body):
    """A reStructuredText simple table."""
    widths = [max(len(row[at]) for row in [header, *body]) for at in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule, *(line(row) for row in body), rule]


def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(text, width=80):
    """Lines of one wrapped paragraph, never broken inside an inline literal."""
    parts = text.split("``")
    kept = "``".join(part.replace(" ", "\0") if at % 2 else part for at, part in enumerate(parts))
    return [line.replace("\0", " ") for line in textwrap.wrap(kept, width, break_on_hyphens=False)] + [""]


def page(corner, compared, left_out, netlists, digests, command, simulator):
    """The page's text. compared: [(pair, table, pins)], left_out: [(pair, kit figures, whether the library lists it)],
    netlists: {cell: (devices, wiring)} and digests: {cell: hash} of the extracted netlists."""
    first = compared[0][0]
    ours_height, kit_height = setup.size_um(first.ours)[1], setup.size_um(first.kit[0])[1]
    slew, load = setup.SLEWS_NS[SLEW], setup.LOADS_PF[ENERGY_LOAD]
    lines = [".. Written by char/compare.py. Rebuild with make compare.", "", *heading("Comparison with the kit's cells", "=")]
    lines += paragraph(
        f"Each CMOS row cell of ours stands here beside the kit's cell nearest to it, at {corner.name} ({corner.vdd:g} V, "
        f"{corner.temp:g} C). Both sides were extracted with ``signoff extract`` and characterised by the same ``char/`` "
        "decks, so the figures differ only by the layouts.")
    lines += paragraph(
        f"Our row is {ours_height:g} um tall against the kit's {kit_height:g} um, because each NMOS group sits in a closed "
        f"ptap1 ring and each PMOS group in a closed ntap1 ring. Both rows are built of sites {SITE_UM:g} um wide, so a "
        f"cell of ours as wide as the kit's has {ours_height / kit_height:.2f} times its area. The ring sides across the "
        "row lie inside each cell at both of its edges and can add a site as well.")

    # Definitions
    lines += heading("Figures", "-")
    lines += paragraph(
        f"Delays are taken at {slew:g} ns input slew. Input capacitance is the charge that the input draws over its swing, "
        "the mean of its rise and fall, and leakage is the static power from all sources, the mean over the input states. "
        "A cell's energy from VDD on one output transition is what the supply gives from the input edge until the output "
        f"settles, at {slew:g} ns input slew and {load * 1e3:g} fF, less the static power over that time. The energy that "
        "drives the input belongs to the driving cell and is not counted.")
    lines += paragraph(
        f"A rising output's energy holds the load's C VDD2, {load * corner.vdd ** 2 * 1e3:.2f} fJ, half of which the load "
        "stores and half the PMOS loses. A falling output's holds no share of the load. In an inverter it is small and can "
        "be below zero, because the input's rise pushes charge back into VDD through the PMOS gates and the input's wiring "
        "to VDD, which the next rise draws again. A tie cell has no delay, input or energy, and a filler only an area. "
        "Each ratio is ours over the kit's.")

    # Pairs
    for pair, table, pins in compared:
        lines += heading(f"{pair.ours} and {pair.kit_name}", "-")
        body = [(name, f"{ours:.4g}", f"{kit:.4g}", f"{share:.2f}") for name, ours, kit, share in table]
        lines += table_lines(("Figure", pair.ours, pair.kit_name, "Ratio"), body) + [""]
        if len(pair.kit) > 1:
            lines += paragraph(f"The kit's column adds up {' and '.join(pair.kit)}, since one {pair.ours} replaces one of each.")
        for text in pair_text(pair, table, pins, netlists, corner.vdd):
            lines += paragraph(text)
    for pair, kit, in_library in left_out:
        lines += heading(f"{pair.ours} and {pair.kit_name}", "-")
        reason = "was left out of this run" if in_library else "is not in the library yet, so this run left it out"
        lines += paragraph(f"{pair.ours} {reason}. The table gives the kit's side alone.")
        lines += table_lines(("Figure", pair.kit_name), [(name, f"{value:.4g}") for name, value in kit.items()]) + [""]

    # Run
    lines += heading("The run", "-")
    lines += paragraph(f"``{command}`` wrote this page with {simulator}, from the extracted netlists that the table names.")
    lines += table_lines(("Netlist", "SHA-256, first 12 digits"), [(f"{cell}.spice", value) for cell, value in digests.items()])
    return "\n".join(lines) + "\n"


def simulator():
    try:
        printed = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except OSError as error:
        raise CompareError(f"ngspice: {error}") from None
    found = [word for word in printed.split() if word.startswith("ngspice-")]
    if not found:
        raise CompareError("ngspice -v printed no version")
    return found[0]


def command(names):
    """The make command line of a run."""
    if not names:
        return "make compare"
    return f"make compare PAIRS={names[0]}" if len(names) == 1 else f'make compare PAIRS="{" ".join(names)}"'


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.compare")
    parser.add_argument("--pairs", nargs="*", help="cells of ours to compare (default: every pair of char/kit_cells.toml)")
    parser.add_argument("--config", default=str(setup.CONFIG))
    parser.add_argument("--kit", default=str(setup.KIT_CELLS))
    parser.add_argument("--ours", default=str(OURS_LIBERTY), help="folder of our Liberty")
    parser.add_argument("--theirs", default=str(KIT_LIBERTY), help="folder of the kit cells' Liberty")
    parser.add_argument("--netlists", default=str(NETLISTS))
    parser.add_argument("--out", default=str(PAGE))
    args = parser.parse_args(argv)
    try:
        every = pairs(args.kit)
        compared = chosen(every, args.pairs)
        missing = unbuilt(compared, args.config)
        if missing:
            raise CompareError("\ncompare: ".join(missing))
        corner = setup.corner("tt", args.config)
        ours = library(Path(args.ours) / f"{corner.library}.lib")
        kit = library(Path(args.theirs) / f"{corner.library.replace('eph', 'kit', 1)}.lib")

        # Figures of the pairs, and the kit's side of those left out
        done, left_out, cells = [], [], []
        for pair in every:
            if pair not in compared:
                left_out.append((pair, kit_figures(kit, pair), pair.ours in listed(args.config)))
                continue
            table = rows(figures(ours, pair.ours, pair.kind), kit_figures(kit, pair))
            pins = {}
            if pair.kind == "logic":
                for found, cell in ((ours, pair.ours), (kit, pair.kit[0])):
                    pins[cell] = tuple(pin.name for pin in arc_pins(found.one("cell", cell)))
            done.append((pair, table, pins))
            cells += [pair.ours, *pair.kit]

        # Extracted netlists, every kit cell's among them
        paths = {cell: Path(args.netlists) / f"{cell}.spice" for cell in cells}
        netlists = {cell: netlist(path, cell) for cell, path in paths.items()}
        digests = {cell: digest(Path(args.netlists) / f"{cell}.spice")
                   for cell in cells + [cell for pair, _, _ in left_out for cell in pair.kit]}
        text = page(corner, done, left_out, netlists, digests, command(args.pairs), simulator())
    except (CompareError, liberty.LibertyError, ValueError) as error:
        sys.exit(f"compare: {error}")
    Path(args.out).write_text(text)
    print(f"compare: wrote {args.out}")


if __name__ == "__main__":
    main()
