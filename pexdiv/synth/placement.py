# ----------------------------------------------------------------------------
# placement.py: placed fingers, packing and the placement file
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from typing import NamedTuple

from pexdiv.synth.fingers import Spacing, SynthError


@dataclass(frozen=True)
class Placed:
    finger:       object
    x:            int       # gate centre, grid steps
    source_right: bool

    @property
    def nets(self):
        return self.finger.nets(self.source_right)


class Step(NamedTuple):
    row:   str
    x:     int              # the Activ edge where the width changes, grid steps
    left:  int              # diffusion width on each side, grid steps
    right: int


class Window(NamedTuple):
    # Where the cuts of one diffusion region's contacts may lie, grid steps
    row:    str
    net:    str
    left:   int
    right:  int
    bottom: int
    top:    int


@dataclass
class Placement:
    cell:    str
    rows:    dict            # each row's widest span, um
    placed:  list
    strips:  list            # (row, left, right) in grid steps
    sites:   int
    width:   int             # raw width in grid steps, before rounding to sites
    breaks:  int
    method:  str
    work:    str = ""
    notes:   list = field(default_factory=list)
    spacing: Spacing = None
    solves:  list = field(default_factory=list)     # (stage, deterministic s, status)

    def row(self, name):
        return sorted((item for item in self.placed if item.finger.row == name), key=lambda item: item.x)

    def inside(self, row, left, right):
        return [item for item in self.row(row) if left < item.x < right]

    # ------------------------------------------------------------------
    # Diffusion outline
    # ------------------------------------------------------------------

    def span(self, row, width):
        # A finger's diffusion in y, grid steps: NMOS from the row bottom up,
        # PMOS from the row top down
        to_grid = self.spacing.rules.to_grid
        if row == "n":
            bottom = to_grid(self.rows[row]["bottom"])
            return bottom, bottom + width
        top = to_grid(self.rows[row]["top"])
        return top - width, top

    def steps(self):
        # The steps follow from the fingers, so a placement widened by the
        # router keeps each step beside its narrow gate
        found = []
        for row, left, right in self.strips:
            fingers = self.inside(row, left, right)
            for before, after in zip(fingers, fingers[1:]):
                if self.spacing.stepped(before.finger, after.finger):
                    x = self.spacing.step_at(before.finger, before.x, after.finger, after.x)
                    found.append(Step(row, int(x), self.spacing.width(before.finger),
                                      self.spacing.width(after.finger)))
        return found

    def outline(self, row, left, right):
        # The strip's pieces as (left, right, width), grid steps
        fingers = self.inside(row, left, right)
        if not fingers:
            raise SynthError(f"{self.cell}: the strip of row {row} from {left} to {right} holds no finger")
        pieces, start = [], left
        for step in (step for step in self.steps() if step.row == row and left < step.x < right):
            pieces.append((start, step.x, step.left))
            start = step.x
        pieces.append((start, right, self.spacing.width(fingers[-1].finger)))
        return pieces

    def windows(self):
        # Contact cuts stay Cnt.f from each gate and Cnt.c inside the Activ;
        # beside a step they keep to its wide side and within the narrower
        # finger's span
        spacing, found = self.spacing, []
        gate, enclosure = spacing.contact_gap, spacing.enclosure
        steps = {(step.row, step.x): step for step in self.steps()}
        for row, left, right in self.strips:
            fingers = self.inside(row, left, right)
            ends = [None] + fingers + [None]
            for before, after in zip(ends, ends[1:]):
                low = left + enclosure if before is None else before.x + spacing.half(before.finger) + gate
                high = right - enclosure if after is None else after.x - spacing.half(after.finger) - gate
                near = [item for item in (before, after) if item is not None]
                width = min(spacing.width(item.finger) for item in near)
                for (name, x), step in steps.items():
                    if name == row and before is not None and after is not None and before.x < x < after.x:
                        if step.left < step.right:
                            low = max(low, x + spacing.step_contact)
                        else:
                            high = min(high, x - spacing.step_contact)
                bottom, top = self.span(row, width)
                net = before.nets[1] if before is not None else after.nets[0]
                found.append(Window(row, net, int(low), int(high), bottom + enclosure, top - enclosure))
        return found


def find_breaks(strips):
    return len(strips) - len({row for row, _, _ in strips})


def pack(cell, rows, sequences, spacing, internal, method):
    # sequences: {row: [(finger, source_right)]}, left to right; neighbours
    # share diffusion wherever their touching nets agree
    placed, strips, breaks, right_edges = [], [], 0, []
    for row, sequence in sequences.items():
        x = None
        previous = None
        start = None
        for finger, source_right in sequence:
            half = spacing.half(finger)
            if previous is None:
                x = spacing.edge + spacing.end() + half
                start = x - half - spacing.end()
            else:
                before, before_right = previous
                touching = before.nets(before_right)[1]
                if touching == finger.nets(source_right)[0]:
                    gap = spacing.shared(before, finger, touching not in internal)
                    x = x + spacing.half(before) + gap + half
                else:
                    end = x + spacing.half(before) + spacing.end()
                    strips.append((row, int(start), int(end)))
                    breaks += 1
                    x = end + spacing.activ_space + spacing.end() + half
                    start = x - half - spacing.end()
            placed.append(Placed(finger, int(x), source_right))
            previous = (finger, source_right)
        if previous is None:
            continue
        end = x + spacing.half(previous[0]) + spacing.end()
        strips.append((row, int(start), int(end)))
        right_edges.append(end)
    width = int(max(right_edges) + spacing.edge)
    return Placement(cell, rows, placed, strips, math.ceil(width / spacing.site), width, breaks, method,
                     spacing=spacing)


# ----------------------------------------------------------------------------
# Placement file
# ----------------------------------------------------------------------------
# The placement is the [rows], [[strip]] and [[device]] part of a layout
# description, so the layout writer and the checker read it as they read a
# hand-written one. A strip narrower than its row, or one that steps, gives
# the width of each piece from the row's outer edge, and the x of each step.
# Each finger has an entry of its own, under its device's name, with its
# finger name where the device is folded.

def um(steps, grid):
    return f"{round(steps * grid, 6):g}"


def to_toml(placement, grid, title):
    lines = [f"# {title}", "",
             f'cell  = "{placement.cell}"',
             f"sites = {placement.sites}", "",
             "[rows]"]
    for row in ("n", "p"):
        bounds = placement.rows[row]
        lines.append(f"{row} = {{ bottom = {bounds['bottom']:g}, top = {bounds['top']:g} }}")
    for row, left, right in placement.strips:
        lines += ["", "[[strip]]", f'row    = "{row}"', f"left   = {um(left, grid)}", f"right  = {um(right, grid)}"]
        pieces = placement.outline(row, left, right)
        full = placement.spacing.rules.to_grid(placement.rows[row]["top"] - placement.rows[row]["bottom"])
        if len(pieces) > 1:
            lines.append(f"steps  = [{', '.join(um(start, grid) for start, _, _ in pieces[1:])}]")
        if len(pieces) > 1 or pieces[0][2] != full:
            lines.append(f"widths = [{', '.join(um(width, grid) for _, _, width in pieces)}]")
    folded = {item.finger.device for item in placement.placed if item.finger.name != item.finger.device}
    for item in sorted(placement.placed, key=lambda item: (item.finger.row, item.x)):
        finger = item.finger
        lines += ["", "[[device]]", f'name   = "{finger.device}"']
        if finger.device in folded:
            lines.append(f'finger = "{finger.name}"')
        lines += [f"x      = {um(item.x, grid)}",
                  f'source = "{"right" if item.source_right else "left"}"',
                  f"width  = {finger.width:g}",
                  f"length = {finger.length:g}"]
    return "\n".join(lines) + "\n"


def table(placement):
    # The placement as pexdiv.placement_check reads it from its file
    grid = placement.spacing.rules.grid

    def at(steps):
        return round(steps * grid, 6)
    strips = []
    for row, left, right in placement.strips:
        pieces = placement.outline(row, left, right)
        full = placement.spacing.rules.to_grid(placement.rows[row]["top"] - placement.rows[row]["bottom"])
        widths = [at(width) for _, _, width in pieces] if len(pieces) > 1 or pieces[0][2] != full else None
        strips.append((row, at(left), at(right), [at(start) for start, _, _ in pieces[1:]], widths))
    folded = {item.finger.device for item in placement.placed if item.finger.name != item.finger.device}
    devices = [(item.finger.device, at(item.x), "right" if item.source_right else "left",
                item.finger.name if item.finger.device in folded else None, item.finger.width, item.finger.length)
               for item in placement.placed]
    rows = {row: (bounds["bottom"], bounds["top"]) for row, bounds in placement.rows.items()}
    return {"cell": placement.cell, "sites": placement.sites, "rows": rows, "strips": strips,
            "devices": devices, "contacts": []}


def check_complete(placement, fingers):
    names = sorted(item.finger.name for item in placement.placed)
    if names != sorted(finger.name for finger in fingers):
        raise SynthError(f"{placement.cell}: the placement holds {', '.join(names)}, not every finger")
    return placement


def from_description(description, fingers, rules, method="description"):
    # A placement read back from the [rows], [[strip]] and [[device]] tables;
    # an entry without a finger name takes its device's next finger
    step = rules.to_grid
    by_device, by_name = {}, {finger.name: finger for finger in fingers}
    for finger in fingers:
        by_device.setdefault(finger.device, []).append(finger)
    placed = []
    for entry in description.get("device", []):
        if "finger" in entry:
            finger = by_name.get(entry["finger"])
            if finger is None or finger.device != entry["name"] or finger not in by_device[finger.device]:
                raise SynthError(f"finger {entry['finger']} of device {entry['name']} in the description is not "
                                 f"a finger of the schematic, or is placed twice")
            by_device[finger.device].remove(finger)
        else:
            candidates = by_device.get(entry["name"])
            if not candidates:
                raise SynthError(f"device {entry['name']} of the description is not a finger of the schematic")
            finger = candidates.pop(0)
        placed.append(Placed(finger, step(entry["x"]), entry["source"] == "right"))
    strips = [(entry["row"], step(entry["left"]), step(entry["right"])) for entry in description.get("strip", [])]
    if not strips or "rows" not in description:
        raise SynthError(f"{description.get('cell', 'the description')} gives no [rows] or no [[strip]]")
    rows = {name: dict(bounds) for name, bounds in description["rows"].items()}
    spacing = Spacing(rules)
    width = max(right for _, _, right in strips) + spacing.edge
    return Placement(description["cell"], rows, placed, strips, int(description["sites"]), int(width),
                     find_breaks(strips), method, spacing=spacing)
