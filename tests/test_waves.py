# ----------------------------------------------------------------------------
# test_waves.py: raw file reading and divider edge counting
# ----------------------------------------------------------------------------

from bisect import bisect_right
from pathlib import Path

import pytest

from pexdiv.waves import (VALID, WaveformError, column, continues, count, crossings, max_rate,
                          min_rate, read_raw, retention, worst_over_levels)

CASES   = Path(__file__).resolve().parent / "cases" / "waves"
VDD     = 1.2
PERIOD  = 1e-9
EDGE    = 50e-12
FIRST   = 1e-9
STEP    = 50e-12
LATENCY = 0.3e-9
SETTLE  = 12
WINDOW  = 60
HOLD    = 5e-9


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def ramps(changes, high=VDD, low=0.0, edge=EDGE):
    corners = [(0.0, low)]
    for time, target in sorted(changes):
        corners += [(time, corners[-1][1]), (time + edge, high if target else low)]
    return corners


def sampled(end, *signals):
    grid = {round(index * STEP, 15) for index in range(int(end / STEP) + 1)}
    grid |= {time for corners in signals for time, _ in corners if time <= end}
    times = sorted(grid)
    return times, [[at(corners, time) for time in times] for corners in signals]


def at(corners, time):
    index = bisect_right([corner[0] for corner in corners], time)
    if index == len(corners):
        return corners[-1][1]
    (t0, v0), (t1, v1) = corners[index - 1], corners[index]
    return v0 + (time - t0) * (v1 - v0) / (t1 - t0)


def clock(rises, falls):
    return ramps([(time, 1) for time in rises] + [(time, 0) for time in falls])


def divider(rises, states, modulus, latency=LATENCY, high=VDD, low=0.0, edge=EDGE):
    changes, level = [], 0
    for time, state in zip(rises, states):
        now = int(state % modulus < (modulus + 1) // 2)
        if now != level:
            changes.append((time + latency, now))
            level = now
    return ramps(changes, high, low, edge)


def running(modulus, states=None, cycles=None, **options):
    cycles = cycles or SETTLE + WINDOW + modulus + 6
    rises = [FIRST + index * PERIOD for index in range(cycles)]
    falls = [time + PERIOD / 2 for time in rises]
    states = states or list(range(cycles))
    times, (clk, out) = sampled(rises[-1] + PERIOD, clock(rises, falls),
                                divider(rises, states, modulus, **options))
    return times, clk, out


def stopped(modulus, before, held, states=None, after=12):
    rises = [FIRST + index * PERIOD for index in range(before)]
    falls = [time + PERIOD / 2 for time in rises]
    stop = rises[-1] + 0.75 * PERIOD
    reopen = stop + HOLD
    if held == "high":
        falls[-1] = reopen
        first = reopen + PERIOD / 2
    else:
        first = reopen
    rises += [first + index * PERIOD for index in range(after)]
    falls += [time + PERIOD / 2 for time in rises[before:]]
    states = states or list(range(before + after))
    out = divider(rises, states, modulus)
    return rises, falls, out, stop, reopen


def held_run(modulus, before, held, states=None, droop=()):
    rises, falls, out, stop, reopen = stopped(modulus, before, held, states)
    out = sorted(out + [(stop + delay, level) for delay, level in droop])
    times, (clk, out) = sampled(rises[-1] + PERIOD, clock(rises, falls), out)
    return times, clk, out, stop, reopen


def ns(time):
    return f"{time * 1e9:.3f} ns"


def cut(times, *signals, end):
    # the run as if the simulation had stopped at end
    last = bisect_right(times, end)
    return [times[:last]] + [signal[:last] for signal in signals]


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def test_clean_raw_file_gives_each_column_and_keeps_a_repeated_time():
    waves = read_raw(CASES / "clean.raw.txt")
    assert list(waves) == ["time", "v(clk)", "v(q)"]
    assert waves["time"] == [0.0, 1e-10, 1.25e-10, 1.25e-10, 3e-10, 6e-10, 7.5e-10]
    assert waves["v(q)"] == [0.0, 0.0, 0.0, 0.0, 0.4, 1.1, 1.2]


def test_garbled_raw_file_fails_naming_file_and_value():
    with pytest.raises(WaveformError, match=r"garbled\.raw\.txt line 35: unreadable value .* for v\(q\)"):
        read_raw(CASES / "garbled.raw.txt")


def test_truncated_raw_file_fails_naming_the_broken_point():
    with pytest.raises(WaveformError, match=r"truncated\.raw\.txt: ends inside point 4"):
        read_raw(CASES / "truncated.raw.txt")


def test_missing_raw_file_fails():
    with pytest.raises(WaveformError, match="absent.raw.txt: cannot read"):
        read_raw(CASES / "absent.raw.txt")


def test_falling_time_fails(tmp_path):
    text = (CASES / "clean.raw.txt").read_text()
    path = tmp_path / "falling.raw.txt"
    path.write_text(text.replace(" 5\t6.000000000000000e-10", " 5\t2.000000000000000e-10"))
    with pytest.raises(WaveformError, match="time falls .* at point 5"):
        read_raw(path)


def test_point_count_short_of_header_fails(tmp_path):
    text = (CASES / "clean.raw.txt").read_text()
    path = tmp_path / "short.raw.txt"
    path.write_text(text.replace("No. Points: 7", "No. Points: 8"))
    with pytest.raises(WaveformError, match="holds 7 points, the header says 8"):
        read_raw(path)


def test_raw_file_without_values_section_fails(tmp_path):
    text = (CASES / "clean.raw.txt").read_text()
    path = tmp_path / "header.raw.txt"
    path.write_text(text.split("Values:")[0])
    with pytest.raises(WaveformError, match="no Values section"):
        read_raw(path)


# Each fault is an edit of the clean case: old text to new, with no old text
# for a whole new file and no new text for a file that ends before the old.
RAW_FAULTS = [
    (None,                      "",                           "empty file"),
    ("Plotname: Transient",     "Plotname Transient",         "line 4: unreadable header line"),
    ("Values:\n",               "Binary:\n",                  "binary raw file"),
    ("Plotname:",               "Plot:",                      "line 4: unknown header line 'Plot: "),
    ("Flags: real\n",           "Flags: real\nFlags: real\n", "line 6: second Flags line"),
    ("Flags: real\n",           "",                           "no 'Flags' line"),
    ("Flags: real",             "Flags: complex",             "complex data"),
    ("Flags: real",             "Flags: real forward",        "unexpected flags 'real forward'"),
    ("Flags: real",             "Flags: padded",              "unexpected flags 'padded'"),
    ("No. Points: 7",           "No. Points: 0",              "the header announces no points"),
    ("No. Points: 7",           "No. Points: 6",              "more points than the 6 in the header"),
    ("No. Points: 7",           "No. Points: seven",          "unreadable 'No. Points: seven'"),
    ("No. Points: 7",           "No. Points: -7",             "negative 'No. Points: -7'"),
    ("No. Variables: 3\n",      "",                           "no 'No. Variables' line"),
    ("No. Variables: 3",        "No. Variables: 0",           "the header announces no variables"),
    ("Variables:\n\t0\ttime\ttime\n\t1\tv(clk)\tvoltage\n\t2\tv(q)\tvoltage\n", "", "no Variables section"),
    ("Variables:\n",            "Variables: 3\n",             "text after 'Variables:'"),
    ("\t2\tv(q)",               None,                         "variable list ends after 2 of 3"),
    ("\t1\tv(clk)",             "\t2\tv(clk)",                "expected variable 1"),
    ("\t2\tv(q)",               "\t2\tv(clk)",                r"variable v\(clk\) appears twice"),
    ("\t0\ttime\ttime",         "\t0\tt\ttime",               "first variable is t, not time"),
    ("\t0.000000000000000e+00\n\n 2", "\n 2", "point 1 breaks off after 2 of 3 values"),
    (" 3\t1.25",                " 4\t1.25",                   "expected point 3, found '4"),
    ("\t4.000000000000000e-01", "\t4.0e-01 0.5",              r"expected one value of v\(q\)"),
    ("\t4.000000000000000e-01", "\t4.0e-01,0.0",              "complex value '4.0e-01,0.0'"),
    ("\t4.000000000000000e-01", "\tinf",                      r"value inf for v\(q\) is not finite"),
]


@pytest.mark.parametrize("old, new, message", RAW_FAULTS)
def test_faulty_raw_file_is_refused(tmp_path, old, new, message):
    text = (CASES / "clean.raw.txt").read_text()
    if old is None:
        text = new
    else:
        assert text.count(old) == 1
        text = text.split(old)[0] if new is None else text.replace(old, new)
    path = tmp_path / "faulty.raw.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        read_raw(path)


def test_missing_column_fails_naming_it_and_those_present():
    waves = read_raw(CASES / "clean.raw.txt")
    assert column(waves, "v(clk)") == waves["v(clk)"]
    with pytest.raises(WaveformError, match=r"no column v\(out\); the columns are time, v\(clk\), v\(q\)"):
        column(waves, "v(out)")


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def pulse(peak):
    return [0.0, 1e-9, 2e-9, 3e-9], [0.0, peak, 0.0, 0.0]


def test_ramp_crossing_is_interpolated():
    assert crossings([0.0, 1e-9, 2e-9], [0.0, 1.2, 1.2], 0.6) == pytest.approx([0.5e-9])
    assert crossings([0.0, 1e-9, 2e-9], [1.2, 0.0, 0.0], 0.6, rising=False) == pytest.approx([0.5e-9])


def test_pulse_just_past_half_vdd_crosses_once_each_way():
    times, values = pulse(VDD / 2 + 0.001)
    assert len(crossings(times, values, VDD / 2)) == 1
    assert len(crossings(times, values, VDD / 2, rising=False)) == 1


@pytest.mark.parametrize("peak", [VDD / 2 - 0.001, VDD / 2])
def test_pulse_just_short_of_or_touching_half_vdd_is_no_crossing(peak):
    times, values = pulse(peak)
    assert crossings(times, values, VDD / 2) == []
    assert crossings(times, values, VDD / 2, rising=False) == []


def test_wiggle_at_the_level_counts_one_crossing():
    times = [0.0, 1e-9, 1.1e-9, 1.2e-9, 1.3e-9, 2e-9]
    values = [0.0, 0.598, 0.603, 0.597, 0.602, 1.2]
    assert crossings(times, values, 0.6) == pytest.approx([1.04e-9])
    assert crossings(times, values, 0.6, rising=False) == []


@pytest.mark.parametrize("reach, rises", [(4.9e-3, 1), (5.1e-3, 2)])
def test_wiggle_just_past_the_5_mv_noise_band_counts_as_a_pulse(reach, rises):
    times = [0.0, 1e-9, 1.1e-9, 2e-9]
    values = [0.0, 0.6 + reach, 0.6 - 4.9e-3, 1.2]
    assert len(crossings(times, values, 0.6)) == rises
    assert len(crossings(times, values, 0.6, rising=False)) == rises - 1


# ----------------------------------------------------------------------------
# Division count
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("modulus", [2, 3])
def test_clean_division_passes(modulus):
    verdict = count(*running(modulus), VDD, modulus)
    assert verdict.ok, verdict.message
    assert verdict.periods == [modulus] * (WINDOW // modulus)
    first = FIRST + SETTLE * PERIOD + LATENCY + EDGE / 2
    assert (verdict.start, verdict.end) == (pytest.approx(first), pytest.approx(first + WINDOW * PERIOD))


def test_latency_past_one_clock_period_passes():
    verdict = count(*running(2, latency=1.4 * PERIOD), VDD, 2)
    assert verdict.ok, verdict.message
    assert verdict.periods == [2] * (WINDOW // 2)


def test_slipped_output_period_fails_naming_it():
    cycles = SETTLE + WINDOW + 8
    states = list(range(40)) + list(range(39, cycles - 1))
    verdict = count(*running(2, states, cycles), VDD, 2)
    assert not verdict.ok
    assert verdict.message == "output period 14 holds 3 input cycles, not 2"
    assert verdict.periods[-1] == 3


def test_output_that_stops_toggling_fails_with_the_time_it_stopped():
    cycles = SETTLE + WINDOW + 8
    states = list(range(30)) + [29] * (cycles - 30)
    verdict = count(*running(2, states, cycles), VDD, 2)
    stopped_at = FIRST + 29 * PERIOD + LATENCY + EDGE / 2
    assert not verdict.ok
    assert verdict.message == f"out stays low from {ns(stopped_at)}"


@pytest.mark.parametrize("edge", [EDGE, 200e-12])
def test_high_level_just_under_the_valid_band_fails(edge):
    high = (1 - VALID) * VDD - 0.002
    verdict = count(*running(2, high=high, edge=edge), VDD, 2)
    assert not verdict.ok
    assert verdict.message.startswith(f"out peaks at {high:.3f} V between edges at ")


def test_high_level_just_over_the_valid_band_passes():
    verdict = count(*running(2, high=(1 - VALID) * VDD + 0.002), VDD, 2)
    assert verdict.ok, verdict.message


def test_low_level_just_under_the_valid_band_passes():
    verdict = count(*running(2, low=VALID * VDD - 0.002), VDD, 2)
    assert verdict.ok, verdict.message


def test_slow_output_edges_reaching_their_rails_pass():
    # samples on a 200 ps ramp lie inside each stretch between crossings
    verdict = count(*running(2, edge=200e-12), VDD, 2)
    assert verdict.ok, verdict.message


@pytest.mark.parametrize("edge", [EDGE, 200e-12])
def test_low_level_just_over_the_valid_band_fails(edge):
    low = VALID * VDD + 0.002
    verdict = count(*running(2, low=low, edge=edge), VDD, 2)
    assert not verdict.ok
    assert verdict.message.startswith(f"out only falls to {low:.3f} V between edges at ")


def test_clock_that_ends_before_the_window_closes_raises():
    times, clk, out = running(2, cycles=SETTLE + WINDOW + 2 - 1)
    with pytest.raises(WaveformError, match="clk rises 73 times .* needs 74"):
        count(times, clk, out, VDD, 2)


@pytest.mark.parametrize("settle, start", [(SETTLE, FIRST + (SETTLE - 1) * PERIOD + EDGE / 2), (0, 0.0)])
def test_output_that_never_rises_fails_from_the_end_of_settling(settle, start):
    times, clk, out = running(2)
    verdict = count(times, clk, [0.0] * len(times), VDD, 2, settle=settle)
    assert (verdict.ok, verdict.message) == (False, "out stays low throughout")
    assert verdict.start == pytest.approx(start)


def test_window_not_a_multiple_of_the_modulus_raises():
    with pytest.raises(WaveformError, match="a window of 61 cycles is not a multiple of 2"):
        count(*running(2), VDD, 2, window=61)


def test_empty_or_unequal_inputs_raise():
    times, clk, out = running(2)
    with pytest.raises(WaveformError, match="no time points"):
        count([], [], [], VDD, 2)
    with pytest.raises(WaveformError, match="out holds"):
        count(times, clk, out[:-1], VDD, 2)
    with pytest.raises(WaveformError, match="time falls from 3e-10 s to 2e-10 s at point 2"):
        count([0.0, 3e-10, 2e-10], [0.0] * 3, [0.0] * 3, VDD, 2)


# ----------------------------------------------------------------------------
# Clock hold
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("held", ["high", "low"])
@pytest.mark.parametrize("before, stored", [(9, "high"), (10, "low")])
def test_divide_by_2_continues_after_the_hold(held, before, stored):
    times, clk, out, stop, reopen = held_run(2, before, held)
    verdict = continues(times, clk, out, VDD, 2, stop, reopen)
    assert verdict.ok, verdict.message
    assert verdict.message.startswith(f"out held {stored} ")
    assert verdict.periods == [2 if stored == "high" else 1, 2, 2, 2]


def test_drift_out_of_the_band_during_the_hold_fails_with_its_time():
    droop = [(1e-9, VDD), (3e-9, 0.8 * VDD)]
    times, clk, out, stop, reopen = held_run(2, 9, "low", droop=droop)
    verdict = continues(times, clk, out, VDD, 2, stop, reopen)
    assert not verdict.ok
    assert verdict.message == f"out leaves its high band at {ns(stop + 2e-9)}, 2.000 ns after the clock stops"


def test_repeated_state_after_the_hold_fails():
    # The stored bit is lost while out keeps its level, so out rises one cycle late
    states = list(range(9)) + [8 + index for index in range(12)]
    times, clk, out, stop, reopen = held_run(2, 9, "low", states)
    verdict = continues(times, clk, out, VDD, 2, stop, reopen)
    assert not verdict.ok
    assert verdict.message == "out rises 3 input cycles after the stop, not 2"


def test_skipped_state_after_the_hold_fails():
    # A divide-by-3 that jumps one state ahead rises one cycle early
    states = list(range(10)) + [11 + index for index in range(12)]
    times, clk, out, stop, reopen = held_run(3, 10, "high", states)
    verdict = continues(times, clk, out, VDD, 3, stop, reopen)
    assert not verdict.ok
    assert verdict.message == "out rises 2 input cycles after the stop, not 3"


def test_slipped_output_period_before_the_stop_fails():
    states = list(range(7)) + list(range(6, 30))
    times, clk, out, stop, reopen = held_run(2, 10, "low", states)
    verdict = continues(times, clk, out, VDD, 2, stop, reopen)
    assert (verdict.ok, verdict.message) == (False, "output period ending at 10.325 ns, before the stop, "
                                                    "holds 3 input cycles, not 2")


def test_output_overdue_when_the_clock_stops_fails():
    states = list(range(8)) + [7, 7] + list(range(8, 30))
    times, clk, out, stop, reopen = held_run(2, 10, "low", states)
    verdict = continues(times, clk, out, VDD, 2, stop, reopen)
    assert (verdict.ok, verdict.message) == (False, "out has not risen for 3 input cycles when the clock stops")


@pytest.mark.parametrize("before, rail, stored, holds", [(9, VDD, (1 - VALID) * VDD + 0.002, True),
                                                         (9, VDD, (1 - VALID) * VDD - 0.002, False),
                                                         (10, 0.0, VALID * VDD - 0.002, True),
                                                         (10, 0.0, VALID * VDD + 0.002, False)])
def test_output_just_either_side_of_its_band_when_the_clock_stops(before, rail, stored, holds):
    times, clk, out, stop, reopen = held_run(2, before, "low", droop=[(-0.2e-9, rail), (0.0, stored)])
    verdict = continues(times, clk, out, VDD, 2, stop, reopen)
    assert verdict.ok == holds
    if not holds:
        assert verdict.message == f"out is at {stored:.3f} V when the clock stops"


def test_clock_rising_while_it_should_be_held_raises():
    times, clk, out = running(2)
    with pytest.raises(WaveformError, match="clk rises at 21.025 ns, while it should be held"):
        continues(times, clk, out, VDD, 2, 20.75e-9, 25.75e-9)


def test_stop_and_reopen_out_of_order_or_past_the_end_raise():
    times, clk, out, stop, reopen = held_run(2, 9, "low")
    for early, late in [(reopen, stop), (stop, times[-1] + 1e-9), (times[0] - 1e-9, reopen)]:
        with pytest.raises(WaveformError, match="do not lie in order within the waveform"):
            continues(times, clk, out, VDD, 2, early, late)


def test_clock_that_never_restarts_raises():
    times, clk, out, stop, reopen = held_run(2, 9, "high")
    with pytest.raises(WaveformError, match="clk shows no rising edge after reopen"):
        continues(*cut(times, clk, out, end=reopen + 0.1e-9), VDD, 2, stop, reopen)


def test_run_that_ends_before_the_last_output_rise_raises():
    # out rises 0.3 ns after its clock edge, and the run ends 0.1 ns after that edge
    times, clk, out, stop, reopen = held_run(2, 9, "low")
    with pytest.raises(WaveformError, match="before output period 4 of 4 closes"):
        continues(*cut(times, clk, out, end=reopen + 7.1e-9), VDD, 2, stop, reopen)


def test_too_few_output_rises_before_the_stop_raise():
    times, clk, out, stop, reopen = held_run(2, 3, "low")
    with pytest.raises(WaveformError, match="out rises 2 times before the stop"):
        continues(times, clk, out, VDD, 2, stop, reopen)


def test_clock_too_short_after_reopen_raises():
    times, clk, out, stop, reopen = held_run(2, 9, "low")
    with pytest.raises(WaveformError, match="clk rises 12 times after reopen; the check needs 14"):
        continues(times, clk, out, VDD, 2, stop, reopen, periods=6)


# ----------------------------------------------------------------------------
# Prescaler mode levels
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("figures", [{0: 2.5, 1: 3.0}, {0: 3.0, 1: 2.5}])
def test_worst_over_levels_and_named_figures_pick_in_either_order(figures):
    assert worst_over_levels(figures, "least") == 2.5
    assert worst_over_levels(figures, "greatest") == 3.0
    assert max_rate(figures) == 2.5
    assert retention(figures) == 2.5
    assert min_rate(figures) == 3.0


@pytest.mark.parametrize("figures, message", [({0: 2.5}, "no figure at MC=1"),
                                              ({1: 2.5}, "no figure at MC=0"),
                                              ({0: 2.5, 1: None}, "figure at MC=1 is missing")])
def test_worst_over_levels_refuses_missing_levels(figures, message):
    with pytest.raises(WaveformError, match=message):
        worst_over_levels(figures, "least")


@pytest.mark.parametrize("extra", [2, None])
def test_worst_over_levels_refuses_an_unknown_level(extra):
    with pytest.raises(WaveformError, match=f"figure at unknown MC level {extra!r}"):
        worst_over_levels({0: 2.5, 1: 3.0, extra: 1.0}, "least")


def test_worst_over_levels_refuses_an_unknown_pick():
    with pytest.raises(ValueError, match="pick is least or greatest, not 'worst'"):
        worst_over_levels({0: 2.5, 1: 3.0}, "worst")
