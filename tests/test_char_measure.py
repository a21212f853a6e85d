# ----------------------------------------------------------------------------
# test_char_measure.py: wrdata reading, edges, division and charge
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from pexdiv.char.measure import (MeasureError, charge, division, output_edge, pick, read_wrdata,
                                 supply_energy)
from pexdiv.waves import value_at

CASES   = Path(__file__).resolve().parent / "cases" / "char"
COLUMNS = ["time", "v(clk)", "v(q)", "i(vsupply)", "i(vclock)"]
VDD     = 1.2
CLOCK   = 50e-12       # clock ramp, 0 to 100 %
EDGE    = 100e-12      # Q ramp, 0 to 100 %
LATENCY = 200e-12      # clock rise to the start of the Q ramp
HIGH    = 1e-9
RISES   = (1e-9, 3e-9, 5e-9)
END     = 7e-9
MICRO   = 1e-6


def near(expected):
    # pytest's default absolute tolerance of 1e-12 would pass any charge or delay
    return pytest.approx(expected, rel=1e-9, abs=1e-30)


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def ramps(start, steps):
    corners = [(0.0, start)]
    for time, target, ramp in steps:
        corners += [(time, corners[-1][1]), (time + ramp, target)]
    return corners


def sampled(*signals, end=END):
    # Every corner is a sample, so the piecewise-linear shapes come through exactly
    times = sorted({time for corners in signals for time, _ in corners} | {end})
    columns = [[value_at([t for t, _ in corners], [v for _, v in corners], time) for time in times]
               for corners in signals]
    return times, *columns


def clock():
    steps = []
    for time in RISES:
        steps += [(time, VDD, CLOCK), (time + CLOCK + HIGH, 0.0, CLOCK)]
    return ramps(0.0, steps)


def divider(levels=(VDD, 0.0, VDD), start=0.0):
    return ramps(start, [(time + LATENCY, level, EDGE) for time, level in zip(RISES, levels)])


def crossing(rise):
    return rise + CLOCK / 2


# ----------------------------------------------------------------------------
# Wrdata files
# ----------------------------------------------------------------------------

def test_case_file_gives_each_column():
    columns = read_wrdata(CASES / "trial0.txt", COLUMNS)
    assert list(columns) == COLUMNS
    assert columns["time"] == [0.0, 5e-10, 5.5e-10, 6e-10, 7e-10]
    assert columns["v(q)"] == [0.0, 0.0, 0.0, 0.12, 1.2]
    assert columns["i(vsupply)"][3] == -3e-5


def test_missing_wanted_column_fails():
    with pytest.raises(MeasureError, match=r"trial0\.txt: no column v\(s\)"):
        read_wrdata(CASES / "trial0.txt", ["time", "v(s)"])


def test_missing_file_fails():
    with pytest.raises(MeasureError, match=r"absent\.txt: cannot read"):
        read_wrdata(CASES / "absent.txt", COLUMNS)


HEAD = " time v(clk) v(q)\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (" v(clk) time v(q)\n 0 0 0\n 1e-10 0 0\n", "names no time column"),
    (HEAD + " 0 0 0\n 1e-10 0\n", r":3: 2 values, 3 columns"),
    (HEAD + " 0 0 0\n 1e-10 0.6 0 0\n", r":3: 4 values, 3 columns"),
    (HEAD + " 0 0 0\n 1e-10 0,6 0\n", r":3: unreadable value"),
    (HEAD + " 0 0 0\n 1e-10 nan 0\n", r":3: value is not finite"),
    (HEAD + " 0 0 0\n 1e-10 0 inf\n", r":3: value is not finite"),
    (HEAD + " 0 0 0\n", "fewer than two points"),
    (HEAD + " 0 0 0\n 2e-10 0 0\n 1e-10 0 0\n", "time falls"),
])
def test_broken_file_fails(tmp_path, text, message):
    path = tmp_path / "trial0.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path, ["time", "v(q)"])


def test_column_named_twice_fails(tmp_path):
    path = tmp_path / "trial0.txt"
    path.write_text(" time v(q) v(q)\n 0 0 0.1\n 1e-10 1.2 1.1\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(q)"])


def test_repeated_time_point_is_kept(tmp_path):
    path = tmp_path / "trial0.txt"
    path.write_text(HEAD + " 0 0 0\n 1e-10 0 0\n 1e-10 0 1.2\n 2e-10 0 1.2\n")
    assert read_wrdata(path, ["v(q)"])["time"] == [0.0, 1e-10, 1e-10, 2e-10]


# ----------------------------------------------------------------------------
# Output edges
# ----------------------------------------------------------------------------
# A full-swing ramp of EDGE crosses 50 % at half its length and takes 0.6 of
# it from 20 % to 80 %.

def test_rising_edge_of_a_linear_ramp():
    times, q = sampled(divider())
    edge = output_edge(times, q, VDD, crossing(RISES[0]), crossing(RISES[1]))
    assert edge.rising
    assert edge.delay == near(LATENCY + EDGE / 2 - CLOCK / 2)
    assert edge.slew == near(0.6 * EDGE)
    assert edge.time == near(RISES[0] + LATENCY + EDGE / 2)


def test_falling_edge_of_a_linear_ramp():
    times, q = sampled(divider())
    edge = output_edge(times, q, VDD, crossing(RISES[1]), crossing(RISES[2]))
    assert not edge.rising
    assert edge.delay == near(225e-12)
    assert edge.slew == near(60e-12)


def test_window_without_an_output_transition_fails():
    times, q = sampled(divider())
    with pytest.raises(MeasureError, match="0 output transitions"):
        output_edge(times, q, VDD, 0.0, crossing(RISES[0]))


def test_window_with_two_output_transitions_fails():
    times, q = sampled(divider())
    with pytest.raises(MeasureError, match="2 output transitions"):
        output_edge(times, q, VDD, crossing(RISES[0]), crossing(RISES[2]))


def test_edge_starting_just_under_the_lower_mark_is_timed():
    times, q = sampled(divider(start=0.19 * VDD))
    edge = output_edge(times, q, VDD, crossing(RISES[0]), crossing(RISES[1]))
    assert edge.slew == near(0.6 / 0.81 * EDGE)


def test_edge_starting_just_over_the_lower_mark_fails():
    times, q = sampled(divider(start=0.21 * VDD))
    with pytest.raises(MeasureError, match="never crosses 20% of the swing"):
        output_edge(times, q, VDD, crossing(RISES[0]), crossing(RISES[1]))


# ----------------------------------------------------------------------------
# Division
# ----------------------------------------------------------------------------

def test_clean_divider_divides():
    times, clk, q = sampled(clock(), divider())
    assert division(times, clk, q, VDD) == (True, "Q toggled on all 3 clock edges")


@pytest.mark.parametrize("levels, ok", [
    ((0.905 * VDD, 0.0, VDD), True),
    ((0.895 * VDD, 0.0, VDD), False),
    ((VDD, 0.095 * VDD, VDD), True),
    ((VDD, 0.105 * VDD, VDD), False),
    ((VDD, 0.0, 0.905 * VDD), True),
    ((VDD, 0.0, 0.895 * VDD), False),
])
def test_q_must_end_within_a_tenth_of_the_swing_of_its_rail(levels, ok):
    times, clk, q = sampled(clock(), divider(levels))
    passed, message = division(times, clk, q, VDD)
    assert passed is ok
    if not ok:
        assert "off its rail" in message


def test_q_moving_before_the_first_clock_edge_fails():
    times, clk, q = sampled(clock(), ramps(0.0, [(0.3e-9, VDD, EDGE), (0.6e-9, 0.0, EDGE)]))
    passed, message = division(times, clk, q, VDD)
    assert not passed
    assert "before the first clock edge" in message


def test_missed_toggle_fails():
    times, clk, q = sampled(clock(), divider((VDD, VDD, 0.0)))
    passed, message = division(times, clk, q, VDD)
    assert not passed
    assert "after clock edge 1" in message and "0 transitions, not one fall" in message


def test_first_move_in_the_wrong_direction_fails():
    times, clk, q = sampled(clock(), divider())
    passed, message = division(times, clk, q, VDD, first_high=False)
    assert not passed
    assert "after clock edge 0" in message and "not one fall" in message


def test_clock_that_never_rises_fails():
    times, clk, q = sampled([(0.0, 0.0)], divider())
    assert division(times, clk, q, VDD) == (False, "the clock never rises")


# ----------------------------------------------------------------------------
# Charge and energy
# ----------------------------------------------------------------------------
# A 1 uA pulse, 1 ns wide at half height with 0.1 ns ramps, holds 1 fC.

def pulse(amplitude=MICRO, standing=0.0):
    return ramps(standing, [(0.95e-9, standing + amplitude, 0.1e-9), (1.95e-9, standing, 0.1e-9)])


def test_one_microamp_for_one_nanosecond_is_one_femtocoulomb():
    times, current = sampled(pulse(), end=3e-9)
    assert charge(times, current, 0.5e-9, 3e-9) == near(1e-15)


def test_standing_current_is_left_out():
    times, current = sampled(pulse(standing=0.2 * MICRO), end=3e-9)
    assert charge(times, current, 0.5e-9, 3e-9) == near(1e-15)


def test_constant_current_holds_no_charge():
    times, current = sampled([(0.0, MICRO)], end=3e-9)
    assert charge(times, current, 0.5e-9, 3e-9) == near(0.0)


def test_window_starting_inside_a_segment():
    # half the plateau (0.45 fC) and half the falling ramp's share (0.05 fC)
    times, current = sampled(pulse(), end=3e-9)
    assert charge(times, current, 1.5e-9, 3e-9) == near(0.5e-15)


@pytest.mark.parametrize("start, end", [(-0.1e-9, 2e-9), (0.5e-9, 3.1e-9), (2e-9, 2e-9), (2e-9, 1e-9)])
def test_window_outside_the_run_or_reversed_fails(start, end):
    times, current = sampled(pulse(), end=3e-9)
    with pytest.raises(MeasureError, match="lies outside the run"):
        charge(times, current, start, end)


def test_supply_energy_is_minus_vdd_times_charge():
    times, current = sampled(pulse(-MICRO), end=3e-9)
    assert supply_energy(times, current, VDD, 0.5e-9, 3e-9) == near(1.2e-15)


def test_step_at_a_repeated_time_point():
    times = [0.0, 1e-9, 1e-9, 2e-9]
    current = [MICRO, MICRO, 0.0, 0.0]
    assert charge(times, current, 0.0, 2e-9) == near(1e-15)


# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[2.0, 1.0, 3.0], [3.0, 1.0, 2.0], [1.0, 3.0, 2.0]])
def test_least_and_greatest_in_any_order(values):
    assert pick(values, "least") == 1.0
    assert pick(values, "greatest") == 3.0


@pytest.mark.parametrize("values, which, message", [
    ([1.0, 2.0], "worst", "unknown pick 'worst'"),
    ([], "least", "no values"),
    ([1.0, None], "least", "missing"),
    ([math.nan, 2.0], "greatest", "missing"),
])
def test_pick_refuses(values, which, message):
    with pytest.raises(MeasureError, match=message):
        pick(values, which)
