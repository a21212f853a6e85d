# ----------------------------------------------------------------------------
# benches.py: ring-clocked toggle, hold and minimum-rate benches
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass

from pexdiv import ring, waves
from pexdiv.ring import STAGES, TOP_CODE, BenchError, Clocking

MARGIN_TARGET  = 1.5
HOLD_SHORTEST  = 0.1e-6
HOLD_LONGEST   = 100e-6
HOLD_STEPS     = 6
SHORT_OF_LEFT  = 0.98      # first stop tried under the time Q left its band
FMIN_STEPS     = 4
BRACKET        = 3
EXTENSIONS     = 2         # moves of the fmin bracket down by BRACKET squared
BELOW          = 0.8
SEARCH_SETTLE  = 3
SEARCH_PERIODS = 3
PART_PERIODS   = 6         # output periods of the first part of a full window
STOP_AFTER     = 1e-9      # from the last clock rise to the stop, past clock-to-Q
RING_OFF       = 2e-9      # from the last clock rise to code 0
RESTART        = 10e-9     # from code 31 back to the gate reopening
STEPS_A_CYCLE  = 50        # least steps a clock cycle in slow runs
STOP_STEP      = 0.5e-6    # largest step through a stopped clock
EDGE_LIMIT     = 1.2       # slowest CLK edge a run may hold, over the top-speed edge
REFINEMENTS    = 2
CALIBRATION    = 0.3e-9    # stage load of the rate calibration run
CALIBRATION_HZ = 100e3     # its rate, for the first run's length

# Runs through a stop or a slowed ring let the step follow the waveform
# (trtol 3); the running GHz ring and the squaring chain's ramps keep it
# short where edges are. Every such run has its clock edges checked and is
# refined with a shorter largest step until they are sharp.
FOLLOW = ".options trtol=3"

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


def count_run(setting, clocking, modulus, expected_hz, folder, title, slow=False, short=False,
              reference=None):
    # A ring slower than expected gets a second, longer run rather than a
    # verdict on a waveform that ends early.
    if short == "part":
        settle, window = waves.SETTLE, PART_PERIODS * modulus
    elif short:
        settle, window = SEARCH_SETTLE, SEARCH_PERIODS * modulus
    else:
        settle, window = waves.SETTLE, waves.WINDOW
    stop = (settle + window + 2 * modulus + 8) / expected_hz * 1.15
    for _ in range(2):
        if slow:
            data = checked_run(setting, clocking, stop, vectors(setting), title, folder,
                               1 / (expected_hz * STEPS_A_CYCLE), FOLLOW, reference)
        else:
            data = ring.simulate(ring.deck(setting, clocking, stop, vectors(setting), title), folder)
        try:
            return data, waves.count(data["time"], data["v(clk)"], data[OUTPUT], setting.vdd, modulus,
                                     settle=settle, window=window)
        except waves.WaveformError as error:
            if "clk rises" not in str(error):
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


def lowest_code(setting, stages, floor):
    # Frequency rises with the code, so the lowest code at or above the
    # floor is found by bisection over 1 to 31.
    if ring.frequency(setting, stages, TOP_CODE) < floor:
        raise BenchError(f"N={stages} at code {TOP_CODE} stays under {floor / 1e9:.3f} GHz")
    low, high = 0, TOP_CODE
    while high - low > 1:
        middle = (low + high) // 2
        if ring.frequency(setting, stages, middle, guess=floor / 1.3 * stages / STAGES) >= floor:
            high = middle
        else:
            low = middle
    return high


def margin(points, top):
    # The highest rate counted exactly, with every slower point counted too
    best = None
    for point in sorted(points, key=lambda p: p.rate):
        if not point.counted:
            break
        best = point.rate
    return 0.0 if best is None else best / top


def toggle(setting):
    counts, margins, energies, edges, figures = {}, {}, {}, {}, {}
    for mode, level, modulus, tag in modes(setting):

        def point(stages, code, expected):
            clocking = Clocking(stages=stages, codes=[(0.0, code)])
            data, verdict = count_run(mode, clocking, modulus, expected,
                                      setting.folder / f"toggle{tag}_n{stages}_code{code}",
                                      f"{setting.cell} toggle, N={stages}, code {code}{tag}")
            found = Point(stages, code, measured_rate(data, setting.vdd, verdict), verdict.ok,
                          verdict.message)
            print(f"# {setting.cell}{tag} N={stages} code {code}: {found.rate / 1e9:.4f} GHz, "
                  f"{'counts' if found.counted else found.message}")
            return data, verdict, found

        data, verdict, first = point(STAGES, TOP_CODE, 1.0e9)
        top = first.rate
        points = [first] + [point(stages, TOP_CODE, top * STAGES / stages * 0.85)[2] for stages in (7, 5, 3)]
        code = lowest_code(mode, 5, MARGIN_TARGET * top)
        if code != TOP_CODE:
            points.append(point(5, code, MARGIN_TARGET * top)[2])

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


def first_run(setting, tag):
    stop = (waves.SETTLE + 24) / 0.5e9
    text = ring.deck(setting, Clocking(), stop, ["v(clk)", OUTPUT, "v(xring.sq)"],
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
    end = reopen + (4 * modulus + 6) / rate
    clocking = Clocking(codes=[(0.0, TOP_CODE), (case.edge + RING_OFF, 0), (restart, TOP_CODE)],
                        start=[(0.0, 1), (ring.START, 0), (case.edge + RING_OFF, 1),
                               (restart + ring.START, 0)])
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
                                  stop, reopen)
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
        data, rate, top = first_run(mode, tag)
        held = []
        for case in phase_cases(data, setting.vdd, modulus):
            length, notes = retention_of(mode, case, modulus, rate, top, tag)
            print(f"# {setting.cell}{tag} clock {case.level}, phase {case.done}: "
                  f"{length * 1e6:.4g} us ({', '.join(notes)})")
            held.append(length)
        found[level] = min(held)
    return {"retention_us": over_levels(found, waves.retention) * 1e6}


# ----------------------------------------------------------------------------
# Minimum-rate bench
# ----------------------------------------------------------------------------
# The ring runs at code 31 with a load on every stage. Its period grows
# linearly with that load, so one slow run calibrates the load for any rate.
# Each search step costs over a second of simulation a clock cycle, so the
# bisection counts a short window; the rate it finds and the rate under it
# are then counted over the full window.

def calibrate(setting, top):
    fast = ring.frequency(setting, STAGES, TOP_CODE)
    clocking = Clocking(load=CALIBRATION)
    stop = 10 / CALIBRATION_HZ
    for _ in range(4):
        data = checked_run(setting, clocking, stop, ["v(clk)"], f"ring calibration at {setting.corner}",
                           setting.folder / "fmin_calibration", stop / 400, FOLLOW, top)
        if len(waves.crossings(data["time"], data["v(clk)"], setting.vdd / 2)) >= 6:
            break
        stop *= 3
    slow, _ = ring.period(data["time"], data["v(clk)"], setting.vdd, skip=2)
    per_farad = (slow - 1 / fast) / CALIBRATION
    if per_farad <= 0:
        raise BenchError("the stage load does not slow the ring")
    return lambda rate: max((1 / rate - 1 / fast) / per_farad, 0.0)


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


def fmin(setting):
    found, below, edges, tops = {}, [], [], []
    for mode, level, modulus, tag in modes(setting):
        data, rate, top = first_run(mode, tag)
        tops.append(top[0])

        # bracket from the weakest stop's drift
        shortest = HOLD_LONGEST
        for case in phase_cases(data, setting.vdd, modulus):
            verdict, stop = hold_run(mode, case, HOLD_LONGEST, modulus, rate, top, tag)
            left = left_after(verdict, stop)
            if not verdict.ok and left is None:
                raise BenchError(f"clock {case.level}, phase {case.done}: {verdict.message}")
            shortest = min(shortest, HOLD_LONGEST if left is None else left)
        centre = 1 / (2 * shortest)
        load_for = calibrate(mode, top)

        def run_at(target, name, short):
            data, verdict = count_run(mode, Clocking(load=load_for(target)), modulus, target,
                                      setting.folder / f"fmin{tag}_{name}",
                                      f"{setting.cell} at {target / 1e3:.4g} kHz{tag}",
                                      slow=True, short=short, reference=top)
            rate = measured_rate(data, setting.vdd, verdict)
            kind = {True: "search", "part": "first part of a full count", False: "full count"}[short]
            print(f"# {setting.cell}{tag} {kind} at {rate / 1e3:.4g} kHz: "
                  f"{'counts' if verdict.ok else verdict.message}")
            return data, verdict, rate

        def counts(target, name):
            _, verdict, rate = run_at(target, name, short=True)
            return verdict.ok, rate

        high = search_fmin(counts, centre)

        # the full count at the rate found and under it
        _, verdict, rate = run_at(high, "found", short=False)
        if not verdict.ok:
            raise BenchError(f"the search found {high / 1e3:.4g} kHz, but the full count there fails: "
                             f"{verdict.message}")
        found[level] = rate

        # A miss in the first part of the window is a miss of the whole one
        data, verdict, _ = run_at(BELOW * rate, "below_part", short="part")
        if verdict.ok:
            data, verdict, _ = run_at(BELOW * rate, "below", short=False)
        below.append(0 if verdict.ok else 1)
        edges.append(ring.edge(data["time"], data["v(clk)"], setting.vdd, after=2 / (BELOW * rate)))
    return {"fmin_khz": over_levels(found, waves.min_rate) / 1e3,
            "below_fails": min(below),
            "edge_ps": max(edges) * 1e12,
            "top_edge_ps": max(tops) * 1e12}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

BENCHES = {"ring": ring.ring_figures, "toggle": toggle, "hold": hold, "fmin": fmin}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("cell")
    parser.add_argument("--corner", help="run at this corner outside signoff")
    parser.add_argument("--cload", help="load on each output, such as 20f (outside signoff)")
    parser.add_argument("--netlist", help="cell netlist outside signoff (default build/extracted/CELL.spice)")
    args = parser.parse_args(argv)
    try:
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
