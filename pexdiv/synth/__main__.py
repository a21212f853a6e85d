# ----------------------------------------------------------------------------
# __main__.py: fold, place and route one cell
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from pexdiv.files import replace_text
from pexdiv.rules import ROOT, RuleError, load_rules
from pexdiv.spice import SchematicError, read_schematic
from pexdiv.synth import cpsat, euler, route
from pexdiv.synth.fingers import Spacing, SynthError, fold, internal_nets, rows_for
from pexdiv.synth.placement import to_toml

BUILD = ROOT / "build" / "synth"


def read(cell, folder=None):
    try:
        return read_schematic(cell, (folder or ROOT / "schematic") / f"{cell}.spice")
    except SchematicError as error:
        raise SynthError(str(error)) from None


def place(cell, rules, limit=cpsat.WORK_LIMIT, folder=None, routable=False):
    schematic = read(cell, folder)
    fingers = fold(schematic, rules.grid)
    rows = rows_for(fingers)
    spacing, internal = Spacing(rules), internal_nets(schematic)
    baseline = euler.place(cell, rows, fingers, spacing, internal)
    solved = cpsat.place(cell, rows, fingers, spacing, internal, baseline.sites + cpsat.STRETCH, limit)
    if solved.sites > baseline.sites:
        raise SynthError(f"{cell}: CP-SAT needs {solved.sites} sites, more than the Euler baseline's "
                         f"{baseline.sites}")
    if not routable:
        return baseline, solved

    # The router's placement may exceed the Euler width by ROUTE_STRETCH
    gates = cpsat.contacted_gates(schematic)
    return baseline, cpsat.place(cell, rows, fingers, spacing, internal, baseline.sites + cpsat.ROUTE_STRETCH,
                                 limit, routable=gates)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.synth")
    parser.add_argument("cell")
    parser.add_argument("--limit", type=float, default=cpsat.WORK_LIMIT,
                        help="CP-SAT work limit in deterministic seconds")
    parser.add_argument("--route", action="store_true",
                        help="route the CP-SAT placement and write its layout description")
    parser.add_argument("--schematics", type=Path, help="folder of the schematic, schematic/ by default")
    arguments = parser.parse_args(argv)
    folder = BUILD / arguments.cell
    try:
        rules = load_rules()
        baseline, solved = place(arguments.cell, rules, arguments.limit, arguments.schematics, arguments.route)
    except (SynthError, RuleError) as error:
        print(f"synth: {error}", file=sys.stderr)
        return 1
    if arguments.route:
        return routed(arguments.cell, solved, rules, folder, arguments.schematics)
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


def routed(cell, placement, rules, folder, schematics=None):
    # A failed route leaves no layout behind, not even an older one
    layout = folder / "layout.toml"
    layout.unlink(missing_ok=True)
    schematic = read(cell, schematics)
    try:
        _, routing = route.route(placement, schematic, rules, internal_nets(schematic))
    except SynthError as error:
        print(f"synth: {error}", file=sys.stderr)
        return 1
    title = (f"{cell}: routable CP-SAT placement ({placement.work}) routed by pexdiv/synth/route.py; "
             f"{routing.work}")
    replace_text(layout, route.description(placement, routing, rules, title))
    print(f"synth: {cell} routed in {placement.sites} sites, {placement.work}, {routing.work}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
