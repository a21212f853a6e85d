# ----------------------------------------------------------------------------
# test_char_search.py: pass-fail scans, corner limits and grid reduction
# ----------------------------------------------------------------------------

import pytest

from pexdiv.char.batch import CharError
from pexdiv.char.corner import (STATED_LOAD, TIME_TOLERANCE, TRANSITION_KEEP, interpolation_error,
                                max_transition, reduce_axis, stated_load)
from pexdiv.char.search import (Scan, geometric, largest_passing, run_scans,
                                smallest_passing)
from pexdiv.ngspice import CORNERS

VALUES = [1.0, 2.0, 4.0, 8.0]


def near(expected):
    # pytest's default absolute tolerance of 1e-12 would pass any slew in seconds
    return pytest.approx(expected, rel=1e-9, abs=1e-30)


# ----------------------------------------------------------------------------
# Series and brackets
# ----------------------------------------------------------------------------

def test_geometric_series_doubles():
    assert geometric(10e-12, 80e-12, 4) == [near(10e-12), near(20e-12), near(40e-12), near(80e-12)]


@pytest.mark.parametrize("low, high, count", [(0.0, 1.0, 3), (2.0, 1.0, 3), (1.0, 1.0, 3), (1.0, 2.0, 1)])
def test_geometric_series_refuses(low, high, count):
    with pytest.raises(CharError, match="no geometric series"):
        geometric(low, high, count)


@pytest.mark.parametrize("passes, found", [
    ([True, True, False, False], (2.0, 4.0)),
    ([True, False, False, False], (1.0, 2.0)),
    ([True, True, True, False], (4.0, 8.0)),
    ([True, False, True, True], (1.0, 2.0)),
    ([True, True, True, True], (8.0, None)),
])
def test_largest_passing(passes, found):
    assert largest_passing(VALUES, passes) == found


@pytest.mark.parametrize("passes, found", [
    ([False, False, True, True], (4.0, 2.0)),
    ([False, False, False, True], (8.0, 4.0)),
    ([False, True, True, True], (2.0, 1.0)),
    ([False, True, False, True], (8.0, 4.0)),
    ([True, True, True, True], (1.0, None)),
])
def test_smallest_passing(passes, found):
    assert smallest_passing(VALUES, passes) == found


def test_largest_passing_fails_when_the_smallest_value_fails():
    with pytest.raises(CharError, match="fails already at the smallest value tried, 1"):
        largest_passing(VALUES, [False, True, True, True])


def test_smallest_passing_fails_when_the_largest_value_fails():
    with pytest.raises(CharError, match="fails even at the largest value tried, 8"):
        smallest_passing(VALUES, [True, True, True, False])


@pytest.mark.parametrize("search", [largest_passing, smallest_passing])
@pytest.mark.parametrize("values, passes, message", [
    ([8.0, 4.0, 2.0, 1.0], [True] * 4, "do not rise"),
    ([1.0, 2.0, 2.0, 4.0], [True] * 4, "do not rise"),
    (VALUES, [True] * 3, "4 values and 3 verdicts"),
    ([], [], "0 values and 0 verdicts"),
])
def test_search_refuses_unordered_or_mismatched_values(search, values, passes, message):
    with pytest.raises(CharError, match=message):
        search(values, passes)


# ----------------------------------------------------------------------------
# Scans
# ----------------------------------------------------------------------------
# Each fake trial is a (scan, value) pair, and each fake waveform carries its
# trial back, so a judge can tell that it was handed the right run.

def threshold_scan(name, limit, largest, values=VALUES):
    def judge(wave, value):
        assert wave["trial"] == (name, value)
        ok = value <= limit if largest else value >= limit
        return ok, "divides" if ok else "misses a toggle"
    return Scan(name, values, lambda value: (name, value), judge, largest)


class Session:
    def __init__(self):
        self.stages = []
        self.trials = []

    def __call__(self, trials, stage):
        self.stages.append(stage)
        self.trials.append(list(trials))
        return [{"time": [0.0, 1e-9], "trial": trial} for trial in trials]


def test_settle_picks_by_the_scan_direction():
    largest = Scan("slew", VALUES, None, None, largest=True)
    smallest = Scan("period", VALUES, None, None, largest=False)
    largest.settle(VALUES, [True, True, False, False])
    smallest.settle(VALUES, [False, False, True, True])
    assert (largest.found, largest.failed) == (2.0, 4.0)
    assert (smallest.found, smallest.failed) == (4.0, 2.0)


def test_fine_values_split_the_bracket_evenly():
    largest = Scan("slew", VALUES, None, None, largest=True, found=2.0, failed=8.0)
    smallest = Scan("period", VALUES, None, None, largest=False, found=8.0, failed=2.0)
    assert largest.fine_values() == [near(value) for value in (3.0, 4.0, 5.0, 6.0, 7.0)]
    assert smallest.fine_values() == largest.fine_values()


def test_open_scan_has_no_fine_values():
    scan = Scan("slew", VALUES, None, None, largest=True, found=8.0)
    assert scan.open
    assert scan.fine_values() == []


def test_refine_narrows_a_largest_scan():
    scan = threshold_scan("slew", 4.5, largest=True)
    scan.found, scan.failed = 2.0, 8.0
    values = scan.fine_values()
    scan.refine(values, [{"trial": ("slew", value)} for value in values])
    assert (scan.found, scan.failed) == (near(4.0), near(5.0))


def test_refine_narrows_a_smallest_scan():
    scan = threshold_scan("period", 5.5, largest=False)
    scan.found, scan.failed = 8.0, 2.0
    values = scan.fine_values()
    scan.refine(values, [{"trial": ("period", value)} for value in values])
    assert (scan.found, scan.failed) == (near(6.0), near(5.0))


def test_run_scans_shares_one_coarse_and_one_fine_session():
    slew = threshold_scan("slew", 5.0, largest=True)
    period = threshold_scan("period", 3.1, largest=False)
    session = Session()
    extra = run_scans([slew, period], session, extra=[("table", 0), ("table", 1)])

    assert session.stages == ["coarse", "fine"]
    assert session.trials[0][:2] == [("table", 0), ("table", 1)]
    assert session.trials[0][2:] == [("slew", value) for value in VALUES] + [("period", value) for value in VALUES]
    assert len(session.trials[1]) == 2 * 5
    assert [wave["trial"] for wave in extra] == [("table", 0), ("table", 1)]

    # coarse 4 to 8 refined in steps of 2/3, coarse 2 to 4 in steps of 1/3
    assert (slew.found, slew.failed) == (near(14 / 3), near(16 / 3))
    assert (period.found, period.failed) == (near(10 / 3), near(3.0))
    assert len(slew.notes) == 4 + 5
    assert slew.notes[0] == "1: divides"
    assert slew.notes[3] == "8: misses a toggle"


def test_run_scans_skips_the_fine_session_when_every_scan_is_open():
    slew = threshold_scan("slew", 100.0, largest=True)
    session = Session()
    assert run_scans([slew], session) == []
    assert session.stages == ["coarse"]
    assert slew.open and slew.found == 8.0


def test_run_scans_fails_when_a_scan_fails_at_its_first_value():
    slew = threshold_scan("slew", 0.5, largest=True)
    with pytest.raises(CharError, match="fails already at the smallest value tried"):
        run_scans([slew], Session())


# ----------------------------------------------------------------------------
# Corner limits
# ----------------------------------------------------------------------------

def limit_records(slews):
    return [{"corner": corner, "largest_slew": slew} for corner, slew in zip(CORNERS, slews)]


@pytest.mark.parametrize("slews", [
    (0.4e-9, 0.3e-9, 0.5e-9, 0.45e-9),
    (0.45e-9, 0.5e-9, 0.3e-9, 0.4e-9),
    (0.3e-9, 0.4e-9, 0.45e-9, 0.5e-9),
    (0.5e-9, 0.45e-9, 0.4e-9, 0.3e-9),
])
def test_max_transition_takes_the_worst_corner_in_any_order(slews):
    records = limit_records(slews)
    worst = list(CORNERS)[slews.index(0.3e-9)]
    assert max_transition(records) == (near(TRANSITION_KEEP * 0.3e-9), worst)
    assert max_transition(records[::-1]) == (near(0.24e-9), worst)


def test_max_transition_needs_every_corner():
    records = limit_records((0.4e-9, 0.3e-9, 0.5e-9))
    with pytest.raises(CharError, match="missing fast_1p32V_125C"):
        max_transition(records)


def test_max_transition_refuses_a_corner_given_twice():
    records = limit_records((0.4e-9, 0.3e-9, 0.5e-9, 0.45e-9))
    records.append({"corner": "typ_1p20V_25C", "largest_slew": 0.2e-9})
    with pytest.raises(CharError, match="each corner once; missing none"):
        max_transition(records)


def test_max_transition_refuses_no_records():
    with pytest.raises(CharError, match="no corner's limits"):
        max_transition([])


def test_max_transition_refuses_an_unknown_corner():
    records = limit_records((0.4e-9, 0.3e-9, 0.5e-9, 0.45e-9))
    records.append({"corner": "nokit", "largest_slew": 0.1e-9})
    with pytest.raises(CharError):
        max_transition(records)


@pytest.mark.parametrize("cell, load", [("pexdiv_tspc_div2_1", 20e-15), ("pexdiv_tspc_div2_2", 40e-15)])
def test_stated_load_follows_the_drive(cell, load):
    assert stated_load(cell) == load == STATED_LOAD[int(cell[-1])]


@pytest.mark.parametrize("cell", ["pexdiv_tspc_div2_4", "pexdiv_tspc_div2", "nokit_inv_4"])
def test_stated_load_refuses_an_unknown_drive(cell):
    with pytest.raises(CharError, match=f"{cell}: no stated load"):
        stated_load(cell)


# ----------------------------------------------------------------------------
# Grid reduction
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, worst", [
    ([0, 1, 3, 1, 0], (3.0, 2)),
    ([0, 3, 1, 1, 0], (3.0, 1)),
    ([0, 1, 1, 3, 0], (3.0, 3)),
])
def test_interpolation_error_names_the_worst_point(values, worst):
    # the floor of 1 outweighs 1 % of these values, so excess is the plain error
    assert interpolation_error([0, 1, 2, 3, 4], values, {0, 4}, (0.01, 1.0)) == worst


def test_straight_line_keeps_only_the_ends():
    axis = [1.0, 2.0, 4.0, 8.0, 16.0]
    assert reduce_axis(axis, [[2 * x + 1 for x in axis]], [(0.01, 1e-15)]) == [0, 4]


def test_bend_keeps_its_point():
    assert reduce_axis([0, 1, 2, 3, 4], [[10, 11, 12, 11, 10]], [(0.01, 1e-15)]) == [0, 2, 4]


def test_every_row_keeps_its_own_bend():
    rows = [[10, 11, 12, 12, 12], [14, 10, 11, 12, 13]]
    assert reduce_axis([0, 1, 2, 3, 4], rows[:1], [(0.01, 1e-15)]) == [0, 2, 4]
    assert reduce_axis([0, 1, 2, 3, 4], rows[1:], [(0.01, 1e-15)]) == [0, 1, 4]
    assert reduce_axis([0, 1, 2, 3, 4], rows, [(0.01, 1e-15)] * 2) == [0, 1, 2, 4]


@pytest.mark.parametrize("offset, kept", [(0.0098, [0, 2]), (0.0102, [0, 1, 2])])
def test_point_just_past_its_share_is_kept(offset, kept):
    assert reduce_axis([0, 1, 2], [[1.0, 1.0 + offset, 1.0]], [(0.01, 1e-15)]) == kept


@pytest.mark.parametrize("bump, kept", [(0.4e-12, [0, 2]), (0.6e-12, [0, 1, 2])])
def test_point_near_zero_is_judged_against_the_floor(bump, kept):
    # 1 % of a fraction of a picosecond is below the 0.5 ps floor
    assert reduce_axis([0, 1, 2], [[0.0, bump, 0.0]], [TIME_TOLERANCE]) == kept
