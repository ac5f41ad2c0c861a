"""char: Liberty of the library's cells from ngspice runs on their extracted netlists."""

import argparse
import os
import sys
import time
from pathlib import Path

from char import decks, liberty, results, runner, setup


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char")
    parser.add_argument("--cells", nargs="*", help="cells of the library or of char/kit_cells.toml (default: all of ours)")
    parser.add_argument("--corners", nargs="*", help="corners of the sign-off configuration (default: all)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once, one thread each")
    parser.add_argument("--netlists", default=str(setup.ROOT / "build" / "extracted"))
    parser.add_argument("--out", default=str(setup.ROOT / "build" / "lib"))
    parser.add_argument("--prefix", default="eph", help="library name prefix")
    args = parser.parse_args(argv)

    described = setup.cells()
    names = args.cells or [name for name, entry in described.items() if not entry.get("kit")]
    unknown = [name for name in names if name not in described]
    if unknown:
        parser.error(f"neither in the library nor in char/kit_cells.toml: {', '.join(unknown)}")
    corners = [corner for corner in setup.corners() if not args.corners or corner.name in args.corners]
    if not corners or (args.corners and len(corners) != len(args.corners)):
        parser.error("a corner asked for is not in the sign-off configuration")

    # Levels that fixtures hold, found first so that the arc decks can use sources
    work = Path(args.out).parent / "char"
    fixtures = [decks.fixture_deck(name, described[name], corner, Path(args.netlists) / f"{name}.spice")
                for corner in corners for name in names if described[name].get("held")]
    try:
        levels = runner.run_all(fixtures, work, args.jobs) if fixtures else {}
        held = {(deck.cell, deck.corner.name): results.held(deck, levels[deck.name]) for deck in fixtures}
    except (runner.RunError, results.MeasureError) as error:
        sys.exit(f"char: {error}")

    # Decks
    planned = []
    for corner in corners:
        for name in names:
            description = described[name]
            netlist = Path(args.netlists) / f"{name}.spice"
            if not netlist.is_file():
                sys.exit(f"char: no extracted netlist {netlist}; run signoff extract first")
            ports = setup.ports(netlist, name)
            for arc in description.get("arcs", []):
                planned += [decks.arc_deck(name, description, arc, edge, corner, netlist, ports, held.get((name, corner.name)))
                            for edge in (1, 0)]
            planned.append(decks.leakage_deck(name, description, corner, netlist, ports))

    # Runs
    started = time.monotonic()
    print(f"char: {len(planned)} ngspice runs on {args.jobs} workers", flush=True)
    try:
        printed = runner.run_all(planned, work, args.jobs)
        figures = {}
        for deck in planned:
            found = figures.setdefault(deck.corner.name, {}).setdefault(deck.cell, {"arcs": {}})
            if deck.kind == "arc":
                found["arcs"][deck.arc["from"], deck.arc["to"], deck.edge] = results.arc_tables(deck, printed[deck.name])
            else:
                found["leakage"] = results.leakage(deck, printed[deck.name])
    except (runner.RunError, results.MeasureError) as error:
        sys.exit(f"char: {error}")

    # Liberty
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for corner in corners:
        text = liberty.library_text(corner, {name: described[name] for name in names}, figures.get(corner.name, {}), args.prefix)
        path = Path(args.out) / f"{corner.library.replace('eph', args.prefix, 1)}.lib"
        path.write_text(text)
        print(f"char: wrote {path}")
    print(f"char: {len(planned)} runs in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
