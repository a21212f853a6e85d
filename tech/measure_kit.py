# ----------------------------------------------------------------------------
# measure_kit.py: template and rule values read from the kit
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

import klayout.db as db

# The script is run as tech/measure_kit.py, so the repository root goes on
# the path for the schema in pexdiv.rules.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pexdiv.files import replace_text  # noqa: E402
from pexdiv.rules import LAYER_NAMES, RULE_NAMES, TEMPLATE_KEYS  # noqa: E402

KIT = "ihp-sg13g2"
GDS_FILE    = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
CELL_LEF    = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TECH_LEF    = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_PROPS = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_DECK   = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
KIT_FILES = (GDS_FILE, CELL_LEF, TECH_LEF, LAYER_PROPS, RULE_DECK)

# layer names in the kit's layer properties
LYP_NAMES = {
    "Activ":       "Activ.drawing",
    "GatPoly":     "GatPoly.drawing",
    "Cont":        "Cont.drawing",
    "Metal1":      "Metal1.drawing",
    "Metal1_pin":  "Metal1.pin",
    "Metal1_text": "Metal1.text",
    "pSD":         "pSD.drawing",
    "NWell":       "NWell.drawing",
    "prBoundary":  "prBoundary.boundary",
}

# expected ranges, um
RANGES = {
    "site_width":      (0.30, 0.80),
    "row_height":      (3.00, 4.50),
    "rail_width":      (0.20, 0.80),
    "nwell_bottom":    (1.00, 2.50),
    "nwell_top":       (3.00, 5.00),
    "nwell_overhang":  (0.00, 0.60),
    "psd_bottom":      (1.00, 2.50),
    "psd_top":         (2.50, 4.50),
    "psd_overhang":    (0.00, 0.30),
    "tie_psd_bottom":  (-0.50, 0.00),
    "tie_psd_top":     (0.00, 0.50),
    "tie_activ_half":  (0.05, 0.40),
    "tie_cont_offset": (0.00, 0.48),
    "tie_cont_pitch":  (0.30, 1.00),
    "metal1_pitch":    (0.20, 1.00),
    "metal1_offset":   (0.00, 1.00),
    "metal2_pitch":    (0.20, 1.00),
    "metal2_offset":   (0.00, 1.00),
    "grid":            (0.001, 0.010),
}

NOTES = {
    "site_width":      "CoreSite width",
    "row_height":      "CoreSite height",
    "rail_width":      "Metal1 rails centred on y = 0 and the row height",
    "nwell_bottom":    "from the row bottom",
    "nwell_top":       "from the row bottom",
    "nwell_overhang":  "beyond each cell side",
    "psd_bottom":      "PMOS pSD, from the row bottom",
    "psd_top":         "PMOS pSD, from the row bottom",
    "psd_overhang":    "PMOS pSD beyond each cell side",
    "tie_psd_bottom":  "VSS tie pSD about y = 0",
    "tie_psd_top":     "VSS tie pSD about y = 0",
    "tie_activ_half":  "tie Activ half-height about each rail",
    "tie_cont_offset": "left edge of the first tie contact",
    "tie_cont_pitch":  "tie contact pitch",
    "metal1_pitch":    "horizontal tracks",
    "metal2_pitch":    "vertical tracks",
    "grid":            "manufacturing grid",
}


class MeasureError(Exception):
    pass


def check_range(name, value, ranges=RANGES):
    low, high = ranges[name]
    if not low - 1e-9 <= value <= high + 1e-9:
        raise MeasureError(f"{name} {value:g} um is outside the expected range {low:g} to {high:g} um")
    return value


def majority(name, votes):
    counts = Counter(value for value in votes.values() if value is not None)
    if not counts:
        raise MeasureError(f"{name}: no cell gives a value")
    value, count = counts.most_common(1)[0]
    if 2 * count <= len(votes):
        raise MeasureError(f"{name}: no clear majority among {len(votes)} cells ({dict(counts)})")
    others = {cell: vote for cell, vote in votes.items() if vote != value}
    return value, others


# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------

def kit_file(pdk_root, relative):
    path = Path(pdk_root) / KIT / relative
    if not path.is_file():
        raise MeasureError(f"{path}: file is missing")
    return path


def read_text(path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read as text ({error})") from None


def lef_site(path):
    found = re.search(r"^\s*SITE\s+CoreSite\b(.*?)^\s*END\s+CoreSite", read_text(path), re.M | re.S)
    size = found and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", found.group(1), re.M)
    if not size:
        raise MeasureError(f"{path}: no SITE CoreSite with a SIZE line")
    return number(path, size.group(1)), number(path, size.group(2))


def lef_tech(path):
    text = read_text(path)
    grid = re.search(r"^\s*MANUFACTURINGGRID\s+(\S+)\s*;", text, re.M)
    if not grid:
        raise MeasureError(f"{path}: no MANUFACTURINGGRID line")
    values = {"grid": number(path, grid.group(1))}

    for layer, direction in (("Metal1", "HORIZONTAL"), ("Metal2", "VERTICAL")):
        block = re.search(rf"^\s*LAYER\s+{layer}\s*$(.*?)^\s*END\s+{layer}\s*$", text, re.M | re.S)
        if not block:
            raise MeasureError(f"{path}: no LAYER {layer} block")
        fields = dict(re.findall(r"^\s*(PITCH|OFFSET|DIRECTION)\s+([^;\n]*?)\s*;", block.group(1), re.M))
        if set(fields) != {"PITCH", "OFFSET", "DIRECTION"}:
            raise MeasureError(f"{path}: LAYER {layer} lacks PITCH, OFFSET or DIRECTION")
        # The track code in pexdiv.rules takes Metal1 as rows and Metal2 as columns.
        if fields["DIRECTION"] != direction:
            raise MeasureError(f"{path}: {layer} DIRECTION is {fields['DIRECTION']}, expected {direction}")
        values[f"{layer.lower()}_pitch"] = number(path, fields["PITCH"])
        values[f"{layer.lower()}_offset"] = number(path, fields["OFFSET"])
    return values


def number(path, text):
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{path}: '{text}' is not a number") from None


def layer_map(path):
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise MeasureError(f"{path}: not readable XML ({error})") from None
    sources = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source") or ""
        pair = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if name and pair:
            sources.setdefault(name, set()).add((int(pair.group(1)), int(pair.group(2))))

    layers = {}
    for name in LAYER_NAMES:
        found = sources.get(LYP_NAMES.get(name, ""), set())
        if len(found) != 1:
            raise MeasureError(f"{path}: layer {LYP_NAMES.get(name, name)} appears {len(found)} times")
        layers[name] = found.pop()
    return layers


def rule_values(path):
    try:
        deck = json.loads(read_text(path))["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: no drc_rules table ({type(error).__name__}: {error})") from None
    values = {}
    for name in RULE_NAMES:
        key = name.replace(".", "_")
        if key not in deck:
            raise MeasureError(f"{path}: rule {name} (key {key}) is missing")
        value = deck[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise MeasureError(f"{path}: rule {name} has value {value!r}, expected a length in um")
        values[name] = float(value)
    return values


def read_gds(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "read failed"
        raise MeasureError(f"{path}: not a readable GDS file ({reason})") from None
    return layout


# ----------------------------------------------------------------------------
# Cell geometry
# ----------------------------------------------------------------------------

def span(region, window, at, vertical):
    # Interval along one axis, through `at`, on which the region covers the window
    # from side to side. An interval that reaches the window edge is unbounded and gives None.
    low, high = (window.bottom, window.top) if vertical else (window.left, window.right)
    lower, upper = low, high
    for gap in (db.Region(window) - region).each():
        box = gap.bbox()
        start, end = (box.bottom, box.top) if vertical else (box.left, box.right)
        if start < at < end:
            return None
        if end <= at:
            lower = max(lower, end)
        if start >= at:
            upper = min(upper, start)
    if lower == low or upper == high or upper <= lower:
        return None
    return lower, upper


def centred(extent, centre):
    if extent and extent[1] - centre == centre - extent[0]:
        return extent[1] - centre
    return None


def same(first, second):
    return first if first is not None and first == second else None


def overhang(region, extent, width):
    sides = span(region, db.Box(-width, extent[0], 2 * width, extent[1]), width // 2, vertical=False)
    return same(-sides[0], sides[1] - width) if sides else None


def tie_contacts(contacts, width, rail, half):
    band = db.Box(0, rail - half, width, rail + half)
    boxes = [contact.bbox() for contact in contacts.each()]
    lefts = sorted(box.left for box in boxes if band.contains(box.p1) and band.contains(box.p2))
    pitches = {right - left for left, right in zip(lefts, lefts[1:])}
    return (lefts[0] if lefts else None), (pitches.pop() if len(pitches) == 1 else None)


def measure_cell(cell, layers, height):
    layout = cell.layout()
    box = db.Region(cell.begin_shapes_rec(layout.layer(*layers["prBoundary"]))).bbox()
    shift = db.Trans(-box.left, -box.bottom)
    region = {name: db.Region(cell.begin_shapes_rec(layout.layer(*layers[name]))).transformed(shift).merged()
              for name in ("Metal1", "NWell", "pSD", "Activ", "Cont")}
    width, half = box.width(), height // 2
    lower = db.Box(0, -half, width, half)
    upper = db.Box(0, height - half, width, height + half)
    values = dict.fromkeys(("rail_width", "nwell_bottom", "nwell_top", "nwell_overhang", "psd_bottom",
                            "psd_top", "psd_overhang", "tie_psd_bottom", "tie_psd_top", "tie_activ_half",
                            "tie_cont_offset", "tie_cont_pitch"))

    # rails
    rail = same(centred(span(region["Metal1"], lower, 0, True), 0),
                centred(span(region["Metal1"], upper, height, True), height))
    values["rail_width"] = 2 * rail if rail else None

    # NWell and PMOS pSD
    nwell = span(region["NWell"], db.Box(0, 0, width, 2 * height), height, True)
    if nwell:
        values["nwell_bottom"], values["nwell_top"] = nwell
        values["nwell_overhang"] = overhang(region["NWell"], nwell, width)
        psd = span(region["pSD"], db.Box(0, 0, width, height), (nwell[0] + height) // 2, True)
        if psd:
            values["psd_bottom"], values["psd_top"] = psd
            values["psd_overhang"] = overhang(region["pSD"], psd, width)

    # VSS tie pSD
    tie_psd = span(region["pSD"], lower, 0, True)
    if tie_psd:
        values["tie_psd_bottom"], values["tie_psd_top"] = tie_psd

    # tie Activ and contacts
    activ = same(centred(span(region["Activ"], lower, 0, True), 0),
                 centred(span(region["Activ"], upper, height, True), height))
    values["tie_activ_half"] = activ
    if activ:
        first = tie_contacts(region["Cont"], width, 0, activ)
        second = tie_contacts(region["Cont"], width, height, activ)
        values["tie_cont_offset"] = same(first[0], second[0])
        values["tie_cont_pitch"] = same(first[1], second[1])
    return width, values


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------

def measure_template(layout, layers, site, report):
    dbu = layout.dbu
    site_width, row_height = (round(value / dbu) for value in site)
    boundary = layout.layer(*layers["prBoundary"])
    heights = {cell.name: db.Region(cell.begin_shapes_rec(boundary)).bbox().height()
               for cell in layout.each_cell() if not cell.bbox_per_layer(boundary).empty()}
    if not heights:
        raise MeasureError(f"no cell has a prBoundary on {layers['prBoundary'][0]}/{layers['prBoundary'][1]}")
    height, _ = majority("row_height", heights)
    if height != row_height:
        raise MeasureError(f"row_height: LEF CoreSite gives {site[1]:g} um, "
                           f"the prBoundary majority {height * dbu:g} um")

    core = sorted(name for name, value in heights.items() if value == row_height)
    report(f"{len(core)} core cells of {len(heights)} with a prBoundary")
    votes, widths = {}, {}
    for name in core:
        widths[name], values = measure_cell(layout.cell(name), layers, row_height)
        for key, value in values.items():
            votes.setdefault(key, {})[name] = value

    # site width
    fits = {name: site_width if width % site_width == 0 else None for name, width in widths.items()}
    step = math.gcd(*(width for width in widths.values() if width % site_width == 0))
    if step != site_width:
        # A CoreSite that divides every cell width can still be a fraction of the real site.
        raise MeasureError(f"site_width: LEF CoreSite gives {site[0]:g} um, "
                           f"the prBoundary widths a step of {step * dbu:g} um")

    template = {"row_height": site[1]}
    for key, cells in {"site_width": fits, **votes}.items():
        value, others = majority(key, cells)
        template[key] = round(value * dbu, 6)
        line = f"{key:16} {template[key]:8g} um  {len(cells) - len(others)} cells agree"
        if others:
            text = ", ".join(f"{cell} {'none' if vote is None else round(vote * dbu, 6)}" for cell, vote in others.items())
            line += f", {len(others)} differ: {text}"
        report(line)
    return template


# ----------------------------------------------------------------------------
# Rule table
# ----------------------------------------------------------------------------

BANNER = """\
# ----------------------------------------------------------------------------
# sg13g2_rules.toml: layers, cell template and rule values
# ----------------------------------------------------------------------------
# Generated by tech/measure_kit.py from these files under $PDK_ROOT/{kit}.
{files}
# Do not edit. Run tech/measure_kit.py again to change it.
"""


def value_text(value):
    return repr(round(float(value), 6))


def table_text(layers, template, rules):
    files = "\n".join(f"#   {name}" for name in KIT_FILES)
    lines = [BANNER.format(kit=KIT, files=files), "[layers]"]
    width = max(len(name) for name in layers)
    lines += [f"{name:{width}} = [{pair[0]}, {pair[1]}]" for name, pair in layers.items()]

    lines += ["", "[template]"]
    width = max(len(key) for key in TEMPLATE_KEYS)
    entries = {key: f"{key:{width}} = {value_text(template[key])}" for key in TEMPLATE_KEYS}
    column = max(len(entry) for entry in entries.values()) + 2
    for key, entry in entries.items():
        lines.append(f"{entry:{column}}# {NOTES[key]}" if key in NOTES else entry)

    lines += ["", "[rules]"]
    width = max(len(name) for name in rules) + 2
    lines += [f"{chr(34) + name + chr(34):{width}} = {value_text(value)}" for name, value in rules.items()]
    return "\n".join(lines) + "\n"


def build(pdk_root, report=print):
    if not (Path(pdk_root) / KIT).is_dir():
        raise MeasureError(f"{Path(pdk_root) / KIT}: kit directory is missing")
    paths = {name: kit_file(pdk_root, name) for name in KIT_FILES}
    site = lef_site(paths[CELL_LEF])
    tech = lef_tech(paths[TECH_LEF])
    layers = layer_map(paths[LAYER_PROPS])
    rules = rule_values(paths[RULE_DECK])
    layout = read_gds(paths[GDS_FILE])

    try:
        template = measure_template(layout, layers, site, report)
    except MeasureError as error:
        raise MeasureError(f"{paths[GDS_FILE]}: {error}") from None
    template.update(tech)
    for key in TEMPLATE_KEYS:
        check_range(key, template[key])
    return table_text(layers, template, rules)


def write(path, text):
    try:
        replace_text(path, text)
    except OSError as error:
        raise MeasureError(f"{path}: cannot be written ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the SG13G2 cell template and write the rule table.")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--out", default=str(ROOT / "tech" / "sg13g2_rules.toml"))
    args = parser.parse_args(argv)
    try:
        if not args.pdk_root:
            raise MeasureError("PDK_ROOT is not set and no --pdk-root was given")
        write(args.out, build(args.pdk_root))
    except MeasureError as error:
        print(f"measure_kit: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
