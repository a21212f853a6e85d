# ----------------------------------------------------------------------------
# lef.py: LEF abstracts written from the drawn cells
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from pexdiv.files import replace_text
from pexdiv.rules import ROOT, RuleError, load_rules
from pexdiv.spice import SchematicError, read_schematic

SUPPLIES   = {"VDD": "POWER", "VSS": "GROUND"}
UNITS      = 1000  # database units per um


class LefError(Exception):
    pass


def um(value):
    text = f"{value / UNITS:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


# ----------------------------------------------------------------------------
# Schematic ports
# ----------------------------------------------------------------------------

def read_ports(cell, schematic_path):
    try:
        schematic = read_schematic(cell, schematic_path)
    except SchematicError as error:
        message = str(error)
        if not message.startswith(f"{cell}: "):
            message = f"{cell}: {message}"
        raise LefError(message) from None
    return schematic.pininfo


# ----------------------------------------------------------------------------
# Layout geometry
# ----------------------------------------------------------------------------

def read_layout(cell, gds_path, rules):
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"{cell}: layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{cell}: cannot read layout {path}: {str(error).splitlines()[0]}") from None
    if abs(layout.dbu * UNITS - 1) > 1e-9:
        raise LefError(f"{cell}: layout {path} has database unit {layout.dbu} um, not {1 / UNITS} um")
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{cell}: layout {path} holds no cell named {cell}")

    # A Region made directly on a shape iterator empties once the Layout is
    # freed, so every layer is copied into a flat container here.
    def shapes(name):
        region = db.Region()
        region.insert(top.begin_shapes_rec(layout.layer(*rules.layer(name))))
        return region

    texts = db.Texts(top.begin_shapes_rec(layout.layer(*rules.layer("Metal1_text"))))
    labels = [(text.string, db.Point(text.x, text.y)) for text in texts.each()]
    return shapes("Metal1").merged(), shapes("Metal1_pin").merged(), labels, shapes("prBoundary")


def cell_size(cell, boundary, rules):
    box = boundary.bbox()
    if boundary.count() != 1 or not boundary.is_box() or box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell}: prBoundary is not one box with its corner at (0, 0)")
    try:
        rules.sites(box.width() / UNITS)
    except RuleError as error:
        raise LefError(f"{cell}: {error}") from None
    if box.height() != round(rules.template["row_height"] * UNITS):
        raise LefError(f"{cell}: prBoundary height {um(box.height())} um is not the row height "
                       f"{rules.template['row_height']} um")
    return box.width(), box.height()


def rectangles(cell, region):
    pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    boxes = []
    for piece in pieces.each():
        if not piece.is_box():
            raise LefError(f"{cell}: Metal1 shape near ({um(piece.bbox().left)}, "
                           f"{um(piece.bbox().bottom)}) is not rectilinear")
        boxes.append(piece.bbox())
    boxes.sort(key=lambda box: (box.bottom, box.left, box.top, box.right))
    return [f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;" for box in boxes]


def port_shapes(cell, ports, metal, pins, labels):
    names = [name for name, _ in labels]
    for name in names:
        if name not in ports:
            raise LefError(f"{cell}: label {name} names no port of *.PININFO")
    for name in ports:
        if name not in names:
            raise LefError(f"{cell}: port {name} has no label on Metal1 text")
    for name, point in labels:
        if not any(pin.inside(point) for pin in pins.each()):
            raise LefError(f"{cell}: label {name} at ({um(point.x)}, {um(point.y)}) "
                           f"lies on no Metal1 pin box")

    # pin boxes by port
    found = {name: db.Region() for name in ports}
    for pin in pins.each():
        inside = {name for name, point in labels if pin.inside(point)}
        where = f"({um(pin.bbox().left)}, {um(pin.bbox().bottom)})"
        if len(inside) != 1:
            raise LefError(f"{cell}: pin box at {where} carries "
                           f"{'no label' if not inside else 'labels ' + ' '.join(sorted(inside))}")
        name = inside.pop()
        if not (db.Region(pin) - metal).is_empty():
            raise LefError(f"{cell}: pin box of port {name} at {where} is not on Metal1 drawing")
        found[name].insert(pin)

    # metal of each port
    shapes, claimed = {}, db.Region()
    for name in ports:
        shapes[name] = metal.interacting(found[name])
        if not (shapes[name] & claimed).is_empty():
            raise LefError(f"{cell}: Metal1 of port {name} also carries the pin of another port")
        claimed += shapes[name]
    return shapes, metal.not_interacting(claimed)


# ----------------------------------------------------------------------------
# LEF text
# ----------------------------------------------------------------------------

def build_lef(cell, gds_path, schematic_path, rules):
    ports = read_ports(cell, schematic_path)
    metal, pins, labels, boundary = read_layout(cell, gds_path, rules)
    width, height = cell_size(cell, boundary, rules)
    shapes, obstruction = port_shapes(cell, ports, metal, pins, labels)

    # header
    text = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            f"MACRO {cell}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
            f"  SIZE {um(width)} BY {um(height)} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]

    # pins
    for name, direction in ports.items():
        text += [f"  PIN {name}", f"    DIRECTION {direction} ;",
                 f"    USE {SUPPLIES.get(name, 'SIGNAL')} ;"]
        if name in SUPPLIES:
            text.append("    SHAPE ABUTMENT ;")
        text += ["    PORT", "      LAYER Metal1 ;"]
        text += ["        " + rect for rect in rectangles(cell, shapes[name])]
        text += ["    END", f"  END {name}"]

    # obstructions
    if not obstruction.is_empty():
        text += ["  OBS", "    LAYER Metal1 ;"]
        text += ["      " + rect for rect in rectangles(cell, obstruction)]
        text.append("  END")
    text += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(text) + "\n"


def write_lef(cell, gds_path, schematic_path, out_path, rules):
    text = build_lef(cell, gds_path, schematic_path, rules)
    replace_text(out_path, text)
    return text


def compare_lef(cell, text, committed_path):
    path = Path(committed_path)
    try:
        committed = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"{cell}: cannot read committed LEF {path}: {error}") from None
    rebuilt = text.splitlines()
    for number in range(max(len(committed), len(rebuilt))):
        old = committed[number] if number < len(committed) else "(end of file)"
        new = rebuilt[number] if number < len(rebuilt) else "(end of file)"
        if old != new:
            raise LefError(f"{cell}: {path} line {number + 1} reads '{old.strip()}', "
                           f"the rebuilt LEF has '{new.strip()}'")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.lef")
    parser.add_argument("cell")
    parser.add_argument("--gds")
    parser.add_argument("--schematic")
    parser.add_argument("--out")
    parser.add_argument("--compare", metavar="COMMITTED")
    args = parser.parse_args(argv)

    gds = args.gds or ROOT / "build" / "gds" / f"{args.cell}.gds"
    schematic = args.schematic or ROOT / "schematic" / f"{args.cell}.spice"
    out = args.out or ROOT / "build" / "lef" / f"{args.cell}.lef"
    try:
        rules = load_rules()
        if args.compare:
            compare_lef(args.cell, build_lef(args.cell, gds, schematic, rules), args.compare)
            print(f"{args.cell}: {args.compare} matches the rebuilt LEF")
        else:
            write_lef(args.cell, gds, schematic, out, rules)
            print(f"{args.cell}: wrote {out}")
    except (LefError, RuleError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
