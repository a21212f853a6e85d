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


# ----------------------------------------------------------------------------
# Hold probe
# ----------------------------------------------------------------------------

def hold(stored, final, leave, supply=1.08):
    return {"stored": stored, "final": final, "leave": leave, "supply": supply}


def test_held_state_reports_the_window():
    retention, held = prelayout.judge_hold(hold(0.001, 0.002, None), 0.01)
    assert held and retention == pytest.approx(prelayout.WINDOW_US - 0.02)


def test_lost_state_reports_the_crossing():
    retention, held = prelayout.judge_hold(hold(1.07, 0.0, 0.51e-6), 0.01)
    assert not held and retention == pytest.approx(0.50)


def test_drift_without_crossing_fails_just_past_the_valid_band():
    band = prelayout.VALID * 1.08
    prelayout.judge_hold(hold(0.0, band - 0.001, None), 0.01)
    with pytest.raises(SimulationError, match="without crossing"):
        prelayout.judge_hold(hold(0.0, band + 0.001, None), 0.01)
    with pytest.raises(SimulationError, match="without crossing"):
        prelayout.judge_hold(hold(1.08, 1.08 - band - 0.001, None), 0.01)


def test_unsettled_output_at_the_stop_fails():
    with pytest.raises(SimulationError, match="not at a rail"):
        prelayout.judge_hold(hold(0.54, 0.54, None), 0.01)


def test_may_fail_measurement_reads_as_missing_value():
    text = (" .measure tran leave when v(q)=6.6e-01 cross=1 from=10.0n failed!\n"
            "stored = 1e-3\n")
    figures = read_figures(text, ["leave", "stored"], may_fail=["leave"])
    assert figures == {"leave": None, "stored": 1e-3}
    with pytest.raises(SimulationError, match="leave failed"):
        read_figures(text, ["leave", "stored"])


def test_hold_deck_stops_the_clock_at_the_named_level():
    low, stop = prelayout.hold_deck("pexdiv_tspc_div2_1", "fast_1p32V_125C", 8, "low")
    high, _ = prelayout.hold_deck("pexdiv_tspc_div2_1", "fast_1p32V_125C", 8, "high")
    assert stop == pytest.approx(0.009)
    assert "mos_ff" in low and ".temp 125" in low
    assert low.split("PWL(")[1].split(")")[0].endswith("{vdd} 8.525n 0")
    assert high.split("PWL(")[1].split(")")[0].endswith("8.025n {vdd}")


def test_extracted_runs_keep_their_own_folders():
    schematic = prelayout.run_folder("pexdiv_tspc_div2_1", None, "hold")
    extracted = prelayout.run_folder("pexdiv_tspc_div2_1", "/x/extracted/pexdiv_tspc_div2_1.spice", "hold")
    assert schematic.name == "schematic_hold" and extracted.name == "extracted_hold"
    text, _ = prelayout.hold_deck("pexdiv_tspc_div2_1", "slow_1p08V_125C", 9, "low",
                                  "/x/extracted/pexdiv_tspc_div2_1.spice")
    assert ".include /x/extracted/pexdiv_tspc_div2_1.spice" in text


def test_measurement_errors_are_no_simulator_errors():
    from pexdiv.ngspice import simulator_errors
    text = ("Error: measure  rise4  when(WHEN) : out of interval\n"
            "Error: measure  other  when(WHEN) : out of interval\n"
            "Error: singular matrix\n")
    assert simulator_errors(text, ["rise4"]) == ["Error: measure  other  when(WHEN) : out of interval",
                                                 "Error: singular matrix"]
    assert simulator_errors("Error: measure  rise4  x\n", ["rise4"]) == []
