# ----------------------------------------------------------------------------
# tile_timing.py: OpenSTA figures of the routed tile
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from pexdiv.char.crosscheck import CharError, written_limits
from pexdiv.files import replace_text
from pexdiv.rules import ROOT
from pexdiv.tile import VERILOG
from pexdiv.width import WidthError, read_period

RESULTS   = ROOT / "build" / "block" / "tile" / "flow" / "results" / "ihp-sg13g2" / "tile" / "base"
WORK      = ROOT / "build" / "block" / "tile" / "timing"
REPORT    = ROOT / "block" / "tile" / "timing.rst"
MISSES    = ROOT / "block" / "tile" / "misses.toml"
PLATFORM  = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
CORNERS   = {"typ_1p20V_25C": "sg13g2_stdcell_typ_1p20V_25C.lib",
             "slow_1p08V_125C": "sg13g2_stdcell_slow_1p08V_125C.lib"}
SPEEDUP   = 1.5           # counter clock over the ring top
TOLERANCE = 0.0005        # ns, the report's last digit and a half
RELATIVE  = 2e-4          # the SDC's period has four decimals, and stages multiply its rounding
SECTIONS  = ("slack", "min_period", "max_slew", "instances")
KINDS     = {"min period": "min_period", "max slew": "max_slew"}
FIELDS    = ("corner", "pin", "check", "reason")

ROW   = re.compile(r"(\S+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)")
SLACK = re.compile(r"worst slack (max|min) (-?\d+\.\d+|INF|-INF)")
PLAIN = {"", "Min", "max slew"}


class TimingError(Exception):
    pass


@dataclass
class Check:
    pin:    str
    limit:  float         # period, or max slew
    value:  float         # min period, or slew
    slack:  float
    met:    bool


@dataclass(frozen=True)
class Miss:
    corner: str
    pin:    str
    check:  str           # a key of KINDS
    reason: str


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def parse(text, where):
    # Every line after the first marker is read or refused
    found = {"slack": {}, "min_period": [], "max_slew": [], "instances": {}}
    section, seen = None, []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("[ERROR") or stripped.startswith("Error"):
            raise TimingError(f"{where}:{number}: {stripped}")
        if stripped.startswith("section "):
            section = stripped.split(None, 1)[1]
            if section != "end" and section not in SECTIONS:
                raise TimingError(f"{where}:{number}: unknown section '{section}'")
            seen.append(section)
            continue
        if section is None or section == "end" or stripped in PLAIN or set(stripped) == {"-"}:
            continue
        if section == "slack":
            match = SLACK.fullmatch(stripped)
            if match:
                found["slack"][match[1]] = float(match[2].replace("INF", "inf"))
                continue
        elif section in ("min_period", "max_slew"):
            if stripped.split()[:2] in (["Pin", "Period"], ["Pin", "Limit"]):
                continue
            match = ROW.fullmatch(stripped)
            if match:
                limit, value, slack = (float(match[k]) for k in (2, 3, 4))
                found[section].append(Check(match[1], limit, value, slack, match[5] == "MET"))
                continue
        elif section == "instances":
            words = stripped.split()
            if len(words) == 3 and words[0] == "instance":
                found["instances"][words[1]] = words[2]
                continue
        raise TimingError(f"{where}:{number}: unparsed line in section {section}: {stripped}")
    missing = [name for name in SECTIONS + ("end",) if name not in seen]
    if missing:
        raise TimingError(f"{where}: no section {', '.join(missing)}")
    if sorted(found["slack"]) != ["max", "min"]:
        raise TimingError(f"{where}: worst slack is not given for both max and min")
    return found


def instances(text):
    # Instances of the block as the generator wrote them
    return {match[2]: match[1] for match in re.finditer(r"^\t(\w+) (\w+) \(", text, re.MULTILINE)}


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def library_checks(checks, kept):
    return [check for check in checks if check.pin.split("/")[0] in kept]


def worst(checks):
    if not checks:
        raise TimingError("no check on a library cell to judge")
    return min(checks, key=lambda check: (check.slack, check.pin))


def judge(corner, found, given, ring_period_ns, limits):
    # limits: each library master's Liberty limits, in seconds
    # Library instances as given, then the hand figures of each check
    kept = {name: master for name, master in given.items() if master.startswith("pexdiv_")}
    routed = {name: master for name, master in found["instances"].items() if master.startswith("pexdiv_")}
    if routed != kept:
        lost = sorted(set(kept.items()) - set(routed.items()))
        added = sorted(set(routed.items()) - set(kept.items()))
        raise TimingError(f"{corner}: the routed block does not keep the library's instances as given "
                          f"(lost {lost}, added {added})")

    periods = library_checks(found["min_period"], kept)
    slews = library_checks(found["max_slew"], kept)
    clocks = sorted(f"{name}/CLK" for name in kept)
    if sorted(check.pin for check in periods) != clocks:
        raise TimingError(f"{corner}: min period is checked on {sorted(c.pin for c in periods)}, "
                          f"not on every library CLK pin {clocks}")

    # Stage k runs at 2^k times the counter period, and the min period is the Liberty's
    counter = ring_period_ns / SPEEDUP
    for check in periods:
        stage = re.fullmatch(r"stage_(\d+)/CLK", check.pin)
        if not stage:
            raise TimingError(f"{corner}: {check.pin} is not the CLK pin of a ripple stage")
        period, minimum = counter * 2 ** int(stage[1]), limits[kept[check.pin.split("/")[0]]]["min_period"] * 1e9
        expected = {"period": period, "min period": minimum, "slack": period - minimum}
        for name, (value, hand) in {"period": (check.limit, expected["period"]),
                                    "min period": (check.value, expected["min period"]),
                                    "slack": (check.slack, expected["slack"])}.items():
            if not math.isclose(value, hand, rel_tol=RELATIVE, abs_tol=TOLERANCE):
                raise TimingError(f"{corner}: {check.pin} {name} {value:.4f} ns, by hand {hand:.4f} ns")
    for check in slews:
        written = limits[kept[check.pin.split("/")[0]]]["max_transition"] * 1e9
        if check.pin.endswith("/CLK") and not math.isclose(check.limit, written, abs_tol=TOLERANCE):
            raise TimingError(f"{corner}: {check.pin} max slew limit {check.limit:.4f} ns, "
                              f"Liberty's max_transition {written:.4f} ns")
    return periods, slews


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def script(corner):
    results, platform = RESULTS, PLATFORM
    return "\n".join([
        f"read_db {results / '6_final.odb'}",
        f"read_liberty {platform / 'lib' / CORNERS[corner]}",
        f"read_liberty {ROOT / 'lib' / f'pexdiv_{corner}.lib'}",
        f"read_sdc {results / '6_final.sdc'}",
        f"read_spef {results / '6_final.spef'}",
        'puts "section slack"',
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        'puts "section min_period"',
        "report_check_types -min_period -max_count 100000 -digits 4",
        'puts "section max_slew"',
        "report_check_types -max_slew -max_count 100000 -digits 4",
        'puts "section instances"',
        "foreach instance [[ord::get_db_block] getInsts] {",
        "  set master [[$instance getMaster] getName]",
        "  if { [string match pexdiv_* $master] } {",
        '    puts "instance [$instance getName] $master"',
        "  }",
        "}",
        'puts "section end"',
        ""])


def run(corner):
    WORK.mkdir(parents=True, exist_ok=True)
    tcl = WORK / f"{corner}.tcl"
    tcl.write_text(script(corner))
    try:
        done = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    except OSError as error:
        raise TimingError(f"cannot run openroad: {error.strerror}") from None
    log = WORK / f"{corner}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TimingError(f"openroad exited {done.returncode} for {corner}; see {log}")
    return done.stdout, log


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def document(results, ring_period_ns, run_name, known):
    counter = ring_period_ns / SPEEDUP
    lines = [
        ".. Generated by pexdiv/tile_timing.py from the routed tile and block/tile/misses.toml;",
        "   regenerate with `make tile-timing`, do not edit.",
        "",
        "Routed tile timing",
        "==================",
        "",
        f"OpenSTA read build/block/tile/6_final.odb with its SPEF and the final SDC, the kit's Liberty and "
        f"the project's, in {run_name}. The counter clock has a period of {counter:.4f} ns, which is the "
        f"ring period of {ring_period_ns:.4f} ns from `make width` divided by {SPEEDUP}. Each stage clocks "
        f"the next at half its rate, and the read-out clock is asynchronous to them.",
        "",
        "1. Worst slack",
        "--------------",
        "",
        "The table below gives the worst setup and hold slack of the whole block at each corner.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Setup slack",
        "     - Hold slack",
    ]
    for corner, (found, periods, slews) in results.items():
        lines += [f"   * - {corner}", f"     - {found['slack']['max']:.4f} ns", f"     - {found['slack']['min']:.4f} ns"]
    corners = list(results)
    lines += ["", "2. Minimum period", "-----------------", "",
              "The table below gives the minimum period check at the CLK pin of every library cell, whose "
              "clock period is the same at both corners.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Pin", "     - Period"]
    for corner in corners:
        lines += [f"     - Min period, {corner}", f"     - Slack, {corner}"]
    by_pin = {}
    for corner in corners:
        for check in results[corner][1]:
            by_pin.setdefault(check.pin, {})[corner] = check
    for pin in sorted(by_pin, key=natural):
        checks = by_pin[pin]
        lines += [f"   * - {pin}", f"     - {checks[corners[0]].limit:.4f} ns"]
        for corner in corners:
            lines += [f"     - {checks[corner].value:.4f} ns", f"     - {checks[corner].slack:.4f} ns"]
    lines += ["", "3. Maximum transition", "---------------------", "",
              "The table below gives, for each corner, the library pin with the least max_transition slack "
              "and the count of library pins checked.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Pin", "     - Limit",
              "     - Slew", "     - Slack", "     - Pins"]
    for corner, (found, periods, slews) in results.items():
        least = worst(slews)
        lines += [f"   * - {corner}", f"     - {least.pin}", f"     - {least.limit:.4f} ns",
                  f"     - {least.value:.4f} ns", f"     - {least.slack:.4f} ns", f"     - {len(slews)}"]
    lines += ["", "4. Misses", "---------", ""]
    if known:
        lines.append("The checks below fail and are listed misses of block/tile/misses.toml, each group "
                     "followed by the list's reason.")
        for reason in dict.fromkeys(miss.reason for miss, _ in known):
            lines += ["", *(f"- {describe(miss.corner, miss.check, check)}" for miss, check in known
                            if miss.reason == reason), "", reason]
    else:
        lines.append("No minimum period or max_transition check fails in the block.")
    return "\n".join(lines) + "\n"


def natural(pin):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", pin)]


def describe(corner, kind, check):
    if kind == "min period":
        return (f"{corner}, {check.pin}: min period {check.value:.4f} ns against a clock period of "
                f"{check.limit:.4f} ns, slack {check.slack:.4f} ns")
    return (f"{corner}, {check.pin}: slew {check.value:.4f} ns against a max_transition of "
            f"{check.limit:.4f} ns, slack {check.slack:.4f} ns")


def failing(results):
    # Every failing check of the block, library cell or not, as
    # (corner, kind, check) in corner, kind and pin order
    found = []
    for corner, (report, _, _) in results.items():
        for kind, section in KINDS.items():
            for check in sorted(report[section], key=lambda check: natural(check.pin)):
                if not check.met or check.slack < 0:
                    found.append((corner, kind, check))
    return found


# ----------------------------------------------------------------------------
# Known misses
# ----------------------------------------------------------------------------

def read_misses(path):
    path = Path(path)
    try:
        listed = tomllib.loads(path.read_text())
    except OSError as error:
        raise TimingError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TimingError(f"{path} is not valid TOML: {error}") from None
    if set(listed) - {"miss"}:
        raise TimingError(f"{path}: unknown key {', '.join(sorted(set(listed) - {'miss'}))}")
    entries = listed.get("miss", [])
    if not isinstance(entries, list):
        raise TimingError(f"{path}: miss is not an array of tables")
    found, seen = [], set()
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict) or sorted(entry) != sorted(FIELDS):
            raise TimingError(f"{path}: miss {number} does not give exactly {', '.join(FIELDS)}")
        if not all(isinstance(entry[field], str) and entry[field].strip() for field in FIELDS):
            raise TimingError(f"{path}: miss {number} has an empty or non-text field")
        if entry["corner"] not in CORNERS:
            raise TimingError(f"{path}: miss {number} names corner {entry['corner']}, "
                              f"not one of {', '.join(CORNERS)}")
        if entry["check"] not in KINDS:
            raise TimingError(f"{path}: miss {number} names check {entry['check']}, "
                              f"not one of {', '.join(KINDS)}")
        miss = Miss(entry["corner"], entry["pin"], entry["check"], " ".join(entry["reason"].split()))
        key = (miss.corner, miss.pin, miss.check)
        if key in seen:
            raise TimingError(f"{path}: miss {number} lists {', '.join(key)} again")
        seen.add(key)
        found.append(miss)
    return found


def sort_out(results, listed, where):
    # Listed misses with their checks, then what fails the run: a failing
    # check not listed, a listed miss that no longer fails, negative slack
    known, problems = [], []
    by_key = {(miss.corner, miss.pin, miss.check): miss for miss in listed}
    failed = set()
    for corner, kind, check in failing(results):
        miss = by_key.get((corner, check.pin, kind))
        if miss:
            known.append((miss, check))
            failed.add((corner, check.pin, kind))
        else:
            problems.append(f"not a listed miss of {where}, {describe(corner, kind, check)}")
    for key, miss in by_key.items():
        if key not in failed:
            problems.append(f"stale miss of {where}, {miss.corner}, {miss.pin}: {miss.check} does not fail")
    for corner, (report, _, _) in results.items():
        for name, kind in (("max", "setup"), ("min", "hold")):
            if report["slack"][name] < 0:
                problems.append(f"{corner}: worst {kind} slack {report['slack'][name]:.4f} ns is negative")
    return known, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.tile_timing")
    parser.add_argument("--run", required=True, help="the run that the report names")
    parser.add_argument("--out", default=str(REPORT))
    parser.add_argument("--misses", default=str(MISSES), help="the known misses")
    arguments = parser.parse_args(argv)
    try:
        listed = read_misses(arguments.misses)
        ring_period_ns = read_period()
        given = instances(VERILOG.read_text())
        results = {}
        for corner in CORNERS:
            text, log = run(corner)
            found = parse(text, log)
            limits = {master: written_limits(master, corner) for master in set(given.values())
                      if master.startswith("pexdiv_")}
            periods, slews = judge(corner, found, given, ring_period_ns, limits)
            results[corner] = (found, periods, slews)

        # The report keeps the figures of the last run that passed
        known, problems = sort_out(results, listed, arguments.misses)
        if not problems:
            replace_text(arguments.out, document(results, ring_period_ns, arguments.run, known))
    except (TimingError, WidthError, CharError, OSError) as error:
        print(f"tile-timing: {error}", file=sys.stderr)
        return 1
    for text in problems:
        print(f"tile-timing: {text}", file=sys.stderr)
    if problems:
        return 1
    for miss, check in known:
        print(f"tile-timing: listed miss, {describe(miss.corner, miss.check, check)}")
    print(f"tile-timing: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
