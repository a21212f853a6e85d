# ----------------------------------------------------------------------------
# placement_check.py: solver-free check of a cell placement
# ----------------------------------------------------------------------------
# Reads the [rows], [[strip]] and [[device]] tables of a placement or a
# layout description and checks them against the rule table and the
# schematic. A routed description, one that holds contacts, wires or pins,
# is also held to the routing room that the routable placer keeps. The
# checker takes its routing values from Spacing, as the placers do, and
# shares none of their logic, so the width it finds is a second
# computation of theirs.

import argparse
import itertools
import math
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

from pexdiv.rules import ROOT, RuleError, load_rules
from pexdiv.spice import SchematicError, read_schematic
from pexdiv.synth.fingers import Spacing, SynthError

ROUTING      = ("contact", "wire", "pin")
SEARCH_LIMIT = 100_000     # pad choices tried before the search gives up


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
        contacts = [read_contact(entry) for entry in table.get("contact", [])]
        sites = table["sites"]
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise PlacementError(f"placement {path} has an unreadable entry ({error})") from None
    if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
        raise PlacementError(f"placement {path} gives sites = {sites!r}, not a whole number of sites")
    if sorted(rows) != ["n", "p"]:
        raise PlacementError(f"placement {path} must give rows n and p")
    return {"cell": table["cell"], "sites": sites, "rows": rows, "strips": strips, "devices": devices,
            "contacts": contacts, "routed": any(key in table for key in ROUTING)}


def read_contact(entry):
    levels = entry["y"]
    if not isinstance(levels, list) or not isinstance(entry["net"], str):
        raise TypeError(f"contact {entry!r} needs a net name and a list of y")
    return entry["net"], entry["on"], float(entry["x"]), [float(y) for y in levels]


def uncontacted(schematic):
    # Nets between two diffusion terminals only, which need no contact
    roles = {}
    for device in schematic.devices.values():
        for net, role in ((device.source, "d"), (device.drain, "d"), (device.gate, "g")):
            roles.setdefault(net, []).append(role)
    return {net for net, found in roles.items() if found == ["d", "d"] and net not in schematic.ports}


def metal1_gates(schematic):
    # Gate nets that a diffusion terminal or a pin joins to Metal1
    diffusion = {net for device in schematic.devices.values() for net in (device.source, device.drain)}
    return {device.gate for device in schematic.devices.values()
            if device.gate in diffusion or device.gate in schematic.ports} - {"VDD", "VSS"}


class Checker:
    def __init__(self, placement, schematic, rules, routed=None):
        self.placement, self.schematic, self.rules = placement, schematic, rules
        self.routed = placement.get("routed", False) if routed is None else routed
        self.faults = []
        self.margins = {}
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
        if self.routed:
            Room(self, placed).check()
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


# ----------------------------------------------------------------------------
# Routing room
# ----------------------------------------------------------------------------
# The three rules that the routable placer holds, in grid steps: gates of
# two nets facing across the channel, room for a pad of each gate net that
# reaches Metal1, and the space between the pads of two nets. Pads are the
# poly contacts drawn in the channel where the description holds them, and
# otherwise one spot a net, found by search among its gates and their shifts.

class Gate(NamedTuple):
    x:     int
    name:  str
    net:   str
    row:   str
    reach: int      # poly contact centre to this gate's centre


class Undecided(Exception):
    pass


class Room:
    def __init__(self, checker, placed):
        self.checker, self.rules = checker, checker.rules
        spacing = Spacing(checker.rules)
        self.shift = spacing.pad_shift
        self.space = spacing.pad + spacing.gate_space
        self.gates = []
        for name, entries in sorted(placed.items()):
            device = checker.schematic.devices[name]
            try:
                reach = spacing.pad // 2 + spacing.gate_space + spacing.half(device)
            except SynthError as error:
                checker.fault(str(error))
                continue
            for x, _ in entries:
                self.gates.append(Gate(self.rules.to_grid(x), name, device.gate, device.row, reach))
        self.gates.sort()
        self.tried = 0

    def um(self, steps):
        return steps * self.rules.grid

    def margin(self, rule, value, limit, where):
        # The first of equal margins is kept
        value, limit = round(self.um(value), 6), round(self.um(limit), 6)
        held = self.checker.margins.get(rule)
        if held is None or value - limit < held[0] - held[1] - 1e-9:
            self.checker.margins[rule] = (value, limit, where)

    def check(self):
        self.facing()
        drawn = self.drawn()
        choices = self.spots(sorted(metal1_gates(self.checker.schematic) - set(drawn)))
        self.pad_space(drawn, choices)

    def facing(self):
        for bottom in (gate for gate in self.gates if gate.row == "n"):
            for top in (gate for gate in self.gates if gate.row == "p" and gate.net != bottom.net):
                apart, limit = abs(top.x - bottom.x), max(bottom.reach, top.reach)
                self.margin("facing", apart, limit, f"{bottom.name} and {top.name}")
                if apart < limit:
                    self.checker.fault(f"facing: {bottom.name} ({bottom.net}) and {top.name} ({top.net}) lie "
                                       f"{self.um(apart):.3f} um apart in x, under the {self.um(limit):.3f} um "
                                       f"reach of a poly contact")

    def nearest(self, net, x):
        # The gate of another net with the least room to spare, or None
        others = [gate for gate in self.gates if gate.net != net]
        return min(others, key=lambda gate: (abs(x - gate.x) - gate.reach, gate.x), default=None)

    def slack(self, net, x):
        gate = self.nearest(net, x)
        return math.inf if gate is None else abs(x - gate.x) - gate.reach

    # ------------------------------------------------------------------
    # Pads
    # ------------------------------------------------------------------

    def drawn(self):
        rows, step = self.checker.placement["rows"], self.rules.to_grid
        channel = (step(rows["n"][1]), step(rows["p"][0]))
        carried = {gate.net for gate in self.gates}
        pads = {}
        for net, layer, x, levels in self.checker.placement.get("contacts", []):
            if layer != "GatPoly":
                continue
            if net not in carried:
                self.checker.fault(f"poly contact at x = {x:.3f} um carries {net}, which no gate carries")
                continue
            if any(channel[0] < step(y) < channel[1] for y in levels):
                pads.setdefault(net, set()).add(step(x))

        # every drawn pad keeps its reach
        for net, places in sorted(pads.items()):
            for x in sorted(places):
                gate = self.nearest(net, x)
                if gate is None:
                    continue
                apart = abs(x - gate.x)
                self.margin("pad reach", apart, gate.reach, f"the {net} contact and {gate.name}")
                if apart < gate.reach:
                    self.checker.fault(f"pad reach: the poly contact of {net} at x = {self.um(x):.3f} um lies "
                                       f"{self.um(apart):.3f} um from {gate.name} ({gate.net}), under "
                                       f"{self.um(gate.reach):.3f} um")
        return {net: sorted(places) for net, places in pads.items()}

    def spots(self, nets):
        # Each net's legal spots, the roomiest first
        choices = {}
        for net in nets:
            places = sorted({gate.x + offset for gate in self.gates if gate.net == net
                             for offset in (-self.shift, 0, self.shift)})
            if not places:
                continue
            ranked = sorted(places, key=lambda x: (-self.slack(net, x), x))
            best = ranked[0]
            gate = self.nearest(net, best)
            if gate is None:
                choices[net] = ranked
                continue
            apart = abs(best - gate.x)
            self.margin("pad reach", apart, gate.reach, f"the {net} spot and {gate.name}")
            if apart < gate.reach:
                self.checker.fault(f"pad reach: no gate of {net} keeps room for a poly contact in the channel; "
                                   f"the roomiest spot, x = {self.um(best):.3f} um, lies {self.um(apart):.3f} um "
                                   f"from {gate.name} ({gate.net}), under {self.um(gate.reach):.3f} um")
                continue
            choices[net] = [x for x in ranked if self.slack(net, x) >= 0]
        return choices

    def pad_space(self, drawn, choices):
        limit, fault = self.space, self.checker.fault

        # drawn pads of two nets
        for (first, places), (second, others) in itertools.combinations(sorted(drawn.items()), 2):
            for x, y in itertools.product(places, others):
                self.margin("pad space", abs(x - y), limit, f"the {first} and {second} contacts")
                if abs(x - y) < limit:
                    fault(f"pad space: the poly contacts of {first} and {second} at x = {self.um(x):.3f} and "
                          f"{self.um(y):.3f} um lie {self.um(abs(x - y)):.3f} um apart, under "
                          f"{self.um(limit):.3f} um")

        # spots clear of the drawn pads
        fixed = [(net, x) for net, places in drawn.items() for x in places]
        for net in sorted(choices):
            choices[net] = [x for x in choices[net] if all(abs(x - y) >= limit for _, y in fixed)]
            if not choices[net]:
                fault(f"pad space: every spot with room for a pad of {net} lies under {self.um(limit):.3f} um "
                      f"from a poly contact of another net")
                del choices[net]

        # two nets at a time, then all together
        apart = True
        for first, second in itertools.combinations(sorted(choices), 2):
            widest = max(abs(x - y) for x in choices[first] for y in choices[second])
            if widest < limit:
                apart = False
                fault(f"pad space: pads of {first} and {second} lie at most {self.um(widest):.3f} um apart, under "
                      f"{self.um(limit):.3f} um")
        if not choices or not apart:
            return
        nets = ", ".join(sorted(choices))
        try:
            chosen = self.search(choices, limit)
        except Undecided:
            fault(f"pad space: the search for one pad each of {nets} gave up after {SEARCH_LIMIT} choices")
            return
        if chosen is None:
            fault(f"pad space: no choice of one pad each of {nets} keeps {self.um(limit):.3f} um between "
                  f"every two")
            return
        found = sorted(chosen.items())
        for (first, x), (second, y) in itertools.chain(itertools.combinations(found, 2),
                                                       itertools.product(found, fixed)):
            self.margin("pad space", abs(x - y), limit, f"the {first} and {second} pads")

    def search(self, choices, limit):
        # Depth first, the net with the fewest spots next; spots that come
        # too near a chosen pad are struck from the other nets
        if not choices:
            return {}
        net = min(choices, key=lambda name: (len(choices[name]), name))
        for x in choices[net]:
            self.tried += 1
            if self.tried > SEARCH_LIMIT:
                raise Undecided
            rest = {other: [y for y in places if abs(y - x) >= limit]
                    for other, places in choices.items() if other != net}
            if all(rest.values()):
                found = self.search(rest, limit)
                if found is not None:
                    return {net: x, **found}
        return None


# ----------------------------------------------------------------------------
# Files and command line
# ----------------------------------------------------------------------------

def check_file(path, rules=None, exact=False, routed=None):
    # routed: None judges the routing room where the file holds routing
    rules = rules or load_rules()
    placement = read_placement(path)
    cell = placement["cell"]
    try:
        schematic = read_schematic(cell, ROOT / "schematic" / f"{cell}.spice")
    except SchematicError as error:
        raise PlacementError(str(error)) from None
    checker = Checker(placement, schematic, rules, routed).check()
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
        if checker.margins:
            tightest = "; ".join(f"{rule} {value:.3f} um of {limit:.3f}, {where}"
                                 for rule, (value, limit, where) in checker.margins.items())
            print(f"placement_check: {path}: tightest {tightest}")
        print(f"placement_check: {path}: {checker.width} sites, "
              f"{'FAIL' if checker.faults else 'pass'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
