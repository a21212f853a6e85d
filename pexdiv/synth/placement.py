# ----------------------------------------------------------------------------
# placement.py: placed fingers, packing and the placement file
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from pexdiv.synth.fingers import Spacing, SynthError


@dataclass(frozen=True)
class Placed:
    finger:       object
    x:            int       # gate centre, grid steps
    source_right: bool

    @property
    def nets(self):
        return self.finger.nets(self.source_right)


@dataclass
class Placement:
    cell:    str
    rows:    dict
    placed:  list
    strips:  list            # (row, left, right) in grid steps
    sites:   int
    width:   int             # raw width in grid steps, before rounding to sites
    breaks:  int
    method:  str
    work:    str = ""
    notes:   list = field(default_factory=list)

    def row(self, name):
        return sorted((item for item in self.placed if item.finger.row == name), key=lambda item: item.x)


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
                    gap = spacing.gate_space if touching in internal else spacing.contacted()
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
    return Placement(cell, rows, placed, strips, math.ceil(width / spacing.site), width, breaks, method)


# ----------------------------------------------------------------------------
# Placement file
# ----------------------------------------------------------------------------
# The placement is the [rows], [[strip]] and [[device]] part of a layout
# description, so the layout writer and the checker read it as they read a
# hand-written one.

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
        lines += ["", "[[strip]]", f'row   = "{row}"', f"left  = {um(left, grid)}", f"right = {um(right, grid)}"]
    for item in sorted(placement.placed, key=lambda item: (item.finger.row, item.x)):
        lines += ["", "[[device]]", f'name   = "{item.finger.device}"', f"x      = {um(item.x, grid)}",
                  f'source = "{"right" if item.source_right else "left"}"']
    return "\n".join(lines) + "\n"


def check_complete(placement, fingers):
    names = sorted(item.finger.name for item in placement.placed)
    if names != sorted(finger.name for finger in fingers):
        raise SynthError(f"{placement.cell}: the placement holds {', '.join(names)}, not every finger")
    return placement


def from_description(description, fingers, rules, method="description"):
    # A placement read back from the [rows], [[strip]] and [[device]] tables
    step = rules.to_grid
    by_device = {}
    for finger in fingers:
        by_device.setdefault(finger.device, []).append(finger)
    placed = []
    for entry in description.get("device", []):
        candidates = by_device.get(entry["name"])
        if not candidates:
            raise SynthError(f"device {entry['name']} of the description is not a finger of the schematic")
        placed.append(Placed(candidates.pop(0), step(entry["x"]), entry["source"] == "right"))
    strips = [(entry["row"], step(entry["left"]), step(entry["right"])) for entry in description.get("strip", [])]
    if not strips or "rows" not in description:
        raise SynthError(f"{description.get('cell', 'the description')} gives no [rows] or no [[strip]]")
    rows = {name: dict(bounds) for name, bounds in description["rows"].items()}
    width = max(right for _, _, right in strips) + Spacing(rules).edge
    breaks = len(strips) - len({row for row, _, _ in strips})
    return Placement(description["cell"], rows, placed, strips, int(description["sites"]), int(width), breaks, method)
