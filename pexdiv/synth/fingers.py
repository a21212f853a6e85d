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
        self.step_narrow = step(rules["Gat.d"])          # narrow gate's end cap to the step
        self.step_wide = step(rules["Act.c"])            # step to the wide gate
        self.step_contact = step(rules["Cnt.c"])         # step to a contact on its wide side
        self.contact_height = self.contact + 2 * self.enclosure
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
        if self.width(finger) < self.contact_height:
            height = round(self.contact_height * self.rules.grid, 6)
            raise SynthError(f"{finger.name} is {finger.width} um wide, under the {height} um of Cnt.a and "
                             f"two Cnt.c that a contact beside it needs")
        return steps // 2

    def end(self):
        # Gate edge to the strip's end, past a contact
        return self.contact_gap + self.contact + self.enclosure

    def contacted(self):
        return 2 * self.contact_gap + self.contact

    def broken(self):
        return 2 * self.end() + self.activ_space

    # ------------------------------------------------------------------
    # Width steps in shared diffusion
    # ------------------------------------------------------------------
    # Where two neighbours that share diffusion differ in width, the
    # strip's Activ follows the wider finger and steps down beside the
    # narrower one. The step keeps Gat.d from the narrow gate's end cap and
    # Act.c from the wide gate; a contact there lies on the wide side of
    # the step, Cnt.c clear of it, and within the narrower finger's span.

    def width(self, finger):
        return self.rules.to_grid(finger.width)

    def stepped(self, before, after):
        return self.width(before) != self.width(after)

    def step_gap(self, contacted):
        # Narrow gate edge to wide gate edge across a step
        wide = self.step_wide
        if contacted:
            wide = max(wide, self.step_contact + self.contact + self.contact_gap)
        return self.step_narrow + wide

    def shared(self, before, after, contacted):
        # Gate edge to gate edge of neighbours that share diffusion
        gap = self.contacted() if contacted else self.gate_space
        if self.stepped(before, after):
            gap = max(gap, self.step_gap(contacted))
        return gap

    def step_at(self, before, before_x, after, after_x):
        # The step sits Gat.d beside the narrow gate, as in the kit's cells
        if self.width(before) < self.width(after):
            return before_x + self.half(before) + self.step_narrow
        return after_x - self.half(after) - self.step_narrow


def internal_nets(schematic):
    # Nets that join exactly two diffusion terminals and nothing else, which
    # shared diffusion connects without a contact
    uses = {}
    for device in schematic.devices.values():
        for role, net in (("diffusion", device.source), ("diffusion", device.drain), ("gate", device.gate)):
            uses.setdefault(net, []).append(role)
    return {net for net, roles in uses.items()
            if roles == ["diffusion", "diffusion"] and net not in schematic.ports}


def span(row, width, room=ROOM):
    # NMOS diffusion grows up from the row bottom, PMOS down from its top
    if row == "n":
        return room[row]["bottom"], round(room[row]["bottom"] + width, 6)
    return round(room[row]["top"] - width, 6), room[row]["top"]


def rows_for(fingers, room=ROOM):
    # Each row spans its widest finger; narrower fingers keep their own width
    rows = {}
    for row in ("n", "p"):
        widths = sorted({finger.width for finger in fingers if finger.row == row})
        if not widths:
            raise SynthError(f"row {row} holds no fingers")
        bottom, top = span(row, widths[-1], room)
        rows[row] = {"bottom": bottom, "top": top}
    return rows
