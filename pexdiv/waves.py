# ----------------------------------------------------------------------------
# waves.py: ngspice raw files and exact edge counting
# ----------------------------------------------------------------------------

import math
from bisect import bisect_left, bisect_right
from dataclasses import dataclass
from pathlib import Path

SETTLE    = 12
WINDOW    = 60
VALID     = 0.1
NOISE_V   = 0.005
MC_LEVELS = (0, 1)
PICKS     = ("least", "greatest")
HEADER    = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points",
             "Dimensions", "Command", "Option")
REPEATED  = ("Command", "Option")
FLAGS     = ("real", "padded", "unpadded")


class WaveformError(Exception):
    pass


@dataclass
class Verdict:
    ok:      bool
    message: str
    periods: list[int]
    start:   float
    end:     float


def ns(time):
    return f"{time * 1e9:.3f} ns"


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def read_raw(path):
    path = Path(path)
    try:
        lines = path.read_bytes().decode("utf-8", errors="replace").splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # header
    header, names, number = {}, None, 0
    while True:
        if number == len(lines):
            raise WaveformError(f"{path}: no Values section")
        line = lines[number]
        number += 1
        key, colon, rest = line.partition(":")
        key = key.strip()
        if not colon:
            raise WaveformError(f"{path} line {number}: unreadable header line '{line}'")
        if key == "Binary":
            raise WaveformError(f"{path}: binary raw file; the bench must set filetype=ascii")
        if key == "Values":
            break
        if key == "Variables":
            names, number = variable_lines(path, lines, number, rest, header)
            continue
        if key not in HEADER:
            raise WaveformError(f"{path} line {number}: unknown header line '{line}'")
        if key in header and key not in REPEATED:
            raise WaveformError(f"{path} line {number}: second {key} line; one plot a file is read")
        header[key] = rest.strip()
    if names is None:
        raise WaveformError(f"{path}: no Variables section")
    if "Flags" not in header:
        raise WaveformError(f"{path}: no 'Flags' line")
    flags = header["Flags"].split()
    if "complex" in flags:
        raise WaveformError(f"{path}: complex data; only real data is read")
    if "real" not in flags or any(flag not in FLAGS for flag in flags):
        raise WaveformError(f"{path}: unexpected flags '{header['Flags']}'")
    points = header_count(path, header, "No. Points")
    if points == 0:
        raise WaveformError(f"{path}: the header announces no points")

    # values, one block a point
    columns = [[] for _ in names]
    point, place = 0, 0
    for number in range(number + 1, len(lines) + 1):
        fields = lines[number - 1].split()
        where = f"{path} line {number}"
        if not fields:
            if place:
                raise WaveformError(f"{where}: point {point} breaks off after {place} of {len(names)} values")
            continue
        if place == 0:
            if point == points:
                raise WaveformError(f"{where}: more points than the {points} in the header")
            if len(fields) != 2 or fields[0] != str(point):
                raise WaveformError(f"{where}: expected point {point}, found '{lines[number - 1].strip()}'")
            text = fields[1]
        else:
            if len(fields) != 1:
                raise WaveformError(f"{where}: expected one value of {names[place]}, "
                                    f"found '{lines[number - 1].strip()}'")
            text = fields[0]
        columns[place].append(value(text, where, names[place]))
        place += 1
        if place == len(names):
            point, place = point + 1, 0
    if place:
        raise WaveformError(f"{path}: ends inside point {point}, after {place} of {len(names)} values")
    if point != points:
        raise WaveformError(f"{path}: holds {point} points, the header says {points}")

    # time order
    waves = dict(zip(names, columns))
    times = waves["time"]
    for index in range(1, len(times)):
        if times[index] < times[index - 1]:
            raise WaveformError(f"{path}: time falls from {times[index - 1]:.6g} s to "
                                f"{times[index]:.6g} s at point {index}")
    return waves


def header_count(path, header, key):
    if key not in header:
        raise WaveformError(f"{path}: no '{key}' line")
    try:
        announced = int(header[key])
    except ValueError:
        raise WaveformError(f"{path}: unreadable '{key}: {header[key]}'") from None
    if announced < 0:
        raise WaveformError(f"{path}: negative '{key}: {header[key]}'")
    return announced


def variable_lines(path, lines, number, rest, header):
    announced = header_count(path, header, "No. Variables")
    if announced == 0:
        raise WaveformError(f"{path}: the header announces no variables")
    if rest.strip():
        raise WaveformError(f"{path} line {number}: text after 'Variables:'")
    names = []
    while len(names) < announced:
        if number == len(lines):
            raise WaveformError(f"{path}: variable list ends after {len(names)} of {announced}")
        line = lines[number]
        number += 1
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise WaveformError(f"{path} line {number}: expected variable {len(names)}, found '{line.strip()}'")
        if fields[1] in names:
            raise WaveformError(f"{path} line {number}: variable {fields[1]} appears twice")
        names.append(fields[1])
    if names[0] != "time":
        raise WaveformError(f"{path}: first variable is {names[0]}, not time")
    return names, number


def value(text, where, name):
    if "," in text:
        raise WaveformError(f"{where}: complex value '{text}' for {name}; only real data is read")
    try:
        number = float(text)
    except ValueError:
        raise WaveformError(f"{where}: unreadable value '{text}' for {name}") from None
    if not math.isfinite(number):
        raise WaveformError(f"{where}: value {text} for {name} is not finite")
    return number


def column(waves, name):
    if name not in waves:
        raise WaveformError(f"no column {name}; the columns are {', '.join(waves)}")
    return waves[name]


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Passes of the level are grouped between visits more than NOISE_V away from
# it. A group that ends on the far side is one crossing, timed at its first
# pass, so sample wiggles on an edge count once. A group that returns to the
# side it left is a pulse that did pass the level, and gives one crossing
# each way however little it passed.

def checked(times, **columns):
    if not times:
        raise WaveformError("no time points")
    for name, values in columns.items():
        if len(values) != len(times):
            raise WaveformError(f"{name} holds {len(values)} points, time holds {len(times)}")
    for index in range(1, len(times)):
        if times[index] < times[index - 1]:
            raise WaveformError(f"time falls from {times[index - 1]:.6g} s to {times[index]:.6g} s "
                                f"at point {index}")


def edges(times, values, level, noise=NOISE_V):
    checked(times, values=values)
    found, passes = [], []
    settled = side = 0
    last = None
    for index, sample in enumerate(values):
        now = (sample > level) - (sample < level)
        if now and side and now != side:
            passes.append((between(times, values, last, level), now > 0))
        if now:
            side, last = now, index
            settled = settled or now
        if abs(sample - level) > noise:
            found += grouped(passes, settled, now)
            passes, settled = [], now
    return found + grouped(passes, settled, side)


def between(times, values, index, level):
    before, after = values[index], values[index + 1]
    return times[index] + (level - before) * (times[index + 1] - times[index]) / (after - before)


def grouped(passes, settled, reached):
    if not passes:
        return []
    if reached != settled:
        return [passes[0]]
    return [passes[0], passes[-1]]


def crossings(times, values, level, rising=True, noise=NOISE_V):
    return [time for time, up in edges(times, values, level, noise) if up == rising]


def value_at(times, values, time):
    index = bisect_right(times, time)
    if index == 0:
        return values[0]
    if index == len(times):
        return values[-1]
    earlier, later = times[index - 1], times[index]
    if later == earlier:
        return values[index]
    share = (time - earlier) / (later - earlier)
    return values[index - 1] + share * (values[index] - values[index - 1])


def held_in(clock, start, end):
    return bisect_right(clock, end) - bisect_right(clock, start)


# ----------------------------------------------------------------------------
# Output periods and levels
# ----------------------------------------------------------------------------

def stuck(marks, times, out, level):
    if not marks:
        return f"out stays {'high' if out[-1] > level else 'low'} throughout"
    time, rising = marks[-1]
    return f"out stays {'high' if rising else 'low'} from {ns(time)}"


def level_fault(times, out, vdd, start, end, high):
    first, last = bisect_left(times, start), bisect_right(times, end)
    window = out[first:last] or [vdd / 2]
    if high and max(window) < (1 - VALID) * vdd:
        return f"out peaks at {max(window):.3f} V between edges at {ns(start)} and {ns(end)}"
    if not high and min(window) > VALID * vdd:
        return f"out only falls to {min(window):.3f} V between edges at {ns(start)} and {ns(end)}"
    return None


def judged(times, out, vdd, clock, marks, anchors, expected, wording, first_high):
    level = vdd / 2
    periods = []
    for index, wanted in enumerate(expected):
        start = anchors[index]
        if index + 1 == len(anchors):
            if held_in(clock, start, times[-1]) > wanted:
                return Verdict(False, stuck(marks, times, out, level), periods, anchors[0], times[-1])
            raise WaveformError(f"waveform ends at {ns(times[-1])}, before output period "
                                f"{index + 1} of {len(expected)} closes")
        end = anchors[index + 1]
        periods.append(held_in(clock, start, end))
        if periods[-1] != wanted:
            message = wording(index).format(held=periods[-1], wanted=wanted)
            return Verdict(False, message, periods, anchors[0], end)

        # each stretch between out crossings must reach its rail
        cuts = [start] + [time for time, _ in marks if start < time < end] + [end]
        high = first_high if index == 0 else True
        for earlier, later in zip(cuts, cuts[1:]):
            fault = level_fault(times, out, vdd, earlier, later, high)
            if fault:
                return Verdict(False, fault, periods, anchors[0], end)
            high = not high
    return Verdict(True, "", periods, anchors[0], anchors[-1])


# ----------------------------------------------------------------------------
# Division count
# ----------------------------------------------------------------------------

def count(times, clk, out, vdd, modulus, settle=SETTLE, window=WINDOW):
    checked(times, clk=clk, out=out)
    if window % modulus:
        raise WaveformError(f"a window of {window} cycles is not a multiple of {modulus}")
    level = vdd / 2
    clock = crossings(times, clk, level)
    needed = settle + window + modulus
    if len(clock) < needed:
        raise WaveformError(f"clk rises {len(clock)} times up to {ns(times[-1])}; the count needs "
                            f"{needed} ({settle} settling, {window} counted, {modulus} spare)")

    # Counting clk edges between out rises, not time, lets the clock-to-out
    # latency run past a clock period.
    settled = clock[settle - 1] if settle else -math.inf
    marks = edges(times, out, level)

    # window of output rises
    rises = [time for time, rising in marks if rising and time > settled]
    if not rises:
        return Verdict(False, stuck(marks, times, out, level), [], max(settled, times[0]), times[-1])
    outputs = window // modulus
    verdict = judged(times, out, vdd, clock, marks, rises[:outputs + 1], [modulus] * outputs,
                     lambda index: f"output period {index + 1} holds {{held}} input cycles, not {{wanted}}",
                     True)
    if verdict.ok:
        verdict.message = (f"divides by {modulus} for {outputs} output periods from "
                           f"{ns(verdict.start)} to {ns(verdict.end)}")
    return verdict


# ----------------------------------------------------------------------------
# Clock hold
# ----------------------------------------------------------------------------

def continues(times, clk, out, vdd, modulus, stop, reopen, periods=3):
    checked(times, clk=clk, out=out)
    if not times[0] <= stop < reopen <= times[-1]:
        raise WaveformError(f"stop at {ns(stop)} and reopen at {ns(reopen)} do not lie in order "
                            f"within the waveform, {ns(times[0])} to {ns(times[-1])}")
    level = vdd / 2
    clock = crossings(times, clk, level)
    during = [time for time in clock if stop < time < reopen]
    if during:
        raise WaveformError(f"clk rises at {ns(during[0])}, while it should be held")
    marks = edges(times, out, level)

    # phase at the stop
    before = [time for time, rising in marks if rising and time <= stop]
    if len(before) < modulus + 1:
        raise WaveformError(f"out rises {len(before)} times before the stop at {ns(stop)}; "
                            f"{modulus + 1} are needed to know its phase")
    for earlier, later in zip(before[-modulus - 1:], before[-modulus:]):
        held = held_in(clock, earlier, later)
        if held != modulus:
            return Verdict(False, f"output period ending at {ns(later)}, before the stop, holds "
                                  f"{held} input cycles, not {modulus}", [], before[-1], stop)
    done = held_in(clock, before[-1], stop)
    if done >= modulus:
        return Verdict(False, f"out has not risen for {done} input cycles when the clock stops",
                       [], before[-1], stop)

    # level held through the stop
    stored = value_at(times, out, stop)
    band = VALID * vdd
    if band < stored < vdd - band:
        return Verdict(False, f"out is at {stored:.3f} V when the clock stops", [], stop, stop)
    high = stored >= vdd - band
    left = leaves(times, out, stop, reopen, vdd - band if high else band, high)
    if left is not None:
        return Verdict(False, f"out leaves its {'high' if high else 'low'} band at {ns(left)}, "
                              f"{ns(left - stop)} after the clock stops", [], stop, left)

    # count after reopen
    opened = [time for time in clock if time > reopen]
    needed = modulus - done + periods * modulus
    if not opened:
        raise WaveformError(f"clk shows no rising edge after reopen at {ns(reopen)}")
    if len(opened) < needed:
        raise WaveformError(f"clk rises {len(opened)} times after reopen; the check needs {needed}")

    # Out next rises once the clock completes the period it had begun, so
    # the done edges before the stop leave modulus - done after it.
    rises = [time for time, rising in marks if rising and time > stop]
    anchors = [stop] + rises[:periods + 1]
    expected = [modulus - done] + [modulus] * periods

    def wording(index):
        if index == 0:
            return "out rises {held} input cycles after the stop, not {wanted}"
        return f"output period {index} after reopen holds {{held}} input cycles, not {{wanted}}"

    verdict = judged(times, out, vdd, clock, marks, anchors, expected, wording, high)
    if verdict.ok:
        verdict.message = (f"out held {'high' if high else 'low'} from {ns(stop)} to {ns(reopen)} "
                           f"and divides by {modulus} after it")
    return verdict


def leaves(times, out, stop, reopen, limit, high):
    first = bisect_right(times, stop)
    last = bisect_right(times, reopen)
    previous_time, previous = stop, value_at(times, out, stop)
    for index in range(first, last):
        sample = out[index]
        if (sample < limit) if high else (sample > limit):
            if times[index] == previous_time:
                return previous_time
            share = (limit - previous) / (sample - previous)
            return previous_time + share * (times[index] - previous_time)
        previous_time, previous = times[index], sample
    return None


# ----------------------------------------------------------------------------
# Prescaler mode levels
# ----------------------------------------------------------------------------
# A prescaler is judged at both levels of MC. Its maximum rate and retention
# are the lower of the two, its minimum rate the higher.

def worst_over_levels(figures, pick):
    if pick not in PICKS:
        raise ValueError(f"pick is least or greatest, not {pick!r}")
    for level in MC_LEVELS:
        if level not in figures:
            raise WaveformError(f"no figure at MC={level}")
        if figures[level] is None:
            raise WaveformError(f"the figure at MC={level} is missing")
    unknown = [level for level in figures if level not in MC_LEVELS]
    if unknown:
        raise WaveformError(f"figure at unknown MC level {unknown[0]!r}")
    values = [figures[level] for level in MC_LEVELS]
    return min(values) if pick == "least" else max(values)


def max_rate(figures):
    return worst_over_levels(figures, "least")


def retention(figures):
    return worst_over_levels(figures, "least")


def min_rate(figures):
    return worst_over_levels(figures, "greatest")
