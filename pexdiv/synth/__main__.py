# ----------------------------------------------------------------------------
# __main__.py: fold and place one cell with both placers
# ----------------------------------------------------------------------------

import argparse
import json
import sys

from pexdiv.files import replace_text
from pexdiv.rules import ROOT, RuleError, load_rules
from pexdiv.spice import SchematicError, read_schematic
from pexdiv.synth import cpsat, euler
from pexdiv.synth.fingers import Spacing, SynthError, fold, internal_nets, rows_for
from pexdiv.synth.placement import to_toml

BUILD = ROOT / "build" / "synth"


def place(cell, rules, limit=cpsat.WORK_LIMIT):
    try:
        schematic = read_schematic(cell, ROOT / "schematic" / f"{cell}.spice")
    except SchematicError as error:
        raise SynthError(str(error)) from None
    fingers = fold(schematic, rules.grid)
    rows = rows_for(fingers)
    spacing, internal = Spacing(rules), internal_nets(schematic)
    baseline = euler.place(cell, rows, fingers, spacing, internal)
    solved = cpsat.place(cell, rows, fingers, spacing, internal, baseline.sites + cpsat.STRETCH, limit)
    if solved.sites > baseline.sites:
        raise SynthError(f"{cell}: CP-SAT needs {solved.sites} sites, more than the Euler baseline's "
                         f"{baseline.sites}")
    return baseline, solved


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.synth")
    parser.add_argument("cell")
    parser.add_argument("--limit", type=float, default=cpsat.WORK_LIMIT,
                        help="CP-SAT work limit in deterministic seconds")
    arguments = parser.parse_args(argv)
    try:
        rules = load_rules()
        baseline, solved = place(arguments.cell, rules, arguments.limit)
    except (SynthError, RuleError) as error:
        print(f"synth: {error}", file=sys.stderr)
        return 1
    folder = BUILD / arguments.cell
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


if __name__ == "__main__":
    sys.exit(main())
