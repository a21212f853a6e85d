# ----------------------------------------------------------------------------
# test_prelayout.py: schematic division check and ngspice figure reading
# ----------------------------------------------------------------------------

import pytest

from pexdiv import prelayout
from pexdiv.ngspice import SimulationError, corner_lines, read_figures

PERIOD = 0.5e-9


def edges(ratios):
    times = [1e-9]
    for ratio in ratios:
        times.append(times[-1] + ratio * PERIOD)
    return {f"rise{prelayout.FIRST + n}": t for n, t in enumerate(times[:prelayout.EDGES])}


# ----------------------------------------------------------------------------
# Judging the output edges
# ----------------------------------------------------------------------------

def test_clean_division_passes():
    ratios = prelayout.judge(edges([2.0] * 11), 2.0)
    assert ratios == pytest.approx([2.0] * 11)


def test_slipped_period_fails():
    with pytest.raises(SimulationError, match="3.000 input periods"):
        prelayout.judge(edges([2.0] * 5 + [3.0] + [2.0] * 5), 2.0)


def test_period_just_past_tolerance_fails_and_inside_passes():
    inside = 2 + prelayout.TOLERANCE - 0.001
    outside = 2 + prelayout.TOLERANCE + 0.001
    prelayout.judge(edges([2.0] * 10 + [inside]), 2.0)
    with pytest.raises(SimulationError):
        prelayout.judge(edges([outside] + [2.0] * 10), 2.0)
    with pytest.raises(SimulationError):
        prelayout.judge(edges([2.0] * 10 + [4 - outside]), 2.0)


# ----------------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------------

def test_figures_are_read():
    text = "rise4               =  1.00000e-09\nnoise = 3\nrise5 = 2e-9 at 1\n"
    assert read_figures(text, ["rise4", "rise5"]) == {"rise4": 1e-9, "rise5": 2e-9}


def test_missing_figure_fails():
    with pytest.raises(SimulationError, match="rise5"):
        read_figures("rise4 = 1e-9\n", ["rise4", "rise5"])


def test_failed_measurement_fails():
    with pytest.raises(SimulationError, match="failed"):
        read_figures("rise4 =   failed\n", ["rise4"])


def test_unknown_corner_fails():
    with pytest.raises(SimulationError, match="nokit_corner"):
        corner_lines("nokit_corner")


# ----------------------------------------------------------------------------
# The first cell before layout
# ----------------------------------------------------------------------------

def test_first_cell_divides_at_both_corners():
    assert prelayout.main(["pexdiv_tspc_div2_1", "--frequency", "2"]) == 0
