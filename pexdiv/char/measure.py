# ----------------------------------------------------------------------------
# measure.py: edge timing, energy and division from waveforms
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from pexdiv import waves

INPUT_THRESHOLD  = 0.5
OUTPUT_THRESHOLD = 0.5
SLEW_LOWER       = 0.2
SLEW_UPPER       = 0.8
SETTLED          = 0.1     # share of the swing an output may be off its rail
PICKS            = ("least", "greatest")


class MeasureError(Exception):
    pass


@dataclass
class Edge:
    rising: bool
    delay:  float
    slew:   float
    time:   float


# ----------------------------------------------------------------------------
# Wrdata files
# ----------------------------------------------------------------------------
# ngspice writes them with one time column (wr_singlescale) and a header of
# vector names (wr_vecnames).

def read_wrdata(path, wanted):
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first line names no time column")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise MeasureError(f"{path}: column {', '.join(twice)} appears twice")
    missing = [name for name in wanted if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values, {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable value in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    try:
        waves.checked(columns["time"])
    except waves.WaveformError as error:
        raise MeasureError(f"{path}: {error}") from None
    return columns


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def clock_edges(times, clock, vdd, rising=True):
    return waves.crossings(times, clock, INPUT_THRESHOLD * vdd, rising)


def output_edge(times, out, vdd, start, end):
    # The one output transition between start and end, timed from start
    found = [(time, up) for time, up in waves.edges(times, out, OUTPUT_THRESHOLD * vdd)
             if start <= time < end]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} output transitions between {waves.ns(start)} and "
                           f"{waves.ns(end)}, not one")
    middle, rising = found[0]
    marks = []
    for share in (SLEW_LOWER, SLEW_UPPER):
        level = share * vdd
        near = [time for time, up in waves.edges(times, out, level)
                if up == rising and start <= time < end]
        if not near:
            raise MeasureError(f"output never crosses {share:.0%} of the swing after "
                               f"{waves.ns(start)}")
        marks.append(min(near, key=lambda time: abs(time - middle)))
    return Edge(rising, middle - start, abs(marks[1] - marks[0]), middle)


def settled(times, out, vdd, time, high):
    level = waves.value_at(times, out, time)
    return level >= (1 - SETTLED) * vdd if high else level <= SETTLED * vdd


def division(times, clock, out, vdd, first_high=True):
    # Q moves once after every rising clock edge, alternately up and down,
    # and reaches its rail before the next rising edge.
    rises = clock_edges(times, clock, vdd)
    if not rises:
        return False, "the clock never rises"
    moves = waves.edges(times, out, OUTPUT_THRESHOLD * vdd)
    early = [time for time, _ in moves if time < rises[0]]
    if early:
        return False, f"Q moves at {waves.ns(early[0])}, before the first clock edge"
    ends = rises[1:] + [times[-1]]
    high = first_high
    for number, (start, end) in enumerate(zip(rises, ends)):
        inside = [(time, up) for time, up in moves if start <= time < end]
        if len(inside) != 1 or inside[0][1] != high:
            wanted = "rise" if high else "fall"
            return False, (f"after clock edge {number} at {waves.ns(start)} Q makes "
                           f"{len(inside)} transitions, not one {wanted}")
        if not settled(times, out, vdd, end, high):
            return False, f"Q is off its rail at {waves.ns(end)}, before clock edge {number + 1}"
        high = not high
    return True, f"Q toggled on all {len(rises)} clock edges"


# ----------------------------------------------------------------------------
# Charge and energy
# ----------------------------------------------------------------------------
# The current at the end of a window is taken as standing leakage and is
# left out, so a window holds only what its edge drew.

def charge(times, current, start, end):
    # Each solver step is interpolated on its own, so a repeated time point
    # (a step in the current) keeps the value on each side
    if not times[0] <= start < end <= times[-1]:
        raise MeasureError(f"window {waves.ns(start)} to {waves.ns(end)} lies outside the run")
    standing = waves.value_at(times, current, end)
    total = 0.0
    for index in range(len(times) - 1):
        early, late = times[index], times[index + 1]
        left, right = max(early, start), min(late, end)
        if right <= left:
            continue
        slope = (current[index + 1] - current[index]) / (late - early)
        low = current[index] + slope * (left - early) - standing
        high = current[index] + slope * (right - early) - standing
        total += (low + high) / 2 * (right - left)
    return total


def supply_energy(times, current, vdd, start, end):
    # ngspice gives a source's current from its positive node through it, so
    # a supply that delivers charge shows a negative current
    return -vdd * charge(times, current, start, end)


def pick(values, which):
    if which not in PICKS:
        raise MeasureError(f"unknown pick '{which}'")
    if not values:
        raise MeasureError("no values to pick from")
    if any(value is None or not math.isfinite(value) for value in values):
        raise MeasureError("a value to pick from is missing")
    return min(values) if which == "least" else max(values)
