# ----------------------------------------------------------------------------
# test_synth.py: folding, both placers and the placer fault patch
# ----------------------------------------------------------------------------

import functools
import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from pexdiv import placement_check
from pexdiv.rules import RULE_TABLE, Rules, load_rules
from pexdiv.spice import Device, Schematic, read_schematic
from pexdiv.synth import __main__ as synth
from pexdiv.synth import cpsat, euler
from pexdiv.synth.fingers import (Finger, Spacing, SynthError, finger_count, fold, internal_nets,
                                  rows_for, span)
from pexdiv.synth.placement import check_complete, from_description, pack, to_toml

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "synth"
PATCH   = ROOT / "tests" / "faults" / "placer_spacing.patch"
CELL    = "pexdiv_tspc_div2_1"
CELLS   = sorted(path.stem for path in (ROOT / "layout").glob("*.toml"))
RULES   = load_rules()
GRID    = RULES.grid
SPACING = Spacing(RULES)
ROWS    = {"n": {"bottom": 0.71, "top": 1.44}, "p": {"bottom": 2.06, "top": 3.07}}


def schematic(cell=CELL, folder=ROOT / "schematic"):
    return read_schematic(cell, folder / f"{cell}.spice")


def finger(name, drain, source, row="n", length=0.13):
    return Finger(name, name.split(".")[0], row, "A", source, drain, 0.73, length)


def device(name, width, row="n", drain="Y", gate="A", source="VSS"):
    return Device(name, drain, gate, source, "VSS", row, width, 0.13)


def case(*devices, ports=("A", "Y", "VDD", "VSS")):
    return Schematic("case", list(ports), {}, {item.name: item for item in devices})


def walked(sequence):
    return [(item.name, source_right) for item, source_right in sequence]


@functools.cache
def prepared(cell):
    found = schematic(cell)
    fingers = fold(found, GRID)
    return rows_for(fingers), fingers, internal_nets(found)


@functools.cache
def placements(cell):
    rows, fingers, internal = prepared(cell)
    baseline = euler.place(cell, rows, fingers, SPACING, internal)
    return baseline, cpsat.place(cell, rows, fingers, SPACING, internal, baseline.sites + cpsat.STRETCH)


# ----------------------------------------------------------------------------
# Folding
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("width, count", [
    (0.5, 1), (0.73, 1), (0.735, 3), (0.74, 2), (1.46, 2), (2.19, 3),
])
def test_finger_count_is_the_least_on_the_grid(width, count):
    assert finger_count(width, 0.73, GRID) == count


@pytest.mark.parametrize("width, message", [
    (0.0, "no fingers for a width of 0.0 um in a row of 0.73 um"),
    (-0.5, "no fingers for a width of -0.5 um"),
    (0.003, "a width of 0.003 um splits into no equal fingers on the 0.005 um grid"),
    # 1465 nm is 5 times a prime, so no count under 293 lands on the grid
    (1.465, "a width of 1.465 um splits into no equal fingers"),
])
def test_finger_count_refuses(width, message):
    with pytest.raises(SynthError, match=message):
        finger_count(width, 0.73, GRID)


def test_fold_names_the_fingers_of_a_wide_device():
    fingers = fold(case(device("MN1", 1.46), device("MP1", 1.01, "p", source="VDD")), GRID)
    assert [(item.name, item.device, item.width) for item in fingers] == [
        ("MN1.1", "MN1", 0.73), ("MN1.2", "MN1", 0.73), ("MP1", "MP1", 1.01)]


def test_fold_keeps_the_committed_devices_whole():
    rows, fingers, _ = prepared(CELL)
    assert sorted(item.name for item in fingers) == sorted(schematic().devices)
    assert rows == ROWS


def test_rows_follow_the_finger_widths():
    fingers = [finger("MN1", "Y", "VSS"), Finger("MP1", "MP1", "p", "A", "VDD", "Y", 0.8, 0.13)]
    assert rows_for(fingers) == {"n": {"bottom": 0.71, "top": 1.44}, "p": {"bottom": 2.27, "top": 3.07}}


@pytest.mark.parametrize("widths", [(0.5, 0.73), (0.73, 0.5)])
def test_a_row_spans_its_widest_finger(widths):
    fingers = [Finger(f"MP{number}", f"MP{number}", "p", "A", "VDD", "Y", width, 0.13)
               for number, width in enumerate(widths, 1)]
    assert rows_for(fingers + [finger("MN1", "Y", "VSS")])["p"] == {"bottom": 2.34, "top": 3.07}


@pytest.mark.parametrize("row, width, found", [
    ("n", 0.42, (0.71, 1.13)),
    ("n", 0.73, (0.71, 1.44)),
    ("p", 0.3, (2.77, 3.07)),
    ("p", 1.01, (2.06, 3.07)),
])
def test_a_finger_grows_from_its_rows_outer_edge(row, width, found):
    assert span(row, width) == found


def test_an_empty_row_fails():
    with pytest.raises(SynthError, match=r"^row p holds no fingers$"):
        rows_for([finger("MN1", "Y", "VSS")])


@pytest.mark.parametrize("width, fails", [(0.3, False), (0.295, True)])
def test_a_finger_narrower_than_a_contact_fails(width, fails):
    narrow = Finger("MP1", "MP1", "p", "A", "VDD", "Y", width, 0.13)
    if fails:
        with pytest.raises(SynthError, match=r"^MP1 is 0.295 um wide, under the 0.3 um of Cnt.a and two Cnt.c"):
            SPACING.half(narrow)
    else:
        assert SPACING.half(narrow) == 13


# ----------------------------------------------------------------------------
# Spacing and internal nets
# ----------------------------------------------------------------------------

def changed(values):
    table = tomllib.loads(RULE_TABLE.read_text())
    table["rules"].update(values)
    return Rules(table)


def test_spacing_in_grid_steps():
    assert (SPACING.contact_gap, SPACING.contact, SPACING.enclosure, SPACING.gate_space,
            SPACING.activ_space, SPACING.edge, SPACING.site) == (22, 32, 14, 36, 42, 22, 96)
    assert SPACING.half(finger("MN1", "Y", "VSS")) == 13
    assert SPACING.half(finger("MP3", "Y", "VDD", "p", 0.22)) == 22


@pytest.mark.parametrize("values, contacted, end, broken, edge", [
    ({}, 76, 68, 178, 22),
    ({"Cnt.f": 0.115}, 78, 69, 180, 22),
    ({"Act.b": 0.23}, 76, 68, 182, 23),
    ({"pSD.c": 0.19}, 76, 68, 178, 24),
])
def test_spacing_follows_the_rule_table(values, contacted, end, broken, edge):
    spacing = Spacing(changed(values))
    assert (spacing.contacted(), spacing.end(), spacing.broken(), spacing.edge) == (contacted, end, broken, edge)


def test_width_step_clearances_in_grid_steps():
    assert (SPACING.step_narrow, SPACING.step_wide, SPACING.step_contact, SPACING.contact_height) == (14, 46, 14, 60)


WIDE   = Finger("MP1", "MP1", "p", "A", "VDD", "N", 0.84, 0.13)
NARROW = Finger("MP2", "MP2", "p", "B", "N", "Y", 0.3, 0.13)


@pytest.mark.parametrize("before, after, contacted, gap", [
    (WIDE, WIDE, False, 36),
    (WIDE, WIDE, True, 76),
    # Gat.d and Act.c
    (WIDE, NARROW, False, 60),
    (NARROW, WIDE, False, 60),
    # Gat.d, Cnt.c, the contact and Cnt.f
    (WIDE, NARROW, True, 82),
    (NARROW, WIDE, True, 82),
])
def test_shared_gap_follows_the_widths(before, after, contacted, gap):
    assert SPACING.shared(before, after, contacted) == gap


@pytest.mark.parametrize("values, uncontacted, contacted", [
    ({"Gat.d": 0.08}, 62, 84),
    ({"Act.c": 0.3}, 74, 82),
    ({"Act.c": 0.35}, 84, 84),
    ({"Cnt.c": 0.08}, 60, 84),
])
def test_shared_gap_follows_the_rule_table(values, uncontacted, contacted):
    spacing = Spacing(changed(values))
    assert (spacing.shared(WIDE, NARROW, False), spacing.shared(WIDE, NARROW, True)) == (uncontacted, contacted)


@pytest.mark.parametrize("before, after, step", [(WIDE, NARROW, 300 - 13 - 14), (NARROW, WIDE, 200 + 13 + 14)])
def test_step_sits_gat_d_beside_the_narrow_gate(before, after, step):
    assert SPACING.step_at(before, 200, after, 300) == step


def test_internal_nets_of_the_committed_cell():
    assert internal_nets(schematic()) == {"N1", "N2", "N3"}


@pytest.mark.parametrize("devices, ports, internal", [
    ([device("MN1", 0.73, drain="M"), device("MN2", 0.73, source="M")], (), {"M"}),
    ([device("MN1", 0.73, drain="M"), device("MN2", 0.73, source="M")], ("M",), set()),
    ([device("MN1", 0.73, drain="M"), device("MN2", 0.73, source="M"), device("MN3", 0.73, gate="M")], (), set()),
    ([device("MN1", 0.73, drain="M"), device("MN2", 0.73, source="M"), device("MN3", 0.73, drain="M")], (), set()),
])
def test_internal_nets_join_two_diffusion_terminals_only(devices, ports, internal):
    assert internal_nets(case(*devices, ports=("A", "Y", "VDD", "VSS") + ports)) == internal


# ----------------------------------------------------------------------------
# Euler walk and packing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("ends, sequence", [
    (("P", "Q"), [("MA", False), ("MB", False)]),
    (("Q", "P"), [("MB", True), ("MA", True)]),
])
def test_walk_starts_on_the_first_odd_net(ends, sequence, reverse):
    fingers = [finger("MA", "M", ends[0]), finger("MB", ends[1], "M")]
    assert walked(euler.walk(fingers[::-1] if reverse else fingers)) == sequence


def test_walk_without_an_odd_net_starts_on_the_first_net():
    fingers = [finger("MA", "M", "VSS"), finger("MB", "M", "VSS")]
    assert walked(euler.walk(fingers)) == [("MA", True), ("MB", False)]


def test_walk_breaks_where_no_finger_is_left_on_the_net():
    sequence = euler.walk([finger("MB", "R", "S"), finger("MA", "P", "Q")])
    assert walked(sequence) == [("MA", True), ("MB", True)]
    assert [item.nets(right) for item, right in sequence] == [("P", "Q"), ("R", "S")]


def test_walk_of_the_committed_rows():
    _, fingers, _ = prepared(CELL)
    for row, order in (("n", ["MN6", "MN1", "MN4", "MN5", "MN2", "MN3"]),
                       ("p", ["MP5", "MP1", "MP2", "MP4", "MP3"])):
        sequence = euler.walk([item for item in fingers if item.row == row])
        assert [item.name for item, _ in sequence] == order


def test_euler_places_the_committed_cell():
    baseline, _ = placements(CELL)
    assert (baseline.sites, baseline.width, baseline.breaks) == (8, 738, 2)
    assert baseline.strips == [("n", 22, 286), ("n", 328, 716), ("p", 22, 348), ("p", 390, 690)]
    assert [(item.finger.name, item.x) for item in baseline.row("n")][:2] == [("MN6", 103), ("MN1", 205)]


def test_euler_shares_diffusion_between_folded_fingers():
    found = schematic("case_fold_1", CASES)
    fingers = fold(found, GRID)
    placement = euler.place("case_fold_1", rows_for(fingers), fingers, SPACING, internal_nets(found))
    assert [(item.finger.name, item.x, item.source_right) for item in placement.row("n")] == [
        ("MN1.1", 103, False), ("MN1.2", 205, True)]
    assert (placement.sites, placement.width, placement.breaks) == (4, 308, 0)


@pytest.mark.parametrize("internal, flipped, pitch, breaks", [
    ({"M"}, False, 62, 0),
    (set(), False, 102, 0),
    ({"M"}, True, 204, 1),
])
def test_pack_spaces_neighbours_by_their_touching_nets(internal, flipped, pitch, breaks):
    sequences = {"n": [(finger("MA", "M", "VSS"), False), (finger("MB", "Y", "M"), flipped)],
                 "p": [(finger("MP", "Y", "VDD", "p"), False)]}
    placement = pack("case", ROWS, sequences, SPACING, internal, "test")
    first, second = placement.row("n")
    assert (second.x - first.x, placement.breaks) == (pitch, breaks)
    assert len([strip for strip in placement.strips if strip[0] == "n"]) == breaks + 1


PAIR_ROWS = {"n": {"bottom": 0.71, "top": 1.44}, "p": {"bottom": 2.23, "top": 3.07}}


@pytest.mark.parametrize("narrow_first", [False, True])
@pytest.mark.parametrize("internal, pitch", [({"N"}, 86), (set(), 108)])
def test_pack_steps_between_fingers_of_two_widths(narrow_first, internal, pitch):
    sequence = [(WIDE, False), (NARROW, False)]
    if narrow_first:
        sequence = [(NARROW, True), (WIDE, True)]
    placement = pack("case", PAIR_ROWS, {"p": sequence}, SPACING, internal, "test")
    first, second = placement.row("p")
    assert (second.x - first.x, placement.breaks) == (pitch, 0)

    # the step sits Gat.d beside the narrow gate, the strip's pieces follow
    # each finger, and a contact keeps to the wide side of the step
    (_, left, right), = placement.strips
    narrow, wide = (first, second) if narrow_first else (second, first)
    step = narrow.x + 27 if narrow_first else narrow.x - 27
    assert placement.steps() == [("p", step, 60, 168) if narrow_first else ("p", step, 168, 60)]
    pieces = [(left, step, 60), (step, right, 168)] if narrow_first else [(left, step, 168), (step, right, 60)]
    assert placement.outline("p", left, right) == pieces
    shared = [window for window in placement.windows() if window.net == "N"]
    if not internal:
        low, high = (step + 14, wide.x - 35) if narrow_first else (wide.x + 35, step - 14)
        assert [(window.left, window.right, window.bottom, window.top) for window in shared] == [
            (low, high, 568, 600)]
        assert high - low == SPACING.contact


@pytest.mark.parametrize("longer", ["n", "p"])
def test_pack_width_follows_the_longer_row(longer):
    shorter = "p" if longer == "n" else "n"
    sequences = {longer: [(finger("MA", "M", "VSS", longer), False), (finger("MB", "Y", "M", longer), False)],
                 shorter: [(finger("MC", "Y", "VSS", shorter), False)]}
    placement = pack("case", ROWS, sequences, SPACING, set(), "test")
    assert (placement.width, placement.sites) == (308, 4)


@pytest.mark.parametrize("length, width, sites", [(0.06, 192, 2), (0.07, 194, 3)])
def test_pack_rounds_up_to_whole_sites(length, width, sites):
    sequences = {row: [(finger(f"M{row}", "Y", "VSS", row, length), False)] for row in ("n", "p")}
    placement = pack("case", ROWS, sequences, SPACING, set(), "test")
    assert (placement.width, placement.sites) == (width, sites)


@pytest.mark.parametrize("sequence, held", [
    (["MA"], "MA, MP"),
    (["MA", "MA", "MB"], "MA, MA, MB, MP"),
])
def test_check_complete_refuses_a_missing_or_doubled_finger(sequence, held):
    fingers = {"MA": finger("MA", "M", "VSS"), "MB": finger("MB", "Y", "M"), "MP": finger("MP", "Y", "VDD", "p")}
    sequences = {"n": [(fingers[name], False) for name in sequence], "p": [(fingers["MP"], False)]}
    placement = pack("case", ROWS, sequences, SPACING, set(), "test")
    with pytest.raises(SynthError, match=f"case: the placement holds {held}, not every finger"):
        check_complete(placement, list(fingers.values()))


# ----------------------------------------------------------------------------
# Placement file
# ----------------------------------------------------------------------------

def test_placement_file_reads_back():
    baseline, _ = placements(CELL)
    text = to_toml(baseline, GRID, "euler placement")
    assert text.startswith("# euler placement\n\ncell  = \"pexdiv_tspc_div2_1\"\nsites = 8\n")
    back = from_description(tomllib.loads(text), prepared(CELL)[1], RULES)
    assert (back.sites, back.width, back.breaks, back.strips) == (8, 738, 2, baseline.strips)
    assert sorted((item.finger.name, item.x, item.source_right) for item in back.placed) == \
        sorted((item.finger.name, item.x, item.source_right) for item in baseline.placed)


def folded_case():
    found = schematic("case_fold_1", CASES)
    fingers = fold(found, GRID)
    return fingers, euler.place("case_fold_1", rows_for(fingers), fingers, SPACING, internal_nets(found))


def test_placement_file_gives_one_entry_a_finger():
    fingers, placement = folded_case()
    entries = tomllib.loads(to_toml(placement, GRID, "folded"))["device"]
    assert [(entry["name"], entry["finger"], entry["width"], entry["length"]) for entry in entries] == [
        ("MN1", "MN1.1", 0.73, 0.13), ("MN1", "MN1.2", 0.73, 0.13),
        ("MP1", "MP1.1", 1.01, 0.13), ("MP1", "MP1.2", 1.01, 0.13)]
    back = from_description(tomllib.loads(to_toml(placement, GRID, "folded")), fingers, RULES)
    assert sorted((item.finger.name, item.x, item.source_right) for item in back.placed) == \
        sorted((item.finger.name, item.x, item.source_right) for item in placement.placed)


def test_placement_file_without_finger_names_reads_as_before():
    fingers, placement = folded_case()
    description = tomllib.loads(to_toml(placement, GRID, "folded"))
    for entry in description["device"]:
        for key in ("finger", "width", "length"):
            del entry[key]
    back = from_description(description, fingers, RULES)
    assert sorted(item.finger.name for item in back.placed) == ["MN1.1", "MN1.2", "MP1.1", "MP1.2"]


@pytest.mark.parametrize("name, finger", [("MN1", "MN1.3"), ("MP1", "MN1.1")])
def test_placement_file_with_a_stranger_finger_fails(name, finger):
    fingers, placement = folded_case()
    description = tomllib.loads(to_toml(placement, GRID, "folded"))
    description["device"][0].update(name=name, finger=finger)
    with pytest.raises(SynthError, match=f"finger {finger} of device {name} in the description is not a finger"):
        from_description(description, fingers, RULES)


def test_placement_file_gives_the_steps_and_widths_of_a_strip():
    placement = pack("case", PAIR_ROWS, {"p": [(WIDE, False), (NARROW, False)]}, SPACING, {"N"}, "test")
    strip, = tomllib.loads(to_toml(placement, GRID, "pair"))["strip"]
    assert strip == {"row": "p", "left": 0.11, "right": 1.35, "steps": [0.81], "widths": [0.84, 0.3]}
    back = from_description(tomllib.loads(to_toml(placement, GRID, "pair")), [WIDE, NARROW], RULES)
    assert back.steps() == placement.steps()


def test_committed_description_reads_as_a_placement():
    description = tomllib.loads((ROOT / "tests" / "cases" / "layout" / f"{CELL}.toml").read_text())
    placement = from_description(description, prepared(CELL)[1], RULES)
    assert (placement.sites, placement.width, placement.breaks, len(placement.placed)) == (10, 914, 2, 11)


@pytest.mark.parametrize("name", ["MN9", "MN1"])
def test_description_with_a_device_beyond_the_schematic_fails(name):
    description = tomllib.loads((ROOT / "tests" / "cases" / "layout" / f"{CELL}.toml").read_text())
    description["device"].append({"name": name, "x": 5.0, "source": "left"})
    with pytest.raises(SynthError, match=f"device {name} of the description is not a finger of the schematic"):
        from_description(description, prepared(CELL)[1], RULES)


def test_description_without_strips_fails():
    description = tomllib.loads((ROOT / "tests" / "cases" / "layout" / f"{CELL}.toml").read_text())
    del description["strip"]
    with pytest.raises(SynthError):
        from_description(description, prepared(CELL)[1], RULES)


# ----------------------------------------------------------------------------
# CP-SAT placer
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_cpsat_is_no_wider_than_euler_and_passes_the_check(cell, tmp_path):
    baseline, solved = placements(cell)
    assert solved.sites <= baseline.sites
    for placement in (baseline, solved):
        path = tmp_path / f"{placement.method}.toml"
        path.write_text(to_toml(placement, GRID, f"{cell}: {placement.method} placement"))
        checker = placement_check.check_file(path, RULES, exact=True)
        assert (checker.faults, checker.width) == ([], placement.sites)


def test_cpsat_places_the_committed_cell():
    _, solved = placements(CELL)
    assert (solved.sites, solved.width, solved.breaks) == (8, 738, 2)
    assert solved.method == "cpsat" and solved.work.endswith(" deterministic s")


def test_cpsat_fits_a_limit_at_the_cells_width():
    rows, fingers, internal = prepared(CELL)
    assert cpsat.place(CELL, rows, fingers, SPACING, internal, 8).sites == 8


def test_cpsat_refuses_a_limit_one_site_under_the_cells_width():
    rows, fingers, internal = prepared(CELL)
    with pytest.raises(SynthError, match=rf"^{CELL}: CP-SAT placement \(width\) is infeasible$"):
        cpsat.place(CELL, rows, fingers, SPACING, internal, 7)


def test_cpsat_stops_at_its_work_limit():
    rows, fingers, internal = prepared(CELL)
    with pytest.raises(SynthError, match=rf"^{CELL}: CP-SAT placement \(width\) reached its work limit "
                                         r"of 1e-09 deterministic seconds without proving a result"):
        cpsat.place(CELL, rows, fingers, SPACING, internal, 12, limit=1e-9)


def test_model_names_its_spacing_rules():
    rows, fingers, internal = prepared(CELL)
    model = cpsat.Model(CELL, rows, fingers, SPACING, internal, 12).build()
    assert {"Cnt.f", "Gat.b", "Act.b", "edge", "crossing"} <= set(model.names)
    # one break rule for each ordered pair of fingers in a row: 6 * 5 + 5 * 4
    assert model.names.count("Act.b") == 50


# ----------------------------------------------------------------------------
# Bounds, symmetry and the Euler hint
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ends, count", [
    # one trail through a chain, two where four nets are odd, one a part
    ([("A", "B"), ("B", "C"), ("C", "D")], 1),
    ([("A", "M"), ("B", "M"), ("C", "M"), ("D", "M")], 2),
    ([("A", "B"), ("C", "D")], 2),
    ([("A", "B"), ("B", "A")], 1),
])
def test_trails_cover_a_rows_diffusion(ends, count):
    fingers = [finger(f"M{number}", drain, source) for number, (source, drain) in enumerate(ends)]
    assert cpsat.trails(fingers) == count


def test_odd_net_bound_of_the_committed_cell():
    rows, fingers, internal = prepared(CELL)
    widths = [cpsat.least_width([item for item in fingers if item.row == row], SPACING, internal)
              for row in ("n", "p")]
    # the Euler baseline reaches the bound in its wider row
    assert max(widths) == 738
    assert cpsat.Model(CELL, rows, fingers, SPACING, internal, 9).build().least == 8


def test_twins_are_the_fingers_of_a_folded_device():
    fingers, _ = folded_case()
    assert [[item.name for item in group] for group in cpsat.twins(fingers)] == [["MN1.1", "MN1.2"],
                                                                                 ["MP1.1", "MP1.2"]]


def test_twins_keep_their_name_order():
    fingers, baseline = folded_case()
    solved = cpsat.place("case_fold_1", rows_for(fingers), fingers, SPACING, set(), baseline.sites)
    for row in ("n", "p"):
        assert [item.finger.name for item in solved.row(row)] == [f"M{row.upper()}1.1", f"M{row.upper()}1.2"]
    assert solved.notes[2] == "Euler hint of 4 sites"


def test_euler_hint_is_checked_against_every_rule():
    _, solved = placements(CELL)
    assert solved.notes[2] == "Euler hint of 8 sites"
    routable_placement, _ = routable()
    # the Euler placement lets gates of two nets face each other
    assert routable_placement.notes[2] == "no hint: the Euler placement breaks a rule of the model (INFEASIBLE)"


def test_every_solve_keeps_its_work():
    _, solved = placements(CELL)
    assert [stage for stage, _, _ in solved.solves] == ["hint check", "width", "packing", "alignment"]
    assert all(status == "OPTIMAL" for _, _, status in solved.solves)
    assert solved.work == f"{sum(seconds for _, seconds, _ in solved.solves):.3f} deterministic s"


# ----------------------------------------------------------------------------
# Width steps in the CP-SAT model
# ----------------------------------------------------------------------------
# MP1 of 0.84 um and MP2 of 0.3 um share N, which is a port when contacted.
# Each case fixes the gates, the order and the step, and puts one clearance
# at its limit or one grid step under it.

def pair(contacted):
    devices = (device("MP1", 0.84, "p", drain="N", source="VDD"), device("MP2", 0.3, "p", drain="Y", gate="B",
                                                                          source="N"),
               device("MN1", 0.42), device("MN2", 0.42, gate="B"))
    return case(*devices, ports=("A", "B", "Y", "VDD", "VSS") + (("N",) if contacted else ()))


def stepped_model(contacted, narrow_first, wide_gap, narrow_gap):
    # wide_gap: wide gate centre to the step; narrow_gap: step to the
    # narrow gate centre
    found = pair(contacted)
    fingers = fold(found, GRID)
    model = cpsat.Model("case", rows_for(fingers), fingers, SPACING, internal_nets(found), 8).build()
    wide, narrow = by_name(model, "MP1"), by_name(model, "MP2")
    before, after = (narrow, wide) if narrow_first else (wide, narrow)
    step = model.steps[before]
    model.model.Add(model.shares[before, after] == 1)
    model.model.Add(model.x[before] == 200)
    if narrow_first:
        model.model.Add(step == 200 + narrow_gap)
        model.model.Add(model.x[after] == 200 + narrow_gap + wide_gap)
    else:
        model.model.Add(step == 200 + wide_gap)
        model.model.Add(model.x[after] == 200 + wide_gap + narrow_gap)
    return model


ROOM = 13 + 22 + 32 + 14     # wide gate centre to the step past a contact


@pytest.mark.parametrize("narrow_first", [False, True])
@pytest.mark.parametrize("contacted, wide_gap, narrow_gap, feasible", [
    (False, 13 + 46, 13 + 14, True),
    (False, 13 + 45, 13 + 14, False),      # step wide gate, Act.c
    (False, 13 + 46, 13 + 13, False),      # step narrow gate, Gat.d
    (True, ROOM, 13 + 14, True),
    (True, ROOM - 1, 13 + 14, False),      # step contact, Cnt.c
    (True, ROOM, 13 + 13, False),
])
def test_width_step_clearances(narrow_first, contacted, wide_gap, narrow_gap, feasible):
    model = stepped_model(contacted, narrow_first, wide_gap, narrow_gap)
    if feasible:
        assert model.solve()[1] == cpsat.cp_model.OPTIMAL
    else:
        with pytest.raises(SynthError, match=r"^case: CP-SAT placement \(width\) is infeasible$"):
            model.solve()


@pytest.mark.parametrize("contacted, found", [(False, [2, 2, 0]), (True, [2, 2, 2])])
def test_model_names_its_step_clearances(contacted, found):
    # the pair touches on N in one orientation for each order
    model = stepped_model(contacted, False, ROOM, 27)
    assert [model.names.count(name) for name in ("step narrow gate", "step wide gate", "step contact")] == found


def test_synth_refuses_a_cell_without_a_schematic(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(synth, "BUILD", tmp_path)
    assert synth.main(["pexdiv_missing_1"]) == 1
    assert "synth: pexdiv_missing_1: cannot read schematic" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


# ----------------------------------------------------------------------------
# Fault patch
# ----------------------------------------------------------------------------

def copied(folder, patched):
    # the synthesiser and the writer in a copy, patched or not
    for name in ("pexdiv", "schematic", "tech", "layout"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    if patched:
        # No fuzz, so a patch whose context has drifted fails here rather than landing elsewhere
        applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--input", str(PATCH)],
                                 cwd=folder, capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    return {**os.environ, "PYTHONPATH": str(folder)}


def drawn_copy(folder, patched):
    environment = copied(folder, patched)
    for command in (["pexdiv.synth", CELL, "--route"], ["pexdiv.layout", CELL]):
        run = subprocess.run([sys.executable, "-m", *command], cwd=folder, capture_output=True, text=True,
                             env=environment)
        assert run.returncode == 0, run.stdout + run.stderr
    return folder / "build" / "gds" / f"{CELL}.gds"


def psd_enclosure(gds):
    # pSD past the PMOS Activ at the cell's left side, in um
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    template = RULES.template

    def boxes(name):
        index = layout.find_layer(*RULES.layer(name))
        region = db.Region(top.begin_shapes_rec(index)).merged()
        return [box for box in (polygon.bbox() for polygon in region.each())]

    psd = [box for box in boxes("pSD") if box.bottom * layout.dbu >= template["psd_bottom"] - 1e-6]
    pmos = [box for box in boxes("Activ") if box.bottom * layout.dbu >= template["psd_bottom"] and
            box.top * layout.dbu <= template["psd_top"]]
    assert len(psd) == 1 and pmos
    return round((min(box.left for box in pmos) - psd[0].left) * layout.dbu, 4)


def test_placer_spacing_fault_leaves_the_pmos_short_of_psd(tmp_path):
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")
    clean = psd_enclosure(drawn_copy(tmp_path / "clean", patched=False))
    patched = psd_enclosure(drawn_copy(tmp_path / "patched", patched=True))

    # pSD.c holds unpatched, and the patch leaves a positive enclosure under it
    assert clean >= RULES["pSD.c"]
    assert 0 < patched < RULES["pSD.c"]
    assert (clean, patched) == (0.18, 0.07)

    # the patched placement routed, so the fault's build reaches DRC
    description = tomllib.loads((tmp_path / "patched" / "build" / "synth" / CELL / "layout.toml").read_text())
    assert description["strip"] and description["wire"] and description["pin"]


# ----------------------------------------------------------------------------
# Routable CP-SAT placement
# ----------------------------------------------------------------------------

FACE_CASE = case(device("MN1", 0.73), device("MP1", 0.73, "p", gate="B", source="VDD"),
                 ports=("A", "B", "Y", "VDD", "VSS"))
PADS_CASE = case(device("MN1", 0.73), device("MN2", 0.73, gate="B"), device("MP1", 0.73, "p", source="VDD"),
                 ports=("A", "B", "Y", "VDD", "VSS"))
REACH     = SPACING.pad // 2 + SPACING.gate_space + 13        # to a gate 0.13 um long


@functools.cache
def routable(cell=CELL):
    return synth.place_routable(cell, RULES)


def routable_model(found, *extra):
    # extra: functions of the built model that add constraints
    fingers = fold(found, GRID)
    model = cpsat.Model("case", rows_for(fingers), fingers, SPACING, internal_nets(found), 6,
                        routable=cpsat.contacted_gates(found)).build()
    for add in extra:
        add(model)
    return model


def by_name(model, name):
    return next(item for item in model.fingers if item.name == name)


def test_contacted_gates_of_the_committed_cell():
    assert cpsat.contacted_gates(schematic()) == {"CLK", "S", "X", "Y"}


@pytest.mark.parametrize("devices, ports, contacted", [
    ([device("MN1", 0.73, gate="G")], (), set()),
    ([device("MN1", 0.73, gate="G")], ("G",), {"G"}),
    ([device("MN1", 0.73, gate="G"), device("MN2", 0.73, drain="G", gate="G")], (), {"G"}),
    ([device("MN1", 0.73, gate="VSS")], (), set()),
])
def test_contacted_gates_are_those_with_diffusion_or_a_pin(devices, ports, contacted):
    assert cpsat.contacted_gates(case(*devices, ports=("A", "Y", "VDD", "VSS") + ports)) == contacted


def test_routable_placement_of_the_committed_cell(tmp_path):
    solved, baseline = routable()
    assert (solved.sites, solved.width, solved.breaks) == (9, 788, 2)
    assert baseline.sites < solved.sites <= baseline.sites + cpsat.ROUTE_STRETCH
    path = tmp_path / "routable.toml"
    path.write_text(to_toml(solved, GRID, f"{CELL}: routable placement"))
    checker = placement_check.check_file(path, RULES, exact=True)
    assert (checker.faults, checker.width) == ([], 9)


def test_routable_gates_of_two_nets_face_no_nearer_than_a_pad_reach():
    solved, _ = routable()
    margins = []
    for bottom in solved.row("n"):
        for top in solved.row("p"):
            if bottom.finger.gate != top.finger.gate:
                reach = max(SPACING.pad // 2 + SPACING.gate_space + SPACING.half(item.finger)
                            for item in (bottom, top))
                margins.append(abs(top.x - bottom.x) - reach)
    assert min(margins) == 0


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("apart, feasible", [(REACH - 1, False), (REACH, True)])
def test_facing_gates_of_two_nets_keep_a_pad_reach(sign, apart, feasible):
    def fix(model):
        model.model.Add(sign * (model.x[by_name(model, "MP1")] - model.x[by_name(model, "MN1")]) == apart)
    model = routable_model(FACE_CASE, fix)
    if feasible:
        assert model.solve()[1] == cpsat.cp_model.OPTIMAL
    else:
        with pytest.raises(SynthError, match=r"^case: CP-SAT placement \(width\) is infeasible$"):
            model.solve()


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("apart, feasible", [(REACH - 1, False), (REACH, True)])
def test_pad_keeps_a_reach_from_a_gate_of_another_net(sign, apart, feasible):
    def fix(model):
        model.model.Add(sign * (model.x[by_name(model, "MP1")] - model.pads["A"]) == apart)
    model = routable_model(FACE_CASE, fix)
    if feasible:
        assert model.solve()[1] == cpsat.cp_model.OPTIMAL
    else:
        with pytest.raises(SynthError, match=r"\(width\) is infeasible$"):
            model.solve()


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("apart, feasible", [(SPACING.pad + SPACING.gate_space - 1, False),
                                             (SPACING.pad + SPACING.gate_space, True)])
def test_pads_of_two_nets_keep_gate_space(sign, apart, feasible):
    def fix(model):
        model.model.Add(sign * (model.pads["B"] - model.pads["A"]) == apart)
    model = routable_model(PADS_CASE, fix)
    if feasible:
        assert model.solve()[1] == cpsat.cp_model.OPTIMAL
    else:
        with pytest.raises(SynthError, match=r"\(width\) is infeasible$"):
            model.solve()


def test_routable_model_names_its_rules():
    model = routable_model(FACE_CASE)
    # Each rule holds on one side or the other, so it counts twice: one
    # facing pair, a reach from each pad to the other net's gate, and one
    # space between the two pads
    assert [model.names.count(name) for name in ("facing", "pad reach", "pad space")] == [2, 4, 2]


@pytest.mark.parametrize("stretch, sites", [(0, None), (1, 9)])
def test_routable_placement_keeps_within_its_stretch(monkeypatch, stretch, sites):
    monkeypatch.setattr(cpsat, "ROUTE_STRETCH", stretch)
    if sites is None:
        with pytest.raises(SynthError, match=rf"^{CELL}: CP-SAT placement \(width\) is infeasible$"):
            synth.place_routable(CELL, RULES)
    else:
        assert synth.place_routable(CELL, RULES)[0].sites == sites


# ----------------------------------------------------------------------------
# Cells of the central cells' size
# ----------------------------------------------------------------------------
# Trial schematics of the central cells' size, placed by both placers, plain
# and routable. Every CP-SAT solve must prove within half its limit. A case
# that does not is kept as a listed miss with the solver's message.

CENTRAL = ["case_tspc_div2r_1", "case_tgms_div2r_1", "case_tspc_pre23_1", "case_tspc_pre45_1"]
LIMIT   = "CP-SAT placement (width) reached its work limit of 30 deterministic seconds without proving a result"
MISSES  = {
    # the routable model finds no placement, or none it proves, within the
    # limit; at the odd-net bound of 17 and 18 sites the routable models of
    # these two are still undecided after 600 deterministic seconds
    ("case_tgms_div2r_1", True): f"{LIMIT} (FEASIBLE)",
    ("case_tspc_pre23_1", True): f"{LIMIT} (FEASIBLE)",
    ("case_tspc_pre45_1", True): f"{LIMIT} (UNKNOWN)",
}


def central_cases():
    found = []
    for cell in CENTRAL:
        for kept in (False, True):
            marks = []
            if (cell, kept) in MISSES:
                marks = [pytest.mark.xfail(strict=True, raises=SynthError,
                                           reason=f"listed miss: {cell}: {MISSES[cell, kept]}")]
            found.append(pytest.param(cell, kept, marks=marks, id=f"{cell}-{'routable' if kept else 'plain'}"))
    return found


@functools.cache
def central(cell, routable_placement):
    found = schematic(cell, CASES)
    fingers = fold(found, GRID)
    rows, internal = rows_for(fingers), internal_nets(found)
    baseline = euler.place(cell, rows, fingers, SPACING, internal)
    stretch = cpsat.ROUTE_STRETCH if routable_placement else cpsat.STRETCH
    gates = cpsat.contacted_gates(found) if routable_placement else None
    try:
        solved = cpsat.place(cell, rows, fingers, SPACING, internal, baseline.sites + stretch, routable=gates)
    except SynthError as error:
        return found, baseline, error
    return found, baseline, solved


def proven(cell, routable_placement):
    # A listed miss must fail as its list says, or the test fails outright
    found, baseline, solved = central(cell, routable_placement)
    if isinstance(solved, SynthError):
        listed = MISSES.get((cell, routable_placement))
        assert listed is None or str(solved) == f"{cell}: {listed}", str(solved)
        raise solved
    return found, baseline, solved


@pytest.mark.parametrize("cell, routable_placement", central_cases())
def test_central_cell_proves_within_half_its_limit(cell, routable_placement):
    _, _, solved = proven(cell, routable_placement)
    limits = {"hint check": cpsat.HINT_LIMIT}
    for stage, seconds, status in solved.solves:
        assert status in ("OPTIMAL", "INFEASIBLE") if stage == "hint check" else status == "OPTIMAL"
        assert seconds <= limits.get(stage, cpsat.WORK_LIMIT) / 2, f"{cell} {stage}: {seconds:.3f} s"


@pytest.mark.parametrize("cell, routable_placement", central_cases())
def test_central_cell_passes_the_check_with_both_placers(cell, routable_placement, tmp_path):
    found, baseline, solved = proven(cell, routable_placement)
    if not routable_placement:
        assert solved.sites <= baseline.sites
    for placement in (baseline, solved):
        path = tmp_path / f"{placement.method}.toml"
        path.write_text(to_toml(placement, GRID, f"{cell}: {placement.method} placement"))
        checker = placement_check.Checker(placement_check.read_placement(path), found, RULES,
                                          routed=routable_placement and placement is solved).check()
        assert (checker.faults, checker.width) == ([], placement.sites)


def test_placer_spacing_patch_proves_within_half_its_limit(tmp_path):
    # the fault's build places the first cell as the patched synthesiser does
    environment = copied(tmp_path, patched=True)
    script = ("import json\n"
              "from pexdiv.rules import load_rules\n"
              "from pexdiv.synth import __main__ as synth\n"
              f"rules = load_rules()\n"
              f"_, plain = synth.place('{CELL}', rules)\n"
              f"kept, _ = synth.place_routable('{CELL}', rules)\n"
              "print(json.dumps([plain.solves, kept.solves]))\n")
    run = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
                         env=environment)
    assert run.returncode == 0, run.stderr
    plain, kept = json.loads(run.stdout)
    for stage, seconds, _ in plain + kept:
        limit = cpsat.HINT_LIMIT if stage == "hint check" else cpsat.WORK_LIMIT
        assert seconds <= limit / 2, f"{stage}: {seconds:.3f} s"


# ----------------------------------------------------------------------------
# The pair of unequal widths
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, contacted", [("case_pair_1", False), ("case_pair_2", True)])
@pytest.mark.parametrize("method", ["euler", "cpsat"])
def test_pair_of_two_widths_is_placed_checked_and_drawn(cell, contacted, method, tmp_path):
    import klayout.db as db
    from pexdiv.layout import write_layout
    found = schematic(cell, CASES)
    fingers = fold(found, GRID)
    rows, internal = rows_for(fingers), internal_nets(found)
    baseline = euler.place(cell, rows, fingers, SPACING, internal)
    placement = baseline if method == "euler" else cpsat.place(cell, rows, fingers, SPACING, internal,
                                                                baseline.sites + cpsat.STRETCH)

    # MP1 and MP2 share their node across one step; the Euler baseline
    # packs them at the least gap, CP-SAT may align them further apart
    wide, narrow = (next(item for item in placement.placed if item.finger.name == name) for name in ("MP1", "MP2"))
    step, = placement.steps()
    gap = abs(narrow.x - wide.x) - 26
    least = SPACING.shared(wide.finger, narrow.finger, contacted)
    assert (step.row, gap == least if method == "euler" else gap >= least) == ("p", True)
    assert abs(step.x - narrow.x) == 13 + SPACING.step_narrow

    # the check passes, with a pin on a Metal2 track for each port
    path = tmp_path / f"{cell}.toml"
    ports = [port for port in found.ports if port not in ("VDD", "VSS")]
    pins = "".join(f'\n[[pin]]\nnet = "{port}"\nbox = [{0.48 * number - 0.145:.3f}, 1.6, '
                   f'{0.48 * number + 0.145:.3f}, 1.9]\n' for number, port in enumerate(ports, 1))
    path.write_text(to_toml(placement, GRID, f"{cell}: {method} placement") + pins)
    checker = placement_check.Checker(placement_check.read_placement(path), found, RULES, routed=False).check()
    assert (checker.faults, checker.width) == ([], placement.sites)

    # the drawn PMOS diffusion is each finger's own span, stepping between
    layout = db.Layout()
    layout.read(str(write_layout(cell, path, CASES / f"{cell}.spice", tmp_path / f"{cell}.gds", RULES)))
    activ = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*RULES.layer("Activ")))).merged()
    pmos = [polygon for polygon in activ.each() if polygon.bbox().bottom > 2000 and polygon.bbox().top < 3500]
    steps = 5 * step.x
    outline = db.Region(pmos[0])
    for item in (wide, narrow):
        bottom, top = placement.span("p", SPACING.width(item.finger))
        probe = db.Box(5 * item.x - 10, 5 * bottom, 5 * item.x + 10, 5 * top)
        assert (db.Region(probe) - outline).is_empty()
        assert (db.Region(db.Box(5 * item.x - 10, 5 * bottom - 10, 5 * item.x + 10, 5 * bottom)) & outline).is_empty()
    assert len(pmos) == 1 and pmos[0].num_points() == 6 and any(point.x == steps for point in pmos[0].each_point_hull())
