# ----------------------------------------------------------------------------
# test_tile.py: tile generator and its OpenSTA report reader
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from pexdiv import tile, tile_timing
from pexdiv.tile import TileError, chain, missing, row_cells, verilog
from pexdiv.tile_timing import Check, TimingError, instances, judge, misses, parse, worst

ROOT     = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "tile"
CASES    = "tests/cases/tile/{cell}.spice"
CELL     = "pexdiv_tspc_div2_1"
TYP      = "typ_1p20V_25C"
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


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_least_slack_in_either_order(order):
    checks = [Check("stage_0/CLK", 0.27, 0.03, 0.24, True), Check("stage_1/CLK", 0.27, 0.05, 0.22, True)]
    assert worst(checks[::order]).pin == "stage_1/CLK"


def test_worst_of_nothing_fails():
    with pytest.raises(TimingError, match="no check on a library cell"):
        worst([])


@pytest.mark.parametrize("slack, met, listed", [(0.0, True, False), (-0.0001, False, True)])
def test_a_check_just_past_its_limit_is_a_miss(slack, met, listed):
    checks = [Check("stage_1/CLK", 0.905 + slack, 0.905, slack, met)]
    assert bool(misses({TYP: (None, checks, [])})) == listed
    assert bool(misses({TYP: (None, [], [Check("stage_1/CLK", 0.27, 0.27 - slack, slack, met)])})) == listed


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
