# ----------------------------------------------------------------------------
# __main__.py: fold, place and route one cell
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import json
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from pexdiv import placement_check
from pexdiv.files import replace_text
from pexdiv.rules import ROOT, RuleError, load_rules
from pexdiv.spice import SchematicError, read_schematic
from pexdiv.synth import cpsat, euler, route
from pexdiv.synth.fingers import Spacing, SynthError, fold, internal_nets, rows_for
from pexdiv.synth.placement import table, to_toml

BUILD  = ROOT / "build" / "synth"
HINTS  = ROOT / "layout"
KEYS   = {"cell", "stretch", "pins"}
TRIES  = 5          # routing tries of a cell: least width, right side, free columns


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


# ----------------------------------------------------------------------------
# Routing tries
# ----------------------------------------------------------------------------
# The routable placement at its least width comes first, then the same
# placement one site wider at the right side, then one free column a try
# where the last try's core crosses most. Every try stays within the
# designer's stretch; an unroutable try moves on and an undecided one ends
# the cell.

@dataclass
class Try:
    number:  int
    kind:    str
    sites:   int
    outcome: str = "not routed"
    message: str = ""
    work:    route.Work = None
    core:    tuple = ()


@dataclass
class Record:
    # What a cell's synthesis spent, kept when it fails too
    cell:      str
    placement: float = None             # CP-SAT deterministic seconds, once placed
    tries:     list = field(default_factory=list)

    @property
    def rlimit(self):
        return sum(item.work.rlimit for item in self.tries if item.work)

    def lines(self):
        found = []
        for item in self.tries:
            text = f"try {item.number} of {TRIES}, {item.kind}, {item.sites} sites: {item.outcome}"
            if item.work:
                text += f"; {item.work}"
            if item.message and item.outcome != "routed":
                text += f"; {item.message}"
            found.append(text)
        placed = "no placement" if self.placement is None else f"{self.placement:.3f} deterministic s"
        found.append(f"{self.cell} work: CP-SAT {placed}, z3 {self.rlimit} rlimit over {len(self.tries)} tries")
        return found


def faults(placement, schematic, rules):
    # The placement check that make check runs, with the routing room
    checker = placement_check.Checker(table(placement), schematic, rules, routed=True).check()
    if checker.width > placement.sites:
        checker.fault(f"its strips need {checker.width} sites, more than {placement.sites}")
    return checker.faults


def added_faults(changed, placement, schematic, rules):
    # A change made for the router may add no fault to the placement. A
    # fault that the placer left stays, so that a broken placement still
    # reaches the GDS and the kit's DRC, as the build promises
    before = set(faults(placement, schematic, rules))
    return [fault for fault in faults(changed, schematic, rules) if fault not in before]


def next_column(placement, schematic, rules, internal, core):
    # The best cut whose wider placement adds no fault, or why none does
    site = rules.to_grid(rules.template["site_width"])
    found = []
    for cut, core_crossing, crossing in route.cuts(placement, rules, internal, core):
        wider = route.opened(placement, int(cut), site, site)
        added = added_faults(wider, placement, schematic, rules)
        if not added:
            return wider, (f"free column at {cut * rules.grid:.3f} um, crossed by {core_crossing} core and "
                           f"{crossing} nets"), ""
        found += added
    return None, "free column", f"no free column keeps every rule: {'; '.join(found)}"


def place_and_route(cell, rules, limit=cpsat.WORK_LIMIT, folder=None, hint_folder=None, record=None):
    schematic = read(cell, folder)
    given = hints(cell, schematic, hint_folder)
    internal = internal_nets(schematic)
    record = record or Record(cell)
    least, baseline = place_routable(cell, rules, limit, folder, stretch=given["stretch"])
    record.placement = sum(seconds for _, seconds, _ in least.solves)

    # The placer does not know the pin order, so its mirror image is taken
    # where that puts more of the pins' nets in order
    flipped, first = route.mirrored(least), "least width"
    if route.disorder(flipped, internal, given["pins"]) < route.disorder(least, internal, given["pins"]) \
            and not added_faults(flipped, least, schematic, rules):
        least, first = flipped, "least width, mirrored for the pin order"
    most = baseline.sites + given["stretch"]

    columns, core, last, reason = least, (), None, ""
    for number in range(1, TRIES + 1):
        if number == 1:
            placement, kind = least, first
        elif number == 2:
            placement, kind = dataclasses.replace(least, sites=least.sites + 1), "right side one site wider"
        else:
            wider, kind, reason = next_column(columns, schematic, rules, internal, core)
            placement = columns = wider or columns
        attempt = Try(number, kind, placement.sites)
        record.tries.append(attempt)
        if reason:
            attempt.outcome, attempt.message = "not made", reason
            continue
        if placement.sites > most:
            attempt.outcome = "past the stretch"
            attempt.message = f"{placement.sites} sites, more than the {most} that the stretch allows"
            continue
        try:
            router, routing = route.route(placement, schematic, rules, internal, pins=given["pins"], core=core)
        except route.Undecided as error:
            attempt.outcome, attempt.message, attempt.work = "undecided", str(error), error.work
            raise
        except route.Unroutable as error:
            attempt.outcome, attempt.message, attempt.work = "not routed", str(error), error.work
            core, last = error.nets, attempt
            attempt.core = core
            continue
        attempt.outcome, attempt.work = "routed", routing.work
        return placement, router, routing, record
    raise SynthError(f"{cell}: no routing in {TRIES} tries within {given['stretch']} sites past the Euler width of "
                     f"{baseline.sites}; try {last.number}, the last made, fails: {last.message}")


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
    record = Record(cell)
    try:
        rules = load_rules()
        placement, _, routing, _ = place_and_route(cell, rules, arguments.limit, arguments.schematics,
                                                   arguments.hints, record)
    except (SynthError, RuleError) as error:
        for line in record.lines():
            print(f"synth: {line}")
        print(f"synth: {error}", file=sys.stderr)
        return 1
    for line in record.lines():
        print(f"synth: {line}")
    title = (f"{cell}: routable CP-SAT placement ({placement.work}) routed by pexdiv/synth/route.py; "
             f"{routing.work}")
    replace_text(layout, route.description(placement, routing, rules, title))
    print(f"synth: {cell} routed in {placement.sites} sites, {placement.work}, {routing.work}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
