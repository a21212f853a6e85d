# ----------------------------------------------------------------------------
# placement_check.py: solver-free check of a cell placement
# ----------------------------------------------------------------------------
# Reads the [rows], [[strip]] and [[device]] tables of a placement or a
# layout description and checks them against the rule table and the
# schematic. It shares no code with the placers, so the width it finds is a
# second computation of theirs.

import argparse
import math
import sys
import tomllib
from pathlib import Path

from pexdiv.rules import ROOT, RuleError, load_rules
from pexdiv.spice import SchematicError, read_schematic


class PlacementError(Exception):
    pass


def read_placement(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise PlacementError(f"cannot read placement {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PlacementError(f"placement {path} is not valid TOML: {error}") from None
    for key in ("cell", "sites", "rows", "strip", "device"):
        if key not in table:
            raise PlacementError(f"placement {path} has no {key}")
    try:
        rows = {name: (float(row["bottom"]), float(row["top"])) for name, row in table["rows"].items()}
        strips = [(entry["row"], float(entry["left"]), float(entry["right"])) for entry in table["strip"]]
        devices = [(entry["name"], float(entry["x"]), entry["source"]) for entry in table["device"]]
        sites = table["sites"]
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise PlacementError(f"placement {path} has an unreadable entry ({error})") from None
    if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
        raise PlacementError(f"placement {path} gives sites = {sites!r}, not a whole number of sites")
    if sorted(rows) != ["n", "p"]:
        raise PlacementError(f"placement {path} must give rows n and p")
    return {"cell": table["cell"], "sites": sites, "rows": rows, "strips": strips, "devices": devices}


def uncontacted(schematic):
    # Nets between two diffusion terminals only, which need no contact
    roles = {}
    for device in schematic.devices.values():
        for net, role in ((device.source, "d"), (device.drain, "d"), (device.gate, "g")):
            roles.setdefault(net, []).append(role)
    return {net for net, found in roles.items() if found == ["d", "d"] and net not in schematic.ports}


class Checker:
    def __init__(self, placement, schematic, rules):
        self.placement, self.schematic, self.rules = placement, schematic, rules
        self.faults = []
        self.quiet = uncontacted(schematic)
        contact = rules["Cnt.a"]
        self.contacted_gap = 2 * rules["Cnt.f"] + contact
        self.plain_gap = rules["Gat.b"]
        self.end = rules["Cnt.f"] + contact + rules["Cnt.c"]
        self.break_gap = rules["Act.b"]
        edge = max(rules["Act.b"] / 2, rules["pSD.c"] - rules.template["psd_overhang"])
        self.margin = math.ceil(edge / rules.grid - 1e-9) * rules.grid
        self.site = rules.template["site_width"]

    def fault(self, text):
        self.faults.append(text)

    def less(self, value, bound):
        # Under a bound by at least a tenth of a grid step
        return value < bound - self.rules.grid / 10

    def check(self):
        placed = self.devices()
        for row in ("n", "p"):
            self.row(row, placed)
        self.width = self.recomputed_width()
        return self

    def devices(self):
        placed = {}
        for name, x, source in self.placement["devices"]:
            if name not in self.schematic.devices:
                self.fault(f"device {name} is not in the schematic")
                continue
            if source not in ("left", "right"):
                self.fault(f"device {name} has source '{source}', not left or right")
                continue
            if not self.rules.on_grid(x):
                self.fault(f"device {name} at x = {x} is off the grid")
            placed.setdefault(name, []).append((x, source))
        for name in sorted(set(self.schematic.devices) - set(placed)):
            self.fault(f"device {name} is not placed")

        # a folded device's fingers, at the row's height, add up to its width
        rows = self.placement["rows"]
        for name, entries in placed.items():
            device = self.schematic.devices[name]
            bottom, top = rows[device.row]
            total = len(entries) * (top - bottom)
            if not math.isclose(total, device.width, abs_tol=self.rules.grid / 10):
                self.fault(f"device {name} is {device.width} um wide, and its {len(entries)} "
                           f"finger{'s' if len(entries) > 1 else ''} in row {device.row} give {total:.3f} um")
        return placed

    def row(self, row, placed):
        if row == "n":
            for name, left, right in self.placement["strips"]:
                if name not in ("n", "p"):
                    self.fault(f"a strip from {left} to {right} lies on row {name}, not n or p")
        strips = sorted((left, right) for name, left, right in self.placement["strips"] if name == row)
        gates = []
        for name, entries in placed.items():
            device = self.schematic.devices[name]
            if device.row != row:
                continue
            for x, source in entries:
                left_net, right_net = (device.drain, device.source) if source == "right" else (device.source, device.drain)
                gates.append((x - device.length / 2, x + device.length / 2, name, left_net, right_net))
        gates.sort()

        # overlaps and pitch
        for first, second in zip(gates, gates[1:]):
            gap = second[0] - first[1]
            if gap <= 0:
                self.fault(f"row {row}: gates of {first[2]} and {second[2]} overlap")
                continue
            strip_a = self.strip_of(first, strips)
            strip_b = self.strip_of(second, strips)
            if strip_a is None or strip_a != strip_b:
                continue
            if first[4] != second[3]:
                self.fault(f"row {row}: {first[2]} and {second[2]} share diffusion on nets {first[4]} and {second[3]}")
                continue
            needed = self.plain_gap if first[4] in self.quiet else self.contacted_gap
            if self.less(gap, needed):
                self.fault(f"row {row}: {first[2]} and {second[2]} lie {gap:.3f} um apart, under the gate pitch's "
                           f"{needed:.3f} um")

        # strips: devices inside, contacts at the ends, breaks between
        for gate in gates:
            if self.strip_of(gate, strips) is None:
                self.fault(f"row {row}: {gate[2]} lies on no strip")
        for left, right in strips:
            inside = [gate for gate in gates if left <= gate[0] and gate[1] <= right]
            if not inside:
                self.fault(f"row {row}: the strip from {left} to {right} holds no gate")
                continue
            if self.less(inside[0][0] - left, self.end) or self.less(right - inside[-1][1], self.end):
                self.fault(f"row {row}: the strip from {left} to {right} leaves no room for an end contact")
        for (_, right), (left, _) in zip(strips, strips[1:]):
            if self.less(left - right, self.break_gap):
                self.fault(f"row {row}: diffusion break of {left - right:.3f} um is under Act.b "
                           f"{self.break_gap:.3f} um")
        if strips and (self.less(strips[0][0], self.margin)):
            self.fault(f"row {row}: diffusion starts {strips[0][0]:.3f} um from the cell edge")

    def strip_of(self, gate, strips):
        return next(((left, right) for left, right in strips if left <= gate[0] and gate[1] <= right), None)

    def recomputed_width(self):
        if not self.placement["strips"]:
            return 0
        right = max(right for _, _, right in self.placement["strips"]) + self.margin
        return math.ceil(right / self.site - 1e-6)


def check_file(path, rules=None, exact=False):
    rules = rules or load_rules()
    placement = read_placement(path)
    cell = placement["cell"]
    try:
        schematic = read_schematic(cell, ROOT / "schematic" / f"{cell}.spice")
    except SchematicError as error:
        raise PlacementError(str(error)) from None
    checker = Checker(placement, schematic, rules).check()
    sites = placement["sites"]
    if exact and checker.width != sites:
        checker.fault(f"the placement states {sites} sites, and its strips need {checker.width}")
    elif checker.width > sites:
        checker.fault(f"the placement states {sites} sites, under the {checker.width} that its strips need")
    return checker


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.placement_check")
    parser.add_argument("placements", nargs="+", type=Path)
    parser.add_argument("--exact", action="store_true", help="the stated sites must equal the width found")
    arguments = parser.parse_args(argv)
    failed = False
    try:
        rules = load_rules()
    except RuleError as error:
        print(f"placement_check: {error}", file=sys.stderr)
        return 1
    for path in arguments.placements:
        try:
            checker = check_file(path, rules, arguments.exact)
        except PlacementError as error:
            print(f"placement_check: {error}", file=sys.stderr)
            failed = True
            continue
        for text in checker.faults:
            print(f"placement_check: {path}: {text}", file=sys.stderr)
        failed |= bool(checker.faults)
        print(f"placement_check: {path}: {checker.width} sites, "
              f"{'FAIL' if checker.faults else 'pass'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
