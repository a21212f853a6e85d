# ----------------------------------------------------------------------------
# test_handcalc.py: hand calculations and their comparisons
# ----------------------------------------------------------------------------

import json
import re

import pytest

from pexdiv import handcalc
from pexdiv.handcalc import CheckError, Comparison, Runs
from pexdiv.liberty import LibertyError
from pexdiv.ngspice import SimulationError
from pexdiv.width import WidthError

CELL    = "pexdiv_tspc_div2_1"
TYP     = "typ_1p20V_25C"
SLOW    = "slow_1p08V_125C"
FAST    = "fast_1p32V_125C"
RING_NS = 0.768
NETLIST = """* case, extracted
.subckt pexdiv_tspc_div2_1 CLK Q VDD VSS
X0 Q s VSS VSS sg13_lv_nmos w=0.73u l=0.13u
X1 Q s VDD VDD sg13_lv_pmos w=1.01u l=0.13u
X9 VDD y s VDD sg13_lv_pmos w=1.01u l=0.22u
Cw0 Q VSS 1e-16
Cw1 s y 2e-16
.ends pexdiv_tspc_div2_1
"""


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_2_fails_either_way(factor):
    limit = handcalc.RETENTION_TOLERANCE
    assert handcalc.compare("case", 1.0, 1.0, limit).ok
    assert not handcalc.compare("case", factor, 1.0, limit).ok
    assert not handcalc.compare("case", 1.0, factor, limit).ok


def test_ratio_just_past_each_limit():
    limit = handcalc.ENERGY_TOLERANCE
    assert handcalc.compare("case", limit * 0.999, 1.0, limit).ok
    assert not handcalc.compare("case", limit * 1.001, 1.0, limit).ok
    assert handcalc.compare("case", 1.0, limit * 0.999, limit).ok
    assert not handcalc.compare("case", 1.0, limit * 1.001, limit).ok


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), None])
def test_comparison_of_a_missing_or_impossible_value_fails(value):
    with pytest.raises(CheckError, match="not a positive number"):
        handcalc.compare("case", value, 1.0, 2.0)
    with pytest.raises(CheckError, match="not a positive number"):
        handcalc.compare("case", 1.0, value, 2.0)


def test_period_against_2_n_td():
    assert handcalc.compare_close("case", 0.804, 2 * 9 * 44.67 / 1e3, handcalc.PERIOD_TOLERANCE).ok
    # the stage delay of two stages, or of a rising edge only, is a factor 2 off
    assert not handcalc.compare_close("case", 0.804, 2 * 9 * 89.3 / 1e3, handcalc.PERIOD_TOLERANCE).ok
    assert not handcalc.compare_close("case", 0.804, 2 * 9 * 22.3 / 1e3, handcalc.PERIOD_TOLERANCE).ok


# ----------------------------------------------------------------------------
# Netlist and hand calculations with fixed device values
# ----------------------------------------------------------------------------

def test_extracted_netlist_is_read(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    devices, wiring = handcalc.read_extracted(path, CELL)
    assert [d.name for d in devices] == ["X0", "X1", "X9"]
    assert devices[2].source == "s" and devices[2].params == "w=1.01u l=0.22u"
    assert wiring["s"] == pytest.approx(2e-16) and wiring["Q"] == pytest.approx(1e-16)
    assert handcalc.read_wiring(path, CELL) == [("Cw0", "Q", "VSS", "1e-16"), ("Cw1", "s", "y", "2e-16")]


@pytest.mark.parametrize("line, message", [
    ("R1 s y 1k", "unread line"),
    ("Cw2 s y 2x-16", "unreadable capacitor"),
])
def test_garbled_netlist_fails(tmp_path, line, message):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST.replace(".ends", f"{line}\n.ends"))
    with pytest.raises(CheckError, match=message):
        handcalc.read_extracted(path, CELL)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        handcalc.read_extracted(tmp_path / "cell.spice", CELL)


def fixed_node(current, capacitance):
    def forced(corner, devices, wiring, node, level, fixed, vdd, folder):
        return current, capacitance
    return forced


def test_drift_is_c_dv_over_i(monkeypatch, tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    monkeypatch.setattr(handcalc, "output_threshold", lambda *args: 0.5)
    # the held source draws 1 nA out of the node it holds low, so 1 nA leaks in
    monkeypatch.setattr(handcalc, "forced_node", fixed_node(1e-9, 2e-15))
    monkeypatch.setitem(handcalc.WEAK, CELL, handcalc.WEAK[CELL][:1])
    drift, each = handcalc.drift_time("fast_1p32V_125C", CELL, path, 1.32, tmp_path)
    assert each == [drift] and drift == pytest.approx(2e-15 * 0.5 / 1e-9)
    monkeypatch.setattr(handcalc, "forced_node", fixed_node(2e-9, 2e-15))
    doubled, _ = handcalc.drift_time("fast_1p32V_125C", CELL, path, 1.32, tmp_path)
    assert not handcalc.compare("case", drift, doubled, handcalc.RETENTION_TOLERANCE * 0.99).ok


@pytest.mark.parametrize("low, high", [(1e-9, 4e-9), (4e-9, 1e-9)])
@pytest.mark.parametrize("order", [1, -1])
def test_the_shorter_drift_of_unequal_stops_is_taken_in_either_order(monkeypatch, tmp_path, low, high, order):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    monkeypatch.setattr(handcalc, "output_threshold", lambda *args: 0.5)
    monkeypatch.setitem(handcalc.WEAK, CELL, handcalc.WEAK[CELL][::order])

    def forced(corner, devices, wiring, node, level, fixed, vdd, folder):
        # a low node leaks up, a high one down
        return (low, 2e-15) if level < vdd / 2 else (-high, 2e-15)

    monkeypatch.setattr(handcalc, "forced_node", forced)
    drift, each = handcalc.drift_time("fast_1p32V_125C", CELL, path, 1.32, tmp_path)
    assert drift == pytest.approx(2e-15 * 0.5 / max(low, high))
    assert sorted(each) == pytest.approx(sorted([2e-15 * 0.5 / low, 2e-15 * 0.5 / high]))


def test_a_stop_held_by_leakage_counts_as_held_and_all_held_fails(monkeypatch, tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    monkeypatch.setattr(handcalc, "output_threshold", lambda *args: 0.5)

    def forced(corner, devices, wiring, node, level, fixed, vdd, folder):
        # both levels are pulled up: a low node drifts, a high one is held
        return 1e-9, 2e-15

    monkeypatch.setattr(handcalc, "forced_node", forced)
    drift, each = handcalc.drift_time("fast_1p32V_125C", CELL, path, 1.32, tmp_path)
    assert drift == pytest.approx(1e-6) and each[1] == float("inf")
    monkeypatch.setitem(handcalc.WEAK, CELL, handcalc.WEAK[CELL][1:])
    with pytest.raises(CheckError, match="holds every followed stop"):
        handcalc.drift_time("fast_1p32V_125C", CELL, path, 1.32, tmp_path)


def test_energy_check_catches_a_doubled_load_and_halved_activity(monkeypatch, tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    monkeypatch.setattr(handcalc, "node_capacitance", lambda *args: 2e-15)
    right, parts = handcalc.switched_energy("typ_1p20V_25C", CELL, path, 1.2, 20e-15, tmp_path)
    nodes = len(handcalc.ACTIVITY[CELL])
    assert right == pytest.approx(0.5 * (nodes * 2e-15 + 20e-15) * 1.2 ** 2)
    assert set(parts) == set(handcalc.ACTIVITY[CELL])
    doubled_load, _ = handcalc.switched_energy("typ_1p20V_25C", CELL, path, 1.2, 40e-15, tmp_path)
    assert not handcalc.compare("case", right, doubled_load, handcalc.ENERGY_TOLERANCE).ok
    halved = {node: activity / 2 for node, activity in handcalc.ACTIVITY[CELL].items()}
    monkeypatch.setitem(handcalc.ACTIVITY, CELL, halved)
    monkeypatch.setitem(handcalc.LOADED, CELL, {"Q": 0.25})
    halved_energy, _ = handcalc.switched_energy("typ_1p20V_25C", CELL, path, 1.2, 20e-15, tmp_path)
    assert not handcalc.compare("case", right, halved_energy, handcalc.ENERGY_TOLERANCE).ok


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        handcalc.read_report(tmp_path / "report.json")
    path = tmp_path / "report.json"
    path.write_text("{ not json")
    with pytest.raises(CheckError, match="is not JSON"):
        handcalc.read_report(path)
    path.write_text(json.dumps({"checks": {"lvs": {"items": []}}}))
    with pytest.raises(CheckError, match="no spec check"):
        handcalc.read_report(path)


def test_bench_figures_are_read_from_their_command_logs(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"spec": {"items": []}}, "figures": {"spec.ring_top": 1.3}}))
    log = tmp_path / "spec" / "hold_tspc_div2_1" / "fast_1p32V_125C_cload_0f" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("# a note\nretention_us = 3.7328\nedge = fast\n")
    runs = handcalc.read_report(path)
    assert handcalc.figure(runs, "hold_tspc_div2_1", "retention_us", "fast_1p32V_125C", "0f") == 3.7328
    with pytest.raises(CheckError, match="not a number"):
        handcalc.figure(runs, "hold_tspc_div2_1", "edge", "fast_1p32V_125C", "0f")
    with pytest.raises(CheckError, match="prints no fmin_khz"):
        handcalc.figure(runs, "hold_tspc_div2_1", "fmin_khz", "fast_1p32V_125C", "0f")
    with pytest.raises(CheckError, match="no log of bench"):
        handcalc.figure(runs, "hold_tspc_div2_1", "retention_us", "fast_1p32V_125C", "20f")


# ----------------------------------------------------------------------------
# Comparisons of a whole run, with bench figures and hand values given
# ----------------------------------------------------------------------------

# Figures at which every comparison agrees exactly
BENCH = {("ring", "period_ns"): 0.81, ("ring", "td_ps"): 45.0, ("ring", "ring_supply_v"): 1.2,
         ("ring", "ring_current_ma"): 1.0, ("hold_tspc_div2_1", "retention_us"): 4.0,
         ("fmin_tspc_div2_1", "fmin_khz"): 125.0, ("toggle_tspc_div2_1", "energy_fj"): 30.0,
         ("toggle_tspc_div2_1", "edge_ps"): 25.0}

# Each listed miss as it stands, as a factor on the figure or the hand value
STANDING = {"figures": {("fmin_tspc_div2_1", "fmin_khz", SLOW, "0f"): 0.285},
            "hand": {"equation": 5.85, ("retention", SLOW): 0.208, "energy": 1.46}}


def compared(monkeypatch, tmp_path, figures=None, hand=None, ring_top=1 / RING_NS):
    # figures scales bench figures by (bench, name, corner, load); hand sets
    # the ratio of figure to hand value of the hand calculations
    figures, hand = figures or {}, hand or {}

    def figure(runs, bench, name, corner, load=None):
        return BENCH[(bench, name)] * figures.get((bench, name, corner, load), 1.0)

    def drift(corner, cell, netlist, vdd, folder):
        held = figure(None, "hold_tspc_div2_1", "retention_us", corner, "0f") * 1e-6
        return held / hand.get(("retention", corner), 1), [held / hand.get(("retention", corner), 1)]

    energy = BENCH[("toggle_tspc_div2_1", "energy_fj")] * 1e-15
    monkeypatch.setattr(handcalc, "figure", figure)
    monkeypatch.setattr(handcalc, "ring_delay", lambda corner, supply, current, folder:
                        (BENCH[("ring", "td_ps")] * 1e-12 / hand.get("equation", 1), None, None))
    monkeypatch.setattr(handcalc, "drift_time", drift)
    monkeypatch.setattr(handcalc, "switched_energy", lambda *args: (energy / hand.get("energy", 1), {}))
    monkeypatch.setattr(handcalc, "cycle_energy", lambda *args: energy * hand.get("liberty", 1))
    monkeypatch.setattr(handcalc, "read_period", lambda: RING_NS)
    return run_comparisons(tmp_path, ring_top)


def run_comparisons(tmp_path, ring_top=1 / RING_NS):
    found = handcalc.comparisons(Runs(tmp_path, {"spec.ring_top": ring_top}), CELL, tmp_path / "cell.spice",
                                 tmp_path)
    return {result.name: result for result in found}


def test_every_comparison_passes_on_agreeing_figures(monkeypatch, tmp_path):
    found = compared(monkeypatch, tmp_path)
    assert len(found) == 4 + 1 + 2 * 3 + 2 + 1
    assert all(result.ok for result in found.values())


def test_every_listed_miss_names_a_comparison(monkeypatch, tmp_path):
    assert set(handcalc.MISSES) <= set(compared(monkeypatch, tmp_path))


def test_miss_causes_carry_no_figures():
    for cause in handcalc.MISSES.values():
        assert not re.search(r"\d\s*(times|%|[munpfk]?(s|Hz|F|J|V|A)\b)|\d\.\d", cause.replace("4.24", "")), cause


# Each bound as handcalc.py's comments give it, in literals, so that a looser
# constant fails here: ratios just inside, then just past
WITHIN_5   = ((1.0499, 0.9501), (1.0501, 0.9499))
WITHIN_10  = ((1.0999, 0.9001), (1.1001, 0.8999))
FACTOR_1_3 = ((1.299, 1 / 1.299), (1.301, 1 / 1.301))
FACTOR_1_5 = ((1.499, 1 / 1.499), (1.501, 1 / 1.501))
FACTOR_2   = ((1.999, 1 / 1.999), (2.001, 1 / 2.001))
FMIN       = ("fmin_tspc_div2_1", "fmin_khz")


@pytest.mark.parametrize("name, kind, key, bounds", [
    (f"ring T and 2 N Td, {TYP}", "figures", ("ring", "period_ns", TYP, None), WITHIN_5),
    (f"ring T and 2 N Td, {FAST}", "figures", ("ring", "period_ns", FAST, None), WITHIN_5),
    (f"ring Td and equation 4.24, {TYP}", "hand", "equation", FACTOR_1_5),
    (f"tspc_div2_1 retention and C dV / I, {SLOW}, 0 fF", "hand", ("retention", SLOW), FACTOR_2),
    (f"tspc_div2_1 retention and C dV / I, {FAST}, 0 fF", "hand", ("retention", FAST), FACTOR_2),
    (f"tspc_div2_1 fmin and 1 / (2 retention), {SLOW}, 20f", "figures", (*FMIN, SLOW, "20f"), FACTOR_2),
    (f"tspc_div2_1 fmin and 1 / (2 retention), {FAST}, 0f", "figures", (*FMIN, FAST, "0f"), FACTOR_2),
    (f"tspc_div2_1 energy and switched C VDD^2, {TYP}", "hand", "energy", FACTOR_1_3),
    (f"tspc_div2_1 energy from Liberty and the toggle bench, {TYP}", "hand", "liberty", WITHIN_10),
])
def test_each_bound_passes_just_inside_and_fails_just_past(monkeypatch, tmp_path, name, kind, key, bounds):
    inside, outside = bounds
    for factor, ok in [(factor, True) for factor in inside] + [(factor, False) for factor in outside]:
        found = compared(monkeypatch, tmp_path, **{kind: {key: factor}})
        assert found[name].ok == ok, (name, factor)
        assert found[name].ratio == pytest.approx(factor)


def test_counter_widths_that_differ_fail(monkeypatch, tmp_path):
    name = "counter width from the ring bench and from period.txt"
    assert compared(monkeypatch, tmp_path)[name].ok
    assert not compared(monkeypatch, tmp_path, ring_top=1 / (2 * RING_NS))[name].ok


def test_a_report_without_the_ring_top_fails(monkeypatch, tmp_path):
    with pytest.raises(CheckError, match="the report holds no figure spec.ring_top"):
        compared(monkeypatch, tmp_path, ring_top=None)


def test_an_unreadable_period_file_fails(monkeypatch, tmp_path):
    def unreadable():
        raise WidthError("cannot read period.txt")

    compared(monkeypatch, tmp_path)
    monkeypatch.setattr(handcalc, "read_period", unreadable)
    with pytest.raises(CheckError, match="cannot read period.txt"):
        run_comparisons(tmp_path)


def test_an_unreadable_liberty_fails(monkeypatch, tmp_path):
    def unreadable(*args):
        raise LibertyError("nokit.lib has no cell")

    compared(monkeypatch, tmp_path)
    monkeypatch.setattr(handcalc, "cycle_energy", unreadable)
    with pytest.raises(CheckError, match="nokit.lib has no cell"):
        run_comparisons(tmp_path)


def test_a_close_comparison_of_an_impossible_value_fails():
    with pytest.raises(CheckError, match="cannot compare"):
        handcalc.compare_close("case", float("nan"), 1.0, 0.1)
    with pytest.raises(CheckError, match="cannot compare"):
        handcalc.compare_close("case", 1.0, 0.0, 0.1)


# ----------------------------------------------------------------------------
# Simulations refused
# ----------------------------------------------------------------------------

def failed_run(deck, folder, names):
    raise SimulationError(f"ngspice failed in {folder}; see run.log")


def case_devices(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    return handcalc.read_extracted(path, CELL)[0]


def test_a_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST.replace("pexdiv_tspc_div2_1", "nokit_cell"))
    with pytest.raises(CheckError, match=f"no devices of {CELL}"):
        handcalc.read_extracted(path, CELL)


def test_a_net_without_a_level_fails(tmp_path):
    with pytest.raises(CheckError, match="no level given for net"):
        handcalc.device_values(TYP, case_devices(tmp_path), {"Q": 0.5}, 1.2, ("cgg",), tmp_path)


def test_a_failed_operating_point_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(handcalc, "run", failed_run)
    levels = {"Q": 0.5, "s": 0.5, "y": 0.5, "VDD": 1.0, "VSS": 0.0}
    with pytest.raises(CheckError, match="ngspice failed in"):
        handcalc.device_values(TYP, case_devices(tmp_path), levels, 1.2, ("cgg",), tmp_path)


def test_a_failed_threshold_sweep_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(handcalc, "run", failed_run)
    with pytest.raises(CheckError, match="ngspice failed in"):
        handcalc.output_threshold(SLOW, case_devices(tmp_path), "Q", 1.08, 0, tmp_path)


def test_an_output_not_driven_by_one_inverter_fails(tmp_path):
    with pytest.raises(CheckError, match="s is not driven by one inverter"):
        handcalc.output_threshold(SLOW, case_devices(tmp_path), "s", 1.08, 0, tmp_path)


def test_a_failed_held_node_run_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(handcalc, "run", failed_run)
    with pytest.raises(CheckError, match="ngspice failed in"):
        handcalc.forced_node(SLOW, case_devices(tmp_path), [], "s", 0.1, {"CLK": 0, "VDD": 1, "VSS": 0}, 1.08,
                             tmp_path)


def test_ring_stage_is_read_and_a_source_without_it_fails(monkeypatch, tmp_path):
    assert [device.name for device in handcalc.stage_devices()] == ["XMP1", "XMN1", "XMP2", "XMN2", "XMN3", "XMN4"]
    path = tmp_path / "ring_source.spice"
    path.write_text(".subckt nokit_stage in out\n.ends nokit_stage\n")
    monkeypatch.setattr(handcalc, "RING_SOURCE", path)
    with pytest.raises(CheckError, match="no ring_stage subcircuit"):
        handcalc.stage_devices()


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

def result(name, ok):
    return Comparison(name, 2.0 if not ok else 1.0, 1.0, 2.0 if not ok else 1.0, 1.5, ok)


def standing():
    return [result(name, False) for name in handcalc.MISSES] + [result("case passing", True)]


def test_listed_misses_that_fail_let_the_run_pass():
    rows, failures = handcalc.verdicts(standing())
    assert failures == []
    assert [verdict for _, verdict in rows] == [f"miss: {cause}" for cause in handcalc.MISSES.values()] + ["pass"]


def test_an_unlisted_failure_fails_the_run():
    rows, failures = handcalc.verdicts(standing() + [result("nokit comparison", False)])
    assert failures == ["nokit comparison fails and is not a listed miss"]
    assert rows[-1][1] == "FAIL"


def test_a_listed_miss_that_passes_is_stale():
    name = next(iter(handcalc.MISSES))
    rows, failures = handcalc.verdicts([result(name, True)] + standing()[1:])
    assert failures == [f"{name} passes but is a listed miss"]
    assert rows[0][1] == "STALE"


def test_a_listed_miss_no_longer_compared_is_stale():
    name = next(iter(handcalc.MISSES))
    _, failures = handcalc.verdicts(standing()[1:])
    assert failures == [f"{name} is a listed miss but is not compared"]


def test_standing_misses_pass_the_command(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(handcalc, "read_report", lambda path: None)
    results = compared(monkeypatch, tmp_path, **STANDING)
    monkeypatch.setattr(handcalc, "comparisons", lambda *args: list(results.values()))
    assert handcalc.main([]) == 0
    printed = capsys.readouterr().out
    assert printed.count("  miss: ") == len(handcalc.MISSES) and "FAIL" not in printed


def test_a_new_miss_fails_the_command(monkeypatch, tmp_path, capsys):
    # fmin at fast_1p32V_125C without load passes now and is not listed
    name = f"tspc_div2_1 fmin and 1 / (2 retention), {FAST}, 0f"
    figures = {**STANDING["figures"], ("fmin_tspc_div2_1", "fmin_khz", FAST, "0f"): 0.49}
    monkeypatch.setattr(handcalc, "read_report", lambda path: None)
    results = compared(monkeypatch, tmp_path, figures=figures, hand=STANDING["hand"])
    monkeypatch.setattr(handcalc, "comparisons", lambda *args: list(results.values()))
    assert handcalc.main([]) == 1
    assert f"handcalc: {name} fails and is not a listed miss" in capsys.readouterr().err


def test_a_stale_miss_fails_the_command(monkeypatch, tmp_path, capsys):
    name = f"tspc_div2_1 energy and switched C VDD^2, {TYP}"
    hand = {key: value for key, value in STANDING["hand"].items() if key != "energy"}
    monkeypatch.setattr(handcalc, "read_report", lambda path: None)
    results = compared(monkeypatch, tmp_path, figures=STANDING["figures"], hand=hand)
    monkeypatch.setattr(handcalc, "comparisons", lambda *args: list(results.values()))
    assert handcalc.main([]) == 1
    assert f"handcalc: {name} passes but is a listed miss" in capsys.readouterr().err


def test_a_missing_report_fails_the_command(tmp_path, capsys):
    assert handcalc.main(["--report", str(tmp_path / "report.json")]) == 1
    assert "handcalc: cannot read" in capsys.readouterr().err


def test_cell_without_a_hand_model_fails():
    with pytest.raises(handcalc.CheckError, match="no hand model of nokit_cell"):
        handcalc.comparisons(None, "nokit_cell", None, None)
