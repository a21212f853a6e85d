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

def test_first_cell_divides_at_every_corner():
    assert prelayout.main(["pexdiv_tspc_div2_1", "--frequency", "2"]) == 0


# ----------------------------------------------------------------------------
# Hold probe
# ----------------------------------------------------------------------------

def hold(stored, final, upper=None, lower=None, supply=1.08):
    return {"stored": stored, "final": final, "upper": upper, "lower": lower, "supply": supply}


def test_held_state_reports_the_window():
    retention, held = prelayout.judge_hold(hold(0.001, 0.002), 0.01)
    assert held and retention == pytest.approx(prelayout.WINDOW_US - 0.02)


def test_lost_state_reports_where_q_leaves_its_band():
    retention, held = prelayout.judge_hold(hold(1.07, 0.0, upper=0.51e-6), 0.01)
    assert not held and retention == pytest.approx(0.50)


def test_band_edge_of_the_stored_level_is_the_one_taken():
    high = prelayout.judge_hold(hold(1.07, 0.0, upper=0.51e-6, lower=2.01e-6), 0.01)
    low = prelayout.judge_hold(hold(0.01, 1.0, upper=0.51e-6, lower=2.01e-6), 0.01)
    assert high == (pytest.approx(0.50), False) and low == (pytest.approx(2.0), False)
    high = prelayout.judge_hold(hold(1.07, 0.0, upper=2.01e-6, lower=0.51e-6), 0.01)
    low = prelayout.judge_hold(hold(0.01, 1.0, upper=2.01e-6, lower=0.51e-6), 0.01)
    assert high == (pytest.approx(2.0), False) and low == (pytest.approx(0.50), False)


def test_drift_past_the_band_without_a_crossing_fails():
    band = prelayout.VALID * 1.08
    prelayout.judge_hold(hold(0.0, band - 0.001), 0.01)
    with pytest.raises(SimulationError, match="without leaving its band"):
        prelayout.judge_hold(hold(0.0, band + 0.001), 0.01)
    with pytest.raises(SimulationError, match="without leaving its band"):
        prelayout.judge_hold(hold(1.08, 1.08 - band - 0.001), 0.01)


def test_output_off_its_rail_at_the_stop_fails_just_past_the_band():
    band = prelayout.VALID * 1.08
    prelayout.judge_hold(hold(band - 0.001, band - 0.001), 0.01)
    prelayout.judge_hold(hold(1.08 - band + 0.001, 1.08 - band + 0.001), 0.01)
    with pytest.raises(SimulationError, match="not at a rail"):
        prelayout.judge_hold(hold(band + 0.001, band + 0.001), 0.01)
    with pytest.raises(SimulationError, match="not at a rail"):
        prelayout.judge_hold(hold(0.54, 0.54), 0.01)


def test_both_stored_states_are_required_at_each_stop():
    good = {("slow", 0, "low", 8): "high", ("slow", 0, "low", 9): "low",
            ("slow", 0, "high", 8): "low", ("slow", 0, "high", 9): "high"}
    prelayout.untried_states(good)
    for case in good:
        bad = dict(good)
        bad[case] = "low" if good[case] == "high" else "high"
        with pytest.raises(SimulationError, match="one state is untried"):
            prelayout.untried_states(bad)


def test_may_fail_measurement_reads_as_missing_value():
    text = (" .measure tran upper when v(q)=1.188e+00 cross=1 from=10.0n failed!\n"
            "stored = 1e-3\n")
    figures = read_figures(text, ["upper", "stored"], may_fail=["upper"])
    assert figures == {"upper": None, "stored": 1e-3}
    with pytest.raises(SimulationError, match="upper failed"):
        read_figures(text, ["upper", "stored"])


def test_hold_deck_stops_the_clock_at_the_named_level():
    low, stop = prelayout.hold_deck("pexdiv_tspc_div2_1", "fast_1p32V_125C", 8, "low")
    high, _ = prelayout.hold_deck("pexdiv_tspc_div2_1", "fast_1p32V_125C", 8, "high", 0)
    assert stop == pytest.approx(0.009)
    assert "mos_ff" in low and ".temp 125" in low
    assert "CLOAD q 0 20f" in low and "CLOAD q 0 0f" in high
    assert "v(q)={0.9*vdd}" in low and "v(q)={0.1*vdd}" in low
    assert low.split("PWL(")[1].split(")")[0].endswith("{vdd} 8.525n 0")
    assert high.split("PWL(")[1].split(")")[0].endswith("8.025n {vdd}")


def test_extracted_runs_keep_their_own_folders():
    schematic = prelayout.run_folder("pexdiv_tspc_div2_1", None, "hold")
    extracted = prelayout.run_folder("pexdiv_tspc_div2_1", "/x/extracted/pexdiv_tspc_div2_1.spice", "hold")
    assert schematic.name == "schematic_hold" and extracted.name == "extracted_hold"
    text, _ = prelayout.hold_deck("pexdiv_tspc_div2_1", "slow_1p08V_125C", 9, "low",
                                  netlist="/x/extracted/pexdiv_tspc_div2_1.spice")
    assert ".include /x/extracted/pexdiv_tspc_div2_1.spice" in text


def test_measurement_errors_are_no_simulator_errors():
    from pexdiv.ngspice import simulator_errors
    text = ("Error: measure  rise4  when(WHEN) : out of interval\n"
            "Error: measure  other  when(WHEN) : out of interval\n"
            "Error: singular matrix\n")
    assert simulator_errors(text, ["rise4"]) == ["Error: measure  other  when(WHEN) : out of interval",
                                                 "Error: singular matrix"]
    assert simulator_errors("Error: measure  rise4  x\n", ["rise4"]) == []
