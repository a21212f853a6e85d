# ----------------------------------------------------------------------------
# crosscheck.py: written clock limits against second simulations
# ----------------------------------------------------------------------------
# Each figure is taken from the committed view, not from the characteriser's
# records, so a figure written wrong is caught as written.

import argparse
import math
import re
import sys
from pathlib import Path

from pexdiv import benches, ring, waves
from pexdiv.char import batch, measure
from pexdiv.char.batch import RAMP_PER_SLEW, CharError
from pexdiv.char.corner import SETTLE, TRANSITION_KEEP
from pexdiv.char.toggle import REACH_STAGES, TABLE, ring_setting, study_cell
from pexdiv.liberty import LibertyError, attribute, named_group
from pexdiv.ngspice import CORNERS, SimulationError
from pexdiv.ring import BenchError
from pexdiv.rules import ROOT

BUILD       = ROOT / "build" / "crosscheck"
BEYOND      = 1.25      # a run this far past the worst corner's limit must fail
ROUNDING    = 0.5e6     # the toggle-rate table gives rates to 1 MHz
CYCLES      = 16
RATE_CORNER = "typ_1p20V_25C"


# ----------------------------------------------------------------------------
# Figures as written
# ----------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CharError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CharError(f"{path} is not text") from None


def written_limits(cell, corner, folder=ROOT / "lib"):
    path = Path(folder) / f"pexdiv_{corner}.lib"
    text = read_text(path)
    units = {"time_unit": r'"1ns"', "capacitive_load_unit": r"\(\s*1\s*,\s*pf\s*\)"}
    for name, unit in units.items():
        if not re.search(rf"\b{name}\s*:?\s*{unit}", text):
            raise CharError(f"{path} does not give {name} as the ns and pF that this check reads")
    where = f"{path} {cell}"
    try:
        body = named_group(text, "cell", cell, path)
        clock, output = named_group(body, "pin", "CLK", where), named_group(body, "pin", "Q", where)
        return {"max_transition": attribute(clock, "max_transition", where) * 1e-9,
                "min_period": attribute(clock, "min_period", where) * 1e-9,
                "max_capacitance": attribute(output, "max_capacitance", where) * 1e-12}
    except LibertyError as error:
        raise CharError(str(error)) from None


def written_rates(path=TABLE):
    # (cell, corner) -> (rate in Hz or None where above the ceiling, source)
    lines = read_text(path).splitlines()
    rows, found = [], {}
    for line in lines:
        match = re.match(r"\s+(\*)?\s*-(?:\s(.*))?$", line)
        if match:
            if match[1]:
                rows.append([])
            if not rows:
                raise CharError(f"{path}: a cell comes before any row")
            rows[-1].append((match[2] or "").strip())
    if not rows or rows[0][:2] != ["Cell", "Corner"]:
        raise CharError(f"{path} holds no toggle-rate table")
    for row in rows[1:]:
        if len(row) != len(rows[0]):
            raise CharError(f"{path}: row {row[:2]} has {len(row)} cells, not {len(rows[0])}")
        cell, corner, shown, source = row[:4]
        if shown.startswith("above "):
            rate = None
        else:
            try:
                rate = float(shown) * 1e9
            except ValueError:
                raise CharError(f"{path}: rate '{shown}' of {cell} at {corner} is no number") from None
            if not math.isfinite(rate) or rate <= 0:
                raise CharError(f"{path}: rate '{shown}' of {cell} at {corner} is no rate")
        if (cell, corner) in found:
            raise CharError(f"{path} gives {cell} at {corner} twice")
        found[cell, corner] = (rate, source)
    return found


# ----------------------------------------------------------------------------
# Judgements
# ----------------------------------------------------------------------------

def judge_transition(at_limit, beyond):
    # at_limit, beyond: {corner: (divides, message)}
    failures = [f"{corner} does not divide at max_transition: {message}"
                for corner, (ok, message) in at_limit.items() if not ok]
    if set(at_limit) != set(CORNERS) or set(beyond) != set(CORNERS):
        failures.append("not every corner was run")
    if not any(not ok for ok, _ in beyond.values()):
        failures.append(f"every corner still divides at {BEYOND} times the worst corner's limit, "
                        "so max_transition is written too small")
    return failures


def judge_period(at_period):
    failures = [f"{corner} does not divide at min_period: {message}"
                for corner, (ok, message) in at_period.items() if not ok]
    if set(at_period) != set(CORNERS):
        failures.append("not every corner was run")
    return failures


def judge_rate(rate, counted_at_reach, reach):
    # rate None: above the pulse ceiling, so above the ring's reach as well
    above_reach = rate is None or rate >= reach - ROUNDING
    if counted_at_reach and not above_reach:
        return [f"the ring at {reach / 1e9:.3f} GHz counts, above the written {rate / 1e9:.3f} GHz"]
    if not counted_at_reach and above_reach:
        shown = "above the ceiling" if rate is None else f"{rate / 1e9:.3f} GHz"
        return [f"the ring at {reach / 1e9:.3f} GHz fails to count, under the written {shown}"]
    return []


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def clock_limits(name):
    cell = batch.load_cell(name)
    written = {corner: written_limits(name, corner) for corner in CORNERS}
    slews = {figures["max_transition"] for figures in written.values()}
    if len(slews) != 1:
        raise CharError(f"{name}: max_transition differs between corners")
    slew = slews.pop()
    beyond_slew = BEYOND * slew / TRANSITION_KEEP
    at_limit, beyond, at_period = {}, {}, {}
    for corner, figures in written.items():
        vdd, load = CORNERS[corner]["vdd"], figures["max_capacitance"]
        trials = [batch.symmetric(slew, 2 * (slew * RAMP_PER_SLEW + SETTLE), load, CYCLES),
                  batch.symmetric(beyond_slew, 2 * (beyond_slew * RAMP_PER_SLEW + SETTLE), load, CYCLES),
                  batch.symmetric(slew, figures["min_period"], load, CYCLES)]
        runs = batch.run(cell, corner, trials, BUILD / name / corner, "clock limit cross-check")
        verdicts = [measure.division(wave["time"], wave["v(clk)"], wave["v(q)"], vdd) for wave in runs]
        at_limit[corner], beyond[corner], at_period[corner] = verdicts
        print(f"# {name} at {corner}: max_transition {slew * 1e12:.1f} ps {verdicts[0][1]}; "
              f"{beyond_slew * 1e12:.1f} ps {verdicts[1][1]}; min_period {figures['min_period'] * 1e12:.1f} ps "
              f"{verdicts[2][1]}")
    return judge_transition(at_limit, beyond) + judge_period(at_period)


def toggle_rate(name):
    rates = written_rates()
    if (name, RATE_CORNER) not in rates:
        raise CharError(f"{TABLE} gives no rate for {name} at {RATE_CORNER}")
    rate, source = rates[name, RATE_CORNER]
    cell, load = study_cell(name)
    setting = ring_setting(cell, RATE_CORNER, load, BUILD / name / "ring")
    clocking = ring.Clocking(stages=REACH_STAGES)
    data, verdict = benches.count_run(setting, clocking, 2, 3e9, setting.folder / "reach",
                                      f"{name} ring count at its reach")
    reach = benches.measured_rate(data, setting.vdd, verdict)
    shown = "above the ceiling" if rate is None else f"{rate / 1e9:.3f} GHz"
    print(f"# {name} at {RATE_CORNER}: written {shown} ({source}); ring at {reach / 1e9:.3f} GHz "
          f"{'counts' if verdict.ok else 'fails: ' + verdict.message}")
    return judge_rate(rate, verdict.ok, reach)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.char.crosscheck")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--rates", nargs="*", default=None, metavar="CELL",
                        help="cells whose toggle rate is checked (default: the cells and the kit's flip-flop)")
    arguments = parser.parse_args(argv)
    rated = arguments.rates if arguments.rates is not None else arguments.cells + ["sg13g2_dfrbp_1"]
    failures = []
    try:
        for name in arguments.cells:
            failures += [f"{name}: {text}" for text in clock_limits(name)]
        for name in rated:
            failures += [f"{name}: {text}" for text in toggle_rate(name)]
    except (CharError, BenchError, SimulationError, measure.MeasureError, waves.WaveformError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    for text in failures:
        print(f"crosscheck: {text}", file=sys.stderr)
    print(f"crosscheck: {'FAIL' if failures else 'pass'}, clock limits of {len(arguments.cells)} cells "
          f"and toggle rates of {len(rated)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
