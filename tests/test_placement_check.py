# ----------------------------------------------------------------------------
# test_placement_check.py: solver-free placement check against its limits
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from pexdiv.placement_check import Checker, PlacementError, check_file, main, read_placement
from pexdiv.rules import load_rules
from pexdiv.spice import read_schematic

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "synth"
CELL  = "pexdiv_tspc_div2_1"
RULES = load_rules()

# CP-SAT placement of the committed cell in 8 sites. Gate edges lie exactly
# 0.38 um apart over VSS and VDD, 0.18 um over N1, N2 and N3, and the breaks
# are exactly Act.b.
STRIPS = [("n", 0.11, 1.74), ("n", 1.95, 3.58), ("p", 0.11, 1.74), ("p", 1.95, 3.45)]
DEVICES = [
    ("MN1", 0.515, "right"), ("MN2", 1.025, "left"), ("MN3", 1.335, "left"),
    ("MN4", 2.355, "right"), ("MN5", 2.665, "right"), ("MN6", 3.175, "left"),
    ("MP5", 0.515, "right"), ("MP1", 1.025, "left"), ("MP2", 1.335, "left"),
    ("MP4", 2.4, "right"), ("MP3", 3.0, "left"),
]
ROWS = ["n = { bottom = 0.71, top = 1.44 }", "p = { bottom = 2.06, top = 3.07 }"]


def write(tmp_path, devices=DEVICES, strips=STRIPS, sites=8, cell=CELL, rows=ROWS):
    lines = [f'cell  = "{cell}"', f"sites = {sites}", "", "[rows]", *rows]
    for row, left, right in strips:
        lines += ["", "[[strip]]", f'row   = "{row}"', f"left  = {left}", f"right = {right}"]
    for name, x, source in devices:
        lines += ["", "[[device]]", f'name   = "{name}"', f"x      = {x}", f'source = "{source}"']
    path = tmp_path / f"{cell}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def at(name, x, devices=DEVICES):
    return [(entry, x if entry == name else place, source) for entry, place, source in devices]


def flipped(name, devices=DEVICES):
    turn = {"left": "right", "right": "left"}
    return [(entry, x, turn[source] if entry == name else source) for entry, x, source in devices]


def faults(path, exact=False):
    return check_file(path, RULES, exact).faults


# ----------------------------------------------------------------------------
# Passing placements
# ----------------------------------------------------------------------------

def test_committed_layout_passes():
    checker = check_file(ROOT / "tests" / "cases" / "layout" / f"{CELL}.toml", RULES)
    assert (checker.faults, checker.width) == ([], 10)


def test_tight_placement_passes_exactly(tmp_path):
    checker = check_file(write(tmp_path), RULES, exact=True)
    assert (checker.faults, checker.width) == ([], 8)


# ----------------------------------------------------------------------------
# Gate pitch and shared diffusion
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, x, fault", [
    # contacted VSS
    ("MN1", 0.515, None),
    ("MN1", 0.52, "row n: MN1 and MN2 lie 0.375 um apart, under the gate pitch's 0.380 um"),
    ("MN1", 0.715, "row n: MN1 and MN2 lie 0.180 um apart, under the gate pitch's 0.380 um"),
    # contacted VDD beside the 0.22 um gates
    ("MP3", 3.0, None),
    ("MP3", 2.995, "row p: MP4 and MP3 lie 0.375 um apart, under the gate pitch's 0.380 um"),
    # N2 and N1 join only two diffusion terminals
    ("MN3", 1.335, None),
    ("MN3", 1.33, "row n: MN2 and MN3 lie 0.175 um apart, under the gate pitch's 0.180 um"),
    ("MP2", 1.335, None),
    ("MP2", 1.33, "row p: MP1 and MP2 lie 0.175 um apart, under the gate pitch's 0.180 um"),
])
def test_gate_pitch(tmp_path, name, x, fault):
    assert faults(write(tmp_path, at(name, x))) == ([fault] if fault else [])


@pytest.mark.parametrize("order", [1, -1])
def test_shared_diffusion_on_two_nets_fails(tmp_path, order):
    path = write(tmp_path, flipped("MN3")[::order])
    assert faults(path) == ["row n: MN2 and MN3 share diffusion on nets N2 and Y"]


@pytest.mark.parametrize("order", [1, -1])
def test_overlapping_gates_fail(tmp_path, order):
    path = write(tmp_path, at("MN3", 1.1)[::order])
    assert faults(path) == ["row n: gates of MN2 and MN3 overlap"]


# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("right, fault", [
    (1.74, None),
    (1.745, "row n: diffusion break of 0.205 um is under Act.b 0.210 um"),
])
def test_diffusion_break(tmp_path, order, right, fault):
    strips = [("n", 0.11, right)] + STRIPS[1:]
    assert faults(write(tmp_path, strips=strips[::order])) == ([fault] if fault else [])


@pytest.mark.parametrize("first, fault", [
    (("n", 0.115, 1.74), "row n: the strip from 0.115 to 1.74 leaves no room for an end contact"),
    (("n", 0.11, 1.735), "row n: the strip from 0.11 to 1.735 leaves no room for an end contact"),
    (("n", 0.105, 1.74), "row n: diffusion starts 0.105 um from the cell edge"),
])
def test_strip_ends(tmp_path, first, fault):
    assert faults(write(tmp_path, strips=[first] + STRIPS[1:])) == [fault]


def test_gate_off_every_strip_fails(tmp_path):
    path = write(tmp_path, strips=[("n", 1.95, 3.58)] + STRIPS[2:])
    assert faults(path) == [f"row n: {name} lies on no strip" for name in ("MN1", "MN2", "MN3")]


def test_strip_on_an_unknown_row_fails(tmp_path):
    path = write(tmp_path, strips=STRIPS + [("q", 0.11, 1.0)])
    assert faults(path) != []


def test_row_narrower_than_its_devices_fails(tmp_path):
    path = write(tmp_path, rows=["n = { bottom = 0.71, top = 1.0 }", ROWS[1]])
    assert faults(path) != []


# ----------------------------------------------------------------------------
# Width and stated sites
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("row", ["n", "p"])
@pytest.mark.parametrize("right, width", [(3.73, 8), (3.735, 9)])
def test_width_follows_the_longest_strip(tmp_path, row, right, width):
    strips = [(name, left, right if (name, left) == (row, 1.95) else end) for name, left, end in STRIPS]
    checker = check_file(write(tmp_path, strips=strips), RULES)
    assert checker.width == width
    assert checker.faults == ([] if width == 8 else ["the placement states 8 sites, under the 9 that its strips need"])


@pytest.mark.parametrize("arguments, sites, code, verdict", [
    ([], 8, 0, "8 sites, pass"),
    ([], 7, 1, "8 sites, FAIL"),
    (["--exact"], 9, 1, "8 sites, FAIL"),
])
def test_command_line_verdict(tmp_path, capsys, arguments, sites, code, verdict):
    path = write(tmp_path, sites=sites)
    assert main([*arguments, str(path)]) == code
    assert capsys.readouterr().out == f"placement_check: {path}: {verdict}\n"


@pytest.mark.parametrize("sites, exact, fault", [
    (7, False, "the placement states 7 sites, under the 8 that its strips need"),
    (7, True, "the placement states 7 sites, and its strips need 8"),
    (8, True, None),
    (9, False, None),
    (9, True, "the placement states 9 sites, and its strips need 8"),
])
def test_stated_sites(tmp_path, sites, exact, fault):
    assert faults(write(tmp_path, sites=sites), exact) == ([fault] if fault else [])


# ----------------------------------------------------------------------------
# Broken files
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(PlacementError, match="cannot read placement .*absent.toml: No such file"):
        check_file(tmp_path / "absent.toml", RULES)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"\xff\xfe\x00\x01" * 64)
    with pytest.raises(PlacementError, match="is not valid TOML"):
        check_file(path, RULES)


def test_file_without_devices_fails(tmp_path):
    with pytest.raises(PlacementError, match="has no device"):
        check_file(write(tmp_path, devices=[]), RULES)


@pytest.mark.parametrize("old, new, message", [
    ("sites = 8", "sites = ", "is not valid TOML"),
    ("sites = 8", "sites = 0", "gives sites = 0, not a whole number of sites"),
    ("sites = 8", "sites = true", "gives sites = True, not a whole number"),
    ("sites = 8", "sites = 8.0", "gives sites = 8.0, not a whole number"),
    ("x      = 1.025\n", "", "has an unreadable entry"),
    ("p = {", "q = {", "must give rows n and p"),
])
def test_garbled_file_fails(tmp_path, old, new, message):
    path = write(tmp_path)
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(PlacementError, match=message):
        check_file(path, RULES)


def test_one_site_is_read(tmp_path):
    assert read_placement(write(tmp_path, sites=1))["sites"] == 1


def test_cell_without_a_schematic_fails(tmp_path):
    with pytest.raises(PlacementError, match="pexdiv_missing_1: cannot read schematic"):
        check_file(write(tmp_path, cell="pexdiv_missing_1"), RULES)


@pytest.mark.parametrize("devices, found", [
    ([("MN9" if name == "MN6" else name, x, source) for name, x, source in DEVICES],
     ["device MN9 is not in the schematic", "device MN6 is not placed"]),
    (DEVICES[:-1], ["device MP3 is not placed"]),
    (DEVICES[:5] + [("MN6", 3.175, "up")] + DEVICES[6:],
     ["device MN6 has source 'up', not left or right", "device MN6 is not placed"]),
])
def test_device_entries_must_match_the_schematic(tmp_path, devices, found):
    assert faults(write(tmp_path, devices)) == found


def test_gate_off_the_grid_fails(tmp_path):
    # The strip is widened so the end contact still fits
    strips = STRIPS[:1] + [("n", 1.95, 3.585)] + STRIPS[2:]
    path = write(tmp_path, at("MN6", 3.177), strips)
    assert faults(path) == ["device MN6 at x = 3.177 is off the grid"]


# ----------------------------------------------------------------------------
# Folded cell
# ----------------------------------------------------------------------------

def fold_checker(path):
    schematic = read_schematic("case_fold_1", CASES / "case_fold_1.spice")
    return Checker(read_placement(path), schematic, RULES).check()


def test_folded_cell_passes(tmp_path):
    fingers = [("MN1", 0.515, "left"), ("MN1", 1.025, "right"), ("MP1", 0.515, "left"), ("MP1", 1.025, "right")]
    path = write(tmp_path, fingers, [("n", 0.11, 1.43), ("p", 0.11, 1.43)], 4, "case_fold_1")
    checker = fold_checker(path)
    assert (checker.faults, checker.width) == ([], 4)


def test_folded_cell_missing_a_finger_fails(tmp_path):
    path = write(tmp_path, [("MN1", 0.515, "left"), ("MP1", 0.515, "left")],
                 [("n", 0.11, 0.92), ("p", 0.11, 0.92)], 3, "case_fold_1")
    assert fold_checker(path).faults != []

