# ----------------------------------------------------------------------------
# test_lef.py: LEF writer on a toy inverter drawn in the test
# ----------------------------------------------------------------------------

import random
from pathlib import Path

import klayout.db as db
import pytest

from pexdiv import lef
from pexdiv.lef import LefError, build_lef, compare_lef, write_lef
from pexdiv.rules import Rules

CASES = Path(__file__).resolve().parent / "cases" / "lef"
CELL  = "toy_inv"

# Values as in tech/sg13g2_rules.toml, held here so the tests do not depend on
# the generated table.
TABLE = {
    "layers": {
        "Activ": [1, 0], "GatPoly": [5, 0], "Cont": [6, 0], "Metal1": [8, 0],
        "Metal1_pin": [8, 2], "Metal1_text": [8, 25], "pSD": [14, 0],
        "NWell": [31, 0], "prBoundary": [189, 4],
    },
    "template": {
        "site_width": 0.48, "row_height": 3.78, "rail_width": 0.44,
        "nwell_bottom": 1.75, "nwell_top": 4.17, "nwell_overhang": 0.24,
        "psd_bottom": 1.76, "psd_top": 3.6, "psd_overhang": 0.07,
        "tie_psd_bottom": -0.18, "tie_psd_top": 0.18, "tie_activ_half": 0.15,
        "tie_cont_offset": 0.16, "tie_cont_pitch": 0.48,
        "metal1_pitch": 0.42, "metal1_offset": 0.0,
        "metal2_pitch": 0.48, "metal2_offset": 0.0, "grid": 0.005,
    },
    "rules": {
        "Act.a": 0.15, "Act.b": 0.21, "Act.c": 0.23, "Act.d": 0.122, "Gat.a": 0.13,
        "Gat.b": 0.18, "Gat.c": 0.18, "Gat.d": 0.07, "Gat.e": 0.09,
        "Cnt.a": 0.16, "Cnt.b": 0.18, "Cnt.c": 0.07, "Cnt.d": 0.07,
        "Cnt.e": 0.14, "Cnt.f": 0.11, "Cnt.g1": 0.09, "Cnt.g2": 0.09,
        "M1.a": 0.16, "M1.b": 0.18, "M1.c": 0.0, "M1.c1": 0.05, "M1.d": 0.09,
        "NW.c": 0.31, "NW.d": 0.31, "NW.e": 0.24, "pSD.c": 0.18,
        "pSD.d": 0.18, "pSD.i": 0.3, "pSD.j": 0.3, "V1.a": 0.19,
        "V1.c": 0.01, "V1.c1": 0.05,
    },
}
RULES = Rules(TABLE, source="test table")


# ----------------------------------------------------------------------------
# Toy inverter
# ----------------------------------------------------------------------------

# Boxes in database units (0.001 um) as (left, bottom, right, top)
INTERNAL   = (1200, 1400, 1360, 2400)
VDD_STRAP  = (330, 2235, 590, 3560)
VSS_STRAP  = (330, 100, 590, 1210)
A_METAL    = (310, 1520, 625, 1850)
Y_METAL    = (855, 610, 1085, 3175)
A_PIN      = A_METAL
Y_PIN      = (855, 1500, 1085, 2000)
A_LABEL    = ("A", 470, 1685)


def toy(width=1440, height=3780):
    return {
        "boundary": [(0, 0, width, height)],
        "metal":    [(0, -220, width, 220), (0, height - 220, width, height + 220),
                     VDD_STRAP, VSS_STRAP, A_METAL, Y_METAL, INTERNAL],
        "polygons": [],
        "pins":     [(0, -220, width, 220), (0, height - 220, width, height + 220), A_PIN, Y_PIN],
        "labels":   [("VSS", width // 2, 0), ("VDD", width // 2, height),
                     A_LABEL, ("Y", 970, 1750)],
        "other":    [((1, 0), (310, 590, 1120, 1330)), ((31, 0), (-240, 1750, width + 240, 4170))],
    }


def draw(path, drawing=None, cell=CELL, dbu=0.001):
    drawing = drawing or toy()
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(cell)
    metal, pin, text, boundary = (layout.layer(*TABLE["layers"][name])
                                  for name in ("Metal1", "Metal1_pin", "Metal1_text", "prBoundary"))
    for box in drawing["boundary"]:
        top.shapes(boundary).insert(db.Box(*box))
    for box in drawing["metal"]:
        top.shapes(metal).insert(db.Box(*box))
    for points in drawing["polygons"]:
        top.shapes(metal).insert(db.Polygon([db.Point(x, y) for x, y in points]))
    for box in drawing["pins"]:
        top.shapes(pin).insert(db.Box(*box))
    for name, x, y in drawing["labels"]:
        top.shapes(text).insert(db.Text(name, db.Trans(db.Point(x, y))))
    for layer, box in drawing["other"]:
        top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    layout.write(str(path))
    return path


def schematic(tmp_path, text=None):
    path = tmp_path / f"{CELL}.spice"
    path.write_text((CASES / "toy_inv.spice").read_text() if text is None else text)
    return path


def build(tmp_path, drawing=None, text=None):
    gds = draw(tmp_path / f"{CELL}.gds", drawing)
    return build_lef(CELL, gds, schematic(tmp_path, text), RULES)


def section(text, head, tail):
    lines = text.splitlines()
    return lines[lines.index(head):lines.index(tail) + 1]


# ----------------------------------------------------------------------------
# Normal output
# ----------------------------------------------------------------------------

def test_macro_matches_stored_case(tmp_path):
    assert build(tmp_path) == (CASES / "toy_inv.lef").read_text()


def test_macro_header(tmp_path):
    text = build(tmp_path)
    assert text.startswith('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n')
    assert "  SIZE 1.44 BY 3.78 ;\n" in text
    assert "  SITE CoreSite ;\n" in text
    assert "  FOREIGN toy_inv 0 0 ;\n" in text
    assert text.endswith("END toy_inv\n\nEND LIBRARY\n")


def test_pins_in_pininfo_order_with_direction_and_use(tmp_path):
    lines = build(tmp_path).splitlines()
    pins = [(lines[i].split()[1], lines[i + 1].strip(), lines[i + 2].strip())
            for i, line in enumerate(lines) if line.startswith("  PIN ")]
    assert pins == [
        ("A",   "DIRECTION INPUT ;",  "USE SIGNAL ;"),
        ("Y",   "DIRECTION OUTPUT ;", "USE SIGNAL ;"),
        ("VDD", "DIRECTION INOUT ;",  "USE POWER ;"),
        ("VSS", "DIRECTION INOUT ;",  "USE GROUND ;"),
    ]
    assert section("\n".join(lines), "  PIN VDD", "  END VDD")[3] == "    SHAPE ABUTMENT ;"
    assert section("\n".join(lines), "  PIN VSS", "  END VSS")[3] == "    SHAPE ABUTMENT ;"


def test_internal_shape_only_under_obs(tmp_path):
    text = build(tmp_path)
    internal = "RECT 1.2 1.4 1.36 2.4 ;"
    assert [line.strip() for line in section(text, "  OBS", "  END")] == \
        ["OBS", "LAYER Metal1 ;", internal, "END"]
    assert text.count(internal) == 1


def test_rail_and_touching_strap_under_vdd(tmp_path):
    rects = [line.strip() for line in section(build(tmp_path), "  PIN VDD", "  END VDD")
             if line.strip().startswith("RECT")]
    assert rects == ["RECT 0.33 2.235 0.59 3.56 ;", "RECT 0 3.56 1.44 4 ;"]


def test_strap_one_grid_step_below_rail_is_obstruction(tmp_path):
    text = build(tmp_path, replaced("metal", VDD_STRAP, (330, 2235, 590, 3555)))
    vdd = [line.strip() for line in section(text, "  PIN VDD", "  END VDD")
           if line.strip().startswith("RECT")]
    assert vdd == ["RECT 0 3.56 1.44 4 ;"]
    assert "      RECT 0.33 2.235 0.59 3.555 ;" in section(text, "  OBS", "  END")


def test_overlapping_strap_split_under_vss(tmp_path):
    rects = [line.strip() for line in section(build(tmp_path), "  PIN VSS", "  END VSS")
             if line.strip().startswith("RECT")]
    assert rects == ["RECT 0 -0.22 1.44 0.22 ;", "RECT 0.33 0.22 0.59 1.21 ;"]


def test_drawing_order_does_not_change_text(tmp_path):
    drawing = toy()
    for key in ("metal", "pins", "labels"):
        drawing[key].reverse()
    first = build(tmp_path)
    assert build(tmp_path, drawing) == first


def test_pininfo_before_subckt_and_continued_terminals(tmp_path):
    text = ("*.PININFO A:I Y:O VDD:B VSS:B\n.SUBCKT toy_inv A Y\n+ VDD VSS\n"
            "MN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n.ENDS\n")
    assert build(tmp_path, text=text) == (CASES / "toy_inv.lef").read_text()


def test_label_on_pin_edge_is_accepted(tmp_path):
    drawing = toy()
    drawing["labels"][drawing["labels"].index(A_LABEL)] = ("A", 310, 1685)
    assert build(tmp_path, drawing) == (CASES / "toy_inv.lef").read_text()


@pytest.mark.parametrize("value, text", [
    (0, "0"), (4000, "4"), (-220, "-0.22"), (2235, "2.235"), (1440, "1.44"), (-5, "-0.005"),
])
def test_numbers_in_um(value, text):
    assert lef.um(value) == text


# ----------------------------------------------------------------------------
# Layout faults
# ----------------------------------------------------------------------------

def replaced(key, old, new):
    drawing = toy()
    drawing[key][drawing[key].index(old)] = new
    return drawing


def added(key, new):
    drawing = toy()
    drawing[key].append(new)
    return drawing


def removed(key, old):
    drawing = toy()
    drawing[key].remove(old)
    return drawing


LAYOUT_FAULTS = {
    "width one grid step past three sites": (
        toy(width=1445), r"toy_inv: width 1\.445 um is not a whole number of sites"),
    "height one grid step past the row": (
        toy(height=3785), r"toy_inv: prBoundary height 3\.785 um is not the row height"),
    "boundary off the origin": (
        replaced("boundary", (0, 0, 1440, 3780), (5, 0, 1445, 3780)),
        r"toy_inv: prBoundary is not one box with its corner at \(0, 0\)"),
    "two boundary boxes": (
        added("boundary", (1440, 0, 1920, 3780)), r"toy_inv: prBoundary is not one box"),
    "port with no label": (
        removed("labels", A_LABEL), r"toy_inv: port A has no label"),
    "label naming no port": (
        added("labels", ("B", 1280, 1900)), r"toy_inv: label B names no port"),
    "label one grid step off its pin box": (
        replaced("labels", A_LABEL, ("A", 305, 1685)),
        r"toy_inv: label A at \(0\.305, 1\.685\) lies on no Metal1 pin box"),
    "pin box one grid step off Metal1": (
        replaced("pins", A_PIN, (310, 1520, 630, 1850)),
        r"toy_inv: pin box of port A at \(0\.31, 1\.52\) is not on Metal1 drawing"),
    "pin box with no label": (
        added("pins", (1200, 1400, 1360, 1600)), r"toy_inv: pin box at \(1\.2, 1\.4\) carries no label"),
    "two ports on one pin box": (
        added("labels", ("Y", 400, 1600)), r"toy_inv: pin box at \(0\.31, 1\.52\) carries labels A Y"),
    "two ports on one Metal1 shape": (
        replaced("metal", A_METAL, (310, 1520, 855, 1850)),
        r"toy_inv: Metal1 of port Y also carries the pin of another port"),
    "diagonal Metal1 edge": (
        added("polygons", [(1200, 2600), (1200, 2900), (1360, 2760), (1360, 2600)]),
        r"toy_inv: Metal1 shape near \(1\.2, 2\.\d+\) is not rectilinear"),
}


@pytest.mark.parametrize("name", LAYOUT_FAULTS)
def test_layout_fault_fails(tmp_path, name):
    drawing, message = LAYOUT_FAULTS[name]
    with pytest.raises(LefError, match=message):
        build(tmp_path, drawing)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LefError, match=r"toy_inv: layout .*toy_inv\.gds is missing"):
        build_lef(CELL, tmp_path / "toy_inv.gds", schematic(tmp_path), RULES)


def test_random_bytes_gds_fails(tmp_path):
    gds = tmp_path / "toy_inv.gds"
    gds.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(LefError, match=r"toy_inv: cannot read layout .*toy_inv\.gds"):
        build_lef(CELL, gds, schematic(tmp_path), RULES)


def test_truncated_gds_fails(tmp_path):
    gds = draw(tmp_path / "whole.gds")
    cut = tmp_path / "toy_inv.gds"
    cut.write_bytes(gds.read_bytes()[:300])
    with pytest.raises(LefError, match=r"toy_inv: cannot read layout .*toy_inv\.gds"):
        build_lef(CELL, cut, schematic(tmp_path), RULES)


def test_gds_without_the_cell_fails(tmp_path):
    gds = draw(tmp_path / "toy_inv.gds", cell="other")
    with pytest.raises(LefError, match=r"toy_inv: layout .* holds no cell named toy_inv"):
        build_lef(CELL, gds, schematic(tmp_path), RULES)


def test_other_database_unit_fails(tmp_path):
    gds = draw(tmp_path / "toy_inv.gds", dbu=0.0005)
    with pytest.raises(LefError, match=r"toy_inv: layout .* has database unit 0\.0005 um"):
        build_lef(CELL, gds, schematic(tmp_path), RULES)


# ----------------------------------------------------------------------------
# Schematic faults
# ----------------------------------------------------------------------------

PLAIN  = (CASES / "toy_inv.spice").read_text()
BEFORE = ("*.PININFO A:I Y:O VDD:B VSS:B\n.SUBCKT toy_inv A Y VDD VSS\n"
          "MN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n"
          "MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n\n.ENDS\n")

SCHEMATIC_FAULTS = {
    "no pininfo": (
        PLAIN.replace("*.PININFO A:I Y:O VDD:B VSS:B\n", ""), r"toy_inv: schematic .* has no \*\.PININFO line"),
    "pininfo away from the subcircuit": (
        PLAIN.replace("*.PININFO A:I Y:O VDD:B VSS:B\n", "") + "*.PININFO A:I Y:O VDD:B VSS:B\n",
        r"toy_inv: schematic .* has no \*\.PININFO line"),
    "unknown direction": (
        PLAIN.replace("A:I", "A:X"), r"toy_inv: unreadable \*\.PININFO entry 'A:X'"),
    "entry without direction": (
        PLAIN.replace("A:I", "A"), r"toy_inv: unreadable \*\.PININFO entry 'A'"),
    "port twice": (
        PLAIN.replace("Y:O", "A:O"), r"toy_inv: port A appears twice"),
    "port twice with every port listed": (
        BEFORE.replace("VSS:B", "VSS:B A:O"), r"toy_inv: port A appears twice"),
    "unknown direction before the subcircuit": (
        BEFORE.replace("A:I", "A:X"), r"toy_inv: unreadable \*\.PININFO entry 'A:X'"),
    "pininfo short of a terminal": (
        PLAIN.replace(" VSS:B", ""), r"toy_inv: \*\.PININFO of .* does not list the ports A Y VDD VSS"),
    "no subcircuit of the cell": (
        PLAIN.replace(".SUBCKT toy_inv", ".SUBCKT nocell"), r"toy_inv: schematic .* has no \.subckt toy_inv"),
    "device of another model": (
        BEFORE.replace("sg13_lv_pmos", "sg13_hv_pmos"), r"toy_inv: .*toy_inv\.spice:4: not a sg13_lv MOS device"),
}


@pytest.mark.parametrize("name", SCHEMATIC_FAULTS)
def test_schematic_fault_fails(tmp_path, name):
    text, message = SCHEMATIC_FAULTS[name]
    with pytest.raises(LefError, match=message):
        build(tmp_path, text=text)


def test_missing_schematic_fails(tmp_path):
    gds = draw(tmp_path / "toy_inv.gds")
    with pytest.raises(LefError, match=r"toy_inv: cannot read schematic .*missing\.spice"):
        build_lef(CELL, gds, tmp_path / "missing.spice", RULES)


def test_binary_schematic_fails(tmp_path):
    gds = draw(tmp_path / "toy_inv.gds")
    spice = tmp_path / "toy_inv.spice"
    spice.write_bytes(b"\xff\xfe" + random.Random(7).randbytes(512))
    with pytest.raises(LefError, match=r"toy_inv: cannot read schematic"):
        build_lef(CELL, gds, spice, RULES)


# ----------------------------------------------------------------------------
# Writing and comparing
# ----------------------------------------------------------------------------

def test_two_runs_give_identical_bytes(tmp_path):
    gds = draw(tmp_path / "toy_inv.gds")
    spice = schematic(tmp_path)
    write_lef(CELL, gds, spice, tmp_path / "first.lef", RULES)
    write_lef(CELL, gds, spice, tmp_path / "second.lef", RULES)
    assert (tmp_path / "first.lef").read_bytes() == (tmp_path / "second.lef").read_bytes()


def test_failed_run_writes_nothing(tmp_path):
    gds = draw(tmp_path / "toy_inv.gds", toy(width=1445))
    out = tmp_path / "lef" / "toy_inv.lef"
    out.parent.mkdir()
    out.write_text("previous\n")
    with pytest.raises(LefError):
        write_lef(CELL, gds, schematic(tmp_path), out, RULES)
    assert out.read_text() == "previous\n"
    assert [path.name for path in out.parent.iterdir()] == ["toy_inv.lef"]


def test_compare_equal_text_passes(tmp_path):
    compare_lef(CELL, (CASES / "toy_inv.lef").read_text(), CASES / "toy_inv.lef")


def test_compare_changed_digit_fails(tmp_path):
    committed = tmp_path / "toy_inv.lef"
    committed.write_text((CASES / "toy_inv.lef").read_text().replace("SIZE 1.44", "SIZE 1.45"))
    with pytest.raises(LefError, match=r"line 9 reads 'SIZE 1\.45 BY 3\.78 ;', "
                                       r"the rebuilt LEF has 'SIZE 1\.44 BY 3\.78 ;'"):
        compare_lef(CELL, (CASES / "toy_inv.lef").read_text(), committed)


def test_compare_shorter_file_fails(tmp_path):
    committed = tmp_path / "toy_inv.lef"
    committed.write_text((CASES / "toy_inv.lef").read_text().replace("\nEND LIBRARY\n", "\n"))
    with pytest.raises(LefError, match=r"reads '\(end of file\)', the rebuilt LEF has 'END LIBRARY'"):
        compare_lef(CELL, (CASES / "toy_inv.lef").read_text(), committed)


def test_compare_missing_committed_fails(tmp_path):
    with pytest.raises(LefError, match=r"toy_inv: cannot read committed LEF"):
        compare_lef(CELL, "", tmp_path / "absent.lef")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@pytest.fixture
def command(tmp_path, monkeypatch):
    monkeypatch.setattr(lef, "load_rules", lambda: RULES)
    gds = draw(tmp_path / "toy_inv.gds")
    spice = schematic(tmp_path)
    return lambda *extra: lef.main([CELL, "--gds", str(gds), "--schematic", str(spice), *extra])


def test_command_writes_lef(tmp_path, command):
    out = tmp_path / "out" / "toy_inv.lef"
    assert command("--out", str(out)) == 0
    assert out.read_text() == (CASES / "toy_inv.lef").read_text()


def test_command_compare_passes_on_equal_text(command, capsys):
    assert command("--compare", str(CASES / "toy_inv.lef")) == 0
    assert "matches the rebuilt LEF" in capsys.readouterr().out


def test_command_compare_fails_on_changed_digit(tmp_path, command, capsys):
    committed = tmp_path / "committed.lef"
    committed.write_text((CASES / "toy_inv.lef").read_text().replace("RECT 1.2 1.4", "RECT 1.2 1.5"))
    assert command("--compare", str(committed)) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert "RECT 1.2 1.5 1.36 2.4 ;" in error and "RECT 1.2 1.4 1.36 2.4 ;" in error


def test_command_reports_fault_on_one_line(tmp_path, command, capsys):
    out = tmp_path / "out" / "toy_inv.lef"
    assert command("--out", str(out), "--schematic", str(tmp_path / "missing.spice")) == 1
    error = capsys.readouterr().err
    assert error.startswith("lef: toy_inv: cannot read schematic") and error.count("\n") == 1
    assert not out.exists()
