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
        strips = [read_strip(entry) for entry in table["strip"]]
        devices = [read_device(entry) for entry in table["device"]]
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


def numbers(values, what):
    if not isinstance(values, list) or any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in values):
        raise TypeError(f"{what} {values!r} is not a list of numbers")
    return [float(v) for v in values]


def read_strip(entry):
    # Without widths a strip spans its row; steps part it into pieces
    steps = numbers(entry.get("steps", []), "steps")
    widths = numbers(entry["widths"], "widths") if "widths" in entry else None
    return entry["row"], float(entry["left"]), float(entry["right"]), steps, widths


def read_device(entry):
    # One entry a finger; the older form gives one entry a device
    finger = entry.get("finger")
    if finger is not None and not isinstance(finger, str):
        raise TypeError(f"finger {finger!r} is not a name")
    width = float(entry["width"]) if "width" in entry else None
    length = float(entry["length"]) if "length" in entry else None
    return entry["name"], float(entry["x"]), entry["source"], finger, width, length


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


class Entry(NamedTuple):
    x:      float
    source: str
    finger: str           # the finger's name, or None in the one-entry form
    width:  float         # the placer's width, or None
    length: float


class Drawn(NamedTuple):
    left:      float      # gate edges
    right:     float
    finger:    str
    device:    str
    left_net:  str
    right_net: str
    width:     float      # diffusion drawn under the gate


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
        self.contact_height = contact + 2 * rules["Cnt.c"]
        self.step_rules = {"step narrow gate": rules["Gat.d"], "step wide gate": rules["Act.c"],
                           "step contact": rules["Cnt.c"] + contact + rules["Cnt.f"]}
        edge = max(rules["Act.b"] / 2, rules["pSD.c"] - rules.template["psd_overhang"])
        self.margin = math.ceil(edge / rules.grid - 1e-9) * rules.grid
        self.site = rules.template["site_width"]
        self.strips = [self.pieces(entry) for entry in placement["strips"]]

    def fault(self, text):
        self.faults.append(text)

    def less(self, value, bound):
        # Under a bound by at least a tenth of a grid step
        return value < bound - self.rules.grid / 10

    def same(self, first, second):
        return math.isclose(first, second, abs_tol=self.rules.grid / 10)

    def check(self):
        placed = self.devices()
        for row in ("n", "p"):
            self.row(row, placed)
        self.fingers(placed)
        if self.routed:
            self.contacts(placed)
            Room(self, placed).check()
        self.width = self.recomputed_width()
        return self

    # ------------------------------------------------------------------
    # Strips and their pieces
    # ------------------------------------------------------------------

    def pieces(self, entry):
        # (row, left, right, [(left, right, width)]); a strip without
        # widths spans its row
        row, left, right, *rest = entry
        steps, widths = (list(rest) + [[], None])[:2]
        bounds = self.placement["rows"].get(row)
        height = round(bounds[1] - bounds[0], 6) if bounds else 0.0
        if widths is None:
            widths = [height] * (len(steps) + 1)
        where = f"row {row}: the strip from {left} to {right}"
        edges = [left, *steps, right]
        if len(widths) != len(steps) + 1:
            self.fault(f"{where} gives {len(widths)} widths for {len(steps)} steps")
            widths = (list(widths) + [height] * (len(steps) + 1))[:len(steps) + 1]
        if any(a >= b for a, b in zip(edges, edges[1:])):
            self.fault(f"{where} has steps {steps} out of order or outside it")
        for width in widths:
            if width <= 0 or self.less(height, width):
                self.fault(f"{where} is {width} um wide in part, outside the {height} um of its row")
        for step in steps:
            if not self.rules.on_grid(step):
                self.fault(f"{where} steps at x = {step}, off the grid")
        return row, left, right, list(zip(edges, edges[1:], widths))

    def span(self, row, width):
        # NMOS diffusion grows up from the row bottom, PMOS down from its top
        bottom, top = self.placement["rows"][row]
        return (bottom, bottom + width) if row == "n" else (top - width, top)

    def drawn_width(self, row, left, right):
        # The diffusion width under a gate, or None where a step cuts it
        for name, start, end, pieces in self.strips:
            if name == row and start <= left and right <= end:
                found = [width for a, b, width in pieces if a < right and left < b]
                return found[0] if len(set(found)) == 1 else None
        return None

    # ------------------------------------------------------------------
    # Devices and fingers
    # ------------------------------------------------------------------

    def devices(self):
        placed = {}
        for entry in self.placement["devices"]:
            name, x, source, finger, width, length = (tuple(entry) + (None, None, None))[:6]
            if name not in self.schematic.devices:
                self.fault(f"device {name} is not in the schematic")
                continue
            if source not in ("left", "right"):
                self.fault(f"device {name} has source '{source}', not left or right")
                continue
            if not self.rules.on_grid(x):
                self.fault(f"device {name} at x = {x} is off the grid")
            placed.setdefault(name, []).append(Entry(x, source, finger, width, length))
        for name in sorted(set(self.schematic.devices) - set(placed)):
            self.fault(f"device {name} is not placed")
        return placed

    def fingers(self, placed):
        # Each finger against its device: its name, length and width, and
        # the fingers' widths add up to the device's
        for name, entries in sorted(placed.items()):
            device = self.schematic.devices[name]
            count = len(entries)
            given = [entry.finger for entry in entries if entry.finger is not None]
            if given:
                names = sorted(entry.finger or name for entry in entries)
                wanted = sorted([name] if count == 1 else [f"{name}.{k}" for k in range(1, count + 1)])
                if names != wanted:
                    self.fault(f"device {name} has fingers {', '.join(names)}, not {', '.join(wanted)}")
            total, known = 0.0, True
            for entry in entries:
                label = entry.finger or name
                if entry.length is not None and not self.same(entry.length, device.length):
                    self.fault(f"finger {label} is {entry.length} um long, and device {name} {device.length} um")
                drawn = self.drawn_width(device.row, entry.x - device.length / 2, entry.x + device.length / 2)
                if entry.width is not None and drawn is not None and not self.same(drawn, entry.width):
                    self.fault(f"finger {label} is {entry.width} um wide, and its diffusion is drawn "
                               f"{drawn:.3f} um wide")
                width = entry.width if entry.width is not None else drawn
                if width is None:
                    known = False
                    continue
                total += width
            if known and not math.isclose(total, device.width, abs_tol=self.rules.grid / 10):
                self.fault(f"device {name} is {device.width} um wide, and its {count} "
                           f"finger{'s' if count > 1 else ''} in row {device.row} give {total:.3f} um")

    def gates(self, row, placed):
        found = []
        for name, entries in placed.items():
            device = self.schematic.devices[name]
            if device.row != row:
                continue
            for entry in entries:
                left_net, right_net = (device.drain, device.source) if entry.source == "right" \
                    else (device.source, device.drain)
                left, right = entry.x - device.length / 2, entry.x + device.length / 2
                found.append(Drawn(left, right, entry.finger or name, name, left_net, right_net,
                                   self.drawn_width(row, left, right)))
        return sorted(found)

    # ------------------------------------------------------------------
    # Rows
    # ------------------------------------------------------------------

    def row(self, row, placed):
        if row == "n":
            for name, left, right, _ in self.strips:
                if name not in ("n", "p"):
                    self.fault(f"a strip from {left} to {right} lies on row {name}, not n or p")
        strips = sorted((left, right, pieces) for name, left, right, pieces in self.strips if name == row)
        gates = self.gates(row, placed)
        for gate in gates:
            if self.strip_of(gate, strips) is not None and gate.width is None:
                self.fault(f"row {row}: the gate of {gate.finger} lies across a width step")

        # overlaps and pitch
        for first, second in zip(gates, gates[1:]):
            gap = second.left - first.right
            if gap <= 0:
                self.fault(f"row {row}: gates of {first.device} and {second.device} overlap")
                continue
            strip_a = self.strip_of(first, strips)
            strip_b = self.strip_of(second, strips)
            if strip_a is None or strip_a != strip_b:
                continue
            if first.right_net != second.left_net:
                self.fault(f"row {row}: {first.device} and {second.device} share diffusion on nets "
                           f"{first.right_net} and {second.left_net}")
                continue
            contacted = first.right_net not in self.quiet
            needed = self.contacted_gap if contacted else self.plain_gap
            if self.less(gap, needed):
                self.fault(f"row {row}: {first.device} and {second.device} lie {gap:.3f} um apart, under the gate "
                           f"pitch's {needed:.3f} um")
            self.step(row, first, second, strip_a[2], contacted)

        # strips: devices inside, contacts at the ends, breaks between
        for gate in gates:
            if self.strip_of(gate, strips) is None:
                self.fault(f"row {row}: {gate.device} lies on no strip")
        for left, right, pieces in strips:
            inside = [gate for gate in gates if left <= gate.left and gate.right <= right]
            if not inside:
                self.fault(f"row {row}: the strip from {left} to {right} holds no gate")
                continue
            if self.less(inside[0].left - left, self.end) or self.less(right - inside[-1].right, self.end):
                self.fault(f"row {row}: the strip from {left} to {right} leaves no room for an end contact")
            for gate in (inside[0], inside[-1]):
                if gate.width is not None and self.less(gate.width, self.contact_height):
                    self.fault(f"row {row}: {gate.finger} ends a strip at {gate.width:.3f} um wide, under the "
                               f"{self.contact_height:.3f} um that its end contact needs")
            self.outline(row, left, right, pieces, inside)
        for (_, right, _), (left, _, _) in zip(strips, strips[1:]):
            if self.less(left - right, self.break_gap):
                self.fault(f"row {row}: diffusion break of {left - right:.3f} um is under Act.b "
                           f"{self.break_gap:.3f} um")
        if strips and (self.less(strips[0][0], self.margin)):
            self.fault(f"row {row}: diffusion starts {strips[0][0]:.3f} um from the cell edge")

    def step(self, row, first, second, pieces, contacted):
        # Neighbours of two widths in shared diffusion: one step between
        # them, clear of the narrow gate's end cap, of the wide gate and,
        # where the node is contacted, of its contact
        steps = [a for a, _, _ in pieces[1:] if first.right < a < second.left]
        if first.width is None or second.width is None:
            return
        if self.same(first.width, second.width):
            if steps:
                self.fault(f"row {row}: the diffusion between {first.finger} and {second.finger}, both "
                           f"{first.width:.3f} um wide, steps at x = {steps[0]}")
            return
        if len(steps) != 1:
            self.fault(f"row {row}: {first.finger} and {second.finger} share diffusion of two widths "
                       f"with {len(steps)} steps between them")
            return
        at = steps[0]
        narrow_left = first.width < second.width
        narrow, wide = (at - first.right, second.left - at) if narrow_left else (second.left - at, at - first.right)
        found = {"step narrow gate": narrow, "step wide gate": wide}
        if contacted:
            found["step contact"] = wide
            if self.less(min(first.width, second.width), self.contact_height):
                self.fault(f"row {row}: the contact between {first.finger} and {second.finger} has "
                           f"{min(first.width, second.width):.3f} um of the narrower finger, under "
                           f"{self.contact_height:.3f} um")
        where = f"{first.finger} and {second.finger}"
        for rule, value in found.items():
            limit = self.step_rules[rule]
            self.keep(rule, round(value, 6), limit, where)
            if self.less(value, limit):
                self.fault(f"row {row}: {rule}: the step at x = {at} between {where} leaves {value:.3f} um, "
                           f"under {limit:.3f} um")

    def keep(self, rule, value, limit, where):
        # The tightest margin of each rule, the first of equal ones
        held = self.margins.get(rule)
        if held is None or value - limit < held[0] - held[1] - 1e-9:
            self.margins[rule] = (value, round(limit, 6), where)

    def outline(self, row, left, right, pieces, inside):
        # Each step lies between two gates of its strip
        for start, _, _ in pieces[1:]:
            if not any(a.right < start < b.left for a, b in zip(inside, inside[1:])):
                self.fault(f"row {row}: the step at x = {start} lies between no two gates of its strip")

    def strip_of(self, gate, strips):
        return next(((left, right, pieces) for left, right, pieces in strips
                     if left <= gate.left and gate.right <= right), None)

    # ------------------------------------------------------------------
    # Diffusion contacts beside a step
    # ------------------------------------------------------------------

    def contacts(self, placed):
        # A contact between two gates of two widths lies on the wide side of
        # the step, Cnt.c clear of it, and within the narrower finger's span
        half, enclosure = self.rules["Cnt.a"] / 2, self.rules["Cnt.c"]
        gates = {row: self.gates(row, placed) for row in ("n", "p")}
        for net, layer, x, levels in self.placement.get("contacts", []):
            if layer != "Activ":
                continue
            for row, left, right, pieces in self.strips:
                low, high = self.placement["rows"].get(row, (0.0, 0.0))
                if not any(low < y < high for y in levels):
                    continue
                around = [(a, b) for a, b in zip(gates[row], gates[row][1:])
                          if a.right < x < b.left and left <= a.left and b.right <= right]
                steps = [(end, before, after) for (_, end, before), (_, _, after) in zip(pieces, pieces[1:])
                         if around and around[0][0].right < end < around[0][1].left]
                if not steps:
                    continue
                step, before, after = steps[0]
                clear = x - half - step if before < after else step - (x + half)
                self.keep("step contact", round(clear, 6), enclosure, f"the {net} contact")
                if self.less(clear, enclosure):
                    self.fault(f"row {row}: step contact: the {net} contact at x = {x} lies {clear:.3f} um "
                               f"past the step at x = {step} towards its wide side, under Cnt.c {enclosure:.3f} um")
                bottom, top = self.span(row, min(before, after))
                for y in levels:
                    if self.less(y - half, bottom + enclosure) or self.less(top - enclosure, y + half):
                        self.fault(f"row {row}: the {net} contact at ({x}, {y}) leaves the narrower finger's "
                                   f"span less Cnt.c")

    def recomputed_width(self):
        if not self.strips:
            return 0
        right = max(right for _, _, right, _ in self.strips) + self.margin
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
            for x, *_ in entries:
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
