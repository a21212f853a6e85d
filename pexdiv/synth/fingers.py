# ----------------------------------------------------------------------------
# fingers.py: folding and the spacing rules of a row
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

# Room for each diffusion row, in um from the row bottom. NMOS rows grow up
# from the bottom and PMOS rows down from the top, so the channel between
# them, which carries the poly contacts and one Metal1 track, is at least
# the one that the two limits leave.
ROOM = {"n": {"bottom": 0.71, "top": 1.44}, "p": {"bottom": 2.06, "top": 3.07}}


class SynthError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    name:   str        # the device, with .k for its k-th finger when folded
    device: str
    row:    str
    gate:   str
    source: str
    drain:  str
    width:  float
    length: float

    def nets(self, source_right):
        # (left, right) diffusion nets for an orientation
        return (self.drain, self.source) if source_right else (self.source, self.drain)


# ----------------------------------------------------------------------------
# Folding
# ----------------------------------------------------------------------------

def finger_count(width, height, grid):
    # The least count whose equal fingers fit the row and lie on the grid
    if width <= 0 or height <= 0:
        raise SynthError(f"no fingers for a width of {width} um in a row of {height} um")
    count = math.ceil(width / height - 1e-9)
    for tried in range(count, count + 64):
        each = width / tried
        if each <= height + 1e-9 and math.isclose(each / grid, round(each / grid), abs_tol=1e-6):
            return tried
    raise SynthError(f"a width of {width} um splits into no equal fingers on the {grid} um grid")


def fold(schematic, grid, room=ROOM):
    fingers = []
    for device in schematic.devices.values():
        height = round(room[device.row]["top"] - room[device.row]["bottom"], 6)
        count = finger_count(device.width, height, grid)
        each = round(device.width / count, 6)
        for number in range(count):
            name = device.name if count == 1 else f"{device.name}.{number + 1}"
            fingers.append(Finger(name, device.name, device.row, device.gate, device.source,
                                  device.drain, each, device.length))
    return fingers


# ----------------------------------------------------------------------------
# Spacing along a row, in grid steps
# ----------------------------------------------------------------------------

class Spacing:
    def __init__(self, rules):
        self.rules = rules
        step = rules.to_grid
        self.contact_gap = step(rules["Cnt.f"])          # gate edge to contact edge
        self.contact = step(rules["Cnt.a"])
        self.enclosure = step(rules["Cnt.c"])            # Activ beyond a contact
        self.gate_space = step(rules["Gat.b"])
        self.activ_space = step(rules["Act.b"])
        # Activ keeps half of Act.b from the cell side, and PMOS Activ also
        # the pSD.c enclosure that the template's pSD overhang leaves short
        half_space = rules["Act.b"] / 2
        enclosure = rules["pSD.c"] - rules.template["psd_overhang"]
        self.edge = math.ceil(max(half_space, enclosure) / rules.grid - 1e-9)
        self.site = step(rules.template["site_width"])
        self.pad = step(rules.poly_pad)
        # A poly contact beside its gate: the pad still covers the gate,
        # and a few steps more keep it off the gate across the channel
        self.pad_shift = self.pad // 2 - step(rules["Gat.a"]) // 2 + 4

    def half(self, finger):
        # A gate centred on the grid keeps its edges there only when its
        # length is an even number of steps
        steps = self.rules.to_grid(finger.length)
        if steps % 2:
            raise SynthError(f"{finger.name} is {finger.length} um long, an odd number of grid steps")
        return steps // 2

    def end(self):
        # Gate edge to the strip's end, past a contact
        return self.contact_gap + self.contact + self.enclosure

    def contacted(self):
        return 2 * self.contact_gap + self.contact

    def broken(self):
        return 2 * self.end() + self.activ_space


def internal_nets(schematic):
    # Nets that join exactly two diffusion terminals and nothing else, which
    # shared diffusion connects without a contact
    uses = {}
    for device in schematic.devices.values():
        for role, net in (("diffusion", device.source), ("diffusion", device.drain), ("gate", device.gate)):
            uses.setdefault(net, []).append(role)
    return {net for net, roles in uses.items()
            if roles == ["diffusion", "diffusion"] and net not in schematic.ports}


def rows_for(fingers, room=ROOM):
    # One diffusion height a row, set by its fingers
    rows = {}
    for row in ("n", "p"):
        widths = sorted({finger.width for finger in fingers if finger.row == row})
        if len(widths) != 1:
            raise SynthError(f"row {row} holds fingers of {len(widths)} widths "
                             f"({', '.join(map(str, widths)) or 'none'}); the template takes one")
        if row == "n":
            rows[row] = {"bottom": room[row]["bottom"], "top": round(room[row]["bottom"] + widths[0], 6)}
        else:
            rows[row] = {"bottom": round(room[row]["top"] - widths[0], 6), "top": room[row]["top"]}
    return rows
