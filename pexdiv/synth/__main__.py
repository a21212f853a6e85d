# ----------------------------------------------------------------------------
# __main__.py: fold, place and route one cell
# ----------------------------------------------------------------------------

import argparse
import json
import sys
import tomllib
from pathlib import Path

from pexdiv.files import replace_text
from pexdiv.rules import ROOT, RuleError, load_rules
from pexdiv.spice import SchematicError, read_schematic
from pexdiv.synth import cpsat, euler, route
from pexdiv.synth.fingers import Spacing, SynthError, fold, internal_nets, rows_for
from pexdiv.synth.placement import to_toml

BUILD  = ROOT / "build" / "synth"
HINTS  = ROOT / "layout"
KEYS   = {"cell", "stretch", "pins"}


def read(cell, folder=None):
    try:
        return read_schematic(cell, (folder or ROOT / "schematic") / f"{cell}.spice")
    except SchematicError as error:
        raise SynthError(str(error)) from None


def hints(cell, schematic, folder=None):
    # What a designer gives beside the schematic; a cell without a file
    # takes the defaults
    path = (folder or HINTS) / f"{cell}.toml"
    if not path.exists():
        return {"stretch": cpsat.ROUTE_STRETCH, "pins": []}
    try:
        given = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SynthError(f"{cell}: cannot read {path}: {error}") from None
    unknown = sorted(set(given) - KEYS)
    if unknown:
        raise SynthError(f"{cell}: {path} gives {', '.join(unknown)}, which the synthesiser does not take")
    if given.get("cell") != cell:
        raise SynthError(f"{cell}: {path} names cell {given.get('cell')!r}")
    stretch = given.get("stretch", cpsat.ROUTE_STRETCH)
    if not isinstance(stretch, int) or isinstance(stretch, bool) or stretch < 0:
        raise SynthError(f"{cell}: {path} gives stretch = {stretch!r}, not a whole number of sites")
    pins = given.get("pins", [])
    ports = [port for port in schematic.ports if port not in ("VDD", "VSS")]
    if "pins" in given and (not isinstance(pins, list) or sorted(pins) != sorted(ports)):
        raise SynthError(f"{cell}: {path} gives pins = {pins!r}, not an order of the ports {', '.join(ports)}")
    return {"stretch": stretch, "pins": pins}


def prepare(cell, rules, folder=None):
    schematic = read(cell, folder)
    fingers = fold(schematic, rules.grid)
    return schematic, fingers, rows_for(fingers), Spacing(rules), internal_nets(schematic)


def place(cell, rules, limit=cpsat.WORK_LIMIT, folder=None):
    _, fingers, rows, spacing, internal = prepare(cell, rules, folder)
    baseline = euler.place(cell, rows, fingers, spacing, internal)
    solved = cpsat.place(cell, rows, fingers, spacing, internal, baseline.sites + cpsat.STRETCH, limit)
    if solved.sites > baseline.sites:
        raise SynthError(f"{cell}: CP-SAT needs {solved.sites} sites, more than the Euler baseline's "
                         f"{baseline.sites}")
    return baseline, solved


def place_routable(cell, rules, limit=cpsat.WORK_LIMIT, folder=None, least=1, stretch=None):
    # CP-SAT with room for the router, within the stretch past the Euler width
    schematic, fingers, rows, spacing, internal = prepare(cell, rules, folder)
    baseline = euler.place(cell, rows, fingers, spacing, internal)
    most = baseline.sites + (cpsat.ROUTE_STRETCH if stretch is None else stretch)
    return cpsat.place(cell, rows, fingers, spacing, internal, most, limit,
                       routable=cpsat.contacted_gates(schematic), least_sites=least), baseline


def place_and_route(cell, rules, limit=cpsat.WORK_LIMIT, folder=None, hint_folder=None):
    # The routable placement at its least width first, then one site wider
    # each time the router fails, up to the stretch
    schematic = read(cell, folder)
    given = hints(cell, schematic, hint_folder)
    internal = internal_nets(schematic)
    least, failures = 1, []
    while True:
        placement, baseline = place_routable(cell, rules, limit, folder, least, given["stretch"])
        try:
            router, routing = route.route(placement, schematic, rules, internal, pins=given["pins"])
            return placement, router, routing, failures
        except SynthError as error:
            failures.append(str(error))
            if placement.sites >= baseline.sites + given["stretch"]:
                raise SynthError(f"{cell}: no routable placement within {given['stretch']} sites past the "
                                 f"Euler width of {baseline.sites}; " + "; ".join(failures)) from None
            least = placement.sites + 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.synth")
    parser.add_argument("cell")
    parser.add_argument("--limit", type=float, default=cpsat.WORK_LIMIT,
                        help="CP-SAT work limit in deterministic seconds")
    parser.add_argument("--route", action="store_true",
                        help="place for routing, route, and write the layout description")
    parser.add_argument("--schematics", type=Path, help="folder of the schematic, schematic/ by default")
    parser.add_argument("--hints", type=Path, help="folder of the designer's hints, layout/ by default")
    arguments = parser.parse_args(argv)
    folder = BUILD / arguments.cell
    if arguments.route:
        return routed(arguments.cell, folder, arguments)
    try:
        rules = load_rules()
        baseline, solved = place(arguments.cell, rules, arguments.limit, arguments.schematics)
    except (SynthError, RuleError) as error:
        print(f"synth: {error}", file=sys.stderr)
        return 1
    site_area = rules.template["site_width"] * rules.template["row_height"]
    report = {}
    for placement in (baseline, solved):
        title = (f"{placement.cell}: {placement.method} placement, written by pexdiv/synth; "
                 f"{placement.breaks} diffusion breaks")
        replace_text(folder / f"{placement.method}.toml", to_toml(placement, rules.grid, title))
        report[placement.method] = {"sites": placement.sites, "area_um2": round(placement.sites * site_area, 4),
                                    "raw_width_um": round(placement.width * rules.grid, 4),
                                    "breaks": placement.breaks, "work": placement.work or "no solver",
                                    "notes": placement.notes}
        print(f"synth: {placement.cell} {placement.method}: {placement.sites} sites "
              f"({placement.width * rules.grid:.3f} um raw), {placement.breaks} breaks"
              + (f", {placement.work}" if placement.work else ""))
    replace_text(folder / "report.json", json.dumps(report, indent=1) + "\n")
    return 0


def routed(cell, folder, arguments):
    # A failed route leaves no layout behind, not even an older one
    layout = folder / "layout.toml"
    layout.unlink(missing_ok=True)
    try:
        rules = load_rules()
        placement, _, routing, failures = place_and_route(cell, rules, arguments.limit, arguments.schematics,
                                                                arguments.hints)
    except (SynthError, RuleError) as error:
        print(f"synth: {error}", file=sys.stderr)
        return 1
    for text in failures:
        print(f"synth: wider after: {text}")
    title = (f"{cell}: routable CP-SAT placement ({placement.work}) routed by pexdiv/synth/route.py; "
             f"{routing.work}")
    replace_text(layout, route.description(placement, routing, rules, title))
    print(f"synth: {cell} routed in {placement.sites} sites, {placement.work}, {routing.work}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
