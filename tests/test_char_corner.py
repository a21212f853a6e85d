# ----------------------------------------------------------------------------
# test_char_corner.py: solver step of the characteriser's table trials
# ----------------------------------------------------------------------------

from dataclasses import replace

import pytest

from pexdiv.char import batch, corner
from pexdiv.char.crosscheck import written_limits
from pexdiv.char.measure import Edge, MeasureError
from pexdiv.ngspice import CORNERS
from pexdiv.rules import ROOT

CELL     = "pexdiv_tspc_div2_1"
HOT      = "fast_1p32V_125C"
LIGHT    = 1e-15
FINER    = 10
AGREE    = 0.01


# ----------------------------------------------------------------------------
# Q's edge at two solver steps
# ----------------------------------------------------------------------------
# The unit tests run before `signoff extract`, so the schematic stands in for
# the extracted netlist. Its Q fall at this point lasts 21 ps, near the 19 ps
# of the extracted cell.

def table_point(trial, folder):
    cell = batch.load_cell(CELL, ROOT / "schematic" / f"{CELL}.spice")
    wave = batch.run(cell, HOT, [trial], folder, "table trial")[0]
    return corner.table_point(cell, trial, wave, CORNERS[HOT]["vdd"])


def test_fall_transition_at_max_transition_holds_at_a_ten_times_finer_step(tmp_path):
    slew = written_limits(CELL, HOT)["max_transition"]
    trial = corner.table_trial(slew, LIGHT)
    finer = replace(trial, largest_step=trial.step / FINER)
    assert finer.step == pytest.approx(trial.step / FINER, rel=1e-9, abs=0)
    coarse = table_point(trial, tmp_path / "coarse")["slew_fall"]
    fine = table_point(finer, tmp_path / "fine")["slew_fall"]
    assert abs(coarse - fine) <= AGREE * fine, (
        f"fall_transition {coarse * 1e12:.2f} ps at a step of {trial.step * 1e12:.3g} ps, "
        f"{fine * 1e12:.2f} ps at {finer.step * 1e12:.3g} ps")


# ----------------------------------------------------------------------------
# Step of a table trial
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slew", [10e-12, 283e-12])
def test_table_trial_steps_at_most_the_table_step(slew):
    trial = corner.table_trial(slew, LIGHT)
    assert trial.largest_step == corner.TABLE_STEP
    assert trial.step <= corner.TABLE_STEP


def test_table_trial_under_a_tiny_ramp_steps_a_tenth_of_it():
    trial = corner.table_trial(0.3e-12, LIGHT)
    assert trial.step == pytest.approx(0.05e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_of_exactly_the_least_steps_is_resolved(rising):
    edge = Edge(rising, 80e-12, corner.EDGE_STEPS * 1e-12, 2e-9)
    assert corner.resolved(edge, 1e-12) is edge


@pytest.mark.parametrize("rising, sense", [(True, "rise"), (False, "fall")])
def test_edge_just_under_the_least_steps_fails(rising, sense):
    edge = Edge(rising, 80e-12, corner.EDGE_STEPS * 1e-12 * (1 - 1e-6), 2e-9)
    with pytest.raises(MeasureError, match=f"Q's {sense} of 10 ps spans fewer than 10 solver steps of 1 ps"):
        corner.resolved(edge, 1e-12)
