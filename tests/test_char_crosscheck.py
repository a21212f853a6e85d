# ----------------------------------------------------------------------------
# test_char_crosscheck.py: written clock limits, toggle rates and verdicts
# ----------------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import pytest

from pexdiv.char import batch, crosscheck, measure
from pexdiv.char.batch import RAMP_PER_SLEW, CharError
from pexdiv.char.corner import SETTLE, TRANSITION_KEEP
from pexdiv.char.crosscheck import (BEYOND, CYCLES, judge_period, judge_rate, judge_transition,
                                    written_limits, written_rates)
from pexdiv.char.toggle import Rate, table
from pexdiv.liberty import LibertyError, attribute, named_group
from pexdiv.ngspice import CORNERS

CASES  = Path(__file__).resolve().parent / "cases" / "char" / "crosscheck"
GOOD   = CASES / "good"
CORNER = "typ_1p20V_25C"
FIRST  = list(CORNERS)[0]
LAST   = list(CORNERS)[-1]
SLEW   = 2.6564e-10     # max_transition of case_div2_1


def near(expected):
    # pytest's default absolute tolerance of 1e-12 would pass any limit in seconds
    return pytest.approx(expected, rel=1e-9, abs=1e-30)


# ----------------------------------------------------------------------------
# Liberty groups and attributes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, inside, outside", [
    ("case_div2_1", "max_transition : 0.26564;", "max_transition : 0.31;"),
    ("case_div2_2", "max_transition : 0.31;", "max_transition : 0.26564;"),
])
def test_named_group_takes_the_named_cell_in_either_order(cell, inside, outside):
    body = named_group((GOOD / "pexdiv_typ_1p20V_25C.lib").read_text(), "cell", cell, "case")
    assert inside in body
    assert outside not in body


def test_named_group_runs_past_nested_groups():
    cell = named_group((GOOD / "pexdiv_typ_1p20V_25C.lib").read_text(), "cell", "case_div2_1", "case")
    output = named_group(cell, "pin", "Q", "case")
    assert output.rstrip().endswith("}")
    assert '"0.151454, 0.220528"' in output
    assert "min_period" not in output


@pytest.mark.parametrize("name", ["case_div2_4", "case_div2"])
def test_named_group_refuses_a_cell_not_in_the_text(name):
    text = (GOOD / "pexdiv_typ_1p20V_25C.lib").read_text()
    with pytest.raises(LibertyError, match=rf"^case has no cell \({name}\)$"):
        named_group(text, "cell", name, "case")


def test_named_group_refuses_an_open_group():
    text = "cell (case_div2_1) {\n  pin (CLK) {\n    max_transition : 0.25;\n  }\n"
    with pytest.raises(LibertyError, match=r"case: cell \(case_div2_1\) is not closed"):
        named_group(text, "cell", "case_div2_1", "case")


@pytest.mark.parametrize("text", [
    "  max_transition : 0.25;\n",
    "max_transition:0.25 ;\n",
    "  default_max_transition : 0.5;\n  max_transition : 0.25;\n",
    "  max_transition : 0.25;\n  default_max_transition : 0.5;\n",
])
def test_attribute_reads_the_attribute_alone(text):
    assert attribute(text, "max_transition", "case") == 0.25


@pytest.mark.parametrize("text, message", [
    ("  min_period : 0.89;\n", "case gives max_transition 0 times, not once"),
    ("  max_transition : 0.25;\n  max_transition : 0.3;\n", "case gives max_transition 2 times, not once"),
    ("  max_transition : 0.25ns;\n", "case: max_transition is '0.25ns', no number"),
])
def test_attribute_refuses(text, message):
    with pytest.raises(LibertyError, match=f"^{message}$"):
        attribute(text, "max_transition", "case")


# ----------------------------------------------------------------------------
# Written limits
# ----------------------------------------------------------------------------
# The case library, like the project's, is in ns and pF.

@pytest.mark.parametrize("cell, figures", [
    ("case_div2_1", (SLEW, 8.90466e-10, 2e-14)),
    ("case_div2_2", (3.1e-10, 9.5e-10, 4e-14)),
])
def test_written_limits_in_seconds_and_farads(cell, figures):
    limits = written_limits(cell, CORNER, GOOD)
    assert limits == {"max_transition": near(figures[0]), "min_period": near(figures[1]),
                      "max_capacitance": near(figures[2])}


@pytest.mark.parametrize("folder, message", [
    ("no_min_period", "case_div2_1 gives min_period 0 times, not once"),
    ("max_transition_twice", "case_div2_1 gives max_transition 2 times, not once"),
    ("not_a_number", "case_div2_1: min_period is '0.89ns', no number"),
])
def test_written_limits_refuse_a_faulty_library(folder, message):
    with pytest.raises(CharError, match=message):
        written_limits("case_div2_1", CORNER, CASES / folder)


def test_written_limits_refuse_a_missing_library(tmp_path):
    with pytest.raises(CharError, match=r"cannot read .*pexdiv_typ_1p20V_25C\.lib: No such file"):
        written_limits("case_div2_1", CORNER, tmp_path)


def test_written_limits_refuse_a_missing_cell():
    with pytest.raises(CharError, match=r"has no cell \(case_div2_4\)"):
        written_limits("case_div2_4", CORNER, GOOD)


def test_written_limits_refuse_a_cell_without_its_output(tmp_path):
    text = (GOOD / "pexdiv_typ_1p20V_25C.lib").read_text().replace("pin (Q)", "pin (Q_N)")
    (tmp_path / "pexdiv_typ_1p20V_25C.lib").write_text(text)
    with pytest.raises(CharError, match=r"case_div2_1 has no pin \(Q\)"):
        written_limits("case_div2_1", CORNER, tmp_path)


def test_written_limits_refuse_a_binary_library(tmp_path):
    (tmp_path / "pexdiv_typ_1p20V_25C.lib").write_bytes(b"\xff\xfe\x00\x01" * 64)
    with pytest.raises(CharError, match="is not text"):
        written_limits("case_div2_1", CORNER, tmp_path)


@pytest.mark.parametrize("old, new, name", [('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit"),
                                            ("(1, pf)", "(1, ff)", "capacitive_load_unit")])
def test_written_limits_refuse_other_units(tmp_path, old, new, name):
    text = (GOOD / "pexdiv_typ_1p20V_25C.lib").read_text().replace(old, new)
    (tmp_path / "pexdiv_typ_1p20V_25C.lib").write_text(text)
    with pytest.raises(CharError, match=f"does not give {name} as the ns and pF"):
        written_limits("case_div2_1", CORNER, tmp_path)


def test_written_limits_refuse_nan(tmp_path):
    text = (GOOD / "pexdiv_typ_1p20V_25C.lib").read_text()
    text = text.replace("min_period : 0.890466;", "min_period : nan;")
    (tmp_path / "pexdiv_typ_1p20V_25C.lib").write_text(text)
    with pytest.raises(CharError, match="no number"):
        written_limits("case_div2_1", CORNER, tmp_path)


# ----------------------------------------------------------------------------
# Written rates
# ----------------------------------------------------------------------------

RATES = [
    Rate("pexdiv_tspc_div2_1", CORNER, 4.428253906e9, "pulse", False, 21.59e-12, 3.848056e9, 13.8955e9,
         30.38e-15, 10),
    Rate("pexdiv_tspc_div2_1", "fast_1p32V_m40C", 15.2e9, "pulse", True, 19.7e-12, 5.12e9, 15.2e9, 26.1e-15, 2),
    Rate("sg13g2_dfrbp_1", CORNER, 2.1375e9, "ring", False, 21.59e-12, 3.848056e9, 13.8955e9, None, 9),
]
READ = {
    ("pexdiv_tspc_div2_1", CORNER): (near(4.428e9), "pulse"),
    ("pexdiv_tspc_div2_1", "fast_1p32V_m40C"): (None, "pulse"),
    ("sg13g2_dfrbp_1", CORNER): (near(2.138e9), "ring"),
}


@pytest.fixture
def generated(tmp_path):
    # The table as toggle.py writes it, or edited by a replacement
    def write(old=None, new=None, text=None):
        path = tmp_path / "toggle_rates.rst"
        if text is None:
            text = table(RATES, "a `make study` run")
            if old is not None:
                assert text.count(old) == 1
                text = text.replace(old, new)
        path.write_text(text)
        return path
    return write


def test_written_rates_from_the_committed_table():
    assert written_rates(CASES / "toggle_rates.rst") == READ


def test_written_rates_from_a_generated_table(generated):
    assert written_rates(generated()) == READ


@pytest.mark.parametrize("old, new, message", [
    ("     - pulse\n     - 3.848", "     - 3.848",
     r"row \['pexdiv_tspc_div2_1', 'typ_1p20V_25C'\] has 6 cells, not 7"),
    ("     - 30.4\n", "     - 30.4\n     - 30.4\n",
     r"row \['pexdiv_tspc_div2_1', 'typ_1p20V_25C'\] has 8 cells, not 7"),
    ("     - 2.138\n", "     - 2.138 GHz\n",
     "rate '2.138 GHz' of sg13g2_dfrbp_1 at typ_1p20V_25C is no number"),
    ("     - above 15.20\n", "     - above\n",
     "rate 'above' of pexdiv_tspc_div2_1 at fast_1p32V_m40C is no number"),
    ("   * - Cell\n", "", "a cell comes before any row"),
    ("   * - Cell\n     - Corner\n", "   * - Corner\n     - Cell\n", "holds no toggle-rate table"),
])
def test_written_rates_refuse_a_garbled_table(generated, old, new, message):
    with pytest.raises(CharError, match=message):
        written_rates(generated(old, new))


@pytest.mark.parametrize("text", ["", "Toggle rates are listed in the study report.\n"])
def test_written_rates_refuse_a_file_without_a_table(generated, text):
    with pytest.raises(CharError, match="holds no toggle-rate table"):
        written_rates(generated(text=text))


def test_written_rates_refuse_a_missing_file(tmp_path):
    with pytest.raises(CharError, match=r"cannot read .*toggle_rates\.rst: No such file"):
        written_rates(tmp_path / "toggle_rates.rst")


def test_written_rates_refuse_a_binary_file(tmp_path):
    path = tmp_path / "toggle_rates.rst"
    path.write_bytes(b"\xff\xfe\x00\x01" * 64)
    with pytest.raises(CharError, match="is not text"):
        written_rates(path)


def test_written_rates_refuse_nan(generated):
    with pytest.raises(CharError, match="is no rate"):
        written_rates(generated("     - 2.138\n", "     - nan\n"))


@pytest.mark.parametrize("shown", ["0", "-2.138"])
def test_written_rates_refuse_a_rate_not_above_zero(generated, shown):
    with pytest.raises(CharError, match=f"rate '{shown}' of sg13g2_dfrbp_1 at typ_1p20V_25C is no rate"):
        written_rates(generated("     - 2.138\n", f"     - {shown}\n"))


def test_written_rates_refuse_a_row_given_twice(generated):
    with pytest.raises(CharError, match="gives sg13g2_dfrbp_1 at typ_1p20V_25C twice"):
        written_rates(generated(text=table(RATES + RATES[2:], "a `make study` run")))


# ----------------------------------------------------------------------------
# Clock limit verdicts
# ----------------------------------------------------------------------------

def verdicts(failing=(), corners=CORNERS):
    return {corner: (False, "misses a toggle") if corner in failing else (True, "divides")
            for corner in corners}


TOO_SMALL = (f"every corner still divides at {BEYOND} times the worst corner's limit, "
             "so max_transition is written too small")


@pytest.mark.parametrize("corner", [FIRST, LAST])
def test_transition_passes_when_one_corner_fails_beyond(corner):
    assert judge_transition(verdicts(), verdicts({corner})) == []


@pytest.mark.parametrize("corner", [FIRST, LAST])
def test_transition_names_a_corner_failing_at_the_limit(corner):
    failures = judge_transition(verdicts({corner}), verdicts(CORNERS))
    assert failures == [f"{corner} does not divide at max_transition: misses a toggle"]


def test_transition_written_too_small_when_nothing_fails_beyond():
    assert judge_transition(verdicts(), verdicts()) == [TOO_SMALL]


def test_transition_reports_both_faults():
    assert judge_transition(verdicts({LAST}), verdicts()) == [
        f"{LAST} does not divide at max_transition: misses a toggle", TOO_SMALL]


@pytest.mark.parametrize("missing", [FIRST, LAST])
def test_transition_needs_every_corner_at_the_limit(missing):
    corners = [corner for corner in CORNERS if corner != missing]
    assert judge_transition(verdicts(corners=corners), verdicts({LAST})) == ["not every corner was run"]


@pytest.mark.parametrize("missing", [FIRST, LAST])
def test_transition_needs_every_corner_beyond(missing):
    corners = [corner for corner in CORNERS if corner != missing]
    assert judge_transition(verdicts(), verdicts(CORNERS, corners)) == ["not every corner was run"]


def test_period_passes_when_every_corner_divides():
    assert judge_period(verdicts()) == []


@pytest.mark.parametrize("corner", [FIRST, LAST])
def test_period_names_a_failing_corner(corner):
    assert judge_period(verdicts({corner})) == [f"{corner} does not divide at min_period: misses a toggle"]


def test_period_needs_every_corner():
    assert judge_period(verdicts(corners=list(CORNERS)[1:])) == ["not every corner was run"]
    assert judge_period({}) == ["not every corner was run"]


# ----------------------------------------------------------------------------
# Toggle rate verdicts
# ----------------------------------------------------------------------------
# Written rates come to 1 MHz, so the cases lie 1 MHz either side of a
# 5 GHz reach.

@pytest.mark.parametrize("rate", [5.0e9, 5.001e9, None])
def test_rate_at_or_above_a_counting_reach_passes(rate):
    assert judge_rate(rate, True, 5.0e9) == []


def test_rate_under_a_counting_reach_fails():
    assert judge_rate(4.999e9, True, 5.0e9) == ["the ring at 5.000 GHz counts, above the written 4.999 GHz"]


@pytest.mark.parametrize("rate", [4.999e9, 2.138e9])
def test_rate_under_a_failing_reach_passes(rate):
    assert judge_rate(rate, False, 5.0e9) == []


@pytest.mark.parametrize("rate, shown", [(5.001e9, "5.001 GHz"), (None, "above the ceiling")])
def test_rate_above_a_failing_reach_fails(rate, shown):
    failure = f"the ring at 5.000 GHz fails to count, under the written {shown}"
    assert judge_rate(rate, False, 5.0e9) == [failure]


@pytest.mark.parametrize("rate, above", [(4.9995e9, True), (4.9994999e9, False)])
def test_rate_half_a_megahertz_under_the_reach_is_taken_as_at_it(rate, above):
    assert (judge_rate(rate, True, 5.0e9) == []) == above
    assert (judge_rate(rate, False, 5.0e9) == []) != above


def test_rate_written_at_its_own_reach_passes(generated):
    reach = 3.8484560049e9
    written = Rate("pexdiv_tspc_div2_1", CORNER, reach, "pulse", False, 21.59e-12, reach, 13.8955e9, 30.38e-15)
    path = generated(text=table([written], "a `make study` run"))
    rate, _ = written_rates(path)["pexdiv_tspc_div2_1", CORNER]
    assert judge_rate(rate, True, reach) == []


# ----------------------------------------------------------------------------
# Stubbed runs
# ----------------------------------------------------------------------------
# Each fake wave carries its trial in place of the time column, and the fake
# division fails any clock edge slower than the case cell's own limit.

@pytest.fixture
def bench(monkeypatch):
    runs = []

    def run(cell, corner, trials, folder, title):
        runs.append((corner, list(trials)))
        return [{"time": trial, "v(clk)": None, "v(q)": None} for trial in trials]

    def division(trial, clock, out, vdd):
        ok = trial.ramp / RAMP_PER_SLEW <= SLEW / TRANSITION_KEEP * (1 + 1e-9)
        return ok, "divides" if ok else "misses a toggle"

    monkeypatch.setattr(batch, "load_cell", lambda name: name)
    monkeypatch.setattr(batch, "run", run)
    monkeypatch.setattr(measure, "division", division)
    monkeypatch.setattr(crosscheck, "written_limits", lambda name, corner: written_limits(name, CORNER, GOOD))
    return runs


def test_clock_limits_runs_the_written_figures(bench):
    assert crosscheck.clock_limits("case_div2_1") == []
    assert [corner for corner, _ in bench] == list(CORNERS)
    at_limit, beyond, period = bench[0][1]

    # 0.26564 ns kept, 0.33205 ns worst corner, 0.41506 ns beyond
    assert at_limit.ramp == near(SLEW * RAMP_PER_SLEW)
    assert at_limit.period == near(2 * (SLEW * RAMP_PER_SLEW + SETTLE))
    assert beyond.ramp == near(0.4150625e-9 * RAMP_PER_SLEW)
    assert period.ramp == near(SLEW * RAMP_PER_SLEW)
    assert period.period == near(8.90466e-10)
    for trial in (at_limit, beyond, period):
        assert (trial.load, trial.cycles) == (near(2e-14), CYCLES)
        trial.check()


def test_clock_limits_reports_a_limit_written_too_small(bench, monkeypatch):
    monkeypatch.setattr(measure, "division", lambda *wave: (True, "divides"))
    assert crosscheck.clock_limits("case_div2_1") == [TOO_SMALL]


def test_clock_limits_refuse_unequal_max_transition(bench, monkeypatch):
    def limits(name, corner):
        found = written_limits(name, CORNER, GOOD)
        if corner == LAST:
            found["max_transition"] *= 1.01
        return found
    monkeypatch.setattr(crosscheck, "written_limits", limits)
    with pytest.raises(CharError, match="case_div2_1: max_transition differs between corners"):
        crosscheck.clock_limits("case_div2_1")
    assert bench == []


@pytest.fixture
def ring(monkeypatch, tmp_path):
    # The ring counts, or not, at the reach given
    def start(reach, counts):
        monkeypatch.setattr(crosscheck, "written_rates", lambda: written_rates(CASES / "toggle_rates.rst"))
        monkeypatch.setattr(crosscheck, "study_cell", lambda name: (name, 20e-15))
        monkeypatch.setattr(crosscheck, "ring_setting",
                            lambda cell, corner, load, folder: SimpleNamespace(folder=tmp_path, vdd=1.2))
        verdict = SimpleNamespace(ok=counts, message="" if counts else "misses a toggle")
        monkeypatch.setattr(crosscheck.benches, "count_run", lambda *run: ({}, verdict))
        monkeypatch.setattr(crosscheck.benches, "measured_rate", lambda data, vdd, verdict: reach)
    return start


@pytest.mark.parametrize("name, reach, counts, failures", [
    ("pexdiv_tspc_div2_1", 3.848e9, True, []),
    ("pexdiv_tspc_div2_1", 4.5e9, True, ["the ring at 4.500 GHz counts, above the written 4.428 GHz"]),
    ("sg13g2_dfrbp_1", 3.848e9, False, []),
    ("sg13g2_dfrbp_1", 2.0e9, False, ["the ring at 2.000 GHz fails to count, under the written 2.138 GHz"]),
])
def test_toggle_rate_judges_the_written_row(ring, name, reach, counts, failures):
    ring(reach, counts)
    assert crosscheck.toggle_rate(name) == failures


def test_toggle_rate_refuses_a_cell_without_a_row(ring, monkeypatch):
    ring(3.848e9, True)
    monkeypatch.setattr(crosscheck, "study_cell", lambda name: pytest.fail("set up a ring for a missing row"))
    with pytest.raises(CharError, match="gives no rate for case_div2_1 at typ_1p20V_25C"):
        crosscheck.toggle_rate("case_div2_1")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("failures, code, summary", [([], 0, "pass"),
                                                     (["the ring at 5.000 GHz counts"], 1, "FAIL")])
def test_command_fails_on_any_failure(monkeypatch, capsys, failures, code, summary):
    monkeypatch.setattr(crosscheck, "clock_limits", lambda name: [])
    monkeypatch.setattr(crosscheck, "toggle_rate", lambda name: failures)
    assert crosscheck.main(["case_div2_1", "--rates", "case_div2_1"]) == code
    printed = capsys.readouterr()
    assert f"crosscheck: {summary}, clock limits of 1 cells and toggle rates of 1" in printed.out
    assert all(f"crosscheck: case_div2_1: {text}" in printed.err for text in failures)


def test_command_refuses_on_an_error(monkeypatch, capsys):
    def clock_limits(name):
        raise CharError(f"{name}: max_transition differs between corners")

    monkeypatch.setattr(crosscheck, "clock_limits", clock_limits)
    assert crosscheck.main(["case_div2_1"]) == 1
    assert "crosscheck: case_div2_1: max_transition differs between corners" in capsys.readouterr().err
