# ----------------------------------------------------------------------------
# test_char_toggle.py: pulse ceiling, ring buffer swing and rate table
# ----------------------------------------------------------------------------

import json
from dataclasses import asdict, replace
from pathlib import Path

import pytest

from pexdiv import waves
from pexdiv.char import toggle
from pexdiv.char.batch import CharError
from pexdiv.char.toggle import (KIT_CELLS, Rate, buffer_swing, ceiling, netlist_ports, pulse_trial,
                                read_rates, study_cell, table)
from pexdiv.ngspice import CORNERS

CASES = Path(__file__).resolve().parent / "cases" / "char"
EDGE  = 25e-12          # ring buffer, 20-80 %
LOAD  = 20e-15
VDD   = 1.2
CELL  = "pexdiv_tspc_div2_1"
KIT   = "sg13g2_dfrbp_1"


def near(expected):
    # pytest's default absolute tolerance of 1e-12 would pass any edge in seconds
    return pytest.approx(expected, rel=1e-9, abs=1e-30)


# ----------------------------------------------------------------------------
# Pulse ceiling
# ----------------------------------------------------------------------------
# A 25 ps edge over 60 % of the swing is a 41.67 ps full ramp. Two ramps make
# a period of 83.33 ps, so the ceiling is 12 GHz.

def test_ceiling_by_hand():
    ramp = 25e-12 / 0.6
    assert ceiling(EDGE) == near(1 / (2 * ramp))
    assert ceiling(EDGE) == near(12e9)


def test_ceiling_falls_as_the_edge_slows():
    assert ceiling(50e-12) == near(6e9)
    assert ceiling(12.5e-12) == near(24e9)


@pytest.mark.parametrize("frequency, shown", [(12e9 * (1 + 1e-8), "12.000"), (13e9, "13.000")])
def test_pulse_past_the_ceiling_fails(frequency, shown):
    with pytest.raises(CharError, match=rf"^{shown} GHz lies past the pulse ceiling of 12\.000 GHz "
                                        r"for a 25\.0 ps edge$"):
        pulse_trial(EDGE, frequency, LOAD)


@pytest.mark.parametrize("frequency", [12e9, ceiling(EDGE), 12e9 * (1 + 1e-10)])
def test_pulse_at_the_ceiling_has_no_flat_top(frequency):
    trial = pulse_trial(EDGE, frequency, LOAD)
    assert trial.high == 0.0
    assert trial.ramp == near(25e-12 / 0.6)
    assert trial.period == near(1 / 12e9)
    assert (trial.load, trial.cycles) == (LOAD, waves.SETTLE + waves.WINDOW + 4)
    trial.check()


def test_pulse_under_the_ceiling_keeps_a_flat_top():
    # 6 GHz: half of 166.67 ps less one 41.67 ps ramp
    trial = pulse_trial(EDGE, 6e9, LOAD)
    assert trial.high == near(1 / 12e9 - 25e-12 / 0.6)
    trial.check()


# ----------------------------------------------------------------------------
# Ring buffer swing
# ----------------------------------------------------------------------------

def square(high=1.17, low=0.02, half=10, cycles=3, spike=0.28, spike_last=False, lead=()):
    # One point a picosecond; each half carries one overshoot point
    levels = list(lead)
    for _ in range(cycles):
        for level, sign in ((high, 1), (low, -1)):
            flat = [level] * (half - 1)
            levels += flat + [level + sign * spike] if spike_last else [level + sign * spike] + flat
    return [index * 1e-12 for index in range(len(levels))], levels


@pytest.mark.parametrize("spike_last", [False, True])
def test_buffer_swing_is_the_plateau_swing(spike_last):
    times, clock = square(spike_last=spike_last)
    assert buffer_swing(times, clock, 0.0, VDD) == near(1.15)


def test_buffer_swing_leaves_out_the_start():
    times, clock = square(lead=[0.9] * 40 + [0.3] * 40)
    assert buffer_swing(times, clock, 0.0, VDD) == near(0.6)
    assert buffer_swing(times, clock, times[80], VDD) == near(1.15)


@pytest.mark.parametrize("highs, lows", [(20, 19), (19, 20)])
def test_buffer_swing_needs_twenty_points_each_side(highs, lows):
    times = [index * 1e-12 for index in range(highs + lows)]
    clock = [1.17] * highs + [0.02] * lows
    with pytest.raises(CharError, match="too few clock points to measure the ring buffer's swing"):
        buffer_swing(times, clock, 0.0, VDD)
    assert buffer_swing(times + [1e-9], clock + [1.17 if highs < lows else 0.02], 0.0, VDD) == near(1.15)


def test_buffer_swing_needs_points_after_the_start():
    times, clock = square()
    with pytest.raises(CharError, match="too few clock points"):
        buffer_swing(times, clock, times[-1] + 1e-12, VDD)


# ----------------------------------------------------------------------------
# Netlist ports and study cells
# ----------------------------------------------------------------------------

DFRBP = ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n"
DFRBP2 = ".SUBCKT sg13g2_dfrbp_2 Q Q_N CLK D RESET_B VDD VSS VNW\n"


def test_netlist_ports_of_the_case_cell():
    assert netlist_ports(CASES / "case_div2_1.spice", "case_div2_1") == ("CLK", "Q", "VDD", "VSS")


@pytest.mark.parametrize("text", [DFRBP2 + ".ends\n" + DFRBP + ".ends\n",
                                  DFRBP + ".ends\n" + DFRBP2 + ".ends\n"])
def test_netlist_ports_pick_the_named_subckt(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    assert netlist_ports(path, KIT) == ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")
    assert netlist_ports(path, "sg13g2_dfrbp_2")[-1] == "VNW"


@pytest.mark.parametrize("name", ["case_div2_2", "case_div2"])
def test_netlist_ports_refuse_a_missing_subckt(name):
    with pytest.raises(CharError, match=rf"case_div2_1\.spice has no \.subckt {name}$"):
        netlist_ports(CASES / "case_div2_1.spice", name)


def test_netlist_ports_follow_continuation_lines(tmp_path):
    path = tmp_path / f"{KIT}.spice"
    path.write_text(".subckt sg13g2_dfrbp_1 Q Q_N CLK\n+ D RESET_B VDD VSS\n.ends\n")
    assert netlist_ports(path, KIT) == ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")


@pytest.fixture
def extracted(tmp_path, monkeypatch):
    monkeypatch.setattr(toggle, "ROOT", tmp_path)
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True)
    return folder


def test_study_cell_wires_the_kit_flip_flop(extracted):
    (extracted / f"{KIT}.spice").write_text(DFRBP + ".ends\n")
    cell, load = study_cell(KIT)
    assert cell.netlist == extracted / f"{KIT}.spice"
    assert cell.ports == ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")
    assert (cell.inputs, cell.outputs) == (("CLK",), ("Q", "Q_N"))
    assert cell.net("D") == "q_n" and cell.net("RESET_B") == "vdd"
    assert load == near(KIT_CELLS[KIT]["load"])


def test_study_cell_needs_the_extracted_netlist(extracted):
    with pytest.raises(CharError, match=rf"no netlist .*{KIT}\.spice; run `signoff extract "
                                        rf"signoff/pexdiv\.toml {KIT}` first"):
        study_cell(KIT)


def test_study_cell_refuses_a_netlist_without_the_cell(extracted):
    (extracted / f"{KIT}.spice").write_text(DFRBP2 + ".ends\n")
    with pytest.raises(CharError, match=rf"has no \.subckt {KIT}$"):
        study_cell(KIT)


# ----------------------------------------------------------------------------
# Rate table
# ----------------------------------------------------------------------------

def rate(corner="typ_1p20V_25C", **changes):
    found = Rate(CELL, corner, 4.428253906e9, "pulse", False, 21.59e-12, 3.848056e9, 13.8955e9, 30.38e-15, 10)
    return replace(found, **changes)


def rows(text):
    lines = text.splitlines()
    start = lines.index("   * - Cell")
    return [lines[at:at + 7] for at in range(start, len(lines), 7)]


def test_table_heading():
    lines = table([rate()], "a `make study` run").splitlines()
    assert lines[0] == ".. toggle_rates.rst: maximum toggle rate after extraction"
    assert lines[1] == ".. Generated by pexdiv/char/toggle.py from a `make study` run; do not edit."
    assert lines[3] == ".. list-table:: Maximum toggle rate with the stated load on each output"


def test_table_rows_in_the_order_given():
    text = table([rate(), rate("slow_1p08V_125C", rate=2.5e9, source="ring", energy=None)], "a run")

    # A rate from the ring has no energy at the reach, where it fails
    assert text.endswith("     - not counted\n")
    assert rows(text) == [
        ["   * - Cell", "     - Corner", "     - Rate (GHz)", "     - Source", "     - Ring reach (GHz)",
         "     - Pulse ceiling (GHz)", "     - Energy at reach (fJ)"],
        ["   * - pexdiv_tspc_div2_1", "     - typ_1p20V_25C", "     - 4.428", "     - pulse", "     - 3.848",
         "     - 13.90", "     - 30.4"],
        ["   * - pexdiv_tspc_div2_1", "     - slow_1p08V_125C", "     - 2.500", "     - ring", "     - 3.848",
         "     - 13.90", "     - not counted"],
    ]


def test_table_shows_above_the_ceiling():
    # The ceiling is shown, whatever the rate figure holds
    row = rows(table([rate(rate=9.9e9, above=True, ceiling=15.2e9)], "a run"))[1]
    assert row[2] == "     - above 15.20"
    assert row[5] == "     - 15.20"


@pytest.fixture
def records(tmp_path, monkeypatch):
    monkeypatch.setattr(toggle, "BUILD", tmp_path)

    def store(cell=CELL, corners=CORNERS, text=None):
        for corner in corners:
            path = tmp_path / cell / corner / "toggle.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(asdict(rate(corner, cell=cell))) if text is None else text)
    return store


def test_read_rates_by_cell_then_corner(records):
    records()
    records(KIT)
    found = read_rates([KIT, CELL])
    assert [(entry.cell, entry.corner) for entry in found] == [(cell, corner) for cell in (KIT, CELL)
                                                                for corner in CORNERS]
    assert found[-1] == rate(list(CORNERS)[-1])


@pytest.mark.parametrize("missing", [list(CORNERS)[0], list(CORNERS)[-1]])
def test_read_rates_refuse_a_missing_corner(records, missing):
    records(corners=[corner for corner in CORNERS if corner != missing])
    with pytest.raises(CharError, match=rf"cannot read .*{CELL}/{missing}/toggle\.json"):
        read_rates([CELL])


@pytest.mark.parametrize("text", [
    '{"cell": "pexdiv_tspc_div2_1", "rate": 4.4e9,',
    "[4.4e9, 13.9e9]",
    json.dumps({key: value for key, value in asdict(rate()).items() if key != "reach"}),
    json.dumps(dict(asdict(rate()), speed=4.4e9)),
])
def test_read_rates_refuse_a_garbled_record(records, text):
    records(text=text)
    with pytest.raises(CharError, match=r"cannot read .*toggle\.json"):
        read_rates([CELL])


def test_read_rates_refuse_a_binary_record(records, tmp_path):
    records()
    (tmp_path / CELL / "typ_1p20V_25C" / "toggle.json").write_bytes(b"\xff\xfe\x00\x01" * 64)
    with pytest.raises(CharError, match="cannot read"):
        read_rates([CELL])
