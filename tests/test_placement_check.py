# ----------------------------------------------------------------------------
# test_placement_check.py: solver-free placement check against its limits
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from pexdiv import placement_check
from pexdiv.placement_check import Checker, PlacementError, Room, check_file, main, metal1_gates, read_placement
from pexdiv.rules import load_rules
from pexdiv.spice import Device, Schematic, read_schematic
from pexdiv.synth import __main__ as synth
from pexdiv.synth import cpsat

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
CHANNEL = 1.68


def write(tmp_path, devices=DEVICES, strips=STRIPS, sites=8, cell=CELL, rows=ROWS, pads=None):
    # pads: None writes a placement, a list of (net, x) a routed description
    # with those poly contacts in the channel
    lines = [f'cell  = "{cell}"', f"sites = {sites}", "", "[rows]", *rows]
    for row, left, right in strips:
        lines += ["", "[[strip]]", f'row   = "{row}"', f"left  = {left}", f"right = {right}"]
    for name, x, source in devices:
        lines += ["", "[[device]]", f'name   = "{name}"', f"x      = {x}", f'source = "{source}"']
    if pads is not None:
        lines += ["", "[[wire]]", 'net   = "Y"', 'layer = "Metal1"', "path  = [[0.4, 0.86], [0.4, 2.21]]"]
    for net, x in pads or []:
        lines += ["", "[[contact]]", f'net    = "{net}"', 'on     = "GatPoly"', f"x      = {x}",
                  f"y      = [{CHANNEL}]", 'endcap = "x"']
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
    # Hand-drawn, with CLK and S in poly lanes, so not a routable placement
    checker = check_file(ROOT / "tests" / "cases" / "layout" / f"{CELL}.toml", RULES, routed=False)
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


# ----------------------------------------------------------------------------
# Routing room
# ----------------------------------------------------------------------------
# Small cells whose gates of 0.13 um keep a pad reach of 0.395 um, and whose
# pads of two nets keep 0.48 um. Each case is drawn with its first net left
# and then mirrored, which puts it right.

def device(name, row, drain, gate, source):
    width, rail = (0.73, "VSS") if row == "n" else (1.01, "VDD")
    return Device(name, drain, gate, source, rail, row, width, 0.13)


def cell(*devices):
    return Schematic("case_room_1", ["A", "B", "C", "Y", "VDD", "VSS"], {},
                     {item.name: item for item in devices})


# MN1 on A faces MP1 on B
FACING = cell(device("MN1", "n", "Y", "A", "VSS"), device("MP1", "p", "Y", "B", "VDD"))

# A sits between MP1 on B and MN2 on B, which joins it over the plain N
REACH = cell(device("MN1", "n", "N", "A", "VSS"), device("MN2", "n", "Y", "B", "N"),
             device("MP1", "p", "Y", "B", "VDD"))

# C keeps A and B on their gates, so their pads face each other
SPACE = cell(device("MN1", "n", "Y", "A", "VSS"), device("MN2", "n", "Y", "C", "VSS"),
             device("MP2", "p", "Y", "C", "VDD"), device("MP1", "p", "Y", "B", "VDD"))

END = 0.405     # gate centre to the end of its strip


def strip(row, first, last):
    return row, round(first - END, 3), round(last + END, 3)


def mirrored(devices, strips, pads, order):
    if order == 1:
        return devices, strips, pads
    axis = min(left for _, left, _ in strips) + max(right for _, _, right in strips)
    turn = {"left": "right", "right": "left"}
    return ([(name, round(axis - x, 3), turn[source]) for name, x, source in devices],
            [(row, round(axis - right, 3), round(axis - left, 3)) for row, left, right in strips],
            [(net, round(axis - x, 3)) for net, x in pads] if pads is not None else None)


def judged(tmp_path, schematic, devices, strips, order, pads=()):
    devices, strips, pads = mirrored(devices, strips, pads, order)
    path = write(tmp_path, devices, strips, 8, "case_room_1", pads=list(pads) if pads is not None else None)
    return Checker(read_placement(path), schematic, RULES).check()


def facing_case(apart):
    right = round(0.6 + apart, 3)
    return [("MN1", 0.6, "left"), ("MP1", right, "left")], [strip("n", 0.6, 0.6), strip("p", right, right)]


def reach_case(apart):
    on_a = round(0.6 + apart, 3)
    on_b = round(on_a + 0.31, 3)
    devices = [("MP1", 0.6, "left"), ("MN1", on_a, "left"), ("MN2", on_b, "left")]
    return devices, [strip("n", on_a, on_b), strip("p", 0.6, 0.6)]


def space_case(apart):
    on_b = round(1.0 + apart, 3)
    on_c = round(on_b + 0.4, 3)
    devices = [("MN1", 1.0, "left"), ("MN2", on_c, "right"), ("MP2", 0.6, "left"), ("MP1", on_b, "right")]
    return devices, [strip("n", 1.0, on_c), strip("p", 0.6, on_b)]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("apart, fault", [
    (0.395, None),
    (0.39, "facing: MN1 (A) and MP1 (B) lie 0.390 um apart in x, under the 0.395 um reach of a poly contact"),
])
def test_facing_gates_of_two_nets_keep_a_pad_reach(tmp_path, order, apart, fault):
    checker = judged(tmp_path, FACING, *facing_case(apart), order)
    assert checker.faults == ([fault] if fault else [])
    assert checker.margins["facing"] == (apart, 0.395, "MN1 and MP1")


@pytest.mark.parametrize("order, apart, fault", [
    (1, 0.5, None),
    (1, 0.495, "pad reach: no gate of A keeps room for a poly contact in the channel; the roomiest spot, "
               "x = 0.990 um, lies 0.390 um from MP1 (B), under 0.395 um"),
    (-1, 0.5, None),
    (-1, 0.495, "pad reach: no gate of A keeps room for a poly contact in the channel; the roomiest spot, "
                "x = 1.015 um, lies 0.390 um from MP1 (B), under 0.395 um"),
])
def test_pad_found_keeps_a_reach_from_a_gate_of_another_net(tmp_path, order, apart, fault):
    checker = judged(tmp_path, REACH, *reach_case(apart), order)
    assert checker.faults == ([fault] if fault else [])
    assert checker.margins["pad reach"] == (round(apart - 0.105, 3), 0.395, "the A spot and MP1")


@pytest.mark.parametrize("order, pad, fault", [
    (1, 0.805, None),
    (1, 0.81, "pad reach: the poly contact of A at x = 0.810 um lies 0.390 um from MP1 (B), under 0.395 um"),
    (-1, 0.805, None),
    (-1, 0.81, "pad reach: the poly contact of A at x = 0.990 um lies 0.390 um from MP1 (B), under 0.395 um"),
])
def test_drawn_pad_keeps_a_reach_from_a_gate_of_another_net(tmp_path, order, pad, fault):
    checker = judged(tmp_path, FACING, *facing_case(0.6), order, [("A", pad), ("B", 1.305)])
    assert checker.faults == ([fault] if fault else [])


@pytest.mark.parametrize("order, apart, fault", [
    (1, 0.48, None),
    (1, 0.475, "pad space: pads of A and B lie at most 0.475 um apart, under 0.480 um"),
    (-1, 0.48, None),
    (-1, 0.475, "pad space: pads of A and B lie at most 0.475 um apart, under 0.480 um"),
])
def test_pads_found_for_two_nets_keep_gate_space(tmp_path, order, apart, fault):
    checker = judged(tmp_path, SPACE, *space_case(apart), order)
    assert checker.faults == ([fault] if fault else [])
    if not fault:
        assert checker.margins["pad space"] == (0.48, 0.48, "the A and B pads")


@pytest.mark.parametrize("order, apart, fault", [
    (1, 0.48, None),
    (1, 0.475, "pad space: the poly contacts of A and B at x = 0.600 and 1.075 um lie 0.475 um apart, "
               "under 0.480 um"),
    (-1, 0.48, None),
    (-1, 0.475, "pad space: the poly contacts of A and B at x = 1.075 and 0.600 um lie 0.475 um apart, "
                "under 0.480 um"),
])
def test_drawn_pads_of_two_nets_keep_gate_space(tmp_path, order, apart, fault):
    checker = judged(tmp_path, FACING, *facing_case(apart), order, [("A", 0.6), ("B", round(0.6 + apart, 3))])
    assert checker.faults == ([fault] if fault else [])


@pytest.mark.parametrize("limit, fault", [
    (3, None),
    (2, "pad space: the search for one pad each of A, B, C gave up after 2 choices"),
])
def test_pad_search_stops_at_its_count(tmp_path, monkeypatch, limit, fault):
    # A and B have one spot each, and C takes its first
    monkeypatch.setattr(placement_check, "SEARCH_LIMIT", limit)
    checker = judged(tmp_path, SPACE, *space_case(0.48), 1)
    assert checker.faults == ([fault] if fault else [])


def test_pad_search_without_a_choice_fails(tmp_path):
    # Three nets with a spot each side of a fourth; every two fit, not all
    checker = judged(tmp_path, FACING, *facing_case(0.6), 1)
    assert checker.faults == []
    spots = [-96, 96]
    Room(checker, {}).pad_space({"A": [0]}, {"B": spots, "C": spots, "Y": spots})
    assert checker.faults == ["pad space: no choice of one pad each of B, C, Y keeps 0.480 um between every two"]


def test_poly_contact_of_a_net_without_a_gate_fails(tmp_path):
    checker = judged(tmp_path, FACING, *facing_case(0.6), 1, [("Y", 1.9)])
    assert checker.faults == ["poly contact at x = 1.900 um carries Y, which no gate carries"]


def test_poly_contact_outside_the_channel_is_no_pad(tmp_path):
    # A's pad is then found at its roomiest spot, 0.705 um from MP1
    path = write(tmp_path, *facing_case(0.6), 8, "case_room_1", pads=[("A", 0.81)])
    path.write_text(path.read_text().replace(f"y      = [{CHANNEL}]", "y      = [2.5]"))
    checker = Checker(read_placement(path), FACING, RULES).check()
    assert (checker.faults, checker.margins["pad reach"]) == ([], (0.705, 0.395, "the A spot and MP1"))


def test_placement_is_not_judged_for_routing(tmp_path):
    path = write(tmp_path, *facing_case(0.39), 8, "case_room_1")
    checker = Checker(read_placement(path), FACING, RULES).check()
    assert (checker.faults, checker.margins) == ([], {})


@pytest.mark.parametrize("old, new", [
    (f"y      = [{CHANNEL}]", ""),
    (f"y      = [{CHANNEL}]", f"y      = {CHANNEL}"),
    ("x      = 0.6\ny", 'x      = "centre"\ny'),
    ('net    = "A"', "net    = 1"),
])
def test_garbled_contact_fails(tmp_path, old, new):
    path = write(tmp_path, *facing_case(0.6), 8, "case_room_1", pads=[("A", 0.6)])
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(PlacementError, match="has an unreadable entry"):
        read_placement(path)


def test_routing_gate_nets_agree_with_the_placer():
    for schematic in (FACING, REACH, SPACE, read_schematic(CELL, ROOT / "schematic" / f"{CELL}.spice")):
        assert metal1_gates(schematic) == cpsat.contacted_gates(schematic)


def test_hand_layout_is_no_routable_placement():
    checker = check_file(ROOT / "tests" / "cases" / "layout" / f"{CELL}.toml", RULES)
    assert checker.faults == [
        "facing: MN1 (S) and MP2 (CLK) lie 0.310 um apart in x, under the 0.395 um reach of a poly contact",
        "facing: MN2 (X) and MP3 (CLK) lie 0.355 um apart in x, under the 0.440 um reach of a poly contact",
        "facing: MN4 (CLK) and MP4 (Y) lie 0.355 um apart in x, under the 0.440 um reach of a poly contact",
    ]


def test_first_cell_routed_by_the_synthesiser_passes(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(synth, "BUILD", tmp_path)
    assert synth.main([CELL, "--route"]) == 0
    capsys.readouterr()
    path = tmp_path / CELL / "layout.toml"
    checker = check_file(path, RULES)
    assert (checker.faults, checker.width) == ([], 9)
    assert sorted(checker.margins) == ["facing", "pad reach", "pad space"]

    # as make check runs it
    assert main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"placement_check: {path}: tightest facing ")
    assert "; pad reach " in lines[0] and "; pad space " in lines[0]
    assert lines[1] == f"placement_check: {path}: 9 sites, pass"

    # the same placement without its poly contacts, pads found by search
    placement = read_placement(path)
    placement["contacts"] = [entry for entry in placement["contacts"] if entry[1] != "GatPoly"]
    schematic = read_schematic(CELL, ROOT / "schematic" / f"{CELL}.spice")
    assert Checker(placement, schematic, RULES).check().faults == []


# ----------------------------------------------------------------------------
# Fingers of several widths
# ----------------------------------------------------------------------------
# The Euler placements of the two pair cases: MP1 of 0.84 um and MP2 of
# 0.3 um share N1, uncontacted, or the port Z, contacted. The step keeps
# exactly Gat.d from MP2, and exactly Act.c, or the contact's room, from MP1.

PAIR_ROWS = ["n = { bottom = 0.71, top = 1.13 }", "p = { bottom = 2.23, top = 3.07 }"]
PAIRS = {
    "case_pair_1": ([("n", 0.11, 1.43, [], None), ("p", 0.11, 1.35, [0.81], [0.84, 0.3])],
                    [("MN1", 0.515, "left", 0.42), ("MN2", 1.025, "right", 0.42),
                     ("MP1", 0.515, "left", 0.84), ("MP2", 0.945, "left", 0.3)]),
    "case_pair_2": ([("n", 0.11, 0.92, [], None), ("n", 1.13, 2.45, [], None),
                     ("p", 0.11, 1.46, [0.92], [0.84, 0.3])],
                    [("MN1", 0.515, "left", 0.42), ("MN2", 1.535, "left", 0.42), ("MN3", 2.045, "right", 0.42),
                     ("MP1", 0.515, "left", 0.84), ("MP2", 1.055, "left", 0.3)]),
}


def number_list(values):
    return "[" + ", ".join(f"{value:g}" for value in values) + "]"


def pair_file(tmp_path, cell, strips, devices, sites=6, contacts=(), fingers=None):
    # fingers: {device: finger name}, for entries that give one
    lines = [f'cell  = "{cell}"', f"sites = {sites}", "", "[rows]", *PAIR_ROWS]
    for row, left, right, steps, widths in strips:
        lines += ["", "[[strip]]", f'row    = "{row}"', f"left   = {left}", f"right  = {right}"]
        if steps:
            lines.append(f"steps  = {number_list(steps)}")
        if widths is not None:
            lines.append(f"widths = {number_list(widths)}")
    for name, x, source, width in devices:
        lines += ["", "[[device]]", f'name   = "{name}"']
        if fingers and name in fingers:
            lines.append(f'finger = "{fingers[name]}"')
        lines += [f"x      = {x}", f'source = "{source}"', f"width  = {width}", "length = 0.13"]
    for net, x, levels in contacts:
        lines += ["", "[[contact]]", f'net    = "{net}"', 'on     = "Activ"', f"x      = {x}",
                  f"y      = {number_list(levels)}"]
    path = tmp_path / f"{cell}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def flip(strips, devices, contacts, order):
    # The mirror image puts MP2 left of MP1
    if order == 1:
        return strips, devices, contacts
    axis = 2.56
    turn = {"left": "right", "right": "left"}
    return ([(row, round(axis - right, 3), round(axis - left, 3), [round(axis - x, 3) for x in reversed(steps)],
              None if widths is None else list(reversed(widths))) for row, left, right, steps, widths in strips],
            [(name, round(axis - x, 3), turn[source], width) for name, x, source, width in devices],
            [(net, round(axis - x, 3), levels) for net, x, levels in contacts])


def pair_check(tmp_path, cell, strips=None, devices=None, order=1, contacts=(), fingers=None):
    strips = PAIRS[cell][0] if strips is None else strips
    devices = PAIRS[cell][1] if devices is None else devices
    strips, devices, contacts = flip(strips, devices, list(contacts), order)
    path = pair_file(tmp_path, cell, strips, devices, contacts=contacts, fingers=fingers)
    schematic = read_schematic(cell, CASES / f"{cell}.spice")
    return Checker(read_placement(path), schematic, RULES).check()


def moved_step(cell, x):
    return [(row, left, right, [x] if steps else [], widths) for row, left, right, steps, widths in PAIRS[cell][0]]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("cell, margins", [
    ("case_pair_1", {"step narrow gate": 0.07, "step wide gate": 0.23}),
    ("case_pair_2", {"step narrow gate": 0.07, "step wide gate": 0.34, "step contact": 0.34}),
])
def test_pair_placements_pass(tmp_path, cell, margins, order):
    checker = pair_check(tmp_path, cell, order=order)
    assert checker.faults == []
    assert {rule: value for rule, (value, _, _) in checker.margins.items()} == margins


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("cell, step, fault", [
    ("case_pair_1", 0.81, None),
    ("case_pair_1", 0.805, "step wide gate: the step at x = {x} between {pair} leaves 0.225 um, under 0.230 um"),
    ("case_pair_1", 0.815, "step narrow gate: the step at x = {x} between {pair} leaves 0.065 um, under 0.070 um"),
    ("case_pair_2", 0.92, None),
    ("case_pair_2", 0.925, "step narrow gate: the step at x = {x} between {pair} leaves 0.065 um, under 0.070 um"),
])
def test_width_step_keeps_its_clearances(tmp_path, cell, step, fault, order):
    checker = pair_check(tmp_path, cell, moved_step(cell, step), order=order)
    x = step if order == 1 else round(2.56 - step, 3)
    pair = "MP1 and MP2" if order == 1 else "MP2 and MP1"
    assert checker.faults == ([f"row p: {fault.format(x=x, pair=pair)}"] if fault else [])


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("x, fault", [
    (0.515, None),
    (0.52, "step contact: the step at x = {step} between {pair} leaves 0.335 um, under 0.340 um"),
])
def test_width_step_keeps_room_for_its_contact(tmp_path, x, fault, order):
    devices = [(name, x if name == "MP1" else place, source, width)
               for name, place, source, width in PAIRS["case_pair_2"][1]]
    checker = pair_check(tmp_path, "case_pair_2", devices=devices, order=order)
    step = 0.92 if order == 1 else 1.64
    pair = "MP1 and MP2" if order == 1 else "MP2 and MP1"
    assert checker.faults == ([f"row p: {fault.format(step=step, pair=pair)}"] if fault else [])


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("x, levels, fault", [
    (0.77, [2.92], None),
    (0.775, [2.92], "row p: step contact: the Z contact at x = {x} lies 0.065 um past the step at x = {step} "
                    "towards its wide side, under Cnt.c 0.070 um"),
    (0.77, [2.915], "row p: the Z contact at ({x}, 2.915) leaves the narrower finger's span less Cnt.c"),
])
def test_contact_beside_a_step(tmp_path, x, levels, fault, order):
    checker = pair_check(tmp_path, "case_pair_2", order=order, contacts=[("Z", x, levels)])
    where = x if order == 1 else round(2.56 - x, 3)
    step = 0.92 if order == 1 else 1.64
    assert checker.faults == ([fault.format(x=where, step=step)] if fault else [])


def test_finger_drawn_narrower_than_its_width_fails(tmp_path):
    devices = [(name, x, source, 0.84 if name == "MP2" else width)
               for name, x, source, width in PAIRS["case_pair_1"][1]]
    assert pair_check(tmp_path, "case_pair_1", devices=devices).faults == [
        "finger MP2 is 0.84 um wide, and its diffusion is drawn 0.300 um wide",
        "device MP2 is 0.3 um wide, and its 1 finger in row p give 0.840 um"]


def test_strip_without_its_step_fails(tmp_path):
    strips = [("n", 0.11, 1.43, [], None), ("p", 0.11, 1.35, [], None)]
    assert pair_check(tmp_path, "case_pair_1", strips).faults == [
        "finger MP2 is 0.3 um wide, and its diffusion is drawn 0.840 um wide"]


@pytest.mark.parametrize("strip, fault", [
    (("p", 0.11, 1.35, [0.9], [0.84, 0.3]),
     ["row p: the gate of MP2 lies across a width step",
      "row p: the step at x = 0.9 lies between no two gates of its strip"]),
    (("p", 0.11, 1.35, [0.3, 0.81], [0.84, 0.84, 0.3]),
     ["row p: the step at x = 0.3 lies between no two gates of its strip"]),
    (("p", 0.11, 1.35, [0.81], [0.84]),
     ["row p: the strip from 0.11 to 1.35 gives 1 widths for 1 steps"]),
    (("p", 0.11, 1.35, [0.81, 0.7], [0.84, 0.3, 0.3]),
     ["row p: the strip from 0.11 to 1.35 has steps [0.81, 0.7] out of order or outside it"]),
    (("p", 0.11, 1.35, [0.81], [0.845, 0.3]),
     ["row p: the strip from 0.11 to 1.35 is 0.845 um wide in part, outside the 0.84 um of its row"]),
])
def test_garbled_step_fails(tmp_path, strip, fault):
    faults = pair_check(tmp_path, "case_pair_1", [PAIRS["case_pair_1"][0][0], strip]).faults
    assert faults[:len(fault)] == fault


@pytest.mark.parametrize("old, new", [
    ("widths = [0.84, 0.3]", 'widths = "0.84"'),
    ("steps  = [0.81]", "steps  = [true]"),
    ('name   = "MP2"', 'name   = "MP2"\nfinger = 2'),
])
def test_unreadable_step_or_finger_fails(tmp_path, old, new):
    path = pair_file(tmp_path, "case_pair_1", *PAIRS["case_pair_1"])
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(PlacementError, match="has an unreadable entry"):
        read_placement(path)


# ----------------------------------------------------------------------------
# Fingers against their device
# ----------------------------------------------------------------------------

FOLDED = [("MN1", 0.515, "left", 0.73), ("MN1", 1.025, "right", 0.73),
          ("MP1", 0.515, "left", 1.01), ("MP1", 1.025, "right", 1.01)]


def folded_check(tmp_path, names, devices=FOLDED, length=0.13):
    rows = ["n = { bottom = 0.71, top = 1.44 }", "p = { bottom = 2.06, top = 3.07 }"]
    lines = ['cell  = "case_fold_1"', "sites = 4", "", "[rows]", *rows]
    for row in ("n", "p"):
        lines += ["", "[[strip]]", f'row   = "{row}"', "left  = 0.11", "right = 1.43"]
    for (name, x, source, width), finger in zip(devices, names):
        lines += ["", "[[device]]", f'name   = "{name}"', f'finger = "{finger}"', f"x      = {x}",
                  f'source = "{source}"', f"width  = {width}", f"length = {length}"]
    path = tmp_path / "case_fold_1.toml"
    path.write_text("\n".join(lines) + "\n")
    return fold_checker(path)


def test_folded_fingers_with_their_names_pass(tmp_path):
    checker = folded_check(tmp_path, ["MN1.1", "MN1.2", "MP1.2", "MP1.1"])
    assert (checker.faults, checker.width) == ([], 4)


@pytest.mark.parametrize("names, length, fault", [
    (["MN1.1", "MN1.1", "MP1.1", "MP1.2"], 0.13, "device MN1 has fingers MN1.1, MN1.1, not MN1.1, MN1.2"),
    (["MN1.1", "MN1.3", "MP1.1", "MP1.2"], 0.13, "device MN1 has fingers MN1.1, MN1.3, not MN1.1, MN1.2"),
    (["MN1.1", "MN1.2", "MP1.1", "MP1.2"], 0.135, "finger MN1.1 is 0.135 um long, and device MN1 0.13 um"),
])
def test_folded_fingers_against_their_device(tmp_path, names, length, fault):
    assert fault in folded_check(tmp_path, names, length=length).faults


def test_table_of_a_placement_reads_as_its_file(tmp_path):
    from pexdiv.synth import euler
    from pexdiv.synth.fingers import Spacing, fold, internal_nets, rows_for
    from pexdiv.synth.placement import table, to_toml
    schematic = read_schematic("case_pair_2", CASES / "case_pair_2.spice")
    fingers = fold(schematic, RULES.grid)
    placement = euler.place("case_pair_2", rows_for(fingers), fingers, Spacing(RULES), internal_nets(schematic))
    path = tmp_path / "case_pair_2.toml"
    path.write_text(to_toml(placement, RULES.grid, "case_pair_2"))
    read = read_placement(path)
    assert {key: table(placement)[key] for key in ("strips", "rows", "sites")} == \
        {key: read[key] for key in ("strips", "rows", "sites")}
    assert sorted(table(placement)["devices"]) == sorted(read["devices"])
    assert Checker(table(placement), schematic, RULES).check().faults == []


@pytest.mark.parametrize("order", [1, -1])
def test_end_contact_on_the_narrow_side_is_no_step_contact(tmp_path, order):
    # MP2's end contact on Y lies past the narrow gate, not beside the step
    checker = pair_check(tmp_path, "case_pair_2", order=order, contacts=[("Y", 1.31, [2.92])])
    assert checker.faults == []
    assert checker.margins["step contact"] == (0.34, 0.34, "MP1 and MP2" if order == 1 else "MP2 and MP1")
