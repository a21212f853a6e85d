# ----------------------------------------------------------------------------
# test_tile.py: tile generator and its OpenSTA report reader
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from pexdiv import tile, tile_timing
from pexdiv.tile import TileError, chain, missing, row_cells, verilog
from pexdiv.tile_timing import (Check, TimingError, failing, instances, judge, natural, parse, read_misses,
                                 sort_out, worst)

ROOT     = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "tile"
CASES    = "tests/cases/tile/{cell}.spice"
CELL     = "pexdiv_tspc_div2_1"
TYP      = "typ_1p20V_25C"
SLOW     = "slow_1p08V_125C"
RING_NS  = 0.767888      # build/ring/period.txt of the run behind the fixtures


def config(tmp_path, text):
    path = tmp_path / "pexdiv.toml"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

def test_committed_block_is_the_generators():
    assert tile.VERILOG.read_text() == verilog(*row_cells())


def test_committed_block_uses_every_configured_cell():
    cells, _ = row_cells()
    assert missing(cells, tile.VERILOG.read_text()) == []


def test_a_configured_cell_absent_from_the_block_is_found():
    text = tile.VERILOG.read_text()
    assert missing([CELL, "pexdiv_missing_1"], text) == ["pexdiv_missing_1"]
    stripped = "\n".join(line for line in text.splitlines() if not line.startswith(f"\t{CELL} "))
    assert missing([CELL], stripped) == [CELL]


@pytest.mark.parametrize("cells, expected", [
    (["a"], ["a"] * 8),
    (["a", "b"], ["a", "b"] * 4),
    ([f"c{n}" for n in range(9)], [f"c{n}" for n in range(9)]),
])
def test_chain_holds_each_cell_and_at_least_eight_stages(cells, expected):
    assert chain(cells) == expected


def test_cells_added_by_cell_tables_join_and_blocks_stay_out(tmp_path):
    path = config(tmp_path, '[library]\ncells = ["a"]\n[[cell]]\nname = "b"\n[[cell]]\nname = "c"\nrow = false\n'
                            '[[cell]]\nname = "a"\nstart = {S = "vdd"}\n')
    assert row_cells(path) == (["a", "b"], "schematic/{cell}.spice")


@pytest.mark.parametrize("text, message", [
    ("[library\n", "is not valid TOML"),
    ("name = 'x'\n", "has no \\[library\\] cells list"),
    ("[library]\ncells = []\n", "names no row cell"),
])
def test_garbled_configuration_fails(tmp_path, text, message):
    with pytest.raises(TileError, match=message):
        row_cells(config(tmp_path, text))


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(TileError, match="cannot read"):
        row_cells(tmp_path / "absent.toml")


def test_cell_without_clk_and_q_cannot_be_a_stage():
    with pytest.raises(TileError, match="case_inv_1: a ripple stage needs input CLK and output Q"):
        verilog(["case_inv_1"], "tests/cases/synth/{cell}.spice")


def test_other_inputs_become_ports_and_other_outputs_stay_open():
    text = verilog(["case_div_reset_1"], CASES)
    assert "module tile (ring_clk, read_clk, rst_n, stage_0_r, stage_1_r," in text
    assert "\tcase_div_reset_1 stage_0 (.CLK(ring_buffered), .Q(stage[0]), .QN(), .R(stage_0_r));" in text


def test_missing_schematic_fails():
    with pytest.raises(TileError, match="pexdiv_missing_1: cannot read schematic"):
        verilog(["pexdiv_missing_1"], CASES)


# ----------------------------------------------------------------------------
# OpenSTA report
# ----------------------------------------------------------------------------

def fixture(corner=TYP):
    return (FIXTURES / f"{corner}.openroad.txt").read_text()


def limits(**changes):
    # the Liberty limits of the run behind the fixtures, in seconds
    found = {"min_period": 0.904969e-9, "max_transition": 0.269991e-9, "max_capacitance": 20e-15}
    found.update(changes)
    return {CELL: found}


def given():
    return instances(tile.VERILOG.read_text())


def test_fixture_parses_whole():
    found = parse(fixture(), "fixture")
    assert found["slack"] == {"max": 7.5592, "min": 2.2009}
    assert [check.pin for check in found["min_period"]] == [f"stage_{n}/CLK" for n in range(8)]
    assert found["instances"] == {f"stage_{n}": CELL for n in range(8)}


def test_fixture_agrees_with_hand_figures():
    periods, slews = judge(TYP, parse(fixture(), "fixture"), given(), RING_NS, limits())
    assert len(periods) == 8 and len(slews) == 16
    stage_zero = next(check for check in periods if check.pin == "stage_0/CLK")
    assert (stage_zero.limit, stage_zero.value, stage_zero.met) == (0.5119, 0.905, False)


@pytest.mark.parametrize("ring_ns, message", [
    (2 * RING_NS, "stage_0/CLK period 0.5119 ns, by hand 1.0239 ns"),
    (RING_NS / 2, "stage_0/CLK period 0.5119 ns, by hand 0.2560 ns"),
])
def test_a_clock_off_by_two_fails(ring_ns, message):
    with pytest.raises(TimingError, match=message):
        judge(TYP, parse(fixture(), "fixture"), given(), ring_ns, limits())


def test_a_min_period_unlike_the_liberty_fails():
    with pytest.raises(TimingError, match="stage_0/CLK min period 0.9050 ns, by hand 0.4525 ns"):
        judge(TYP, parse(fixture(), "fixture"), given(), RING_NS, limits(min_period=0.4525e-9))


def test_a_slew_limit_unlike_the_liberty_fails():
    with pytest.raises(TimingError, match="max slew limit 0.2700 ns, Liberty's max_transition 0.1350 ns"):
        judge(TYP, parse(fixture(), "fixture"), given(), RING_NS, limits(max_transition=0.135e-9))


def test_a_lost_or_added_instance_fails():
    found = parse(fixture(), "fixture")
    more = dict(given(), stage_8=CELL)
    with pytest.raises(TimingError, match="does not keep the library's instances"):
        judge(TYP, found, more, RING_NS, limits())
    fewer = {name: master for name, master in given().items() if name != "stage_7"}
    with pytest.raises(TimingError, match="does not keep the library's instances"):
        judge(TYP, found, fewer, RING_NS, limits())


@pytest.mark.parametrize("old, new, message", [
    ("stage_3/CLK                             4.0952", "stage_3/CLK   four", "unparsed line in section min_period"),
    ("worst slack min 2.2009\n", "", "worst slack is not given for both max and min"),
    ("section max_slew\n", "", "no section max_slew"),
    ("section end\n", "", "no section end"),
    ("section instances\n", "[ERROR STA-0562] report failed\n", "ERROR STA-0562"),
])
def test_garbled_report_fails(old, new, message):
    text = fixture()
    assert old in text
    with pytest.raises(TimingError, match=message):
        parse(text.replace(old, new, 1), "fixture")


def test_empty_report_fails():
    with pytest.raises(TimingError, match="no section"):
        parse("", "empty")


@pytest.mark.parametrize("slacks, expected", [((0.24, 0.22), "stage_1/CLK"), ((0.22, 0.24), "stage_0/CLK"),
                                               ((0.23, 0.23), "stage_0/CLK")])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_least_slack_in_either_order(slacks, expected, order):
    checks = [Check("stage_0/CLK", 0.27, 0.27 - slacks[0], slacks[0], True),
              Check("stage_1/CLK", 0.27, 0.27 - slacks[1], slacks[1], True)]
    assert worst(checks[::order]).pin == expected


def test_worst_of_nothing_fails():
    with pytest.raises(TimingError, match="no check on a library cell"):
        worst([])


@pytest.mark.parametrize("order", [1, -1])
def test_pins_sort_by_stage_number_in_either_order(order):
    pins = ["stage_1/CLK", "stage_9/CLK", "stage_10/CLK"]
    assert sorted(pins[::order], key=natural) == pins
    checks = [Check(pin, 1.0, 2.0, -1.0, False) for pin in pins[::order]]
    report = {"min_period": checks, "max_slew": []}
    assert [check.pin for _, _, check in failing({TYP: (report, [], [])})] == pins


@pytest.mark.parametrize("slack, met, fails", [(0.0, True, False), (-0.0001, False, True)])
def test_a_check_just_past_its_limit_fails(slack, met, fails):
    period = {"min_period": [Check("stage_1/CLK", 0.905 + slack, 0.905, slack, met)], "max_slew": []}
    slew = {"min_period": [], "max_slew": [Check("stage_1/CLK", 0.27, 0.27 - slack, slack, met)]}
    assert bool(failing({TYP: (period, [], [])})) == fails
    assert bool(failing({TYP: (slew, [], [])})) == fails


def test_a_missing_routed_block_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tile_timing, "RESULTS", tmp_path)
    monkeypatch.setattr(tile_timing, "WORK", tmp_path / "timing")
    with pytest.raises(TimingError, match=f"openroad exited 1 for {TYP}"):
        tile_timing.run(TYP)


def test_a_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(tile_timing, "WORK", tmp_path / "timing")
    with pytest.raises(TimingError, match="cannot run openroad"):
        tile_timing.run(TYP)


# ----------------------------------------------------------------------------
# Hand figures and their tolerances
# ----------------------------------------------------------------------------

def judged(old=None, new=None, **changes):
    text = fixture()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    return judge(TYP, parse(text, "fixture"), given(), RING_NS, limits(**changes))


STAGE_2 = "stage_2/CLK                             2.0476    0.9050    1.1426 (MET)"
STAGE_3 = "stage_3/CLK                             4.0952    0.9050    3.1902 (MET)\n"
STAGE_7 = "stage_7/CLK                            65.5232    0.9050   64.6182 (MET)"


# The hand period of stage 7 is 65.5264 ns, where RELATIVE allows 0.0131 ns
@pytest.mark.parametrize("period, passes", [("65.5139", True), ("65.5128", False),
                                            ("65.5389", True), ("65.5400", False)])
def test_a_long_period_just_past_the_relative_tolerance_fails(period, passes):
    row = STAGE_7.replace("65.5232", period)
    if passes:
        judged(STAGE_7, row)
    else:
        with pytest.raises(TimingError, match=f"stage_7/CLK period {period} ns, by hand 65.5264 ns"):
            judged(STAGE_7, row)


@pytest.mark.parametrize("minimum, passes", [(0.90549, True), (0.90551, False), (0.90449, False)])
def test_a_min_period_just_past_the_tolerance_fails(minimum, passes):
    if passes:
        judged(min_period=minimum * 1e-9)
    else:
        with pytest.raises(TimingError, match=f"stage_0/CLK min period 0.9050 ns, by hand {minimum:.4f} ns"):
            judged(min_period=minimum * 1e-9)


@pytest.mark.parametrize("slack, passes", [("1.1430", True), ("1.1433", False), ("1.1420", False)])
def test_a_slack_just_past_the_tolerance_fails(slack, passes):
    row = STAGE_2.replace("1.1426", slack)
    if passes:
        judged(STAGE_2, row)
    else:
        with pytest.raises(TimingError, match=f"stage_2/CLK slack {slack} ns, by hand 1.1427 ns"):
            judged(STAGE_2, row)


@pytest.mark.parametrize("transition, passes", [(0.27049, True), (0.26951, True), (0.27051, False),
                                                (0.26949, False)])
def test_a_slew_limit_just_past_the_tolerance_fails(transition, passes):
    if passes:
        judged(max_transition=transition * 1e-9)
    else:
        with pytest.raises(TimingError, match=f"max slew limit 0.2700 ns, Liberty's max_transition "
                                              f"{transition:.4f} ns"):
            judged(max_transition=transition * 1e-9)


def test_a_library_clk_pin_without_a_min_period_check_fails():
    with pytest.raises(TimingError, match=r"not on every library CLK pin .*'stage_3/CLK'"):
        judged(STAGE_3, "")


def test_a_library_cell_outside_the_ripple_chain_fails():
    text = fixture().replace("stage_7", "spare_7")
    names = {name.replace("stage_7", "spare_7"): master for name, master in given().items()}
    with pytest.raises(TimingError, match="spare_7/CLK is not the CLK pin of a ripple stage"):
        judge(TYP, parse(text, "fixture"), names, RING_NS, limits())


def test_an_unknown_report_section_fails():
    text = fixture().replace("section max_slew", "section nokit", 1)
    with pytest.raises(TimingError, match="unknown section 'nokit'"):
        parse(text, "fixture")


# ----------------------------------------------------------------------------
# Known misses
# ----------------------------------------------------------------------------

MISSES = tile_timing.MISSES
REASON = "The case list gives this reason."


def entry(corner=TYP, pin="stage_0/CLK", check="min period", reason=REASON):
    return f'[[miss]]\ncorner = "{corner}"\npin    = "{pin}"\ncheck  = "{check}"\nreason = "{reason}"\n'


def listing(tmp_path, text):
    path = tmp_path / "misses.toml"
    path.write_text(text)
    return path


def results(typ=None, slow=None):
    # Both fixtures judged as main judges them, each with an optional edit
    found = {}
    for corner, change in ((TYP, typ), (SLOW, slow)):
        text = fixture(corner)
        if change:
            assert change[0] in text
            text = text.replace(*change, 1)
        report = parse(text, "fixture")
        found[corner] = (report, *judge(corner, report, given(), RING_NS, limits()))
    return found


def test_committed_list_reads_and_matches_the_fixtures():
    listed = read_misses(MISSES)
    assert {(miss.corner, miss.pin, miss.check) for miss in listed} == {
        (TYP, "stage_0/CLK", "min period"), (SLOW, "stage_0/CLK", "min period")}
    known, problems = sort_out(results(), listed, MISSES)
    assert problems == [] and [miss.corner for miss, _ in known] == [TYP, SLOW]


def test_committed_report_prints_the_lists_reasons():
    report = tile_timing.REPORT.read_text()
    section = report[report.index("4. Misses"):]
    for miss in read_misses(MISSES):
        assert miss.reason in section
        assert f"- {miss.corner}, {miss.pin}: " in section


def test_an_unlisted_miss_fails(tmp_path):
    listed = read_misses(listing(tmp_path, entry(TYP)))
    _, problems = sort_out(results(), listed, "case.toml")
    assert problems == [f"not a listed miss of case.toml, {SLOW}, stage_0/CLK: min period 0.9050 ns against "
                        f"a clock period of 0.5119 ns, slack -0.3931 ns"]


def test_an_unlisted_slew_violation_on_a_library_pin_fails():
    row = "stage_7/Q                               0.5000    0.0253    0.4747 (MET)"
    _, problems = sort_out(results(typ=(row, row.replace("0.0253    0.4747 (MET)", "0.5100   -0.0100 (VIOLATED)"))),
                           read_misses(MISSES), "case.toml")
    assert problems == [f"not a listed miss of case.toml, {TYP}, stage_7/Q: slew 0.5100 ns against a "
                        f"max_transition of 0.5000 ns, slack -0.0100 ns"]


def test_an_unlisted_violation_outside_the_library_fails():
    row = "input1/A                                2.5074    0.0002    2.5072 (MET)"
    _, problems = sort_out(results(slow=(row, row.replace("0.0002    2.5072 (MET)", "2.6000   -0.0926 (VIOLATED)"))),
                           read_misses(MISSES), "case.toml")
    assert len(problems) == 1 and f"{SLOW}, input1/A: slew 2.6000 ns" in problems[0]


@pytest.mark.parametrize("name, kind", [("max", "setup"), ("min", "hold")])
def test_negative_worst_slack_fails(name, kind):
    old = {"max": "worst slack max 7.5592", "min": "worst slack min 2.2009"}[name]
    _, problems = sort_out(results(typ=(old, f"worst slack {name} -0.0100")), read_misses(MISSES), "case.toml")
    assert problems == [f"{TYP}: worst {kind} slack -0.0100 ns is negative"]


def test_a_listed_miss_that_passes_is_stale(tmp_path):
    text = entry(TYP) + entry(SLOW) + entry(SLOW, "stage_1/CLK") + entry(TYP, "stage_0/CLK", "max slew")
    _, problems = sort_out(results(), read_misses(listing(tmp_path, text)), "case.toml")
    assert problems == [f"stale miss of case.toml, {SLOW}, stage_1/CLK: min period does not fail",
                        f"stale miss of case.toml, {TYP}, stage_0/CLK: max slew does not fail"]


def test_an_empty_list_leaves_every_miss_unlisted(tmp_path):
    _, problems = sort_out(results(), read_misses(listing(tmp_path, "")), "case.toml")
    assert len(problems) == 2 and all(text.startswith("not a listed miss") for text in problems)


@pytest.mark.parametrize("text, message", [
    ("[[miss]\n", "is not valid TOML"),
    ("misses = []\n", "unknown key misses"),
    ("miss = 1\n", "miss is not an array of tables"),
    ("miss = [1]\n", "miss 1 does not give exactly corner, pin, check, reason"),
    (entry().replace('reason = "The case list gives this reason."\n', ""), "miss 1 does not give exactly"),
    (entry() + 'slack = "-0.4366"\n', "miss 1 does not give exactly"),
    (entry(pin=" "), "miss 1 has an empty or non-text field"),
    (entry().replace('"typ_1p20V_25C"', "1"), "miss 1 has an empty or non-text field"),
    (entry(corner="nokit"), "miss 1 names corner nokit, not one of typ_1p20V_25C, slow_1p08V_125C"),
    (entry(check="setup"), "miss 1 names check setup, not one of min period, max slew"),
    (entry() + entry(reason="Another reason."), "miss 2 lists typ_1p20V_25C, stage_0/CLK, min period again"),
])
def test_garbled_list_fails(tmp_path, text, message):
    with pytest.raises(TimingError, match=message):
        read_misses(listing(tmp_path, text))


def test_missing_list_fails(tmp_path):
    with pytest.raises(TimingError, match="cannot read .*absent.toml"):
        read_misses(tmp_path / "absent.toml")


def test_list_reasons_are_read_with_their_lines_joined(tmp_path):
    text = entry().replace(f'"{REASON}"', '"""\nThe case list \\\n   gives this\nreason."""')
    assert tomllib.loads(text)["miss"][0]["reason"] != REASON
    assert read_misses(listing(tmp_path, text))[0].reason == REASON


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@pytest.fixture
def stubbed(tmp_path, monkeypatch):
    # OpenSTA's output from the fixtures, with edits by corner
    edits = {}

    def run(corner):
        text = fixture(corner)
        if corner in edits:
            assert edits[corner][0] in text
            text = text.replace(*edits[corner], 1)
        return text, f"{corner}.log"

    monkeypatch.setattr(tile_timing, "run", run)
    monkeypatch.setattr(tile_timing, "read_period", lambda: RING_NS)
    monkeypatch.setattr(tile_timing, "written_limits", lambda master, corner: limits()[master])
    return edits


def timing(tmp_path, misses=MISSES):
    out = tmp_path / "timing.rst"
    return tile_timing.main(["--run", "a case run", "--out", str(out), "--misses", str(misses)]), out


def test_committed_list_passes_the_fixtures(tmp_path, stubbed, capsys):
    status, out = timing(tmp_path)
    assert status == 0
    printed = capsys.readouterr().out
    assert printed.count("tile-timing: listed miss") == 2
    text = out.read_text()
    section = text[text.index("4. Misses"):]
    for miss in read_misses(MISSES):
        assert section.count(miss.reason) == 1
    assert f"- {TYP}, stage_0/CLK: min period 0.9050 ns against a clock period of 0.5119 ns" in section


def test_report_takes_each_reason_from_the_list(tmp_path, stubbed):
    path = listing(tmp_path, entry(TYP) + entry(SLOW, reason="The slow corner's own reason."))
    status, out = timing(tmp_path, path)
    section = out.read_text()
    section = section[section.index("4. Misses"):]
    assert status == 0 and read_misses(MISSES)[0].reason not in section
    assert section.index(f"- {TYP}") < section.index(REASON) < section.index(f"- {SLOW}") \
        < section.index("The slow corner's own reason.")


def test_report_without_misses_says_so():
    text = tile_timing.document(results(), RING_NS, "a case run", [])
    assert text.endswith("4. Misses\n---------\n\nNo minimum period or max_transition check fails in the block.\n")


def test_a_check_marked_met_with_negative_slack_fails_the_command(tmp_path, stubbed, capsys):
    edit = ("-0.3931 (VIOLATED)", "-0.3931 (MET)")
    stubbed.update({TYP: edit, SLOW: edit})
    status, out = timing(tmp_path, listing(tmp_path, ""))
    assert status == 1 and not out.exists()
    assert capsys.readouterr().err.count("not a listed miss") == 2


@pytest.mark.parametrize("corner, row", [
    (TYP, "stage_7/Q                               0.5000    0.0253    0.4747 (MET)"),
    (SLOW, "stage_7/Q                               0.5000    0.0391    0.4609 (MET)"),
])
def test_an_unlisted_miss_fails_the_command_and_writes_no_report(tmp_path, stubbed, capsys, corner, row):
    stubbed[corner] = (row, row[:40] + "0.5000    0.5100   -0.0100 (VIOLATED)")
    status, out = timing(tmp_path)
    assert status == 1 and not out.exists()
    assert f"tile-timing: not a listed miss of {MISSES}, {corner}, stage_7/Q: slew 0.5100 ns" \
        in capsys.readouterr().err


def test_a_stale_miss_fails_the_command(tmp_path, stubbed, capsys):
    path = listing(tmp_path, entry(TYP) + entry(SLOW) + entry(TYP, "stage_1/CLK"))
    status, _ = timing(tmp_path, path)
    assert status == 1
    assert f"stale miss of {path}, {TYP}, stage_1/CLK: min period does not fail" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [(None, "cannot read"), ("[[miss]\n", "is not valid TOML")])
def test_a_missing_or_garbled_list_fails_the_command(tmp_path, stubbed, capsys, text, message):
    path = tmp_path / "misses.toml" if text is None else listing(tmp_path, text)
    status, out = timing(tmp_path, path)
    assert status == 1 and not out.exists()
    assert message in capsys.readouterr().err


def test_a_refused_report_fails_the_command(tmp_path, stubbed, capsys):
    stubbed[SLOW] = ("section end\n", "")
    status, out = timing(tmp_path)
    assert status == 1 and not out.exists()
    assert "no section end" in capsys.readouterr().err
