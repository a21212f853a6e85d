# ----------------------------------------------------------------------------
# test_measure_kit.py: kit measurement script against the kit
# ----------------------------------------------------------------------------

import importlib.util
import json
import os
import random
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tech" / "measure_kit.py"
TABLE  = ROOT / "tech" / "sg13g2_rules.toml"

spec = importlib.util.spec_from_file_location("measure_kit", SCRIPT)
measure_kit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure_kit)


# ----------------------------------------------------------------------------
# Kit copies
# ----------------------------------------------------------------------------

@pytest.fixture
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; these tests read $PDK_ROOT/ihp-sg13g2")
    return Path(root)


@pytest.fixture
def kit(tmp_path, pdk_root):
    # Links to the kit files, so that one test can remove or replace one file.
    root = tmp_path / "pdk"
    for name in measure_kit.KIT_FILES:
        link = root / measure_kit.KIT / name
        link.parent.mkdir(parents=True, exist_ok=True)
        link.symlink_to(pdk_root / measure_kit.KIT / name)
    return root


def kit_path(root, name):
    return root / measure_kit.KIT / name


def replace(root, name, content):
    path = kit_path(root, name)
    path.unlink()
    if isinstance(content, bytes):
        path.write_bytes(content)
    elif content is not None:
        path.write_text(content)


def run(root, out):
    command = [sys.executable, str(SCRIPT), "--pdk-root", str(root), "--out", str(out)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def assert_fails(result, out, *words):
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("measure_kit: ")
    for word in words:
        assert word in lines[0]
    assert not out.exists()


# ----------------------------------------------------------------------------
# Real kit
# ----------------------------------------------------------------------------

def test_committed_table_is_generator_output(tmp_path, pdk_root):
    out = tmp_path / "rules.toml"
    result = run(pdk_root, out)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes() == TABLE.read_bytes()
    assert "84 core cells" in result.stdout
    assert list(tmp_path.iterdir()) == [out]


def test_measured_template():
    template = tomllib.loads(TABLE.read_text())["template"]
    expected = {
        "site_width": 0.48, "row_height": 3.78, "rail_width": 0.44,
        "nwell_bottom": 1.75, "nwell_top": 4.17, "nwell_overhang": 0.24,
        "psd_bottom": 1.76, "psd_top": 3.60, "psd_overhang": 0.07,
        "tie_psd_bottom": -0.18, "tie_psd_top": 0.18, "tie_activ_half": 0.15,
        "tie_cont_offset": 0.16, "tie_cont_pitch": 0.48,
        "metal1_pitch": 0.42, "metal1_offset": 0.0, "metal2_pitch": 0.48, "metal2_offset": 0.0,
        "grid": 0.005,
    }
    assert template == pytest.approx(expected)


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", measure_kit.KIT_FILES)
def test_missing_file_fails(tmp_path, kit, name):
    replace(kit, name, None)
    out = tmp_path / "rules.toml"
    assert_fails(run(kit, out), out, Path(name).name, "file is missing")


def test_missing_kit_fails(tmp_path):
    out = tmp_path / "rules.toml"
    assert_fails(run(tmp_path / "nokit", out), out, "nokit", "kit directory is missing")


def test_garbled_gds_fails(tmp_path, kit):
    replace(kit, measure_kit.GDS_FILE, random.Random(1).randbytes(4096))
    out = tmp_path / "rules.toml"
    assert_fails(run(kit, out), out, "sg13g2_stdcell.gds", "not a readable GDS file")


def test_failure_keeps_previous_table(tmp_path, kit):
    replace(kit, measure_kit.GDS_FILE, random.Random(2).randbytes(4096))
    out = tmp_path / "rules.toml"
    out.write_text("previous\n")
    result = run(kit, out)
    assert result.returncode == 1
    assert out.read_text() == "previous\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["pdk", "rules.toml"]


def test_json_without_one_rule_fails(tmp_path, kit):
    deck = json.loads(kit_path(kit, measure_kit.RULE_DECK).read_text())
    del deck["drc_rules"]["Gat_c"]
    replace(kit, measure_kit.RULE_DECK, json.dumps(deck))
    out = tmp_path / "rules.toml"
    assert_fails(run(kit, out), out, "sg13g2_tech_default.json", "rule Gat.c (key Gat_c) is missing")


@pytest.mark.parametrize("value, words", [
    ("'0.18'", "rule Gat.c has value '0.18'"),
    ("-0.18",  "rule Gat.c has value -0.18"),
    ("true",   "rule Gat.c has value True"),
])
def test_json_with_bad_rule_value_fails(tmp_path, kit, value, words):
    deck = json.loads(kit_path(kit, measure_kit.RULE_DECK).read_text())
    deck["drc_rules"]["Gat_c"] = json.loads(value.replace("'", '"'))
    replace(kit, measure_kit.RULE_DECK, json.dumps(deck))
    out = tmp_path / "rules.toml"
    assert_fails(run(kit, out), out, words)


def test_garbled_json_fails(tmp_path, kit):
    replace(kit, measure_kit.RULE_DECK, '{ "drc_rules": { "Gat_c": 0.18, ')
    out = tmp_path / "rules.toml"
    assert_fails(run(kit, out), out, "sg13g2_tech_default.json", "no drc_rules table")


def test_lef_without_site_fails(tmp_path, kit):
    text = kit_path(kit, measure_kit.CELL_LEF).read_text().replace("SITE  CoreSite", "SITE  OtherSite")
    replace(kit, measure_kit.CELL_LEF, text)
    out = tmp_path / "rules.toml"
    assert_fails(run(kit, out), out, "sg13g2_stdcell.lef", "no SITE CoreSite")


@pytest.mark.parametrize("size, words", [
    ("0.24 BY 3.78", "site_width: LEF CoreSite gives 0.24 um, the prBoundary widths a step of 0.48 um"),
    ("0.50 BY 3.78", "site_width: LEF CoreSite gives 0.5 um"),
    ("0.48 BY 3.92", "row_height: LEF CoreSite gives 3.92 um, the prBoundary majority 3.78 um"),
])
def test_lef_site_disagreeing_with_gds_fails(tmp_path, kit, size, words):
    text = kit_path(kit, measure_kit.CELL_LEF).read_text()
    assert "SIZE        0.48 BY 3.78 ;" in text
    replace(kit, measure_kit.CELL_LEF, text.replace("SIZE        0.48 BY 3.78 ;", f"SIZE        {size} ;", 1))
    out = tmp_path / "rules.toml"
    assert_fails(run(kit, out), out, words)


@pytest.mark.parametrize("old, new, words", [
    ("MANUFACTURINGGRID 0.005 ;", "", "no MANUFACTURINGGRID line"),
    ("DIRECTION\tVERTICAL ;", "DIRECTION\tHORIZONTAL ;", "Metal2 DIRECTION is HORIZONTAL, expected VERTICAL"),
    ("PITCH\t\t0.42 ;", "PITCH\t\t0.42 0.42 ;", "'0.42 0.42' is not a number"),
    ("OFFSET\t0.0 ;", "", "LAYER Metal1 lacks PITCH, OFFSET or DIRECTION"),
])
def test_garbled_tech_lef_fails(tmp_path, kit, old, new, words):
    text = kit_path(kit, measure_kit.TECH_LEF).read_text()
    assert old in text
    replace(kit, measure_kit.TECH_LEF, text.replace(old, new, 1))
    out = tmp_path / "rules.toml"
    assert_fails(run(kit, out), out, "sg13g2_tech.lef", words)


def test_layer_properties_without_layer_fails(tmp_path, kit):
    text = kit_path(kit, measure_kit.LAYER_PROPS).read_text().replace("<name>Metal1.pin</name>", "<name>Metal1.other</name>")
    replace(kit, measure_kit.LAYER_PROPS, text)
    out = tmp_path / "rules.toml"
    assert_fails(run(kit, out), out, "sg13g2.lyp", "layer Metal1.pin appears 0 times")


def test_garbled_layer_properties_fail(tmp_path, kit):
    replace(kit, measure_kit.LAYER_PROPS, "<layer-properties><properties>")
    out = tmp_path / "rules.toml"
    assert_fails(run(kit, out), out, "sg13g2.lyp", "not readable XML")


# ----------------------------------------------------------------------------
# Range check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", measure_kit.RANGES)
def test_range_limits(name):
    low, high = measure_kit.RANGES[name]
    assert measure_kit.check_range(name, low) == low
    assert measure_kit.check_range(name, high) == high
    for value in (round(low - 0.005, 6), round(high + 0.005, 6)):
        with pytest.raises(measure_kit.MeasureError, match=f"^{name} .* is outside the expected range"):
            measure_kit.check_range(name, value)


def test_range_message_names_value_and_range():
    with pytest.raises(measure_kit.MeasureError) as error:
        measure_kit.check_range("row_height", 4.505)
    assert str(error.value) == "row_height 4.505 um is outside the expected range 3 to 4.5 um"


# ----------------------------------------------------------------------------
# Majority
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("votes, value, others", [
    ({"a": 440, "b": 440, "c": 450}, 440, {"c": 450}),
    ({"a": 450, "b": 440, "c": 450}, 450, {"b": 440}),
    ({"a": 440, "b": 440, "c": None}, 440, {"c": None}),
])
def test_majority_picks_larger_count(votes, value, others):
    assert measure_kit.majority("rail_width", votes) == (value, others)


@pytest.mark.parametrize("votes", [
    {"a": 440, "b": 450},
    {"a": 440, "b": 450, "c": 440, "d": 450},
    {"a": 440, "b": None},
    {"a": 440, "b": 450, "c": 460},
])
def test_majority_without_clear_winner_fails(votes):
    with pytest.raises(measure_kit.MeasureError, match="^rail_width: no clear majority"):
        measure_kit.majority("rail_width", votes)


def test_majority_without_values_fails():
    with pytest.raises(measure_kit.MeasureError, match="^rail_width: no cell gives a value"):
        measure_kit.majority("rail_width", {"a": None, "b": None})


# ----------------------------------------------------------------------------
# Drawn cells
# ----------------------------------------------------------------------------

LAYERS = {name: tuple(pair) for name, pair in tomllib.loads(TABLE.read_text())["layers"].items()}


def draw(layout, name, width=1.92, rail=0.44, ties=True):
    cell = layout.create_cell(name)

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top))

    box("prBoundary", 0, 0, width, 3.78)
    box("Metal1", 0, -rail / 2, width, rail / 2)
    box("Metal1", 0, 3.78 - rail / 2, width, 3.78 + rail / 2)
    box("NWell", -0.24, 1.75, width + 0.24, 4.17)
    box("pSD", -0.07, 1.76, width + 0.07, 3.60)
    box("pSD", -0.07, -0.18, width + 0.07, 0.18)
    if ties:
        box("Activ", 0, -0.15, width, 0.15)
        box("Activ", 0, 3.63, width, 3.93)
        for index in range(round(width / 0.48)):
            left = 0.16 + 0.48 * index
            box("Cont", left, -0.08, left + 0.16, 0.08)
            box("Cont", left, 3.70, left + 0.16, 3.86)


def measure_drawn(tmp_path, cells):
    # A 0.5 nm database unit lets a 0.445 um rail sit centred on the row edge.
    layout = db.Layout()
    layout.dbu = 0.0005
    for name, options in cells.items():
        draw(layout, name, **options)
    path = tmp_path / "drawn.gds"
    layout.write(str(path))
    lines = []
    template = measure_kit.measure_template(measure_kit.read_gds(path), LAYERS, (0.48, 3.78), lines.append)
    return template, lines


def test_drawn_cells_give_template(tmp_path):
    template, lines = measure_drawn(tmp_path, {"one": {}, "two": {"width": 1.44}, "bare": {"width": 0.48, "ties": False}})
    assert template == pytest.approx({
        "site_width": 0.48, "row_height": 3.78, "rail_width": 0.44,
        "nwell_bottom": 1.75, "nwell_top": 4.17, "nwell_overhang": 0.24,
        "psd_bottom": 1.76, "psd_top": 3.60, "psd_overhang": 0.07,
        "tie_psd_bottom": -0.18, "tie_psd_top": 0.18, "tie_activ_half": 0.15,
        "tie_cont_offset": 0.16, "tie_cont_pitch": 0.48,
    })
    assert lines[0] == "3 core cells of 3 with a prBoundary"
    assert any(line.startswith("tie_activ_half") and "1 differ: bare none" in line for line in lines)


def test_drawn_rail_just_past_range_fails(tmp_path):
    template, _ = measure_drawn(tmp_path, {"wide": {"rail": 0.445}, "narrow": {"rail": 0.445, "width": 1.44}})
    assert template["rail_width"] == 0.445
    with pytest.raises(measure_kit.MeasureError, match="^rail_width 0.445 um is outside the expected range 0.2 to 0.44 um$"):
        measure_kit.check_range("rail_width", template["rail_width"], {"rail_width": (0.20, 0.44)})
    assert measure_kit.check_range("rail_width", template["rail_width"], {"rail_width": (0.20, 0.445)}) == 0.445


@pytest.mark.parametrize("rails, value, other", [
    ((0.44, 0.44, 0.45), 0.44, "c 0.45"),
    ((0.45, 0.44, 0.45), 0.45, "b 0.44"),
])
def test_drawn_rail_majority(tmp_path, rails, value, other):
    cells = {name: {"rail": rail, "width": width} for name, rail, width in zip("abc", rails, (1.92, 1.44, 0.48))}
    template, lines = measure_drawn(tmp_path, cells)
    assert template["rail_width"] == value
    assert any(line.startswith("rail_width") and f"1 differ: {other}" in line for line in lines)


def test_drawn_cell_off_site_is_reported(tmp_path):
    template, lines = measure_drawn(tmp_path, {"a": {}, "b": {"width": 1.44}, "odd": {"width": 1.0}})
    assert template["site_width"] == 0.48
    assert any(line.startswith("site_width") and "1 differ: odd none" in line for line in lines)


def test_drawn_cells_off_site_fail(tmp_path):
    with pytest.raises(measure_kit.MeasureError, match="^site_width: no clear majority"):
        measure_drawn(tmp_path, {"a": {}, "b": {"width": 1.44}, "odd": {"width": 1.0}, "other": {"width": 1.1}})


def test_drawn_cells_of_one_width_fail(tmp_path):
    message = "^site_width: LEF CoreSite gives 0.48 um, the prBoundary widths a step of 1.92 um$"
    with pytest.raises(measure_kit.MeasureError, match=message):
        measure_drawn(tmp_path, {"a": {}, "b": {}})


def test_gds_without_boundary_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(measure_kit.MeasureError, match="no cell has a prBoundary"):
        measure_kit.measure_template(measure_kit.read_gds(path), LAYERS, (0.48, 3.78), print)


# ----------------------------------------------------------------------------
# Coverage span
# ----------------------------------------------------------------------------

def test_span_finds_full_width_band():
    region = db.Region([db.Box(0, -220, 1920, 220), db.Box(400, 220, 600, 1200)])
    window = db.Box(0, -1890, 1920, 1890)
    assert measure_kit.span(region, window, 0, vertical=True) == (-220, 220)
    assert measure_kit.span(region, window, 500, vertical=True) is None
    assert measure_kit.span(db.Region(window), window, 0, vertical=True) is None
