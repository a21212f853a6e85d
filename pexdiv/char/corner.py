# ----------------------------------------------------------------------------
# corner.py: clock limits and tables of one cell at one corner
# ----------------------------------------------------------------------------

import json
import re
from dataclasses import replace

from pexdiv.char import batch, measure
from pexdiv.char.batch import DELAY, RAMP_PER_SLEW, CharError
from pexdiv.char.search import Scan, geometric, run_scans
from pexdiv.ngspice import CORNERS, SimulationError, corner_lines, execute, simulator_errors
from pexdiv.ngspice import run as ngspice_run
from pexdiv.rules import ROOT

BUILD           = ROOT / "build" / "char"
STATED_LOAD     = {1: 20e-15, 2: 40e-15}   # max_capacitance by drive strength
SETTLE          = 1.0e-9    # flat clock phase after each edge in table trials
QUIET           = 20e-12    # energy windows end this far before the next edge
TRANSITION_SCAN = (50e-12, 4e-9, 16)
FIRST_SLEW      = 10e-12
SLEW_POINTS     = 6
LOAD_SHARES     = (0.05, 0.15, 0.3, 0.5, 0.75, 1.0)
TRANSITION_KEEP = 0.8       # max_transition is the worst corner's limit less 20 %
PUSH_OUT        = 0.05      # delay growth that ends a pulse width
PULSE_FLATS     = (5e-12, 1e-9, 8)
PERIOD_EXTRA    = (5e-12, 3e-9, 10)
PULSE_CYCLES    = 4
PERIOD_CYCLES   = 8
TABLE_CYCLES    = 3
TABLE_STEP      = 1e-12     # largest solver step of a table trial
EDGE_STEPS      = 10        # least solver steps across a timed Q edge

# Grid points are dropped where linear interpolation from their neighbours
# stays within these, so a table keeps points only where it bends.
TIME_TOLERANCE   = (0.01, 0.5e-12)
ENERGY_TOLERANCE = (0.02, 0.05e-15)


def stated_load(cell):
    match = re.search(r"_(\d+)$", cell)
    if not match or int(match[1]) not in STATED_LOAD:
        raise CharError(f"{cell}: no stated load for its drive")
    return STATED_LOAD[int(match[1])]


def folder(cell, corner, stage):
    return BUILD / cell / corner / stage


def simulator(cell, corner, stage, title):
    def simulate(trials, part):
        return batch.run(cell, corner, trials, folder(cell.name, corner, f"{stage}_{part}"),
                         f"{title}, {part} trials")
    return simulate


def first_output(cell, wave):
    return wave[f"v({batch.node(cell.outputs[0])})"]


def divides(cell, vdd):
    def judge(wave, value):
        return measure.division(wave["time"], wave["v(clk)"], first_output(cell, wave), vdd)
    return judge


# ----------------------------------------------------------------------------
# Largest working clock slew
# ----------------------------------------------------------------------------

def transition_scan(cell, corner, load):
    vdd = CORNERS[corner]["vdd"]

    def trial(slew):
        ramp = slew * RAMP_PER_SLEW
        return batch.symmetric(slew, 2 * (ramp + SETTLE), load, PULSE_CYCLES)

    return Scan("max_transition", geometric(*TRANSITION_SCAN), trial, divides(cell, vdd), largest=True)


def limits(name, corner):
    cell = batch.load_cell(name)
    load = stated_load(name)
    scan = transition_scan(cell, corner, load)
    run_scans([scan], simulator(cell, corner, "limits", "largest working clock slew"))
    if scan.open:
        raise CharError(f"{name} at {corner} still divides at the scan's largest slew, "
                        f"{scan.found * 1e12:.0f} ps; the scan must bracket the limit")
    return {"cell": name, "corner": corner, "load": load,
            "largest_slew": scan.found, "failing_slew": scan.failed, "notes": scan.notes}


def max_transition(records):
    # The worst corner's largest working slew, less the margin
    if not records:
        raise CharError("no corner's limits to take max_transition from")
    corners = sorted(record["corner"] for record in records)
    missing = sorted(set(CORNERS) - set(corners))
    if missing or sorted(corners) != sorted(CORNERS):
        raise CharError(f"limits must cover each corner once; missing {', '.join(missing) or 'none'}, "
                        f"given {', '.join(corners)}")
    worst = min(records, key=lambda record: record["largest_slew"])
    return TRANSITION_KEEP * worst["largest_slew"], worst["corner"]


def read_limits(name):
    records = []
    for corner in CORNERS:
        path = BUILD / name / corner / "limits.json"
        try:
            records.append(json.loads(path.read_text()))
        except (OSError, json.JSONDecodeError) as error:
            raise CharError(f"cannot read {path}: {error}") from None
    return records


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# A table trial times Q's own edge, which lasts as little as 13 ps at 1 fF,
# so its step is bounded by that edge as well as by the clock ramp.
# Crossings are interpolated between solver points, and a curved edge
# sampled two or three times reads long.

def table_trial(slew, load):
    ramp = slew * RAMP_PER_SLEW
    trial = batch.symmetric(slew, 2 * (ramp + SETTLE), load, TABLE_CYCLES)
    return replace(trial, largest_step=TABLE_STEP)


def resolved(edge, step):
    if edge.slew < EDGE_STEPS * step:
        sense = "rise" if edge.rising else "fall"
        raise measure.MeasureError(f"Q's {sense} of {edge.slew * 1e12:.3g} ps spans fewer than "
                                   f"{EDGE_STEPS} solver steps of {step * 1e12:.3g} ps")
    return edge


def rise_start(trial, number):
    return DELAY + number * trial.period


def fall_start(trial, number):
    return rise_start(trial, number) + trial.ramp + trial.high


def quiet_before(time):
    return time - QUIET


def table_point(cell, trial, wave, vdd):
    # Q falls after clock rise 1 and rises after clock rise 2
    times, out = wave["time"], first_output(cell, wave)
    supply, clock = wave["i(vsupply)"], wave["i(vclock)"]
    rises = measure.clock_edges(times, wave["v(clk)"], vdd)
    if len(rises) != TABLE_CYCLES:
        raise CharError(f"{len(rises)} clock rises in a table trial, not {TABLE_CYCLES}")
    fall = resolved(measure.output_edge(times, out, vdd, rises[1], rises[2]), trial.step)
    rise = resolved(measure.output_edge(times, out, vdd, rises[2], times[-1]), trial.step)
    if fall.rising or not rise.rising:
        raise CharError("Q does not fall after clock rise 1 and rise after clock rise 2")
    windows = {number: (quiet_before(rise_start(trial, number)), quiet_before(fall_start(trial, number)))
               for number in (1, 2)}
    after = {number: (quiet_before(fall_start(trial, number)), quiet_before(rise_start(trial, number + 1)))
             for number in (1, 2)}
    energy_fall = measure.supply_energy(times, supply, vdd, *windows[1])
    energy_rise = measure.supply_energy(times, supply, vdd, *windows[2])
    clock_fall = [measure.supply_energy(times, supply, vdd, *after[number]) for number in (1, 2)]
    return {"delay_rise": rise.delay, "delay_fall": fall.delay,
            "slew_rise": rise.slew, "slew_fall": fall.slew,
            "power_rise": energy_rise - trial.load * vdd ** 2,
            "power_fall": energy_fall,
            "clock_fall_power": sum(clock_fall) / 2,
            "clock_rise_charge": -measure.charge(times, clock, *windows[2]),
            "clock_fall_charge": measure.charge(times, clock, *after[1])}


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------
# A dynamic node that floats with the clock stopped is still drifting a
# nanosecond after an edge, so leakage is taken from the DC operating point
# of each state. One session runs the clock into each state and writes the
# node voltages there; a second solves all states at once from those
# voltages. A state whose floating node drifts off in DC is stated with the
# power of the point it reaches, which is what a stopped clock draws in the end.

STATES = (("CLK&!Q", 1, True), ("!CLK&!Q", 2, False), ("CLK&Q", 2, True), ("!CLK&Q", 3, False))


def state_stops(trial):
    # (when, clock level, time): the end of the flat phase that holds each state
    stops = []
    for when, number, high in STATES:
        time = fall_start(trial, number) if high else rise_start(trial, number)
        stops.append((when, high, quiet_before(time)))
    return stops


def leakage(cell, corner, load):
    vdd = CORNERS[corner]["vdd"]
    trial = table_trial(50e-12, load)
    stops = state_stops(trial)
    where = folder(cell.name, corner, "leakage_states")
    lines = batch.deck(cell, corner, [trial], "leakage states").splitlines()
    control = lines.index(".control")
    body = lines[:control + 1] + [f"alterparam load={load:.6g}", "reset"]
    for number, (_, _, time) in enumerate(stops):
        body += [f"tran {trial.ramp / 100:.4g} {time:.6g} 0 {batch.LARGEST_STEP:.4g}",
                 f"wrnodev state{number}.nodes", "destroy all"]
    body += ["quit", ".endc", ".end"]
    status, text = execute("\n".join(body) + "\n", where)
    if status != 0 or simulator_errors(text, ()):
        raise CharError(f"ngspice failed in {where}; see run.log")
    snapshots = []
    for number in range(len(stops)):
        path = where / f"state{number}.nodes"
        try:
            found = re.findall(r"v\((\S+)\)\s*=\s*(\S+)", path.read_text())
        except OSError:
            raise CharError(f"ngspice wrote no node voltages to {path}") from None
        if not found:
            raise CharError(f"{path} holds no node voltage")
        snapshots.append(found)
    return operating_points(cell, corner, vdd, stops, snapshots, load)


def operating_points(cell, corner, vdd, stops, snapshots, load):
    outputs = [batch.node(port) for port in cell.outputs]
    lines = [f"* {cell.name} leakage states at {corner}", *corner_lines(corner),
             f".include {cell.netlist}"]
    prints = []
    for number, ((when, high, _), found) in enumerate(zip(stops, snapshots)):
        lines += [f".subckt state{number}",
                  "VSUPPLY vdd 0 {vdd}",
                  f"VCLOCK clk 0 {vdd if high else 0}",
                  f"XDUT {' '.join(cell.net(port) for port in cell.ports)} {cell.name}",
                  *(f"CLOAD_{port} {port} 0 {load:.6g}" for port in outputs),
                  ".ends", f"x{number} state{number}"]
        lines += [f".nodeset v(x{number}.{net})={volts}" for net, volts in found
                  if net.startswith("xdut.") or net in outputs]
        prints += [f"let power{number} = -{vdd} * i(v.x{number}.vsupply)", f"print power{number}",
                   f"let level{number} = v(x{number}.{outputs[0]})", f"print level{number}"]
    lines += [".options klu abstol=1e-15 vntol=1e-7 itl1=1000", ".control", "op", *prints,
              "quit", ".endc", ".end"]
    where = folder(cell.name, corner, "leakage_points")
    names = [f"{kind}{number}" for number in range(len(stops)) for kind in ("power", "level")]
    try:
        figures = ngspice_run("\n".join(lines) + "\n", where, names)
    except SimulationError as error:
        raise CharError(str(error)) from None
    found, held = {}, {}
    for number, (when, _, _) in enumerate(stops):
        found[when] = figures[f"power{number}"]
        high = "!Q" not in when
        held[when] = figures[f"level{number}"] > vdd / 2 if high else figures[f"level{number}"] < vdd / 2
    return found, held


def interpolation_error(axis, values, kept, tolerance):
    # Worst excess over tolerance when the dropped points of a row are
    # interpolated from the kept ones
    share, floor = tolerance
    worst, where = 0.0, None
    for number, value in enumerate(values):
        if number in kept:
            continue
        left = max(point for point in kept if point < number)
        right = min(point for point in kept if point > number)
        weight = (axis[number] - axis[left]) / (axis[right] - axis[left])
        guess = values[left] + weight * (values[right] - values[left])
        excess = abs(guess - value) / max(share * abs(value), floor)
        if excess > worst:
            worst, where = excess, number
    return worst, where


def reduce_axis(axis, rows, tolerances):
    # Keep the ends and add the worst-interpolated point until every row of
    # every table is within its tolerance
    kept = {0, len(axis) - 1}
    while True:
        worst, where = 0.0, None
        for values, tolerance in zip(rows, tolerances):
            excess, point = interpolation_error(axis, values, kept, tolerance)
            if excess > worst:
                worst, where = excess, point
        if worst <= 1:
            return sorted(kept)
        kept.add(where)


TIME_TABLES   = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")
ENERGY_TABLES = ("power_rise", "power_fall")


def reduced_grid(slews, loads, points):
    tables = TIME_TABLES + ENERGY_TABLES
    tolerance = {name: TIME_TOLERANCE if name in TIME_TABLES else ENERGY_TOLERANCE for name in tables}
    rows, tolerances = [], []
    for name in tables:
        for load in range(len(loads)):
            rows.append([points[slew][load][name] for slew in range(len(slews))])
            tolerances.append(tolerance[name])
    kept_slews = reduce_axis(slews, rows, tolerances)
    rows, tolerances = [], []
    for name in tables:
        for slew in range(len(slews)):
            rows.append([points[slew][load][name] for load in range(len(loads))])
            tolerances.append(tolerance[name])
    kept_loads = reduce_axis(loads, rows, tolerances)
    return kept_slews, kept_loads


def pulse_scan(cell, corner, slew, load, high, reference):
    vdd = CORNERS[corner]["vdd"]
    ramp = slew * RAMP_PER_SLEW
    long = ramp + SETTLE
    shape = batch.high_pulse if high else batch.low_pulse

    def trial(width):
        return shape(slew, width, long, load, PULSE_CYCLES)

    def judge(wave, width):
        ok, message = measure.division(wave["time"], wave["v(clk)"], first_output(cell, wave), vdd)
        if not ok:
            return ok, message
        delays = clocked_delays(cell, wave, vdd)
        growth = max(delay / base - 1 for delay, base in zip(delays, reference))
        if growth > PUSH_OUT:
            return False, f"delay grows by {growth:.1%}"
        return True, f"delay grows by {growth:.1%}"

    values = [ramp + flat for flat in geometric(*PULSE_FLATS)]
    phase = "high" if high else "low"
    return Scan(f"min_pulse_width_{phase}_{slew * 1e12:.4g}ps", values, trial, judge, largest=False)


def clocked_delays(cell, wave, vdd):
    # Delay after every rising clock edge but the first, which follows power-up
    times, out = wave["time"], first_output(cell, wave)
    rises = measure.clock_edges(times, wave["v(clk)"], vdd)
    ends = rises[1:] + [times[-1]]
    return [measure.output_edge(times, out, vdd, start, end).delay
            for start, end in list(zip(rises, ends))[1:]]


def period_scan(cell, corner, slew, load):
    vdd = CORNERS[corner]["vdd"]
    ramp = slew * RAMP_PER_SLEW

    def trial(period):
        return batch.symmetric(slew, period, load, PERIOD_CYCLES)

    values = [2 * ramp + extra for extra in geometric(*PERIOD_EXTRA)]
    return Scan("min_period", values, trial, divides(cell, vdd), largest=False)


def tables(name, corner, transition):
    cell = batch.load_cell(name)
    vdd = CORNERS[corner]["vdd"]
    stated = stated_load(name)
    slews = geometric(FIRST_SLEW, transition, SLEW_POINTS)
    loads = [share * stated for share in LOAD_SHARES]
    grid = [table_trial(slew, load) for slew in slews for load in loads]

    # reference delays for the pulse widths, at the lightest load
    references = [batch.symmetric(slew, 2 * (slew * RAMP_PER_SLEW + SETTLE), loads[0], PULSE_CYCLES)
                  for slew in (slews[0], slews[-1])]
    reference_runs = batch.run(cell, corner, references, folder(name, corner, "tables_reference"),
                               "pulse width references")
    reference = [clocked_delays(cell, wave, vdd) for wave in reference_runs]
    scans = [pulse_scan(cell, corner, slew, loads[0], high, delays)
             for slew, delays in zip((slews[0], slews[-1]), reference) for high in (True, False)]
    scans.append(period_scan(cell, corner, transition, stated))
    results = run_scans(scans, simulator(cell, corner, "tables", "tables and clock limits"), grid)
    standing, held = leakage(cell, corner, loads[0])

    points = [[None] * len(loads) for _ in slews]
    for number, (trial, wave) in enumerate(zip(grid, results)):
        slew, load = divmod(number, len(loads))
        try:
            points[slew][load] = table_point(cell, trial, wave, vdd)
        except measure.MeasureError as error:
            raise CharError(f"table point slew {slews[slew] * 1e12:.4g} ps, load "
                            f"{loads[load] * 1e15:.4g} fF: {error}") from None
    kept_slews, kept_loads = reduced_grid(slews, loads, points)
    for scan in scans:
        if scan.open and scan.name.startswith("min_pulse"):
            scan.notes.append("every width tried passes; the limit is the shortest width tried")
    pulses = {scan.name: scan.found for scan in scans[:4]}
    light = points[min(range(len(slews)), key=lambda k: abs(slews[k] - 50e-12))][0]
    return {
        "cell": name, "corner": corner, "vdd": vdd, "temp": CORNERS[corner]["temp"],
        "max_transition": transition, "max_capacitance": stated,
        "slews": [slews[k] for k in kept_slews], "loads": [loads[k] for k in kept_loads],
        "tables": {key: [[points[s][l][key] for l in kept_loads] for s in kept_slews]
                   for key in TIME_TABLES + ENERGY_TABLES},
        "clock_fall_power": [sum(points[s][l]["clock_fall_power"] for l in kept_loads) / len(kept_loads)
                             for s in kept_slews],
        "pulse_slews": [slews[0], slews[-1]],
        "min_pulse_width_high": [pulses[scans[0].name], pulses[scans[2].name]],
        "min_pulse_width_low": [pulses[scans[1].name], pulses[scans[3].name]],
        "min_period": scans[4].found,
        "min_period_open": scans[4].open,
        "rise_capacitance": light["clock_rise_charge"] / vdd,
        "fall_capacitance": light["clock_fall_charge"] / vdd,
        "leakage": standing,
        "leakage_held": held,
        "notes": {scan.name: scan.notes for scan in scans},
    }
