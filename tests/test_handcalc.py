# ----------------------------------------------------------------------------
# test_handcalc.py: hand calculations and their comparisons
# ----------------------------------------------------------------------------

import json

import pytest

from pexdiv import handcalc
from pexdiv.handcalc import CheckError

CELL = "pexdiv_tspc_div2_1"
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


def test_the_shorter_drift_of_unequal_stops_is_taken_in_either_order(monkeypatch, tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    monkeypatch.setattr(handcalc, "output_threshold", lambda *args: 0.5)
    states = handcalc.WEAK[CELL]
    for order in (states, list(reversed(states))):
        monkeypatch.setitem(handcalc.WEAK, CELL, order)

        def forced(corner, devices, wiring, node, level, fixed, vdd, folder):
            # a low node leaks up at 1 nA, a high one down at 4 nA
            return (1e-9, 2e-15) if level < vdd / 2 else (-4e-9, 2e-15)

        monkeypatch.setattr(handcalc, "forced_node", forced)
        drift, each = handcalc.drift_time("fast_1p32V_125C", CELL, path, 1.32, tmp_path)
        assert drift == pytest.approx(2e-15 * 0.5 / 4e-9) and len(each) == 2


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
