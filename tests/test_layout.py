# ----------------------------------------------------------------------------
# test_layout.py: the layout writer against its limits
# ----------------------------------------------------------------------------

import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from pexdiv.layout import LayoutError, write_layout
from pexdiv.rules import load_rules

ROOT        = Path(__file__).resolve().parent.parent
CELL        = "pexdiv_tspc_div2_1"
DESCRIPTION = ROOT / "tests" / "cases" / "layout" / f"{CELL}.toml"
SCHEMATIC   = ROOT / "schematic" / f"{CELL}.spice"
RULES       = load_rules()


# ----------------------------------------------------------------------------
# TOML text
# ----------------------------------------------------------------------------

def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        pairs = ", ".join(f"{toml_key(key)} = {toml_value(item)}" for key, item in value.items())
        return "{ " + pairs + " }"
    raise TypeError(f"no TOML form for {value!r}")


def toml_text(table):
    plain, tables, arrays = [], [], []
    for key, value in table.items():
        if isinstance(value, dict):
            tables.append((key, value))
        elif isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
            arrays.append((key, value))
        else:
            plain.append(f"{toml_key(key)} = {toml_value(value)}")

    lines = plain
    for key, value in tables:
        lines += ["", f"[{toml_key(key)}]"]
        lines += [f"{toml_key(name)} = {toml_value(item)}" for name, item in value.items()]
    for key, items in arrays:
        for item in items:
            lines += ["", f"[[{toml_key(key)}]]"]
            lines += [f"{toml_key(name)} = {toml_value(field)}" for name, field in item.items()]
    return "\n".join(lines) + "\n"


def test_emitter_reads_back_the_committed_description():
    description = tomllib.loads(DESCRIPTION.read_text())
    assert tomllib.loads(toml_text(description)) == description


# ----------------------------------------------------------------------------
# Runs on copies
# ----------------------------------------------------------------------------

def committed():
    return tomllib.loads(DESCRIPTION.read_text())


def find(description, key, **fields):
    found = [item for item in description[key] if all(item.get(k) == v for k, v in fields.items())]
    assert len(found) == 1, f"{key} {fields} matches {len(found)} entries"
    return found[0]


def draw(tmp_path, description=None, schematic=SCHEMATIC):
    path = tmp_path / f"{CELL}.toml"
    path.write_text(toml_text(committed() if description is None else description))
    return write_layout(CELL, path, schematic, tmp_path / "gds" / f"{CELL}.gds", RULES)


def refused(tmp_path, message, description=None, schematic=SCHEMATIC):
    with pytest.raises(LayoutError, match=message) as error:
        draw(tmp_path, description, schematic)
    assert "\n" not in str(error.value)
    assert list(tmp_path.rglob("*.gds")) == []
    return str(error.value)


def shapes(layout, name):
    region = db.Region()
    region.insert(layout.top_cell().shapes(layout.layer(*RULES.layer(name))))
    return region


def boxes(layout, name):
    return sorted((box.left, box.bottom, box.right, box.top)
                  for box in (polygon.bbox() for polygon in shapes(layout, name).each()))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    layout = db.Layout()
    layout.read(str(draw(tmp_path_factory.mktemp("committed"))))
    return layout


# ----------------------------------------------------------------------------
# Committed description
# ----------------------------------------------------------------------------

def test_one_cell_in_nanometre_units(drawn):
    assert drawn.dbu == pytest.approx(0.001)
    assert [cell.name for cell in drawn.each_cell()] == [CELL]


def test_layers_are_the_rule_table_numbers(drawn):
    names = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1_pin", "Metal1_text",
             "pSD", "NWell", "prBoundary")
    used = {(drawn.get_info(index).layer, drawn.get_info(index).datatype)
            for index in drawn.layer_indexes() if not drawn.top_cell().shapes(index).is_empty()}
    assert used == {RULES.layer(name) for name in names}
    assert RULES.layer("Metal1_pin") == (8, 2)
    assert RULES.layer("Metal1_text") == (8, 25)


def test_boundary_is_ten_sites_by_one_row(drawn):
    assert boxes(drawn, "prBoundary") == [(0, 0, 4800, 3780)]


def test_rails_are_full_width(drawn):
    metal = shapes(drawn, "Metal1")
    for rail in (db.Box(0, -220, 4800, 220), db.Box(0, 3560, 4800, 4000)):
        assert (db.Region(rail) - metal).is_empty()
        assert rail.height() == 440
    beside = db.Region(db.Box(-1000, -1000, 0, 5000)) + db.Region(db.Box(4800, -1000, 5800, 5000))
    assert (metal & beside).is_empty()


def test_tie_contacts_on_their_pitch(drawn):
    for centre in (0, 3780):
        row = [box for box in boxes(drawn, "Cont") if (box[1] + box[3]) // 2 == centre]
        assert row == [(160 + 480 * k, centre - 80, 320 + 480 * k, centre + 80) for k in range(10)]


def test_labels_sit_on_their_pin_boxes(drawn):
    pins = boxes(drawn, "Metal1_pin")
    texts = db.Texts(drawn.top_cell().begin_shapes_rec(drawn.layer(*RULES.layer("Metal1_text"))))
    labels = {text.string: (text.x, text.y) for text in texts.each()}
    assert sorted(labels) == ["CLK", "Q", "VDD", "VSS"]
    for name, (x, y) in labels.items():
        assert any(left <= x <= right and bottom <= y <= top
                   for left, bottom, right, top in pins), name
    assert (0, -220, 4800, 220) in pins and (0, 3560, 4800, 4000) in pins
    assert (300, 800, 610, 1200) in pins and (3850, 1600, 4430, 1900) in pins


def test_every_drawn_layer_has_shapes(drawn):
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell"):
        assert not shapes(drawn, name).is_empty(), name


def test_committed_gates_sit_exactly_gat_b_apart():
    description = committed()
    pitch = RULES["Gat.b"] + RULES["Gat.a"]
    for left, right in (("MP2", "MP1"), ("MN2", "MN3"), ("MN4", "MN5")):
        gap = find(description, "device", name=right)["x"] - find(description, "device", name=left)["x"]
        assert gap == pytest.approx(pitch)


def test_committed_contacts_sit_exactly_cnt_c_inside_activ():
    description = committed()
    reach = RULES.contact_to_activ_edge
    first, last = description["contact"][0], description["contact"][5]
    assert first["x"] - description["strip"][0]["left"] == pytest.approx(reach)
    assert description["strip"][1]["right"] - last["x"] == pytest.approx(reach)
    assert first["y"][0] - description["rows"]["n"]["bottom"] == pytest.approx(reach)
    assert description["rows"]["n"]["top"] - first["y"][-1] == pytest.approx(reach)


# ----------------------------------------------------------------------------
# Edits of one entry
# ----------------------------------------------------------------------------

def setting(key, field, value, **fields):
    def edit(description):
        find(description, key, **fields)[field] = value
    return edit


def dropping(key, **fields):
    def edit(description):
        description[key].remove(find(description, key, **fields))
    return edit


def adding(key, entry):
    def edit(description):
        description[key].append(entry)
    return edit


def row(name, bottom, top):
    def edit(description):
        description["rows"][name] = {"bottom": bottom, "top": top}
    return edit


def edited(*edits):
    description = committed()
    for edit in edits:
        edit(description)
    return description


def contact(number, field, value):
    def edit(description):
        description["contact"][number - 1][field] = value
    return edit


def wire(number, field, value):
    def edit(description):
        description["wire"][number - 1][field] = value
    return edit


# ----------------------------------------------------------------------------
# Limits and their passing neighbours
# ----------------------------------------------------------------------------

PASSES = {
    # pins on the Metal2 track at x = 3.84
    "Q pin one grid step left":             setting("pin", "box", [3.73, 1.60, 4.115, 1.90], net="Q"),
    "Q pin with its right edge 0.105 past the track":
                                            setting("pin", "box", [3.56, 1.60, 3.945, 1.90], net="Q"),
    "Q pin 0.29 high":                      setting("pin", "box", [3.735, 1.60, 4.12, 1.89], net="Q"),
    "Q pin 0.21 wide":                      setting("pin", "box", [3.735, 1.60, 3.945, 1.90], net="Q"),
    "Q pin 0.29 wide and 0.21 high":        setting("pin", "box", [3.695, 1.60, 3.985, 1.81], net="Q"),
    "extra pin on VDD":                     adding("pin", {"net": "VDD", "box": [1.335, 3.3, 1.545, 3.59]}),
}

FAULTS = {
    # pins
    "Q pin one grid step right": (
        setting("pin", "box", [3.74, 1.60, 4.125, 1.90], net="Q"),
        r"pin Q box \[3\.74, 1\.6, 4\.125, 1\.9\] holds no Via1 landing on a Metal2 track"),
    "Q pin with its right edge 0.1 past the track": (
        setting("pin", "box", [3.555, 1.60, 3.94, 1.90], net="Q"),
        r"pin Q box \[3\.555, 1\.6, 3\.94, 1\.9\] holds no Via1 landing"),
    "Q pin 0.285 high": (
        setting("pin", "box", [3.735, 1.60, 4.12, 1.885], net="Q"),
        r"pin Q box .* holds no Via1 landing"),
    "Q pin 0.205 wide": (
        setting("pin", "box", [3.735, 1.60, 3.94, 1.90], net="Q"),
        r"pin Q box .* holds no Via1 landing"),
    "Q pin 0.29 wide and 0.205 high": (
        setting("pin", "box", [3.695, 1.60, 3.985, 1.805], net="Q"),
        r"pin Q box .* holds no Via1 landing"),
    "pin on a net that is not a port": (
        adding("pin", {"net": "X", "box": [0.35, 1.6, 0.61, 1.9]}), r"pin 3 is on X, which is not a port"),
    "pin on a net the schematic lacks": (
        setting("pin", "net", "Z", net="CLK"), r"pin 1 is on Z, which is not a port"),
    "port CLK without a pin": (dropping("pin", net="CLK"), r"port CLK has no pin"),
    "port Q without a pin": (dropping("pin", net="Q"), r"port Q has no pin"),
    "pin box of three numbers": (
        setting("pin", "box", [0.35, 0.80, 0.61], net="CLK"),
        r"pin CLK box is not \[left, bottom, right, top\]"),
    "pin box upside down": (
        setting("pin", "box", [0.35, 1.20, 0.61, 0.80], net="CLK"),
        r"pin CLK box is not \[left, bottom, right, top\]"),

    # gate spacing, MN2 moving onto MN1 and MN1 onto MN2
    "MN2 over MN1": (
        setting("device", "x", 1.2, name="MN2"),
        r"devices MN1 and MN2 overlap or lie -0\.055 um apart, under Gat\.b 0\.18 um"),
    "MN2 past MN1": (
        setting("device", "x", 1.05, name="MN2"),
        r"devices MN2 and MN1 overlap or lie -0\.055 um apart, under Gat\.b 0\.18 um"),
    "MN2 one step inside Gat.b": (
        setting("device", "x", 1.43, name="MN2"),
        r"devices MN1 and MN2 overlap or lie 0\.175 um apart, under Gat\.b 0\.18 um"),
    "MN1 one step inside Gat.b": (
        setting("device", "x", 1.33, name="MN1"),
        r"devices MN1 and MN2 overlap or lie 0\.175 um apart, under Gat\.b 0\.18 um"),
    "MP1 one step towards MP2": (
        setting("device", "x", 1.12, name="MP1"),
        r"devices MP2 and MP1 overlap or lie 0\.175 um apart"),
    "MP2 one step towards MP1": (
        setting("device", "x", 0.82, name="MP2"),
        r"devices MP2 and MP1 overlap or lie 0\.175 um apart"),

    # at exactly Gat.b the gate lands on the VSS contact between them
    "MN2 exactly Gat.b from MN1": (
        setting("device", "x", 1.435, name="MN2"),
        r"contact 2 at \(1\.38, 0\.86\) is on net VSS but the diffusion there is a gate"),
    "MN1 exactly Gat.b from MN2": (
        setting("device", "x", 1.325, name="MN1"),
        r"contact 2 at \(1\.38, 0\.86\) is on net VSS but the diffusion there is a gate"),

    # shared diffusion
    "left device of a shared strip flipped": (
        setting("device", "source", "left", name="MP2"),
        r"devices MP2 and MP1 share diffusion but touch on nets X and N1"),
    "right device of a shared strip flipped": (
        setting("device", "source", "left", name="MP1"),
        r"devices MP2 and MP1 share diffusion but touch on nets N1 and VDD"),
    "source on neither side": (
        setting("device", "source", "up", name="MN1"), r"device MN1 has source 'up', not left or right"),
    "strip without a device": (
        adding("strip", {"row": "n", "left": 0.10, "right": 0.40}), r"strip 5 holds no device"),
    "device off its strip": (
        setting("device", "x", 2.4, name="MN3"), r"device MN3 at x = 2\.4 lies on no strip of row n"),

    # contacts
    "contact with no y": (
        contact(2, "y", []), r"contact 2 lists no y"),
    "contact on the wrong net": (
        contact(2, "net", "X"), r"contact 2 at \(1\.38, 0\.86\) is on net X but the diffusion there is VSS"),
    "contact one step past the left edge": (
        contact(1, "x", 0.865), r"contact 1 at \(0\.865, 0\.86\) is not enclosed by Activ by Cnt\.c"),
    "contact one step past the right edge": (
        contact(6, "x", 4.315), r"contact 6 at \(4\.315, 0\.86\) is not enclosed by Activ by Cnt\.c"),
    "contact one step past the bottom edge": (
        contact(1, "y", [0.855, 1.29]), r"contact 1 at \(0\.87, 0\.855\) is not enclosed"),
    "contact one step past the top edge": (
        contact(1, "y", [0.86, 1.295]), r"contact 1 at \(0\.87, 1\.295\) is not enclosed"),
    "contact on a net the schematic lacks": (
        contact(2, "net", "Z"), r"contact 2 names net Z, which the schematic does not have"),
    "contact on Metal1": (contact(1, "on", "Metal1"), r"contact 1 is on Metal1, not Activ or GatPoly"),
    "contact with endcap z": (contact(1, "endcap", "z"), r"contact 1 has endcap 'z', not x or y"),

    # rows against the schematic widths
    "n row one step taller": (
        row("n", 0.71, 1.445), r"device MN1 is 0\.73 um wide but row n gives 0\.735 um"),
    "p row one step shorter": (
        row("p", 2.065, 3.07), r"device MP2 is 1\.01 um wide but row p gives 1\.005 um"),

    # devices against the schematic
    "device missing": (dropping("device", name="MN6"), r"devices MN6 are not placed"),
    "two devices missing": (
        lambda d: (dropping("device", name="MP5")(d), dropping("device", name="MN6")(d)),
        r"devices MN6, MP5 are not placed"),
    "device placed twice": (
        adding("device", {"name": "MN6", "x": 3.785, "source": "left"}), r"device MN6 is placed twice"),
    "device not in the schematic": (
        adding("device", {"name": "MN7", "x": 2.2, "source": "left"}), r"device MN7 is not in the schematic"),

    # grid
    "device x off the grid": (
        setting("device", "x", 1.126, name="MP1"), r"device MP1 x = 1\.126 is off the 0\.005 um grid"),
    "strip edge off the grid": (
        lambda d: d["strip"][0].update(left=0.721), r"strip 1 = 0\.721 is off the 0\.005 um grid"),
    "contact y off the grid": (
        contact(1, "y", [0.861, 1.29]), r"contact 1 y = 0\.861 is off the 0\.005 um grid"),
    "wire point off the grid": (
        wire(1, "path", [[0.816, 2.06], [0.816, 1.865]]), r"wire 1 = 0\.816 is off the 0\.005 um grid"),
    "wire width off the grid": (
        wire(1, "width", 0.131), r"wire 1 width = 0\.131 is off the 0\.005 um grid"),
    "pin edge off the grid": (
        setting("pin", "box", [0.351, 0.80, 0.61, 1.20], net="CLK"), r"pin CLK = 0\.351 is off the 0\.005 um grid"),

    # wires
    "wire with a diagonal step": (
        wire(1, "path", [[0.815, 2.06], [0.82, 1.865], [0.48, 1.865]]),
        r"wire 1 turns off the axes between \(0\.815, 2\.06\) and \(0\.82, 1\.865\)"),
    "wire on a net the schematic lacks": (
        wire(1, "net", "Z"), r"wire 1 names net Z, which the schematic does not have"),
    "wire on Metal2": (wire(1, "layer", "Metal2"), r"wire 1 is on Metal2, not GatPoly or Metal1"),
    "wire of one point": (
        wire(1, "path", [[0.815, 2.06]]), r"wire 1 path must list at least two \[x, y\] points"),

    # cell size
    "cell one site narrower than its strips": (
        lambda d: d.update(sites=9), r"strip 2 from 2\.65 to 4\.46 is not inside the cell"),
}


def test_committed_description_draws(tmp_path):
    assert draw(tmp_path).is_file()


@pytest.mark.parametrize("name", PASSES)
def test_limit_passes(tmp_path, name):
    assert draw(tmp_path, edited(PASSES[name])).is_file()


@pytest.mark.parametrize("name", FAULTS)
def test_fault_is_refused(tmp_path, name):
    edit, message = FAULTS[name]
    assert refused(tmp_path, message, edited(edit)).startswith(f"{CELL}: ")


# Rows and the site count get the grid and number checks of the other entries
UNCHECKED = {
    "p row off the grid":      (row("p", 2.059, 3.069), r"row p .*off the 0\.005 um grid"),
    "site count as a string":  (lambda d: d.update(sites="9"), r"sites"),
    "site count as a word":    (lambda d: d.update(sites="nine"), r"sites"),
    "site count of 9.5":       (lambda d: d.update(sites=9.5), r"sites"),
}


@pytest.mark.parametrize("name", UNCHECKED)
def test_unchecked_entry_is_refused(tmp_path, name):
    edit, message = UNCHECKED[name]
    refused(tmp_path, message, edited(edit))


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def write_description(tmp_path, text):
    path = tmp_path / f"{CELL}.toml"
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    return path


def refused_file(tmp_path, description, message, schematic=SCHEMATIC):
    out = tmp_path / "gds" / f"{CELL}.gds"
    with pytest.raises(LayoutError, match=message) as error:
        write_layout(CELL, description, schematic, out, RULES)
    assert "\n" not in str(error.value)
    assert list(tmp_path.rglob("*.gds")) == []


def test_description_not_toml(tmp_path):
    path = write_description(tmp_path, 'cell = "pexdiv_tspc_div2_1"\n[rows\nn = 1\n')
    refused_file(tmp_path, path, r"description .*pexdiv_tspc_div2_1\.toml is not valid TOML")


def test_description_of_binary_bytes(tmp_path):
    path = write_description(tmp_path, b"\xff\xfe\x00\x01" * 64)
    refused_file(tmp_path, path, r"description .* is not valid TOML")


def test_description_missing(tmp_path):
    refused_file(tmp_path, tmp_path / "absent.toml", r"cannot read description .*absent\.toml")


def test_description_without_cell(tmp_path):
    description = committed()
    del description["cell"]
    path = write_description(tmp_path, toml_text(description))
    refused_file(tmp_path, path, r"pexdiv_tspc_div2_1\.toml: missing cell$")


def test_description_of_another_cell(tmp_path):
    description = committed()
    description["cell"] = "pexdiv_other"
    path = write_description(tmp_path, toml_text(description))
    refused_file(tmp_path, path, r"describes pexdiv_other, not pexdiv_tspc_div2_1")


def test_device_without_x(tmp_path):
    description = committed()
    del find(description, "device", name="MP1")["x"]
    path = write_description(tmp_path, toml_text(description))
    refused_file(tmp_path, path, r"\[\[device\]\] 2: missing x$")


def test_device_x_as_a_string(tmp_path):
    description = edited(setting("device", "x", "1.125", name="MP1"))
    path = write_description(tmp_path, toml_text(description))
    refused_file(tmp_path, path, r"device MP1 x: expected a number, found '1\.125'")


def test_row_edge_as_a_string(tmp_path):
    description = edited(row("n", "0.71", 1.44))
    path = write_description(tmp_path, toml_text(description))
    refused_file(tmp_path, path, r"row n: expected a number, found '0\.71'")


def test_rows_without_p(tmp_path):
    description = committed()
    del description["rows"]["p"]
    path = write_description(tmp_path, toml_text(description))
    refused_file(tmp_path, path, r"\[rows\] must hold exactly n and p")


def test_schematic_missing(tmp_path):
    path = write_description(tmp_path, DESCRIPTION.read_text())
    refused_file(tmp_path, path, r"pexdiv_tspc_div2_1: cannot read schematic .*absent\.spice",
                 schematic=tmp_path / "absent.spice")


def test_schematic_of_binary_bytes(tmp_path):
    path = write_description(tmp_path, DESCRIPTION.read_text())
    schematic = tmp_path / f"{CELL}.spice"
    schematic.write_bytes(b"\xff\xfe\x00\x01" * 64)
    refused_file(tmp_path, path, r"pexdiv_tspc_div2_1: cannot read schematic", schematic=schematic)


def test_schematic_without_its_subcircuit(tmp_path):
    path = write_description(tmp_path, DESCRIPTION.read_text())
    schematic = tmp_path / f"{CELL}.spice"
    schematic.write_text(SCHEMATIC.read_text().replace(f".subckt {CELL}", ".subckt pexdiv_other"))
    refused_file(tmp_path, path, r"has no \.subckt pexdiv_tspc_div2_1", schematic=schematic)


def test_failed_run_leaves_previous_gds(tmp_path):
    out = tmp_path / "gds" / f"{CELL}.gds"
    out.parent.mkdir()
    out.write_bytes(b"previous")
    path = write_description(tmp_path, toml_text(edited(contact(2, "net", "X"))))
    with pytest.raises(LayoutError):
        write_layout(CELL, path, SCHEMATIC, out, RULES)
    assert out.read_bytes() == b"previous"
    assert [item.name for item in out.parent.iterdir()] == [out.name]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def command(tmp_path, description):
    out = tmp_path / "gds" / f"{CELL}.gds"
    result = subprocess.run(
        [sys.executable, "-m", "pexdiv.layout", CELL, "--description", str(description),
         "--schematic", str(SCHEMATIC), "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True)
    return result, out


def test_command_writes_gds(tmp_path):
    result, out = command(tmp_path, DESCRIPTION)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"layout: wrote {out}\n"
    assert out.is_file()


def test_command_fails_on_bad_description(tmp_path):
    path = write_description(tmp_path, toml_text(edited(contact(2, "net", "X"))))
    result, out = command(tmp_path, path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == ("layout: pexdiv_tspc_div2_1: contact 2 at (1.38, 0.86) is on net X "
                             "but the diffusion there is VSS\n")
    assert not out.exists()


# ----------------------------------------------------------------------------
# Fingers of several widths and folded devices
# ----------------------------------------------------------------------------
# The Euler placement of case_pair_1, whose MP1 of 0.84 um and MP2 of 0.3 um
# share N1, and of case_fold_1, whose devices fold into two fingers each.

CASES = ROOT / "tests" / "cases" / "synth"

PAIR = {
    "cell": "case_pair_1", "sites": 4,
    "rows": {"n": {"bottom": 0.71, "top": 1.13}, "p": {"bottom": 2.23, "top": 3.07}},
    "strip": [{"row": "n", "left": 0.11, "right": 1.43},
              {"row": "p", "left": 0.11, "right": 1.35, "steps": [0.81], "widths": [0.84, 0.3]}],
    "device": [{"name": "MN1", "x": 0.515, "source": "left", "width": 0.42, "length": 0.13},
               {"name": "MN2", "x": 1.025, "source": "right", "width": 0.42, "length": 0.13},
               {"name": "MP1", "x": 0.515, "source": "left", "width": 0.84, "length": 0.13},
               {"name": "MP2", "x": 0.945, "source": "left", "width": 0.3, "length": 0.13}],
    "pin": [{"net": "A", "box": [0.335, 1.6, 0.625, 1.9]}, {"net": "B", "box": [0.815, 1.6, 1.105, 1.9]},
            {"net": "Y", "box": [1.295, 1.6, 1.585, 1.9]}],
}

FOLDED = {
    "cell": "case_fold_1", "sites": 4,
    "rows": {"n": {"bottom": 0.71, "top": 1.44}, "p": {"bottom": 2.06, "top": 3.07}},
    "strip": [{"row": "n", "left": 0.11, "right": 1.43}, {"row": "p", "left": 0.11, "right": 1.43}],
    "device": [{"name": "MN1", "finger": "MN1.1", "x": 0.515, "source": "left", "width": 0.73},
               {"name": "MN1", "finger": "MN1.2", "x": 1.025, "source": "right", "width": 0.73},
               {"name": "MP1", "finger": "MP1.1", "x": 0.515, "source": "left", "width": 1.01},
               {"name": "MP1", "finger": "MP1.2", "x": 1.025, "source": "right", "width": 1.01}],
    "pin": [{"net": "A", "box": [0.335, 1.6, 0.625, 1.9]}, {"net": "Y", "box": [0.815, 1.6, 1.105, 1.9]}],
}


def case_layout(tmp_path, description):
    cell = description["cell"]
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / f"{cell}.toml"
    path.write_text(toml_text(description))
    return write_layout(cell, path, CASES / f"{cell}.spice", tmp_path / "gds" / f"{cell}.gds", RULES)


def case_refused(tmp_path, description, message):
    with pytest.raises(LayoutError, match=message):
        case_layout(tmp_path, description)
    assert list(tmp_path.rglob("*.gds")) == []


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def case_edit(description, key, index, **fields):
    edited = json.loads(json.dumps(description))
    edited[key][index].update(fields)
    return edited


def test_stepped_strip_follows_each_finger(tmp_path):
    layout = read_gds(case_layout(tmp_path, PAIR))
    band = db.Region(db.Box(-1000, 2000, 3000, 3500))
    wide, narrow = db.Box(110, 2230, 810, 3070), db.Box(810, 2770, 1350, 3070)
    assert ((shapes(layout, "Activ") & band) ^ (db.Region(wide) + db.Region(narrow))).is_empty()

    # each gate runs Gat.c past its own finger's span
    gates = [box for box in boxes(layout, "GatPoly") if box[1] > 1500]
    assert gates == [(450, 2050, 580, 3250), (880, 2590, 1010, 3250)]


def test_folded_fingers_draw_one_gate_each(tmp_path):
    layout = read_gds(case_layout(tmp_path, FOLDED))
    assert boxes(layout, "GatPoly") == [(450, 530, 580, 1620), (450, 1880, 580, 3250),
                                        (960, 530, 1090, 1620), (960, 1880, 1090, 3250)]


@pytest.mark.parametrize("edit, message", [
    ({"finger": "MN1.3"}, r"device MN1 has a finger named 'MN1.3', not one of MN1.1, MN1.2"),
    ({"finger": "MN1.2"}, r"finger MN1.2 is placed twice"),
    ({"width": 0.72}, r"device MN1.1 is 0.72 um wide but row n gives 0.73 um"),
    ({"length": 0.15}, r"device MN1.1 is 0.15 um long but the schematic gives 0.13 um"),
])
def test_folded_finger_against_its_device_is_refused(tmp_path, edit, message):
    case_refused(tmp_path, case_edit(FOLDED, "device", 0, **edit), message)


def test_fingers_that_do_not_add_up_are_refused(tmp_path):
    description = case_edit(FOLDED, "device", 0, width=0.72)
    description["strip"][0].update(steps=[0.77], widths=[0.72, 0.73])
    case_refused(tmp_path, description, r"device MN1 is 1.46 um wide but its fingers give 1.45 um")


@pytest.mark.parametrize("edit, message", [
    ({"steps": [0.9]}, r"device MP2 is 0.3 um wide but row p gives 0.3, 0.84 um"),
    ({"steps": [0.81], "widths": [0.84]}, r"strip 2 needs one width more than it has steps"),
    ({"steps": [1.4], "widths": [0.84, 0.3]}, r"strip 2 steps at \[1.4\], not in order inside it"),
    ({"steps": [0.81], "widths": [0.845, 0.3]}, r"strip 2 is 0.845 um wide in part, outside the 0.84 um of row p"),
    ({"steps": [0.81], "widths": [0.84, 0.301]}, r"strip 2 width = 0.301 is off the 0.005 um grid"),
    ({"steps": [], "widths": [0.84]}, r"device MP2 is 0.3 um wide but row p gives 0.84 um"),
])
def test_garbled_step_is_refused(tmp_path, edit, message):
    case_refused(tmp_path, case_edit(PAIR, "strip", 1, **edit), message)


def test_contact_beside_a_step_keeps_cnt_c(tmp_path):
    # N1 needs no contact; one on MP1's source keeps Cnt.c from the strip's
    # left end, and one over the step leaves the narrow piece
    description = json.loads(json.dumps(PAIR))
    description["contact"] = [{"net": "VDD", "on": "Activ", "x": 0.26, "y": [2.38, 2.92]}]
    assert case_layout(tmp_path / "kept", description).is_file()
    description["contact"] = [{"net": "N1", "on": "Activ", "x": 0.815, "y": [2.38]}]
    case_refused(tmp_path / "refused", description, r"contact 1 at \(0.815, 2.38\) is not enclosed by Activ by Cnt.c")
