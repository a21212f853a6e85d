# ----------------------------------------------------------------------------
# fminrecord.py: written minimum rates that the fmin bench confirms
# ----------------------------------------------------------------------------
# The search for each cell's minimum rate runs outside `signoff run` (make
# fmin) and writes bench/fmin/CELL.toml. The bench under sign-off reads the
# rate and the ring's stage loads from it, counts at that rate and fails to
# count at 0.8 times it. A record belongs to one extracted netlist and one
# ring source, and is refused for any other.

import argparse
import json
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from pexdiv import spice
from pexdiv.ngspice import CORNERS
from pexdiv.ring import BenchError, farads
from pexdiv.rules import ROOT
from pexdiv.tops import ring_digest

RECORD_FOLDER  = ROOT / "bench" / "fmin"
SEARCH_FOLDER  = ROOT / "build" / "bench" / "fmin_search"
LIMITS         = ROOT / "signoff" / "pexdiv.limits.toml"
BELOW          = 0.8
RATE_TOLERANCE = 0.01      # measured rate against a written one
FIELDS         = ("fmin_hz", "load_f", "below_hz", "below_load_f")


@dataclass
class Written:
    corner:       str
    cload:        float
    mc:           int | None
    fmin_hz:      float
    load_f:       float
    below_hz:     float
    below_load_f: float


def netlist_digest(path):
    # sign-off heads its copy of the extracted netlist with a comment line
    try:
        return spice.digest(path)
    except spice.SchematicError as error:
        raise BenchError(str(error)) from None


def record_path(cell):
    return RECORD_FOLDER / f"{cell}.toml"


def same_load(first, second):
    return abs(first - second) <= 1e-18


def close(measured, written, tolerance=RATE_TOLERANCE):
    # a product, so that a rate on the bound is not refused by rounding
    return abs(measured - written) <= tolerance * written


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read(cell, corner, cload, netlist, path=None):
    path = Path(path) if path else record_path(cell)
    try:
        record = tomllib.loads(path.read_text())
    except OSError as error:
        raise BenchError(f"no written minimum rate {path} ({error.strerror}); run `make fmin`") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: unreadable ({error})") from None
    if record.get("cell") != cell:
        raise BenchError(f"{path}: written for {record.get('cell')!r}, not {cell}")
    if record.get("netlist_sha256") != netlist_digest(netlist):
        raise BenchError(f"{path}: measured on another layout of {cell}; run `make fmin` again")
    if record.get("ring_sha256") != ring_digest():
        raise BenchError(f"{path}: measured with another ring source; run `make fmin` again")
    found = {}
    for entry in record.get("point", []):
        point = entry_point(path, entry)
        if point.corner == corner and same_load(point.cload, cload):
            if point.mc in found:
                raise BenchError(f"{path}: {corner} at {cload * 1e15:g} fF is written twice")
            found[point.mc] = point
    if not found:
        raise BenchError(f"{path}: no minimum rate written for {corner} at {cload * 1e15:g} fF")
    return found


def entry_point(path, entry):
    try:
        corner, cload = entry["corner"], float(entry["cload_ff"]) * 1e-15
        values = {name: float(entry[name]) for name in FIELDS}
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"{path}: unreadable point {entry}") from None
    if corner not in CORNERS:
        raise BenchError(f"{path}: unknown corner {corner!r}")
    mc = entry.get("mc")
    if mc not in (None, 0, 1):
        raise BenchError(f"{path}: unknown MC level {mc!r}")
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"{path}: {name} of {corner} is {value}, not a positive number")
    point = Written(corner, cload, mc, **values)
    if not close(point.below_hz, BELOW * point.fmin_hz):
        raise BenchError(f"{path}: the rate under fmin at {corner} is {point.below_hz / point.fmin_hz:.4f} "
                         f"times fmin, not {BELOW}")
    return point


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def rows(cell, limits=LIMITS):
    # (corner, cload) pairs of every fmin row of the cell in the specification
    short = cell.removeprefix("pexdiv_")
    try:
        specification = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {limits}: {error}") from None
    pairs = []
    for row in specification.get("spec", []):
        if row.get("figure", "").split(".")[0] != f"fmin_{short}":
            continue
        loads = row.get("at", {}).get("cload", [])
        loads = [loads] if isinstance(loads, str) else loads
        corners = row.get("corners", [corner["name"] for corner in specification.get("corner", [])])
        pairs += [(corner, load) for corner in corners for load in loads]
    return sorted(set(pairs))


def write(cell, points, netlist, run, path=None):
    path = Path(path) if path else record_path(cell)
    lines = [f"# {path.name}: written by `make fmin` (python -m pexdiv.fminrecord); the bench confirms it",
             f'cell           = "{cell}"',
             f'netlist_sha256 = "{netlist_digest(netlist)}"',
             f'ring_sha256    = "{ring_digest()}"',
             f'run            = "{run}"']
    for point in sorted(points, key=lambda p: (p.corner, p.cload, -1 if p.mc is None else p.mc)):
        lines += ["", "[[point]]",
                  f'corner       = "{point.corner}"',
                  f"cload_ff     = {point.cload * 1e15:g}"]
        if point.mc is not None:
            lines.append(f"mc           = {point.mc}")
        lines += [f"{name:<12} = {getattr(point, name):.9e}" for name in FIELDS]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def search_file(cell, corner, cload):
    return SEARCH_FOLDER / cell / f"{corner}_{cload * 1e15:g}fF.json"


def collect(cell, pairs, netlist):
    # Every row's search must have run on this netlist
    digest, points = netlist_digest(netlist), []
    for corner, cload in pairs:
        path = search_file(cell, corner, farads(cload))
        try:
            result = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise BenchError(f"no search result {path}: {error}") from None
        if result.get("netlist_sha256") != digest:
            raise BenchError(f"{path}: searched on another netlist")
        for entry in result.get("points", []):
            points.append(Written(**entry))
    return points


def search(jobs, workers):
    # one process a corner and load, each ngspice run on one thread
    def one(job):
        cell, corner, cload = job
        command = [sys.executable, "-m", "pexdiv.benches", "fmin-search", cell, "--corner", corner,
                   "--cload", cload]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(result.stdout + result.stderr, end="", flush=True)
        return job, result.returncode

    with ThreadPoolExecutor(max_workers=workers) as pool:
        failed = [job for job, status in pool.map(one, jobs) if status]
    if failed:
        raise BenchError("the search failed for " + ", ".join(" ".join(job) for job in failed))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.fminrecord")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--run", required=True, help="the run that writes the record, for its header")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--collect", action="store_true", help="write the record from the last searches")
    args = parser.parse_args(argv)
    try:
        planned = {cell: rows(cell) for cell in args.cells}
        if not args.collect:
            search([(cell, *pair) for cell, pairs in planned.items() for pair in pairs], args.jobs)
        for cell, pairs in planned.items():
            if pairs:
                netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
                path = write(cell, collect(cell, pairs, netlist), netlist, args.run)
                print(f"wrote {path.relative_to(ROOT)}")
    except BenchError as error:
        print(f"fminrecord: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
