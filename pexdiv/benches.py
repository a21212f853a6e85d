# ----------------------------------------------------------------------------
# benches.py: ring-clocked toggle, hold and minimum-rate benches
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass

from pexdiv import fminrecord, ring, tops, waves
from pexdiv.fminrecord import BELOW, RATE_TOLERANCE, Written
from pexdiv.ring import STAGES, TOP_CODE, BenchError, Clocking
from pexdiv.tops import MARGIN_STAGES, MARGIN_TARGET

HOLD_SHORTEST  = 0.1e-6
HOLD_LONGEST   = 100e-6
HOLD_STEPS     = 6
HOLD_PERIODS   = 3         # whole output periods after a stop
SHORT_OF_LEFT  = 0.98      # first stop tried under the time Q left its band
FMIN_STEPS     = 4
BRACKET        = 3
EXTENSIONS     = 2         # moves of the fmin bracket down by BRACKET squared
SEARCH_SETTLE  = 3
SEARCH_PERIODS = 3
PART_PERIODS   = 6         # output periods of the first part of a full window
STOP_AFTER     = 1e-9      # from the last clock rise to the stop, past clock-to-Q
RING_OFF       = 2e-9      # from the last clock rise to code 0
RESTART        = 5e-9      # from code 31 back to the gate reopening
SPARE_CYCLES   = 4         # past the cycles a run at a known rate needs
STEPS_A_CYCLE  = 50        # least steps a clock cycle in slow runs
STOP_STEP      = 0.5e-6    # largest step through a stopped clock
EDGE_LIMIT     = 1.2       # slowest CLK edge a run may hold, over the top-speed edge
REFINEMENTS    = 2
SLOW_STAGES    = 3         # ring of the slow clocks, a third of the transitions a cycle
CALIBRATION    = 0.9e-9    # stage load of the rate calibration run
CALIBRATION_HZ = 50e3      # its rate, for the first run's length
RETUNES        = 2         # load corrections that bring 0.8 fmin within tolerance
STEPS_UP       = 3         # moves up from the search's rate where the full count slips
STEP_UP        = BRACKET ** (2 / 2 ** FMIN_STEPS)
EDGE_CYCLES    = 12        # of the short run that gives the top-speed edges

# Runs through a stop or a slowed ring let the step follow the waveform
# (trtol 3); the running GHz ring and the squaring chain's ramps keep it
# short where edges are. Every such run has its clock edges checked and is
# refined with a shorter largest step until they are sharp.
FOLLOW = ".options trtol=3"

# At reltol 1e-3 the slowed ring's steps were 20 to 30 ps across the CLK
# edge and drew its falling edge 24 % slower than at top speed. reltol 2e-4
# resolves the edge.
SLOW = ".options trtol=3 reltol=2e-4"

# Moduli of each divider by the level of MC (None: the cell has no MC)
MODULI = {"pexdiv_tspc_div2_1": {None: 2}}


def moduli(cell):
    if cell not in MODULI:
        raise BenchError(f"no moduli known for {cell}")
    return MODULI[cell]


def modes(setting):
    for level, modulus in moduli(setting.cell).items():
        header = list(setting.header) + ([] if level is None else [f".param mc={level}"])
        tag = "" if level is None else f"_mc{level}"
        yield ring.Setting(**{**setting.__dict__, "header": header}), level, modulus, tag


def over_levels(figures, combine):
    # A cell without MC has one figure; a prescaler takes the worse level
    return figures[None] if None in figures else combine(figures)


def vectors(setting):
    return ["v(clk)"] + [f"v({ring.PORT_NETS[port]})" for port in setting.outputs()] + ["i(vcell)"]


OUTPUT = "v(q)"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def checked_run(setting, clocking, stop, names, title, folder, largest, numerics, reference):
    # A run whose clock edges are not sharp, or that fails to converge, is
    # run again with a shorter largest step; a cell is never judged on an
    # edge the solver smeared. The first two rises belong to the ring's
    # start and are not checked.
    for _ in range(REFINEMENTS + 1):
        text = ring.deck(setting, clocking, stop, names, title, largest=largest, extra=[numerics])
        try:
            data = ring.simulate(text, folder)
        except BenchError as error:
            problem = str(error)
            largest /= 4
            continue
        rises = waves.crossings(data["time"], data["v(clk)"], setting.vdd / 2)
        after = rises[1] if len(rises) > 1 else data["time"][-1]
        slowest = ring.slowest_edge(data["time"], data["v(clk)"], setting.vdd, after, data["time"][-1])
        if all(found <= EDGE_LIMIT * wanted for found, wanted in zip(slowest, reference)):
            return data
        problem = (f"a CLK edge of {max(slowest) * 1e12:.0f} ps, against "
                   f"{reference[0] * 1e12:.1f} ps rising and {reference[1] * 1e12:.1f} ps falling at top speed")
        largest /= 4
    raise BenchError(f"{title}: {problem}, after {REFINEMENTS} refinements")


def run_length(cycles, rate):
    # the ring starts when its clamp lets go, and its first rise follows
    return ring.START + (cycles + SPARE_CYCLES) / rate


def count_run(setting, clocking, modulus, expected_hz, folder, title, slow=False, short=False,
              reference=None, known=False):
    # A rate measured before (known) sizes the run to the cycles that the
    # count needs. A ring slower than expected gets a second, longer run
    # rather than a verdict on a waveform that ends early.
    if short == "part":
        settle, window = waves.SETTLE, PART_PERIODS * modulus
    elif short:
        settle, window = SEARCH_SETTLE, SEARCH_PERIODS * modulus
    else:
        settle, window = waves.SETTLE, waves.WINDOW
    if known:
        stop = run_length(settle + window + modulus, expected_hz)
    else:
        stop = (settle + window + 2 * modulus + 8) / expected_hz * 1.15
    for _ in range(2):
        if slow:
            data = checked_run(setting, clocking, stop, vectors(setting), title, folder,
                               1 / (expected_hz * STEPS_A_CYCLE), SLOW, reference)
        else:
            data = ring.simulate(ring.deck(setting, clocking, stop, vectors(setting), title), folder)
        try:
            return data, waves.count(data["time"], data["v(clk)"], data[OUTPUT], setting.vdd, modulus,
                                     settle=settle, window=window)
        except waves.WaveformError as error:
            if "clk rises" not in str(error) and "waveform ends" not in str(error):
                raise BenchError(f"{folder}: {error}") from None
            stop *= 2
    raise BenchError(f"{title}: the clock is too slow for the count window")


def measured_rate(data, vdd, verdict=None):
    rises = waves.crossings(data["time"], data["v(clk)"], vdd / 2)
    if verdict is not None and verdict.ok:
        rises = [t for t in rises if verdict.start <= t <= verdict.end]
    else:
        rises = rises[2:]
    if len(rises) < 3:
        raise BenchError("too few clock edges to measure the rate")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def energy(times, current, vdd, start, end, cycles):
    # Charge drawn from the cell's own supply over whole input cycles
    if cycles <= 0 or end <= start:
        raise BenchError("no whole cycles to take the energy over")
    charge = 0.0
    for index in range(1, len(times)):
        earlier, later = times[index - 1], times[index]
        if later <= start or earlier >= end or later == earlier:
            continue
        low, high = max(earlier, start), min(later, end)
        slope = (current[index] - current[index - 1]) / (later - earlier)
        middle = current[index - 1] + slope * ((low + high) / 2 - earlier)
        charge += middle * (high - low)
    return -charge * vdd / cycles


# ----------------------------------------------------------------------------
# Toggle bench
# ----------------------------------------------------------------------------

@dataclass
class Point:
    stages:  int
    code:    int
    rate:    float
    counted: bool
    message: str


def margin(points, top):
    # The highest rate counted exactly, with every slower point counted too
    best = None
    for point in sorted(points, key=lambda p: p.rate):
        if not point.counted:
            break
        best = point.rate
    return 0.0 if best is None else best / top


def toggle(setting):
    rates = tops.read(setting.corner)
    counts, margins, energies, edges, figures = {}, {}, {}, {}, {}
    for mode, level, modulus, tag in modes(setting):

        def point(stages, code):
            clocking = Clocking(stages=stages, codes=[(0.0, code)])
            data, verdict = count_run(mode, clocking, modulus, rates.hz(stages, code),
                                      setting.folder / f"toggle{tag}_n{stages}_code{code}",
                                      f"{setting.cell} toggle, N={stages}, code {code}{tag}", known=True)
            found = Point(stages, code, measured_rate(data, setting.vdd, verdict), verdict.ok,
                          verdict.message)
            print(f"# {setting.cell}{tag} N={stages} code {code}: {found.rate / 1e9:.4f} GHz, "
                  f"{'counts' if found.counted else found.message}")
            return data, verdict, found

        data, verdict, first = point(STAGES, TOP_CODE)
        top = first.rate
        if not fminrecord.close(top, rates.top):
            raise BenchError(f"the ring runs at {top / 1e9:.4f} GHz, and its record at "
                             f"{rates.top / 1e9:.4f} GHz; run `make ring-tops` again")
        points = [first] + [point(stages, TOP_CODE)[2] for stages in tops.REACH[1:]]
        if rates.margin_code != TOP_CODE:
            extra = point(MARGIN_STAGES, rates.margin_code)[2]
            if extra.rate < MARGIN_TARGET * top:
                raise BenchError(f"N={MARGIN_STAGES} at code {rates.margin_code} runs at "
                                 f"{extra.rate / top:.4f} times the top, under {MARGIN_TARGET}")
            points.append(extra)

        counts[level] = 1 if first.counted else 0
        margins[level] = margin(points, top)
        if first.counted:
            energies[level] = energy(data["time"], data["i(vcell)"], setting.vdd, verdict.start,
                                     verdict.end, sum(verdict.periods)) * 1e15
        edges[level] = ring.edge(data["time"], data["v(clk)"], setting.vdd, after=4e-9) * 1e12
        figures[f"top_ghz{tag}"] = top / 1e9

    figures["count_ok"] = over_levels(counts, waves.max_rate)
    figures["margin"] = over_levels(margins, waves.max_rate)
    if len(energies) == len(counts):
        figures["energy_fj"] = over_levels(energies, lambda values: waves.worst_over_levels(values, "greatest"))
    figures["edge_ps"] = max(edges.values())
    return figures


# ----------------------------------------------------------------------------
# Hold bench
# ----------------------------------------------------------------------------
# A first run without a stop gives the clock and output edges, from which
# each stop is placed on a clock edge after which the divider holds the
# wanted phase. The gate latches its controls on the squared ring phase, so
# a control placed mid-phase takes effect at the next clock edge.

@dataclass
class Case:
    level:  str
    done:   int
    edge:   float     # last clock rise before the stop
    switch: float     # when the control changes


def phase_cases(data, vdd, modulus):
    times = data["time"]
    clock = waves.crossings(times, data["v(clk)"], vdd / 2)
    squared = waves.crossings(times, data["v(xring.sq)"], vdd / 2)
    squared_falls = waves.crossings(times, data["v(xring.sq)"], vdd / 2, rising=False)
    outputs = waves.crossings(times, data[OUTPUT], vdd / 2)
    cases = {}
    for index, rise in enumerate(clock[:-1]):
        # output rises up to the next clock rise, as in a run stopped after this one
        before = [t for t in outputs if t <= clock[index + 1]]
        if index < waves.SETTLE or len(before) < modulus + 1:
            continue
        done = waves.held_in(clock, before[-1], rise)
        source = max((t for t in squared if t <= rise), default=None)
        fall = next((t for t in squared_falls if source is not None and t > source), None)
        earlier = max((t for t in squared_falls if source is not None and t < source), default=None)
        if fall is None or earlier is None:
            continue
        # mid-high for a stop low, mid-low before the edge for a stop high
        cases.setdefault(("low", done), Case("low", done, rise, (source + fall) / 2))
        cases.setdefault(("high", done), Case("high", done, rise, (earlier + source) / 2))
    wanted = [(level, done) for level in ("low", "high") for done in range(modulus)]
    missing = [key for key in wanted if key not in cases]
    if missing:
        raise BenchError(f"the first run shows no clock edge after which the divider is in "
                         f"phase {missing[0][1]}, for a stop {missing[0][0]}")
    return [cases[key] for key in wanted]


def first_run(setting, tag, modulus):
    stop = run_length(waves.SETTLE + 2 * modulus, tops.read(setting.corner).top)
    text = ring.deck(setting, Clocking(gated=True), stop, ["v(clk)", OUTPUT, "v(xring.sq)"],
                     f"{setting.cell} hold{tag}, first run")
    data = ring.simulate(text, setting.folder / f"hold{tag}_first")
    top = tuple(ring.edge(data["time"], data["v(clk)"], setting.vdd, 4e-9, rising) for rising in (True, False))
    return data, measured_rate(data, setting.vdd), top


def hold_run(setting, case, length, modulus, rate, top, tag):
    stop = case.edge + STOP_AFTER
    reopen = stop + length
    restart = reopen - RESTART
    if restart <= case.edge + RING_OFF:
        raise BenchError(f"a stop of {length * 1e6:.3f} us is too short for the ring to stop and start")
    end = reopen + (modulus - case.done + HOLD_PERIODS * modulus + SPARE_CYCLES) / rate
    clocking = Clocking(codes=[(0.0, TOP_CODE), (case.edge + RING_OFF, 0), (restart, TOP_CODE)],
                        start=[(0.0, 1), (ring.START, 0), (case.edge + RING_OFF, 1),
                               (restart + ring.START, 0)], gated=True)
    if case.level == "low":
        clocking.enable = [(0.0, 1), (case.switch, 0), (reopen, 1)]
    else:
        clocking.high = [(0.0, 0), (case.switch, 1), (reopen, 0)]
    folder = setting.folder / f"hold{tag}_{case.level}_{case.done}"
    title = f"{setting.cell} hold{tag}, clock {case.level}, phase {case.done}, {length * 1e6:.4g} us"
    data = checked_run(setting, clocking, end, ["v(clk)", OUTPUT], title, folder,
                       max(min(length / 50, STOP_STEP), ring.STEP), FOLLOW, top)
    try:
        verdict = waves.continues(data["time"], data["v(clk)"], data[OUTPUT], setting.vdd, modulus,
                                  stop, reopen, periods=HOLD_PERIODS)
    except waves.WaveformError as error:
        raise BenchError(f"{folder}: {error}") from None
    return verdict, stop


def left_after(verdict, stop):
    # Q leaving its band bounds the retention from above
    if verdict.ok or "leaves its" not in verdict.message:
        return None
    return verdict.end - stop


def retention_of(setting, case, modulus, rate, top, tag):
    # A stop just short of the time Q left its band usually holds, so it is
    # tried before any bisection.
    def attempt(length):
        verdict, stop = hold_run(setting, case, length, modulus, rate, top, tag)
        notes.append(f"{length * 1e6:.4g} us {'holds' if verdict.ok else 'fails'}")
        return verdict, stop

    notes = []
    verdict, stop = attempt(HOLD_LONGEST)
    if verdict.ok:
        return HOLD_LONGEST, notes
    low, high, passed = HOLD_SHORTEST, HOLD_LONGEST, None
    left = left_after(verdict, stop)
    if left is not None and left * SHORT_OF_LEFT > low:
        length = left * SHORT_OF_LEFT
        verdict, stop = attempt(length)
        if verdict.ok:
            return length, notes
        high = length
    for _ in range(HOLD_STEPS):
        length = math.sqrt(low * high)
        verdict, stop = attempt(length)
        if verdict.ok:
            low = passed = length
        else:
            left = left_after(verdict, stop)
            high = length if left is None else max(min(length, left), low)
    return (passed or 0.0), notes


def hold(setting):
    found = {}
    for mode, level, modulus, tag in modes(setting):
        data, rate, top = first_run(mode, tag, modulus)
        held = []
        for case in phase_cases(data, setting.vdd, modulus):
            length, notes = retention_of(mode, case, modulus, rate, top, tag)
            print(f"# {setting.cell}{tag} clock {case.level}, phase {case.done}: "
                  f"{length * 1e6:.4g} us ({', '.join(notes)})")
            held.append(length)
        found[level] = min(held)
    return {"retention_us": over_levels(found, waves.retention) * 1e6}


# ----------------------------------------------------------------------------
# Minimum-rate search and bench
# ----------------------------------------------------------------------------
# A 3-stage ring with a load on every stage gives the slow clock, with a
# third of the 9-stage ring's transitions a cycle. Its period grows
# linearly with that load, so one slow run calibrates the load for any rate.
# The search runs outside sign-off (make fmin): a bisection on short windows,
# then the full count at the rate found and under it, all written to
# bench/fmin/CELL.toml. The bench that sign-off runs repeats only the two
# full counts, at the stage loads written there.

def top_edges(setting):
    # rising and falling CLK edges of the ungated ring at code 31
    stop = run_length(EDGE_CYCLES, tops.read(setting.corner).top)
    data = ring.simulate(ring.deck(setting, Clocking(), stop, ["v(clk)"], f"{setting.cell} top-speed edges"),
                         setting.folder / "fmin_top")
    return tuple(ring.edge(data["time"], data["v(clk)"], setting.vdd, 4e-9, rising) for rising in (True, False))


def calibrate(setting, reference):
    fast = tops.read(setting.corner).hz(SLOW_STAGES, TOP_CODE)
    clocking = Clocking(stages=SLOW_STAGES, load=CALIBRATION)
    stop = 10 / CALIBRATION_HZ
    for _ in range(4):
        data = checked_run(setting, clocking, stop, ["v(clk)"], f"ring calibration at {setting.corner}",
                           setting.folder / "fmin_calibration", stop / 400, SLOW, reference)
        if len(waves.crossings(data["time"], data["v(clk)"], setting.vdd / 2)) >= 6:
            break
        stop *= 3
    slow, _ = ring.period(data["time"], data["v(clk)"], setting.vdd, skip=2)
    per_farad = (slow - 1 / fast) / CALIBRATION
    if per_farad <= 0:
        raise BenchError("the stage load does not slow the ring")
    return fast, per_farad


def search_fmin(counts, centre):
    # Bisection in a bracket of BRACKET either side of the centre; a bracket
    # end is run only when the search closes on it. A cell that still counts
    # at the low end gets the bracket moved down, at most EXTENSIONS times,
    # because Q may drift out of its band long before the count slips.
    # counts(rate, name) gives (counted, rate run); the least rate found to
    # count is returned.
    low, high = centre / BRACKET, centre * BRACKET
    low_tried = high_tried = False
    for extension in range(EXTENSIONS + 1):
        for step in range(FMIN_STEPS):
            counted, rate = counts(math.sqrt(low * high), f"step{extension}_{step}" if extension else f"step{step}")
            if counted:
                high, high_tried = rate, True
            else:
                low, low_tried = rate, True
        if not high_tried:
            counted, rate = counts(high, "high")
            if not counted:
                raise BenchError(f"the cell miscounts at {BRACKET} times 1/(2 retention)")
            high_tried = True
        if low_tried:
            return high
        counted, rate = counts(low, "low" if extension == 0 else f"low{extension}")
        if not counted:
            return high
        high, low = rate, low / BRACKET ** 2
    raise BenchError(f"the cell still counts at 1/{BRACKET ** (2 * EXTENSIONS + 1)} of 1/(2 retention)")


def retune(load, measured, wanted, per_farad):
    # the period moves by per_farad for each farad of stage load
    return max(load + (1 / wanted - 1 / measured) / per_farad, 0.0)


def slow_count(setting, modulus, load, expected, name, short, reference, tag, known):
    data, verdict = count_run(setting, Clocking(stages=SLOW_STAGES, load=load), modulus, expected,
                              setting.folder / f"fmin{tag}_{name}",
                              f"{setting.cell} at {expected / 1e3:.4g} kHz{tag}",
                              slow=True, short=short, reference=reference, known=known)
    rate = measured_rate(data, setting.vdd, verdict)
    kind = {True: "search", "part": "first part of a full count", False: "full count"}[short]
    print(f"# {setting.cell}{tag} {kind} at {rate / 1e3:.4g} kHz: "
          f"{'counts' if verdict.ok else verdict.message}")
    return data, verdict, rate


def fmin_search(setting):
    reference = top_edges(setting)
    written, figures, below = [], {}, []
    for mode, level, modulus, tag in modes(setting):

        # bracket from the weakest stop's drift
        data, rate, top = first_run(mode, tag, modulus)
        shortest = HOLD_LONGEST
        for case in phase_cases(data, setting.vdd, modulus):
            verdict, stop = hold_run(mode, case, HOLD_LONGEST, modulus, rate, top, tag)
            left = left_after(verdict, stop)
            if not verdict.ok and left is None:
                raise BenchError(f"clock {case.level}, phase {case.done}: {verdict.message}")
            shortest = min(shortest, HOLD_LONGEST if left is None else left)
        fast, per_farad = calibrate(mode, reference)

        def load_for(target):
            return max((1 / target - 1 / fast) / per_farad, 0.0)

        def counts(target, name):
            _, verdict, rate = slow_count(mode, modulus, load_for(target), target, name, True, reference, tag,
                                          known=False)
            return verdict.ok, rate

        high = search_fmin(counts, 1 / (2 * shortest))

        # The full count can slip where the short window held, so a miss
        # there moves the rate up by one step of the bisection's resolution.
        target = high
        for attempt in range(STEPS_UP + 1):
            load = load_for(target)
            _, verdict, found = slow_count(mode, modulus, load, target, f"found{attempt}", False, reference, tag,
                                           known=False)
            if verdict.ok:
                break
            target *= STEP_UP
        else:
            raise BenchError(f"the full count still fails {STEPS_UP} steps above the {high / 1e3:.4g} kHz "
                             f"that the search found: {verdict.message}")

        # under it, with the load corrected until the rate is 0.8 fmin
        wanted, below_load = BELOW * found, load_for(BELOW * found)
        for attempt in range(RETUNES + 1):
            data, verdict, under = slow_count(mode, modulus, below_load, wanted, f"below_part{attempt}", "part",
                                              reference, tag, known=False)
            if fminrecord.close(under, wanted, RATE_TOLERANCE / 2):
                break
            below_load = retune(below_load, under, wanted, per_farad)
        else:
            raise BenchError(f"the ring runs at {under / found:.4f} times fmin after {RETUNES} load "
                             f"corrections, not {BELOW}")
        if verdict.ok:
            data, verdict, _ = slow_count(mode, modulus, below_load, wanted, "below", False, reference, tag,
                                          known=True)
        below.append(0 if verdict.ok else 1)
        written.append(Written(setting.corner, setting.cload, level, found, load, under, below_load))
        figures[f"drift_us{tag}"] = shortest * 1e6
        figures[f"fmin_khz{tag}"] = found / 1e3

    path = fminrecord.search_file(setting.cell, setting.corner, setting.cload)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"netlist_sha256": fminrecord.netlist_digest(setting.netlist),
                                "points": [asdict(point) for point in written]}, indent=1) + "\n")
    figures["below_fails"] = min(below)
    return figures


def fmin(setting):
    written = fminrecord.read(setting.cell, setting.corner, setting.cload, setting.netlist)
    levels = [level for _, level, _, _ in modes(setting)]
    if sorted(written, key=str) != sorted(levels, key=str):
        raise BenchError(f"the written minimum rates are for MC levels {sorted(written, key=str)}, "
                         f"the cell has {sorted(levels, key=str)}")
    reference = top_edges(setting)
    found, below, edges = {}, [], []
    for mode, level, modulus, tag in modes(setting):
        point = written[level]

        # the full count at the written rate
        _, verdict, rate = slow_count(mode, modulus, point.load_f, point.fmin_hz, "written", False, reference,
                                      tag, known=True)
        if not fminrecord.close(rate, point.fmin_hz):
            raise BenchError(f"the ring runs at {rate / 1e3:.4g} kHz with the written stage load, and fmin is "
                             f"written as {point.fmin_hz / 1e3:.4g} kHz")
        if not verdict.ok:
            raise BenchError(f"the cell miscounts at the written fmin, {rate / 1e3:.4g} kHz: {verdict.message}")
        found[level] = rate

        # A miss in the first part of the window is a miss of the whole one
        data, verdict, under = slow_count(mode, modulus, point.below_load_f, point.below_hz, "below_part",
                                          "part", reference, tag, known=True)
        if not fminrecord.close(under, point.below_hz):
            raise BenchError(f"the ring runs at {under / 1e3:.4g} kHz with the written stage load, and "
                             f"0.8 fmin is written as {point.below_hz / 1e3:.4g} kHz")
        if verdict.ok:
            data, verdict, _ = slow_count(mode, modulus, point.below_load_f, point.below_hz, "below", False,
                                          reference, tag, known=True)
        below.append(0 if verdict.ok else 1)
        edges.append(ring.edge(data["time"], data["v(clk)"], setting.vdd, after=2 / under))
    return {"fmin_khz": over_levels(found, waves.min_rate) / 1e3,
            "below_fails": min(below),
            "edge_ps": max(edges) * 1e12,
            "top_edge_ps": reference[0] * 1e12}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

BENCHES = {"ring": ring.ring_figures, "toggle": toggle, "hold": hold, "fmin": fmin, "fmin-search": fmin_search}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("cell")
    parser.add_argument("--corner", help="run at this corner outside signoff")
    parser.add_argument("--cload", help="load on each output, such as 20f (outside signoff)")
    parser.add_argument("--netlist", help="cell netlist outside signoff (default build/extracted/CELL.spice)")
    args = parser.parse_args(argv)
    try:
        if args.bench == "fmin-search" and (not args.corner or args.cload is None):
            raise BenchError("the search runs outside signoff, with --corner and --cload")
        if args.corner:
            setting = ring.standalone(args.bench, args.corner, args.cell, args.netlist, args.cload)
        else:
            setting = ring.from_environment(args.cell, needs_load=args.bench != "ring")
        figures = BENCHES[args.bench](setting)
    except BenchError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
