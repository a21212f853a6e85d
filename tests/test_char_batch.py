# ----------------------------------------------------------------------------
# test_char_batch.py: clock trials, the batch deck and cell loading
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from pexdiv.char import batch
from pexdiv.char.batch import (DELAY, Cell, CharError, Trial, deck, high_pulse, load_cell, low_pulse,
                               start_nets, symmetric)
from pexdiv.ngspice import SimulationError, corner_lines

CASES   = Path(__file__).resolve().parent / "cases" / "char"
NETLIST = CASES / "case_div2_1.spice"
START   = CASES / "start.toml"
CORNER  = "typ_1p20V_25C"
CELL    = Cell("case_div2_1", NETLIST, ("CLK", "Q", "VDD", "VSS"), ("CLK",), ("Q",),
               (("S", "vdd"), ("Y", 0)))


def near(expected):
    # pytest's default absolute tolerance of 1e-12 would pass any ramp in seconds
    return pytest.approx(expected, rel=1e-9, abs=1e-30)


# ----------------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------------
# A 60 ps slew (20 to 80 %) is a 100 ps ramp from 0 to 100 %.

def test_stop_follows_the_cycles():
    assert Trial(100e-12, 0.9e-9, 2e-9, 5e-15, 3).stop == near(DELAY + 6e-9)


@pytest.mark.parametrize("trial", [
    Trial(0.0, 0.9e-9, 2e-9, 5e-15, 3),
    Trial(100e-12, -1e-12, 2e-9, 5e-15, 3),
    Trial(100e-12, 0.9e-9, 2e-9, -1e-15, 3),
    Trial(100e-12, 0.9e-9, 2e-9, 5e-15, 0),
    Trial(100e-12, 0.9e-9, 2e-9, 5e-15, 3, 0.0),
])
def test_trial_out_of_range_fails(trial):
    with pytest.raises(CharError, match="trial out of range"):
        trial.check()


@pytest.mark.parametrize("ramp, largest, step", [
    (100e-12, 10e-12, 10e-12),
    (50e-12,  10e-12, 5e-12),
    (100e-12, 1e-12,  1e-12),
    (5e-12,   1e-12,  0.5e-12),
])
def test_step_is_the_lesser_of_its_bound_and_a_tenth_of_the_ramp(ramp, largest, step):
    assert Trial(ramp, 0.9e-9, 2e-9, 5e-15, 3, largest).step == near(step)


def test_step_bound_defaults_to_the_largest_step():
    assert Trial(1e-9, 0.9e-9, 4e-9, 5e-15, 3).step == near(batch.LARGEST_STEP)


def test_pulse_just_fitting_its_period_passes_and_just_past_fails():
    ramp, high = 100e-12, 0.3e-9
    Trial(ramp, high, high + 2 * ramp, 0.0, 1).check()
    with pytest.raises(CharError, match="does not fit"):
        Trial(ramp, high, (high + 2 * ramp) * (1 - 1e-6), 0.0, 1).check()


def test_symmetric_clock_is_high_half_the_period_at_the_threshold():
    trial = symmetric(60e-12, 2e-9, 5e-15, 3)
    assert trial.ramp == near(100e-12)
    assert trial.high == near(0.9e-9)
    assert trial.high + trial.ramp == near(trial.period / 2)
    assert (trial.period, trial.load, trial.cycles) == (2e-9, 5e-15, 3)
    trial.check()


def test_high_pulse_widths_at_the_threshold():
    trial = high_pulse(60e-12, 300e-12, 1e-9, 5e-15, 4)
    assert trial.high + trial.ramp == near(300e-12)
    assert trial.period - (trial.high + trial.ramp) == near(1e-9)
    trial.check()


def test_low_pulse_widths_at_the_threshold():
    trial = low_pulse(60e-12, 300e-12, 1e-9, 5e-15, 4)
    assert trial.high + trial.ramp == near(1e-9)
    assert trial.period - (trial.high + trial.ramp) == near(300e-12)
    trial.check()


@pytest.mark.parametrize("shape", [high_pulse, low_pulse])
def test_pulse_narrower_than_its_ramp_fails(shape):
    with pytest.raises(CharError):
        shape(60e-12, 90e-12, 1e-9, 5e-15, 4).check()


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def two_trials():
    return [symmetric(60e-12, 2e-9, 5e-15, 3), symmetric(30e-12, 1e-9, 10e-15, 3)]


def test_deck_places_the_cell_and_its_sources():
    lines = deck(CELL, CORNER, two_trials(), "tables").splitlines()
    assert lines[0] == "* case_div2_1 tables at typ_1p20V_25C"
    assert lines[1:4] == corner_lines(CORNER)
    assert lines[4] == ".param ramp=1e-10 high=9e-10 period=2e-09 load=5e-15"
    assert lines[5:12] == [
        f".include {NETLIST}",
        "VSUPPLY vdd 0 {vdd}",
        "VCLOCK clk 0 PULSE(0 {vdd} 5e-10 {ramp} {ramp} {high} {period})",
        "XDUT clk q vdd 0 case_div2_1",
        "CLOAD_Q q 0 {load}",
        ".ic v(xdut.s)=1.2",
        ".ic v(xdut.y)=0",
    ]


def test_deck_runs_each_trial_to_its_own_file():
    text = deck(CELL, CORNER, two_trials(), "tables")
    control = text.splitlines()[text.splitlines().index(".control"):]
    columns = "v(clk) v(q) i(vsupply) i(vclock)"
    assert control == [
        ".control", "set wr_singlescale", "set wr_vecnames",
        "alterparam ramp=1e-10", "alterparam high=9e-10", "alterparam period=2e-09",
        "alterparam load=5e-15", "reset", "tran 1e-12 6.5e-09 0 1e-11",
        f"wrdata trial0.txt {columns}", "destroy all",
        "alterparam ramp=5e-11", "alterparam high=4.5e-10", "alterparam period=1e-09",
        "alterparam load=1e-14", "reset", "tran 5e-13 3.5e-09 0 5e-12",
        f"wrdata trial1.txt {columns}", "destroy all",
        "quit", ".endc", ".end",
    ]
    assert text.endswith(".end\n")


def test_deck_takes_a_given_header():
    header = [".lib cornerMOSlv.lib mos_tt", ".param vdd=1.2", ".temp 25"]
    lines = deck(CELL, CORNER, two_trials(), "tables", header=header).splitlines()
    assert lines[1:4] == header
    assert ".ic v(xdut.s)=1.2" in lines


def test_deck_without_trials_fails():
    with pytest.raises(CharError, match="no trials"):
        deck(CELL, CORNER, [], "tables")


def test_deck_with_a_trial_out_of_range_fails():
    with pytest.raises(CharError, match="does not fit"):
        deck(CELL, CORNER, [Trial(100e-12, 1e-9, 1e-9, 0.0, 3)], "tables")


def test_deck_at_an_unknown_corner_fails():
    with pytest.raises(CharError, match="unknown corner nokit"):
        deck(CELL, "nokit", two_trials(), "tables")


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def test_start_nets_of_a_cell_sorted_by_net():
    assert start_nets("case_div2_1", START) == (("S", "vdd"), ("Y", 0))


@pytest.mark.parametrize("name", ["case_buf_1", "case_div2_2"])
def test_cell_without_start_nets_starts_free(name):
    assert start_nets(name, START) == ()


@pytest.mark.parametrize("configuration", [CASES / "absent.toml", CASES / "garbled.toml"])
def test_unreadable_configuration_fails(configuration):
    with pytest.raises(CharError, match=f"cannot read {configuration}"):
        start_nets("case_div2_1", configuration)


@pytest.fixture
def case_root(monkeypatch):
    # Schematics are read from ROOT/schematic, so ROOT moves to the case folder
    monkeypatch.setattr(batch, "ROOT", CASES)


def test_load_cell_reads_ports_and_start(case_root):
    assert load_cell("case_div2_1", NETLIST, START) == CELL


def test_load_cell_without_an_extracted_netlist_fails(case_root):
    with pytest.raises(CharError, match=r"no netlist .*case_div2_1\.spice; run `make extracted` first"):
        load_cell("case_div2_1", configuration=START)


def test_load_cell_without_a_schematic_fails(case_root):
    with pytest.raises(CharError, match="case_div2_2: cannot read schematic"):
        load_cell("case_div2_2", NETLIST, START)


def test_load_cell_without_a_clock_fails(case_root):
    with pytest.raises(CharError, match="case_buf_1 has no CLK input"):
        load_cell("case_buf_1", CASES / "case_buf_1.spice", START)
