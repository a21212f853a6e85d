# ----------------------------------------------------------------------------
# test_benches.py: ring source decks, bench figures and counter width
# ----------------------------------------------------------------------------

import json
from types import SimpleNamespace

import pytest

from pexdiv import benches, fminrecord, ring, tops, waves, width
from pexdiv.fminrecord import BELOW, RATE_TOLERANCE, Written
from pexdiv.ring import BenchError

VDD = 1.2


def near(expected):
    # pytest's default absolute tolerance of 1e-12 would pass any figure in
    # farads, or joules a cycle
    return pytest.approx(expected, rel=1e-9, abs=1e-30)


def square(period, cycles, start=0.0, edge=25e-12, delay=0.0):
    times, values = [0.0], [0.0]
    for cycle in range(cycles):
        rise = start + delay + cycle * period
        times += [rise, rise + edge, rise + period / 2, rise + period / 2 + edge]
        values += [0.0, VDD, VDD, 0.0]
    return times, values


def clock_at(rises, slow=None):
    # high for 400 ps from each rise; the rise numbered slow takes 300 ps
    times, values = [0.0], [0.0]
    for number, rise in enumerate(rises):
        edge = 300e-12 if number == slow else 25e-12
        times += [rise, rise + edge, rise + 400e-12, rise + 425e-12]
        values += [0.0, VDD, VDD, 0.0]
    return {"time": times, "v(clk)": values}


# the ring's start spaces its first rises unevenly
STARTING  = [1e-9, 3.5e-9, 5e-9, 6e-9, 7e-9]
TOP_EDGES = (25e-12, 28e-12)     # rising and falling CLK edges at top speed


# ----------------------------------------------------------------------------
# Controls and decks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, farads", [("20f", 20e-15), ("0f", 0.0), ("1p", 1e-12),
                                          ("40e-15", 40e-15), (" 5fF ", 5e-15)])
def test_loads_are_read_with_their_suffix(text, farads):
    assert ring.farads(text) == near(farads)


@pytest.mark.parametrize("text", ["twenty", "", "20x", "-5f"])
def test_garbled_load_fails(text):
    with pytest.raises(BenchError, match="unreadable capacitance"):
        ring.farads(text)


def test_code_bits_run_from_the_least_significant():
    assert ring.code_bits(31) == [1, 1, 1, 1, 1]
    assert ring.code_bits(16) == [0, 0, 0, 0, 1]
    assert ring.code_bits(1) == [1, 0, 0, 0, 0]
    assert ring.code_bits(0) == [0, 0, 0, 0, 0]


@pytest.mark.parametrize("code", [-1, 32])
def test_code_just_outside_the_trim_range_fails(code):
    with pytest.raises(BenchError, match="outside 0 to 31"):
        ring.code_bits(code)


def test_header_gates_are_low_for_the_bits_that_are_on():
    lines = ring.trim_sources([(0.0, 31), (5e-9, 0), (9e-9, 16)], VDD)
    assert lines[0].startswith("VTRIM0 trim0_n 0 PWL(0.000000000000e+00 0.0000 ")
    assert lines[0].endswith("9.010000000000e-09 1.2000)")
    assert lines[4].endswith("9.010000000000e-09 0.0000)")


def test_controls_out_of_order_fail():
    with pytest.raises(BenchError, match="must increase"):
        ring.pwl("VEN", "en", [(0.0, 1), (5e-9, 0), (5e-9, 1)], VDD)


def setting(cell="pexdiv_tspc_div2_1", ports=("CLK", "Q", "VDD", "VSS"), load=20e-15):
    return ring.Setting(corner="typ_1p20V_25C", vdd=VDD, header=["* header"], folder=None,
                        cell=cell, netlist="/x/cell.spice", cload=load, ports=list(ports))


def test_deck_ties_ports_and_loads_each_output():
    text = ring.deck(setting(ports=("CLK", "RESET_B", "Q", "Q_N", "VDD", "VSS")),
                     ring.Clocking(stages=7), 1e-9, ["v(clk)"], "case")
    assert text.startswith("* case\n* header\n")
    assert "XCELL clk vdd_cell q q_n vdd_cell 0 pexdiv_tspc_div2_1" in text
    assert "CLOAD_Q q 0 2.000000e-14" in text and "CLOAD_Q_N q_n 0 2.000000e-14" in text
    assert "stages=7 " in text and "CCLK" not in text


def test_deck_without_a_cell_loads_the_clock():
    text = ring.deck(setting(cell=None, ports=()), ring.Clocking(), 1e-9, ["v(clk)"], "ring")
    assert "XCELL" not in text and "CCLK clk 0 5.000000e-15" in text


def test_unknown_port_and_stage_count_fail():
    with pytest.raises(BenchError, match="no bench net for port SCE"):
        ring.deck(setting(ports=("CLK", "SCE", "Q", "VDD", "VSS")), ring.Clocking(), 1e-9, [], "case")
    with pytest.raises(BenchError, match="3, 5, 7 or 9 stages, not 4"):
        ring.deck(setting(), ring.Clocking(stages=4), 1e-9, [], "case")


@pytest.mark.parametrize("stop", [{"enable": [(0.0, 1), (5e-9, 0)]}, {"high": [(0.0, 0), (5e-9, 1)]}])
def test_clock_stop_without_the_gate_fails(stop):
    with pytest.raises(BenchError, match="the ring's gate is left out"):
        ring.deck(setting(), ring.Clocking(**stop), 1e-9, [], "case")


def test_gate_is_in_the_deck_only_when_asked_for():
    stopped = ring.Clocking(enable=[(0.0, 1), (5e-9, 0)], gated=True)
    assert "gated=1" in ring.deck(setting(), stopped, 1e-9, [], "case")
    assert "gated=0" in ring.deck(setting(), ring.Clocking(), 1e-9, [], "case")


def test_standalone_refuses_an_unknown_corner():
    with pytest.raises(BenchError, match="unknown corner nokit_typ"):
        ring.standalone("ring", "nokit_typ")


def test_outside_signoff_the_environment_is_refused(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError, match="not run by signoff"):
        ring.from_environment("pexdiv_tspc_div2_1")


def test_a_row_without_its_load_is_refused(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_25C")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.delenv("SIGNOFF_CLOAD", raising=False)
    with pytest.raises(BenchError, match="no cload"):
        ring.from_environment("pexdiv_tspc_div2_1", needs_load=True)
    monkeypatch.setenv("SIGNOFF_CLOAD", "20f")
    assert ring.from_environment("pexdiv_tspc_div2_1", needs_load=True).cload == near(20e-15)


# ----------------------------------------------------------------------------
# Ring figures
# ----------------------------------------------------------------------------

def test_period_and_stage_delay_of_a_synthetic_ring():
    # Three phases, each 100 ps after the one before and inverted, so the
    # period is 2 * 3 * 100 ps
    period = 600e-12
    times = [k * 1e-12 for k in range(0, 6001)]

    def phase(shift, inverted):
        values = []
        for t in times:
            high = ((t - shift) % period) < period / 2
            values.append(VDD if high != inverted else 0.0)
        return values

    phases = [phase(0.0, False), phase(100e-12, True), phase(200e-12, False)]
    length, used = ring.period(times, phases[0], VDD, skip=1)
    assert length == pytest.approx(period, rel=1e-3)
    delay = ring.stage_delay(times, phases, VDD, used[0], used[-1])
    assert delay == pytest.approx(100e-12, rel=1e-2)
    assert 2 * 3 * delay == pytest.approx(length, rel=1e-2)


def test_slowest_edge_is_found_in_either_place_and_direction():
    # a 300 ps ramp is 180 ps from 20 % to 80 %; 25 ps ramps give 15 ps
    times, values = square(1e-9, 6)
    times = times[:-1] + [times[-2] + 300e-12]
    rising, falling = ring.slowest_edge(times, values, VDD, 0.0, times[-1])
    assert rising == pytest.approx(15e-12, rel=1e-3) and falling == pytest.approx(180e-12, rel=1e-3)
    times, values = square(1e-9, 6)
    times = times[:2] + [times[1] + 300e-12] + times[3:]
    rising, falling = ring.slowest_edge(times, values, VDD, 0.0, times[-1])
    assert rising == pytest.approx(180e-12, rel=1e-3) and falling == pytest.approx(15e-12, rel=1e-3)


def test_too_few_edges_for_a_period_fail():
    times, values = square(1e-9, 3)
    with pytest.raises(BenchError, match="too few for a period"):
        ring.period(times, values, VDD, skip=4)


# ----------------------------------------------------------------------------
# Toggle figures
# ----------------------------------------------------------------------------

def point(rate, counted):
    return benches.Point(9, 31, rate, counted, "")


def test_margin_is_the_fastest_point_below_the_first_miss():
    top = 1.3e9
    points = [point(1.3e9, True), point(1.7e9, True), point(2.3e9, False), point(3.8e9, True)]
    assert benches.margin(points, top) == pytest.approx(1.7 / 1.3)
    assert benches.margin(list(reversed(points)), top) == pytest.approx(1.7 / 1.3)


def test_margin_of_a_cell_that_misses_at_the_top_is_zero():
    assert benches.margin([point(1.3e9, False), point(1.7e9, True)], 1.3e9) == 0.0


def test_margin_just_past_the_row_limit():
    top = 1.0e9
    under = [point(1.0e9, True), point(1.499e9, True), point(1.6e9, False)]
    over = [point(1.0e9, True), point(1.501e9, True), point(1.6e9, False)]
    assert benches.margin(under, top) < benches.MARGIN_TARGET < benches.margin(over, top)


def test_energy_is_the_charge_from_the_cell_supply_per_cycle():
    # 10 uA drawn for 60 cycles of 1 ns at 1.2 V gives 12 fJ a cycle
    times = [0.0, 10e-9, 70e-9, 80e-9]
    current = [-10e-6] * 4
    value = benches.energy(times, current, VDD, 10e-9, 70e-9, 60)
    assert value == near(10e-6 * 1e-9 * VDD)
    doubled = benches.energy(times, [2 * i for i in current], VDD, 10e-9, 70e-9, 60)
    assert doubled == near(2 * value)


def test_energy_counts_only_the_window():
    times = [0.0, 10e-9, 10e-9, 70e-9, 70e-9, 80e-9]
    current = [-1e-3, -1e-3, -10e-6, -10e-6, -1e-3, -1e-3]
    assert benches.energy(times, current, VDD, 10e-9, 70e-9, 60) == near(10e-6 * 1e-9 * VDD)


def test_energy_without_cycles_fails():
    with pytest.raises(BenchError, match="no whole cycles"):
        benches.energy([0.0, 1e-9], [0.0, 0.0], VDD, 0.0, 1e-9, 0)
    with pytest.raises(BenchError, match="no whole cycles"):
        benches.energy([0.0, 1e-9], [0.0, 0.0], VDD, 1e-9, 1e-9, 60)


def test_energy_takes_the_window_share_of_a_step_across_it():
    # 20 uA falling to 0 over 20 ns averages 10 uA from 5 to 15 ns
    value = benches.energy([0.0, 20e-9], [-20e-6, 0.0], VDD, 5e-9, 15e-9, 10)
    assert value == near(10e-6 * 10e-9 * VDD / 10)


def test_prescaler_figures_take_the_worse_mode_level():
    assert benches.over_levels({None: 2.9}, waves.max_rate) == 2.9
    assert benches.over_levels({0: 2.1, 1: 1.7}, waves.max_rate) == 1.7
    assert benches.over_levels({0: 1.7, 1: 2.1}, waves.max_rate) == 1.7
    assert benches.over_levels({0: 90.0, 1: 120.0}, waves.min_rate) == 120.0
    assert benches.over_levels({0: 120.0, 1: 90.0}, waves.min_rate) == 120.0


def test_cell_without_moduli_fails():
    with pytest.raises(BenchError, match="no moduli known for nokit_cell"):
        benches.moduli("nokit_cell")


# ----------------------------------------------------------------------------
# Runs at a known rate
# ----------------------------------------------------------------------------

def stubbed_runs(monkeypatch, failures):
    # each deck's stop, and a count that fails with the given messages first
    stops = []

    def count(*args, **options):
        if failures:
            raise waves.WaveformError(failures.pop(0))
        return waves.Verdict(True, "", [2] * 30, 0.0, 1.0)

    monkeypatch.setattr(ring, "deck", lambda setting, clocking, stop, *rest, **options: stops.append(stop))
    monkeypatch.setattr(ring, "simulate", lambda text, folder: {"time": [], "v(clk)": [], "v(q)": []})
    monkeypatch.setattr(waves, "count", count)
    return stops


def test_run_at_a_known_rate_holds_the_cycles_of_the_count(monkeypatch):
    stops = stubbed_runs(monkeypatch, [])
    benches.count_run(setting(), ring.Clocking(), 2, 1.3e9, None, "case", known=True)
    cycles = waves.SETTLE + waves.WINDOW + 2 + benches.SPARE_CYCLES
    assert stops == [pytest.approx(ring.START + cycles / 1.3e9)]


def test_run_that_ends_before_the_count_runs_again_twice_as_long(monkeypatch):
    stops = stubbed_runs(monkeypatch, ["waveform ends at 70.000 ns, before output period 31"])
    benches.count_run(setting(), ring.Clocking(), 2, 1.3e9, None, "case", known=True)
    assert len(stops) == 2 and stops[1] == pytest.approx(2 * stops[0])


def test_run_still_too_short_when_doubled_is_refused(monkeypatch):
    stops = stubbed_runs(monkeypatch, ["clk rises 40 times up to 31.000 ns"] * 2)
    with pytest.raises(BenchError, match="case: the clock is too slow for the count window"):
        benches.count_run(setting(), ring.Clocking(), 2, 1.3e9, None, "case", known=True)
    assert len(stops) == 2


def test_count_fault_other_than_a_short_run_is_refused(monkeypatch):
    stops = stubbed_runs(monkeypatch, ["a window of 61 cycles is not a multiple of 2"])
    with pytest.raises(BenchError, match="toggle_n9: a window of 61 cycles is not a multiple of 2"):
        benches.count_run(setting(), ring.Clocking(), 2, 1.3e9, "toggle_n9", "case", known=True)
    assert len(stops) == 1


def test_rate_skips_the_first_two_rises():
    assert benches.measured_rate(clock_at(STARTING), VDD) == pytest.approx(1e9)


def test_rate_from_fewer_than_three_rises_after_the_start_fails():
    with pytest.raises(BenchError, match="too few clock edges to measure the rate"):
        benches.measured_rate(clock_at(STARTING[:4]), VDD)


def test_rate_of_a_counted_run_is_taken_over_its_window_ends_included():
    data = clock_at(STARTING)
    rises = waves.crossings(data["time"], data["v(clk)"], VDD / 2)
    counted = waves.Verdict(True, "", [2], rises[1], rises[3])
    assert benches.measured_rate(data, VDD, counted) == pytest.approx(2 / 2.5e-9)
    missed = waves.Verdict(False, "out stays low throughout", [], rises[1], rises[3])
    assert benches.measured_rate(data, VDD, missed) == pytest.approx(1e9)


# ----------------------------------------------------------------------------
# Runs with checked clock edges
# ----------------------------------------------------------------------------

def edge_runs(monkeypatch, slowest=None, data=None):
    # each run's largest step; its slowest edges come from the list, or are
    # measured on the data
    steps = []
    data = data or clock_at([number * 1e-9 for number in range(1, 7)])
    monkeypatch.setattr(ring, "deck", lambda setting, clocking, stop, names, title, largest, extra:
                        steps.append(largest))
    monkeypatch.setattr(ring, "simulate", lambda text, folder: data)
    if slowest is not None:
        monkeypatch.setattr(ring, "slowest_edge", lambda *args: slowest.pop(0))
    return steps


def checked():
    return benches.checked_run(setting(), ring.Clocking(), 1e-6, ["v(clk)"], "case", None, 1e-9,
                               benches.SLOW, TOP_EDGES)


def test_edges_at_the_limit_are_kept(monkeypatch):
    steps = edge_runs(monkeypatch, [tuple(1.2 * edge for edge in TOP_EDGES)])
    checked()
    assert steps == [1e-9]


@pytest.mark.parametrize("past", [(1.2012, 1.2), (1.2, 1.2012)])
def test_edge_just_past_the_limit_is_run_again_with_a_shorter_step(monkeypatch, past):
    slow = tuple(edge * factor for edge, factor in zip(TOP_EDGES, past))
    steps = edge_runs(monkeypatch, [slow, TOP_EDGES])
    checked()
    assert steps == [1e-9, near(0.25e-9)]


@pytest.mark.parametrize("slowest", [(40e-12, 30e-12), (30e-12, 40e-12)])
def test_edges_never_sharp_are_refused_naming_the_slower(monkeypatch, slowest):
    steps = edge_runs(monkeypatch, [slowest] * 3)
    with pytest.raises(BenchError, match="case: a CLK edge of 40 ps, against 25.0 ps rising and 28.0 ps "
                                         "falling at top speed, after 2 refinements"):
        checked()
    assert len(steps) == benches.REFINEMENTS + 1


def test_run_that_never_converges_is_refused_after_the_refinements(monkeypatch):
    steps = edge_runs(monkeypatch)

    def simulate(text, folder):
        raise BenchError("timestep too small")

    monkeypatch.setattr(ring, "simulate", simulate)
    with pytest.raises(BenchError, match="case: timestep too small, after 2 refinements"):
        checked()
    assert steps == [1e-9, near(0.25e-9), near(0.0625e-9)]


@pytest.mark.parametrize("slow, kept", [(1, True), (2, False)])
def test_edges_of_the_first_two_rises_are_not_checked(monkeypatch, slow, kept):
    edge_runs(monkeypatch, data=clock_at([number * 1e-9 for number in range(1, 7)], slow))
    if kept:
        checked()
    else:
        with pytest.raises(BenchError, match="a CLK edge of 180 ps"):
            checked()


# ----------------------------------------------------------------------------
# Toggle bench
# ----------------------------------------------------------------------------

TOPS = {(9, 31): 1.3e9,
        (7, 31): 1.65e9,
        (5, 31): 2.3e9,
        (3, 31): 3.7e9,
        (5, 20): 2.0e9}


def ring_at(monkeypatch, measured, margin_code=20):
    # The ring runs at the measured rates, the record holds TOPS, and the
    # cell counts at every rate
    rates = {key: rate for key, rate in TOPS.items() if key[1] in (31, margin_code)}
    runs = []

    def count_run(mode, clocking, modulus, expected_hz, folder, title, **options):
        key = (clocking.stages, clocking.codes[0][1])
        runs.append(key)
        times, clock = square(1 / measured[key], 40)
        data = {"time": times, "v(clk)": clock, "i(vcell)": [-10e-6] * len(times)}
        return data, waves.Verdict(True, "", [modulus] * 15, times[1], times[-1])

    monkeypatch.setattr(tops, "read", lambda corner: tops.Rates(corner, rates, margin_code))
    monkeypatch.setattr(benches, "count_run", count_run)
    return runs


def toggle_setting(tmp_path):
    return ring.Setting(**{**setting().__dict__, "folder": tmp_path})


@pytest.mark.parametrize("off", [1.0101, 0.9899])
def test_top_just_off_its_record_fails(monkeypatch, tmp_path, off):
    ring_at(monkeypatch, {**TOPS, (9, 31): TOPS[(9, 31)] * off})
    with pytest.raises(BenchError, match="run `make ring-tops` again"):
        benches.toggle(toggle_setting(tmp_path))


@pytest.mark.parametrize("off", [1.0099, 0.9901])
def test_top_just_within_its_record_passes(monkeypatch, tmp_path, off):
    ring_at(monkeypatch, {**TOPS, (9, 31): TOPS[(9, 31)] * off})
    assert benches.toggle(toggle_setting(tmp_path))["top_ghz"] == pytest.approx(1.3 * off)


def test_margin_point_under_its_target_fails(monkeypatch, tmp_path):
    ring_at(monkeypatch, {**TOPS, (5, 20): 1.49 * TOPS[(9, 31)]})
    with pytest.raises(BenchError, match="N=5 at code 20 runs at 1.4900 times the top, under 1.5"):
        benches.toggle(toggle_setting(tmp_path))


@pytest.mark.parametrize("share, refused", [(1.499, True), (1.501, False)])
def test_margin_point_just_either_side_of_its_target(monkeypatch, tmp_path, share, refused):
    ring_at(monkeypatch, {**TOPS, (5, 20): share * TOPS[(9, 31)]})
    if refused:
        with pytest.raises(BenchError, match="under 1.5"):
            benches.toggle(toggle_setting(tmp_path))
    else:
        benches.toggle(toggle_setting(tmp_path))


def prescaler_toggle(monkeypatch, tmp_path, misses=((), ()), currents=(-10e-6, -10e-6), edges=(25e-12, 25e-12)):
    # Levels 0 and 1 of a prescaler on a ring at TOPS miss at their own
    # points, draw their own current and give the clock their own edges
    def modes(setting):
        for level in (0, 1):
            yield SimpleNamespace(level=level), level, 2, f"_mc{level}"

    def count_run(mode, clocking, modulus, expected_hz, folder, title, **options):
        key = (clocking.stages, clocking.codes[0][1])
        times, clock = square(1 / TOPS[key], 40, edge=edges[mode.level])
        data = {"time": times, "v(clk)": clock, "i(vcell)": [currents[mode.level]] * len(times)}
        counted = key not in misses[mode.level]
        return data, waves.Verdict(counted, "" if counted else "out stays low throughout", [modulus] * 15,
                                   times[1], times[-1])

    monkeypatch.setattr(tops, "read", lambda corner: tops.Rates(corner, TOPS, 20))
    monkeypatch.setattr(benches, "modes", modes)
    monkeypatch.setattr(benches, "count_run", count_run)
    return benches.toggle(toggle_setting(tmp_path))


@pytest.mark.parametrize("misses", [([(9, 31)], []), ([], [(9, 31)])])
def test_prescaler_counts_only_where_both_levels_count_at_the_top(monkeypatch, tmp_path, misses):
    figures = prescaler_toggle(monkeypatch, tmp_path, misses=misses)
    assert figures["count_ok"] == 0 and "energy_fj" not in figures


@pytest.mark.parametrize("misses", [([(3, 31)], []), ([], [(3, 31)])])
def test_prescaler_margin_is_the_lesser_level(monkeypatch, tmp_path, misses):
    assert prescaler_toggle(monkeypatch, tmp_path, misses=misses)["margin"] == pytest.approx(2.3 / 1.3)


@pytest.mark.parametrize("currents", [(-10e-6, -20e-6), (-20e-6, -10e-6)])
def test_prescaler_energy_is_the_greater_level(monkeypatch, tmp_path, currents):
    heavier = prescaler_toggle(monkeypatch, tmp_path, currents=(-20e-6, -20e-6))["energy_fj"]
    assert prescaler_toggle(monkeypatch, tmp_path, currents=currents)["energy_fj"] == pytest.approx(heavier)


@pytest.mark.parametrize("edges", [(25e-12, 40e-12), (40e-12, 25e-12)])
def test_prescaler_clock_edge_is_the_slower_level(monkeypatch, tmp_path, edges):
    # 20 % to 80 % of a 40 ps ramp
    assert prescaler_toggle(monkeypatch, tmp_path, edges=edges)["edge_ps"] == pytest.approx(24.0)


@pytest.mark.parametrize("margin_code, extra", [(31, []), (20, [(5, 20)])])
def test_margin_point_is_run_only_under_code_31(monkeypatch, tmp_path, margin_code, extra):
    runs = ring_at(monkeypatch, TOPS, margin_code)
    figures = benches.toggle(toggle_setting(tmp_path))
    assert runs == [(9, 31), (7, 31), (5, 31), (3, 31)] + extra
    assert figures["count_ok"] == 1 and figures["margin"] == pytest.approx(3.7 / 1.3)


# ----------------------------------------------------------------------------
# Hold figures
# ----------------------------------------------------------------------------

def test_time_q_left_its_band_bounds_the_retention():
    left = waves.Verdict(False, "out leaves its high band at 3812.300 ns, 3803.000 ns after the clock stops",
                         [], 9.3e-9, 3812.3e-9)
    assert benches.left_after(left, 9.3e-9) == pytest.approx(3803e-9)
    miscount = waves.Verdict(False, "out rises 1 input cycles after the stop, not 2", [], 9.3e-9, 5e-6)
    assert benches.left_after(miscount, 9.3e-9) is None


def gated_ring(period, cycles):
    # the clock 50 ps after the squared ring phase, Q 70 ps after the clock
    times, clock = square(period, cycles, start=0.5e-9, delay=50e-12)
    _, squared = square(period, cycles, start=0.5e-9)
    out_times, out = square(2 * period, cycles // 2, start=0.5e-9, delay=120e-12)
    return {"time": times, "v(clk)": clock, "v(xring.sq)": squared,
            "v(q)": [waves.value_at(out_times, out, t) for t in times]}


def test_stop_high_switches_in_the_half_phase_before_its_edge():
    for case in benches.phase_cases(gated_ring(1e-9, 24), VDD, 2)[2:]:
        assert case.level == "high" and case.edge - 0.5e-9 < case.switch < case.edge


def test_first_run_too_short_for_a_phase_is_refused():
    with pytest.raises(BenchError, match="divider is in phase 0, for a stop low"):
        benches.phase_cases(gated_ring(1e-9, waves.SETTLE), VDD, 2)


def test_phase_cases_place_each_stop_on_an_edge_of_that_phase():
    period = 1e-9
    times, clock = square(period, 24, start=0.5e-9, delay=50e-12)
    _, squared = square(period, 24, start=0.5e-9)
    out_times, out = square(2 * period, 12, start=0.5e-9, delay=120e-12)
    # resample the output on the clock's time points
    data = {"time": times, "v(clk)": clock, "v(xring.sq)": squared,
            "v(q)": [waves.value_at(out_times, out, t) for t in times]}
    cases = benches.phase_cases(data, VDD, 2)
    assert [(case.level, case.done) for case in cases] == [("low", 0), ("low", 1), ("high", 0), ("high", 1)]
    for case in cases:
        assert case.edge > 12 * period
    low = cases[0]
    assert low.edge - period / 2 < low.switch < low.edge + period / 2


# ----------------------------------------------------------------------------
# Hold runs
# ----------------------------------------------------------------------------

CASE = benches.Case("low", 1, 20e-9, 19.6e-9)
STOP = CASE.edge + benches.STOP_AFTER


def hold_runs(monkeypatch):
    # the clocking and largest step of each run, which continues to divide
    runs = []

    def checked_run(setting, clocking, stop, names, title, folder, largest, numerics, reference):
        runs.append((clocking, largest))
        return {"time": [], "v(clk)": [], "v(q)": []}

    monkeypatch.setattr(benches, "checked_run", checked_run)
    monkeypatch.setattr(waves, "continues", lambda *args, **options: waves.Verdict(True, "", [], 0.0, 1.0))
    return runs


def hold_for(tmp_path, length, case=CASE):
    return benches.hold_run(toggle_setting(tmp_path), case, length, 2, 1.3e9, TOP_EDGES, "")


def test_stop_just_long_enough_for_the_ring_to_stop_and_start_runs(monkeypatch, tmp_path):
    runs = hold_runs(monkeypatch)
    shortest = benches.RING_OFF + benches.RESTART - benches.STOP_AFTER
    hold_for(tmp_path, shortest * 1.0001)
    assert len(runs) == 1
    with pytest.raises(BenchError, match="a stop of 0.006 us is too short for the ring to stop and start"):
        hold_for(tmp_path, shortest * 0.9999)


@pytest.mark.parametrize("length, largest", [(1e-6, 20e-9), (100e-6, benches.STOP_STEP)])
def test_largest_step_through_a_stop_is_a_fiftieth_of_it_up_to_the_stop_step(monkeypatch, tmp_path, length,
                                                                             largest):
    runs = hold_runs(monkeypatch)
    hold_for(tmp_path, length)
    assert runs[0][1] == near(largest)


@pytest.mark.parametrize("level, control", [("low", "enable"), ("high", "high")])
def test_stop_low_or_high_drives_its_own_control(monkeypatch, tmp_path, level, control):
    runs = hold_runs(monkeypatch)
    hold_for(tmp_path, 1e-6, benches.Case(level, 1, CASE.edge, CASE.switch))
    clocking, _ = runs[0]
    other = {"enable": "high", "high": "enable"}[control]
    assert [time for time, _ in getattr(clocking, control)] == [0.0, CASE.switch, pytest.approx(STOP + 1e-6)]
    assert len(getattr(clocking, other)) == 1


def test_waveform_fault_in_a_hold_run_is_refused_naming_its_folder(monkeypatch, tmp_path):
    hold_runs(monkeypatch)

    def continues(*args, **options):
        raise waves.WaveformError("clk rises at 21.025 ns, while it should be held")

    monkeypatch.setattr(waves, "continues", continues)
    with pytest.raises(BenchError, match="hold_low_1: clk rises at 21.025 ns, while it should be held"):
        hold_for(tmp_path, 1e-6)


# ----------------------------------------------------------------------------
# Retention
# ----------------------------------------------------------------------------

def retention(monkeypatch, retains, leaves):
    # Stops up to retains hold. A longer one fails with Q leaving its band
    # leaves(length) after the stop, or miscounts where that is None.
    tried = []

    def hold_run(setting, case, length, modulus, rate, top, tag):
        tried.append(length)
        if length <= retains:
            return waves.Verdict(True, "", [], STOP, STOP + length), STOP
        left = leaves(length)
        if left is None:
            return waves.Verdict(False, "out rises 1 input cycles after the stop, not 2", [], STOP,
                                 STOP + length), STOP
        return waves.Verdict(False, "out leaves its high band", [], STOP, STOP + left), STOP

    monkeypatch.setattr(benches, "hold_run", hold_run)
    length, notes = benches.retention_of(None, CASE, 2, 1.3e9, TOP_EDGES, "")
    assert len(notes) == len(tried)
    return length, tried


def drift(time):
    return lambda length: time if length > time else None


@pytest.mark.parametrize("retains, tries", [(19.61e-6, 2), (19.59e-6, 2 + benches.HOLD_STEPS)])
def test_stop_just_short_of_the_drift_is_tried_first(monkeypatch, retains, tries):
    length, tried = retention(monkeypatch, retains, drift(20e-6))
    assert tried[:2] == [benches.HOLD_LONGEST, pytest.approx(19.6e-6)]
    assert len(tried) == tries and length <= retains
    if tries == 2:
        assert length == pytest.approx(19.6e-6)


@pytest.mark.parametrize("factor, tried_short", [(1.001, True), (1.0, False)])
def test_no_stop_short_of_a_drift_at_the_shortest_stop(monkeypatch, factor, tried_short):
    leave = benches.HOLD_SHORTEST / benches.SHORT_OF_LEFT * factor
    _, tried = retention(monkeypatch, 0.0, drift(leave))
    assert (tried[1] < 1e-6) == tried_short


def test_stop_that_holds_the_longest_is_the_retention(monkeypatch):
    assert retention(monkeypatch, 200e-6, drift(300e-6)) == (benches.HOLD_LONGEST, [benches.HOLD_LONGEST])


def fine_step(length):
    # Stops under 25 us run on a step finer than STOP_STEP and see Q leave its
    # band at 12 us; the 100 us run times it at 30 us, the others end first.
    if length > 30e-6:
        return 30e-6
    return 12e-6 if 12e-6 < length < 25e-6 else None


@pytest.mark.parametrize("retains, leaves", [(2e-6, drift(20e-6)), (0.3e-6, drift(0.5e-6)), (11e-6, fine_step),
                                             (0.05e-6, drift(20e-6))])
def test_retention_bisection_stays_between_held_and_failed_stops(monkeypatch, retains, leaves):
    length, tried = retention(monkeypatch, retains, leaves)
    for number, stop in enumerate(tried[1:], 1):
        before = tried[:number]
        failed = [earlier for earlier in before if earlier > retains]
        bounds = failed + [leaves(earlier) for earlier in failed if leaves(earlier) is not None]
        assert max([0.0] + [earlier for earlier in before if earlier <= retains]) < stop < min(bounds)
    assert length == max([0.0] + [stop for stop in tried if stop <= retains])


def test_leave_timed_under_a_stop_that_held_keeps_that_stop(monkeypatch):
    # runs past 11 us time the leave at 5 us, under stops that held
    def leaves(length):
        return 30e-6 if length == benches.HOLD_LONGEST else 5e-6

    length, tried = retention(monkeypatch, 11e-6, leaves)
    assert length == max(stop for stop in tried if stop <= 11e-6)


def hold_over(monkeypatch, retained):
    # retained: each MC level's retention at its four phase cases
    found = {level: iter(lengths) for level, lengths in retained.items()}

    def modes(setting):
        for level in retained:
            yield SimpleNamespace(level=level), level, 2, "" if level is None else f"_mc{level}"

    monkeypatch.setattr(benches, "modes", modes)
    monkeypatch.setattr(benches, "first_run", lambda mode, tag, modulus: (mode, 1.3e9, TOP_EDGES))
    monkeypatch.setattr(benches, "phase_cases", lambda data, vdd, modulus: [
        benches.Case(level, done, 0.0, 0.0) for level in ("low", "high") for done in range(modulus)])
    monkeypatch.setattr(benches, "retention_of", lambda mode, case, modulus, rate, top, tag:
                        (next(found[mode.level]), []))
    return benches.hold(SimpleNamespace(cell="pexdiv_tspc_div2_1", vdd=VDD))["retention_us"]


@pytest.mark.parametrize("lengths", [[5e-6, 2e-6, 9e-6, 3e-6], [9e-6, 3e-6, 5e-6, 2e-6]])
def test_retention_is_the_shortest_of_the_phase_cases(monkeypatch, lengths):
    assert hold_over(monkeypatch, {None: lengths}) == pytest.approx(2.0)


@pytest.mark.parametrize("retained", [{0: [5e-6, 4e-6, 6e-6, 7e-6], 1: [3e-6, 6e-6, 8e-6, 9e-6]},
                                      {0: [3e-6, 6e-6, 8e-6, 9e-6], 1: [5e-6, 4e-6, 6e-6, 7e-6]}])
def test_prescaler_retention_is_the_lesser_level(monkeypatch, retained):
    assert hold_over(monkeypatch, retained) == pytest.approx(3.0)


# ----------------------------------------------------------------------------
# Counter width
# ----------------------------------------------------------------------------

def test_width_on_each_side_of_256_cycles():
    exact = width.CONVERSION_NS / 256
    assert width.counter_width(exact) == 8
    assert width.counter_width(exact * 1.001) == 8
    assert width.counter_width(exact * 0.999) == 9
    assert width.counter_width(0.777) == 9
    assert width.counter_width(0.85) == 8


@pytest.mark.parametrize("value", [0.0, -0.8, float("nan"), "0.8"])
def test_width_of_an_impossible_period_fails(value):
    with pytest.raises(width.WidthError, match="not a positive number"):
        width.counter_width(value)


def test_period_file_is_read(tmp_path):
    path = tmp_path / "period.txt"
    path.write_text("# written by pexdiv/width.py\nperiod_ns = 0.777140\n")
    assert width.read_period(path) == pytest.approx(0.77714)


@pytest.mark.parametrize("text, message", [
    ("period_ns = 0.7x7\n",   "not a number"),
    ("period_ns 0.777\n",     "unreadable line"),
    ("frequency_ghz = 1.3\n", "no period_ns line"),
    ("",                      "no period_ns line"),
])
def test_garbled_period_file_fails(tmp_path, text, message):
    path = tmp_path / "period.txt"
    path.write_text(text)
    with pytest.raises(width.WidthError, match=message):
        width.read_period(path)


def test_missing_period_file_fails(tmp_path):
    with pytest.raises(width.WidthError, match="cannot read"):
        width.read_period(tmp_path / "period.txt")


def test_mean_is_weighted_by_time():
    # 1 V for 9 ns in one step, then 0 V for 1 ns in many steps
    times = [0.0, 9e-9] + [9e-9 + k * 0.1e-9 for k in range(1, 11)]
    values = [1.0, 1.0] + [0.0] * 10
    assert ring.mean_between(times, values, 0.0, 10e-9) == pytest.approx(0.905, rel=1e-3)


def test_phase_follows_the_output_of_the_stopping_edge_at_a_short_period():
    # A period of 570 ps with 100 ps to Q: the output edge of the next clock
    # edge comes within a nanosecond, and must not be taken for this one's
    period, latency = 570e-12, 100e-12
    times, clock = square(period, 30, start=0.5e-9, delay=50e-12)
    _, squared = square(period, 30, start=0.5e-9)
    out_times, out = square(2 * period, 15, start=0.5e-9, delay=50e-12 + latency)
    output = [waves.value_at(out_times, out, t) for t in times]
    data = {"time": times, "v(clk)": clock, "v(xring.sq)": squared, "v(q)": output}
    for case in benches.phase_cases(data, VDD, 2):
        settled = waves.value_at(times, output, case.edge + latency + 50e-12)
        assert (settled > VDD / 2) == (case.done == 0), case


# ----------------------------------------------------------------------------
# Minimum-rate search
# ----------------------------------------------------------------------------

def threshold(rate_found, tried):
    # A cell that counts at and above one rate
    def counts(rate, name):
        tried.append(name)
        return rate >= rate_found, rate
    return counts


@pytest.mark.parametrize("found, runs", [
    (0.8, 4),        # inside the first bracket, neither end run
    (0.2, 9),        # under the first bracket: the low end counts, one move down
    (0.02, 14),      # two moves down
])
def test_fmin_search_moves_its_bracket_down_to_the_threshold(found, runs):
    tried = []
    high = benches.search_fmin(threshold(found, tried), 1.0)
    # four halvings of a bracket of 9 in log leave a ratio of 9 ** (1 / 16)
    assert found <= high < found * 9 ** (1 / 2 ** benches.FMIN_STEPS) * 1.001
    assert len(tried) == runs and len(set(tried)) == len(tried)


def test_fmin_search_fails_past_its_last_move():
    limit = 1 / 3 ** (2 * benches.EXTENSIONS + 1)
    with pytest.raises(benches.BenchError, match=f"still counts at 1/{3 ** (2 * benches.EXTENSIONS + 1)} "):
        benches.search_fmin(threshold(limit * 0.99, []), 1.0)
    assert benches.search_fmin(threshold(limit * 1.01, []), 1.0) >= limit


def test_fmin_search_fails_when_the_high_end_miscounts():
    with pytest.raises(benches.BenchError, match="miscounts at 3 times"):
        benches.search_fmin(threshold(3.5, []), 1.0)


@pytest.mark.parametrize("slower", [0.999, 1.001])
def test_calibration_load_must_slow_the_ring(monkeypatch, tmp_path, slower):
    fast = 400e3
    times, clock = square(slower / fast, 10)
    monkeypatch.setattr(tops, "read", lambda corner: tops.Rates(corner, {(3, 31): fast}, 31))
    monkeypatch.setattr(benches, "checked_run", lambda *args: {"time": times, "v(clk)": clock})
    if slower < 1:
        with pytest.raises(BenchError, match="the stage load does not slow the ring"):
            benches.calibrate(toggle_setting(tmp_path), TOP_EDGES)
    else:
        _, per_farad = benches.calibrate(toggle_setting(tmp_path), TOP_EDGES)
        assert per_farad == pytest.approx(0.001 / fast / benches.CALIBRATION)


def test_retune_moves_the_load_by_the_period_error():
    # 2.5 us of period at 2.5 ms a farad is 1 nF of stage load
    assert benches.retune(1e-9, 100e3, 80e3, 2.5e3) == pytest.approx(2e-9)
    assert benches.retune(1e-9, 80e3, 100e3, 2.5e3) == pytest.approx(0.0, abs=1e-24)
    assert benches.retune(0.5e-9, 80e3, 100e3, 2.5e3) == 0.0


# ----------------------------------------------------------------------------
# Minimum-rate bench
# ----------------------------------------------------------------------------

CORNER     = "slow_1p08V_125C"
TOP_PERIOD = 1 / 400e3     # 3-stage ring at code 31
PER_FARAD  = 2.5e3         # seconds of period a farad of stage load


def stage_load(rate):
    return (1 / rate - TOP_PERIOD) / PER_FARAD


class SlowBench:
    # The cell counts at and above its threshold at each MC level. The ring
    # runs, times off, at the rate that its stage load was written for; a
    # lookup keeps the threshold exact where the load formula would round.
    def __init__(self, thresholds, off=1.0):
        self.thresholds, self.off, self.loads, self.runs = thresholds, off, {}, []

    def point(self, level, fmin_hz):
        below = BELOW * fmin_hz
        for rate in (fmin_hz, below):
            self.loads[stage_load(rate)] = rate
        return Written(CORNER, 20e-15, level, fmin_hz, stage_load(fmin_hz), below, stage_load(below))

    def slow_count(self, mode, modulus, load, expected, name, short, reference, tag, known):
        rate = self.off * self.loads[load]
        self.runs.append(name + tag)
        counted = rate >= self.thresholds[mode.level]
        verdict = waves.Verdict(counted, "" if counted else "q rises 3 input cycles apart, not 2",
                                [2] * 30, 0.0, 1.0)
        return {"time": [0.0], "v(clk)": [0.0]}, verdict, rate


def run_fmin(monkeypatch, bench, record, edges=None):
    # the cell's MC levels are those of its thresholds; edges are the CLK
    # edges of each level's run under fmin
    def modes(setting):
        for level in bench.thresholds:
            yield SimpleNamespace(level=level), level, 2, "" if level is None else f"_mc{level}"

    edges = list(edges or [40e-12] * len(bench.thresholds))
    monkeypatch.setattr(fminrecord, "read", lambda cell, corner, cload, netlist: record)
    monkeypatch.setattr(benches, "modes", modes)
    monkeypatch.setattr(benches, "top_edges", lambda setting: (25e-12, 28e-12))
    monkeypatch.setattr(benches, "slow_count", bench.slow_count)
    monkeypatch.setattr(ring, "edge", lambda *args, **options: edges.pop(0))
    cell = SimpleNamespace(cell="pexdiv_tspc_div2_1", corner=CORNER, cload=20e-15, netlist=None, vdd=1.08)
    return benches.fmin(cell)


def test_fmin_written_at_the_threshold_fails_under_it(monkeypatch):
    bench = SlowBench({None: 100e3})
    figures = run_fmin(monkeypatch, bench, {None: bench.point(None, 100e3)})
    assert figures["below_fails"] == 1 and figures["fmin_khz"] == pytest.approx(100.0)
    assert bench.runs == ["written", "below_part"]


def test_fmin_written_too_high_counts_under_it(monkeypatch):
    bench = SlowBench({None: 100e3})
    figures = run_fmin(monkeypatch, bench, {None: bench.point(None, 125e3)})
    assert figures["below_fails"] == 0
    assert bench.runs == ["written", "below_part", "below"]


def test_fmin_written_too_low_fails_at_the_written_rate(monkeypatch):
    bench = SlowBench({None: 100e3})
    with pytest.raises(BenchError, match="the cell miscounts at the written fmin, 75 kHz"):
        run_fmin(monkeypatch, bench, {None: bench.point(None, 75e3)})


@pytest.mark.parametrize("off", [1 + RATE_TOLERANCE, 1 - RATE_TOLERANCE, 1.0099, 0.9901])
def test_ring_within_the_tolerance_of_the_written_rate_passes(monkeypatch, off):
    bench = SlowBench({None: 100e3}, off)
    figures = run_fmin(monkeypatch, bench, {None: bench.point(None, 125e3)})
    assert figures["fmin_khz"] == pytest.approx(125 * off)


@pytest.mark.parametrize("off", [1.0101, 0.9899])
def test_ring_just_past_the_tolerance_of_the_written_rate_fails(monkeypatch, off):
    bench = SlowBench({None: 100e3}, off)
    with pytest.raises(BenchError, match="fmin is written as 125 kHz"):
        run_fmin(monkeypatch, bench, {None: bench.point(None, 125e3)})


@pytest.mark.parametrize("off", [1.0099, 0.9901])
def test_ring_within_the_tolerance_of_the_written_rate_under_fmin_passes(monkeypatch, off):
    bench = SlowBench({None: 100e3})
    point = bench.point(None, 125e3)
    point.below_hz /= off
    assert run_fmin(monkeypatch, bench, {None: point})["below_fails"] == 0


@pytest.mark.parametrize("off", [1.0101, 0.9899])
def test_ring_just_past_the_tolerance_of_the_written_rate_under_fmin_fails(monkeypatch, off):
    bench = SlowBench({None: 100e3})
    point = bench.point(None, 125e3)
    point.below_hz /= off
    with pytest.raises(BenchError, match="and 0.8 fmin is written as"):
        run_fmin(monkeypatch, bench, {None: point})


@pytest.mark.parametrize("thresholds, written", [({None: 100e3}, (0, 1)), ({0: 60e3, 1: 90e3}, (None,))])
def test_record_of_other_mc_levels_fails(monkeypatch, thresholds, written):
    bench = SlowBench(thresholds)
    with pytest.raises(BenchError, match="the written minimum rates are for MC levels"):
        run_fmin(monkeypatch, bench, {level: bench.point(level, 100e3) for level in written})


@pytest.mark.parametrize("thresholds", [{0: 60e3, 1: 90e3}, {0: 90e3, 1: 60e3}])
def test_prescaler_fmin_is_the_greater_level(monkeypatch, thresholds):
    bench = SlowBench(thresholds)
    figures = run_fmin(monkeypatch, bench, {level: bench.point(level, rate) for level, rate in thresholds.items()})
    assert figures["fmin_khz"] == pytest.approx(90.0)
    assert figures["below_fails"] == 1


@pytest.mark.parametrize("edges", [(30e-12, 45e-12), (45e-12, 30e-12)])
def test_prescaler_fmin_edge_is_the_slower_level(monkeypatch, edges):
    bench = SlowBench({0: 60e3, 1: 90e3})
    record = {level: bench.point(level, rate) for level, rate in bench.thresholds.items()}
    assert run_fmin(monkeypatch, bench, record, edges)["edge_ps"] == pytest.approx(45.0)


def test_fmin_top_edge_is_the_rising_edge_at_top_speed(monkeypatch):
    bench = SlowBench({None: 100e3})
    assert run_fmin(monkeypatch, bench, {None: bench.point(None, 125e3)})["top_edge_ps"] == pytest.approx(25.0)


@pytest.mark.parametrize("raised", [0, 1])
def test_prescaler_below_fails_is_the_least_level(monkeypatch, raised):
    thresholds = {0: 60e3, 1: 90e3}
    bench = SlowBench(thresholds)
    record = {level: bench.point(level, rate * (1.25 if level == raised else 1.0))
              for level, rate in thresholds.items()}
    assert run_fmin(monkeypatch, bench, record)["below_fails"] == 0


# ----------------------------------------------------------------------------
# Minimum-rate search
# ----------------------------------------------------------------------------

def run_search(monkeypatch, tmp_path, first_error=0.0, found=100e3, levels=(None,), counts_below=(), slips=0,
               drifts=()):
    # Each run under fmin lands first_error off 0.8 fmin, halved by every
    # retune. The search finds found, where the full count slips the first
    # slips times; under it the cell misses, but at the levels of
    # counts_below. At each phase case Q leaves its band a drift after the
    # stop; a drift of None holds, and one given as text is that miscount.
    parts = []

    def slow_count(mode, modulus, load, expected, name, short, reference, tag, known):
        if name.startswith("below_part"):
            parts.append(load)
            rate = expected * (1 + first_error / 2 ** (len(parts) - 1))
        else:
            rate = expected
        if name.startswith("below"):
            counted = mode.level in counts_below
        else:
            counted = not name.startswith("found") or int(name[len("found"):]) >= slips
        return None, waves.Verdict(counted, "" if counted else "q rises 3 input cycles apart, not 2",
                                   [2] * 30, 0.0, 1.0), rate

    def hold_run(mode, case, length, modulus, rate, top, tag):
        drift = drifts[case.done]
        if drift is None:
            return waves.Verdict(True, "", [], 0.0, length), 0.0
        if isinstance(drift, str):
            return waves.Verdict(False, drift, [], 0.0, length), 0.0
        return waves.Verdict(False, "out leaves its high band", [], 0.0, drift), 0.0

    netlist = tmp_path / "cell.spice"
    netlist.write_text("M0 q clk 0 0 sg13_lv_nmos w=0.3u l=0.13u\n")
    monkeypatch.setattr(benches, "top_edges", lambda setting: (25e-12, 28e-12))
    monkeypatch.setattr(benches, "modes", lambda setting: [(SimpleNamespace(level=level), level, 2,
                                                            "" if level is None else f"_mc{level}")
                                                           for level in levels])
    monkeypatch.setattr(benches, "first_run", lambda mode, tag, modulus: (None, 1.3e9, (25e-12, 28e-12)))
    monkeypatch.setattr(benches, "phase_cases", lambda data, vdd, modulus: [
        benches.Case("low", done, 0.0, 0.0) for done in range(len(drifts))])
    monkeypatch.setattr(benches, "hold_run", hold_run)
    monkeypatch.setattr(benches, "calibrate", lambda mode, reference: (1 / TOP_PERIOD, PER_FARAD))
    monkeypatch.setattr(benches, "search_fmin", lambda counts, centre: found)
    monkeypatch.setattr(benches, "slow_count", slow_count)
    monkeypatch.setattr(fminrecord, "search_file", lambda cell, corner, cload: tmp_path / "search.json")
    cell = SimpleNamespace(cell="pexdiv_tspc_div2_1", corner=CORNER, cload=20e-15, netlist=netlist, vdd=1.08)
    return benches.fmin_search(cell), parts


def test_search_takes_retunes_that_close_on_the_last_run(monkeypatch, tmp_path):
    # RETUNES halvings leave 0.4 %, inside half of RATE_TOLERANCE
    figures, parts = run_search(monkeypatch, tmp_path, 0.004 * 2 ** benches.RETUNES)
    assert len(parts) == benches.RETUNES + 1 and parts[1] > parts[0]
    assert figures["below_fails"] == 1 and figures["fmin_khz"] == pytest.approx(100.0)
    [point] = json.loads((tmp_path / "search.json").read_text())["points"]
    assert point["below_hz"] == pytest.approx(BELOW * 100e3 * 1.004)
    assert point["below_load_f"] == parts[-1]


def test_search_fails_when_one_more_retune_is_needed(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match=f"after {benches.RETUNES} load corrections"):
        run_search(monkeypatch, tmp_path, 0.004 * 2 ** (benches.RETUNES + 1))


@pytest.mark.parametrize("error, runs", [(0.00499, 1), (0.00501, 2)])
def test_run_under_fmin_just_past_half_the_tolerance_is_retuned(monkeypatch, tmp_path, error, runs):
    _, parts = run_search(monkeypatch, tmp_path, error)
    assert len(parts) == runs


@pytest.mark.parametrize("found, load", [(100e3, stage_load(100e3)), (500e3, 0.0)])
def test_search_writes_the_stage_load_of_its_rate(monkeypatch, tmp_path, found, load):
    # 500 kHz is faster than the unloaded 3-stage ring
    run_search(monkeypatch, tmp_path, found=found)
    [point] = json.loads((tmp_path / "search.json").read_text())["points"]
    assert point["load_f"] == pytest.approx(load, abs=1e-18)


@pytest.mark.parametrize("drifts", [(20e-6, 5e-6, None, 40e-6), (None, 40e-6, 5e-6, 20e-6)])
def test_search_centres_on_the_shortest_drift(monkeypatch, tmp_path, drifts):
    figures, _ = run_search(monkeypatch, tmp_path, drifts=drifts)
    assert figures["drift_us"] == pytest.approx(5.0)


def test_search_refuses_a_stop_that_fails_without_a_drift(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="clock low, phase 1: out rises 1 input cycles after the stop, not 2"):
        run_search(monkeypatch, tmp_path, drifts=(20e-6, "out rises 1 input cycles after the stop, not 2"))


def test_full_count_may_slip_up_to_its_steps_up(monkeypatch, tmp_path):
    figures, _ = run_search(monkeypatch, tmp_path, slips=benches.STEPS_UP)
    assert figures["fmin_khz"] == pytest.approx(100 * benches.STEP_UP ** benches.STEPS_UP)
    with pytest.raises(BenchError, match="the full count still fails 3 steps above the 100 kHz that the search"):
        run_search(monkeypatch, tmp_path, slips=benches.STEPS_UP + 1)


@pytest.mark.parametrize("counting", [0, 1])
def test_prescaler_search_below_fails_is_the_least_level(monkeypatch, tmp_path, counting):
    figures, _ = run_search(monkeypatch, tmp_path, levels=(0, 1), counts_below=(counting,))
    assert figures["below_fails"] == 0


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("options", [[], ["--corner", CORNER], ["--cload", "20f"]])
def test_search_without_corner_and_load_is_refused(capsys, options):
    assert benches.main(["fmin-search", "pexdiv_tspc_div2_1", *options]) == 1
    assert "fmin-search: the search runs outside signoff, with --corner and --cload" in capsys.readouterr().err
