# ----------------------------------------------------------------------------
# layout.py: cell GDS drawn from a placement and routing description
# ----------------------------------------------------------------------------

import argparse
import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from pexdiv.files import replace_file
from pexdiv.rules import ROOT, RuleError, load_rules
from pexdiv.spice import SchematicError, read_schematic

UNITS  = 1000
LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Description
# ----------------------------------------------------------------------------

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LayoutError(f"{where}: expected a number, found {value!r}")
    return float(value)


def entries(table, key, fields, where):
    items = table.get(key, [])
    if not isinstance(items, list):
        raise LayoutError(f"{where}: [[{key}]] must be an array of tables")
    for index, item in enumerate(items):
        place = f"{where} [[{key}]] {index + 1}"
        if not isinstance(item, dict):
            raise LayoutError(f"{place}: not a table")
        missing = [name for name in fields if name not in item]
        if missing:
            raise LayoutError(f"{place}: missing {', '.join(missing)}")
    return items


def read_description(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise LayoutError(f"cannot read description {path}: {error}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LayoutError(f"description {path} is not valid TOML: {error}") from None

    where = str(path)
    for key in ("cell", "sites", "rows"):
        if key not in table:
            raise LayoutError(f"{where}: missing {key}")
    rows = table["rows"]
    if not isinstance(rows, dict) or set(rows) != {"n", "p"}:
        raise LayoutError(f"{where}: [rows] must hold exactly n and p")
    for name, row in rows.items():
        if not isinstance(row, dict) or set(row) != {"bottom", "top"}:
            raise LayoutError(f"{where}: row {name} needs bottom and top")
        number(row["bottom"], f"{where} row {name}")
        number(row["top"], f"{where} row {name}")
    sites = table["sites"]
    if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
        raise LayoutError(f"{where}: sites must be a whole number of sites, found {sites!r}")
    entries(table, "strip", ("row", "left", "right"), where)
    entries(table, "device", ("name", "x", "source"), where)
    entries(table, "contact", ("net", "on", "x", "y"), where)
    entries(table, "wire", ("net", "layer", "path"), where)
    entries(table, "pin", ("net", "box"), where)
    return table


# ----------------------------------------------------------------------------
# Checks on the description
# ----------------------------------------------------------------------------

class Cell:
    def __init__(self, description, schematic, rules, where):
        self.description = description
        self.schematic = schematic
        self.rules = rules
        self.where = where
        self.name = description["cell"]
        self.width = round(int(description["sites"]) * rules.template["site_width"], 6)
        self.height = rules.template["row_height"]
        self.rows = description["rows"]
        for name, row in self.rows.items():
            for edge in ("bottom", "top"):
                self.grid(row[edge], f"row {name} {edge}")

    def fail(self, message):
        raise LayoutError(f"{self.name}: {message}")

    def grid(self, value, what):
        value = number(value, f"{self.where} {what}")
        if not self.rules.on_grid(value):
            self.fail(f"{what} = {value} is off the {self.rules.grid} um grid")
        return value

    def net(self, name, what):
        if name not in self.schematic.nets:
            self.fail(f"{what} names net {name}, which the schematic does not have")
        return name

    # devices and diffusion
    def span(self, row, width):
        # NMOS diffusion grows up from the row bottom, PMOS down from its top
        bottom, top = self.rows[row]["bottom"], self.rows[row]["top"]
        return (bottom, round(bottom + width, 6)) if row == "n" else (round(top - width, 6), top)

    def strips(self):
        # (row, left, right, pieces), each piece (left, right, width); a
        # strip without widths spans its row
        found = []
        for index, strip in enumerate(self.description.get("strip", [])):
            what = f"strip {index + 1}"
            if strip["row"] not in self.rows:
                self.fail(f"{what} is in unknown row {strip['row']}")
            row = self.rows[strip["row"]]
            height = round(row["top"] - row["bottom"], 6)
            left, right = self.grid(strip["left"], what), self.grid(strip["right"], what)
            if not 0 <= left < right <= self.width:
                self.fail(f"{what} from {left} to {right} is not inside the cell")
            steps = strip.get("steps", [])
            widths = strip.get("widths", [height] * (len(steps) + 1) if isinstance(steps, list) else [])
            if not isinstance(steps, list) or not isinstance(widths, list) or len(widths) != len(steps) + 1:
                self.fail(f"{what} needs one width more than it has steps")
            steps = [self.grid(step, f"{what} step") for step in steps]
            widths = [self.grid(width, f"{what} width") for width in widths]
            edges = [left, *steps, right]
            if any(a >= b for a, b in zip(edges, edges[1:])):
                self.fail(f"{what} steps at {steps}, not in order inside it")
            for width in widths:
                if not 0 < width <= height + 1e-9:
                    self.fail(f"{what} is {width} um wide in part, outside the {height} um of row {strip['row']}")
            found.append((strip["row"], left, right, list(zip(edges, edges[1:], widths))))
        return found

    def devices(self, strips):
        # One entry a finger, under its device's name; an entry without a
        # finger name is the whole device
        entries = self.description.get("device", [])
        counts = {}
        for entry in entries:
            counts[entry["name"]] = counts.get(entry["name"], 0) + 1
        placed, widths = {}, {}
        for entry in entries:
            name = entry["name"]
            if name not in self.schematic.devices:
                self.fail(f"device {name} is not in the schematic")
            device = self.schematic.devices[name]
            count = counts[name]
            if "finger" not in entry and count > 1:
                self.fail(f"device {name} is placed twice")
            finger = entry.get("finger", name)
            wanted = [name] if count == 1 else [f"{name}.{k}" for k in range(1, count + 1)]
            if finger not in wanted:
                self.fail(f"device {name} has a finger named {finger!r}, not one of {', '.join(wanted)}")
            if finger in placed:
                self.fail(f"finger {finger} is placed twice")
            if entry["source"] not in ("left", "right"):
                self.fail(f"device {name} has source '{entry['source']}', not left or right")
            x = self.grid(entry["x"], f"device {finger} x")
            width = self.grid(entry.get("width", device.width), f"device {finger} width")
            length = number(entry.get("length", device.length), f"{self.where} device {finger} length")
            if not math.isclose(length, device.length, abs_tol=1e-6):
                self.fail(f"device {finger} is {length} um long but the schematic gives {device.length} um")
            half = device.length / 2
            inside = [s for s in strips if s[0] == device.row and s[1] <= x - half and x + half <= s[2]]
            if not inside:
                self.fail(f"device {finger} at x = {x} lies on no strip of row {device.row}")
            drawn = {w for a, b, w in inside[0][3] if a < x + half and x - half < b}
            if len(drawn) != 1 or not math.isclose(drawn.pop(), width, abs_tol=1e-6):
                found = ", ".join(f"{w:g}" for w in sorted({w for a, b, w in inside[0][3]
                                                             if a < x + half and x - half < b}))
                self.fail(f"device {finger} is {width} um wide but row {device.row} gives {found} um")
            widths[name] = widths.get(name, 0.0) + width
            placed[finger] = (device, x, entry["source"], inside[0], width)
        for name, total in sorted(widths.items()):
            wide = self.schematic.devices[name].width
            if not math.isclose(total, wide, abs_tol=1e-6):
                self.fail(f"device {name} is {wide} um wide but its fingers give {round(total, 6)} um")
        missing = sorted(set(self.schematic.devices) - {v[0].name for v in placed.values()})
        if missing:
            self.fail(f"devices {', '.join(missing)} are not placed")
        for index, strip in enumerate(strips):
            if not any(v[3] == strip for v in placed.values()):
                self.fail(f"strip {index + 1} holds no device")

        # spacing and shared diffusion, row by row
        space = self.rules["Gat.b"]
        for row in self.rows:
            ordered = sorted(((v, f) for f, v in placed.items() if v[0].row == row), key=lambda item: item[0][1])
            for ((first, x1, side1, strip1, _), name1), ((second, x2, side2, strip2, _), name2) in \
                    zip(ordered, ordered[1:]):
                gap = round(x2 - second.length / 2 - (x1 + first.length / 2), 6)
                if gap < space - 1e-9:
                    self.fail(f"devices {name1} and {name2} overlap or lie "
                              f"{gap} um apart, under Gat.b {space} um")
                if strip1 == strip2:
                    right = first.source if side1 == "right" else first.drain
                    left = second.source if side2 == "left" else second.drain
                    if right != left:
                        self.fail(f"devices {name1} and {name2} share diffusion "
                                  f"but touch on nets {right} and {left}")
        return placed

    def terminal_net(self, placed, strip, x):
        gates = sorted((v for v in placed.values() if v[3] == strip), key=lambda v: v[1])
        for device, gate, side, _, _ in gates:
            half = device.length / 2
            if gate - half < x < gate + half:
                return None
            if x < gate:
                return device.source if side == "left" else device.drain
        device, gate, side, _, _ = gates[-1]
        return device.source if side == "right" else device.drain

    def contacts(self, placed, strips):
        found = []
        for index, entry in enumerate(self.description.get("contact", [])):
            what = f"contact {index + 1}"
            net = self.net(entry["net"], what)
            layer = entry["on"]
            if layer not in ("Activ", "GatPoly"):
                self.fail(f"{what} is on {layer}, not Activ or GatPoly")
            endcap = entry.get("endcap", "y")
            if endcap not in ("x", "y"):
                self.fail(f"{what} has endcap '{endcap}', not x or y")
            x = self.grid(entry["x"], f"{what} x")
            ys = entry["y"] if isinstance(entry["y"], list) else [entry["y"]]
            if not ys:
                self.fail(f"{what} lists no y")
            for y in ys:
                y = self.grid(y, f"{what} y")
                if layer == "Activ":
                    self.diffusion_contact(placed, strips, net, x, y, what)
                found.append((net, layer, x, y, endcap))
        return found

    def diffusion_contact(self, placed, strips, net, x, y, what):
        # Cnt.c of Activ around the cut, in every piece that it reaches
        reach = self.rules.contact_to_activ_edge
        for strip in strips:
            if not strip[1] + reach - 1e-9 <= x <= strip[2] - reach + 1e-9:
                continue
            width = min(w for a, b, w in strip[3] if a < x + reach and x - reach < b)
            bottom, top = self.span(strip[0], width)
            if bottom + reach - 1e-9 <= y <= top - reach + 1e-9:
                terminal = self.terminal_net(placed, strip, x)
                if terminal != net:
                    self.fail(f"{what} at ({x}, {y}) is on net {net} but the diffusion "
                              f"there is {terminal or 'a gate'}")
                return
        self.fail(f"{what} at ({x}, {y}) is not enclosed by Activ by Cnt.c")

    def pins(self):
        found = []
        short, long = self.rules.via1_landing
        for index, entry in enumerate(self.description.get("pin", [])):
            net = entry["net"]
            if net not in self.schematic.ports:
                self.fail(f"pin {index + 1} is on {net}, which is not a port")
            box = [self.grid(v, f"pin {net}") for v in entry["box"]] \
                if isinstance(entry["box"], list) and len(entry["box"]) == 4 else None
            if box is None or box[0] >= box[2] or box[1] >= box[3]:
                self.fail(f"pin {net} box is not [left, bottom, right, top]")
            reached = False
            for across, along in ((short, long), (long, short)):
                tracks = self.rules.metal2_tracks(box[0] + across / 2, box[2] - across / 2)
                if tracks and box[3] - box[1] >= along - 1e-9:
                    reached = True
            if not reached:
                self.fail(f"pin {net} box {box} holds no Via1 landing on a Metal2 track")
            found.append((net, box))
        named = {net for net, _ in found}
        for port in self.schematic.ports:
            if port not in named and port not in ("VDD", "VSS"):
                self.fail(f"port {port} has no pin")
        return found

    def wires(self):
        widths = {"GatPoly": self.rules["Gat.a"], "Metal1": self.rules["M1.a"]}
        found = []
        for index, entry in enumerate(self.description.get("wire", [])):
            what = f"wire {index + 1}"
            net = self.net(entry["net"], what)
            if entry["layer"] not in widths:
                self.fail(f"{what} is on {entry['layer']}, not GatPoly or Metal1")
            width = self.grid(entry.get("width", widths[entry["layer"]]), f"{what} width")
            points = entry["path"]
            if not isinstance(points, list) or len(points) < 2 or \
               not all(isinstance(p, list) and len(p) == 2 for p in points):
                self.fail(f"{what} path must list at least two [x, y] points")
            points = [(self.grid(p[0], what), self.grid(p[1], what)) for p in points]
            for a, b in zip(points, points[1:]):
                if a[0] != b[0] and a[1] != b[1]:
                    self.fail(f"{what} turns off the axes between {a} and {b}")
            found.append((net, entry["layer"], width, points))
        return found


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def box(left, bottom, right, top):
    return db.DBox(left, bottom, right, top)


def draw(cell, rules):
    strips = cell.strips()
    placed = cell.devices(strips)
    contacts = cell.contacts(placed, strips)
    wires = cell.wires()
    pins = cell.pins()

    layout = db.Layout()
    layout.dbu = 1 / UNITS
    top = layout.create_cell(cell.name)
    regions = {name: db.Region() for name in LAYERS}
    template = rules.template
    width, height = cell.width, cell.height

    def add(name, shape):
        regions[name].insert(shape.to_itype(layout.dbu))

    # template
    rail = template["rail_width"] / 2
    tie = template["tie_activ_half"]
    cut = rules["Cnt.a"] / 2
    for centre in (0.0, height):
        add("Metal1", box(0, centre - rail, width, centre + rail))
        add("Activ", box(0, centre - tie, width, centre + tie))
        x = template["tie_cont_offset"]
        while x + rules["Cnt.a"] <= width + 1e-9:
            add("Cont", box(x, centre - cut, x + rules["Cnt.a"], centre + cut))
            x += template["tie_cont_pitch"]
    overhang = template["psd_overhang"]
    add("pSD", box(-overhang, template["tie_psd_bottom"], width + overhang, template["tie_psd_top"]))
    add("pSD", box(-overhang, template["psd_bottom"], width + overhang, template["psd_top"]))
    overhang = template["nwell_overhang"]
    add("NWell", box(-overhang, template["nwell_bottom"], width + overhang, template["nwell_top"]))

    # diffusion in pieces, and each gate over its finger's own width
    for row, _, _, pieces in strips:
        for left, right, piece in pieces:
            low, high = cell.span(row, piece)
            add("Activ", box(left, low, right, high))
    endcap = rules["Gat.c"]
    for device, x, _, _, finger_width in placed.values():
        low, high = cell.span(device.row, finger_width)
        add("GatPoly", box(x - device.length / 2, low - endcap, x + device.length / 2, high + endcap))

    # contacts with their enclosures
    pad = rules.poly_pad / 2
    cap = cut + rules["M1.c1"]
    for _, layer, x, y, orientation in contacts:
        add("Cont", box(x - cut, y - cut, x + cut, y + cut))
        if layer == "GatPoly":
            add("GatPoly", box(x - pad, y - pad, x + pad, y + pad))
        if orientation == "y":
            add("Metal1", box(x - cut, y - cap, x + cut, y + cap))
        else:
            add("Metal1", box(x - cap, y - cut, x + cap, y + cut))

    # routes and pins
    for _, layer, wire_width, points in wires:
        path = db.DPath([db.DPoint(x, y) for x, y in points], wire_width)
        add(layer, path.polygon())
    for _, pin_box in pins:
        add("Metal1", box(*pin_box))

    for name, region in regions.items():
        top.shapes(layout.layer(*rules.layer(name))).insert(region.merged())

    # pins, labels and boundary
    pin_layer = layout.layer(*rules.layer("Metal1_pin"))
    text_layer = layout.layer(*rules.layer("Metal1_text"))
    labels = [(net, pin_box) for net, pin_box in pins]
    labels += [("VSS", [0, -rail, width, rail]), ("VDD", [0, height - rail, width, height + rail])]
    for net, pin_box in labels:
        top.shapes(pin_layer).insert(box(*pin_box))
        centre = box(*pin_box).center()
        top.shapes(text_layer).insert(db.DText(net, db.DTrans(centre.x, centre.y)))
    top.shapes(layout.layer(*rules.layer("prBoundary"))).insert(box(0, 0, width, height))
    return layout


def write_layout(cell_name, description_path, schematic_path, out_path, rules):
    description = read_description(description_path)
    if description["cell"] != cell_name:
        raise LayoutError(f"{description_path} describes {description['cell']}, not {cell_name}")
    try:
        schematic = read_schematic(cell_name, schematic_path)
    except SchematicError as error:
        raise LayoutError(str(error)) from None
    layout = draw(Cell(description, schematic, rules, str(description_path)), rules)

    return replace_file(out_path, layout.write)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.layout")
    parser.add_argument("cell")
    parser.add_argument("--description")
    parser.add_argument("--schematic")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    description = args.description or ROOT / "build" / "synth" / args.cell / "layout.toml"
    schematic = args.schematic or ROOT / "schematic" / f"{args.cell}.spice"
    out = args.out or ROOT / "build" / "gds" / f"{args.cell}.gds"
    try:
        write_layout(args.cell, description, schematic, out, load_rules())
    except (LayoutError, RuleError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    print(f"layout: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
