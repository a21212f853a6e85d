# ----------------------------------------------------------------------------
# benchcost.py: wall time of each bench run of the last sign-off
# ----------------------------------------------------------------------------
# signoff writes command.log.cmd when it starts a bench run and command.log
# when the run ends, so their modification times bound the run. Each run is
# one process on one thread, so its time is also its cost in core-seconds.

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from pexdiv.rules import ROOT

SPEC      = ROOT / "build" / "signoff" / "pexdiv" / "spec"
REPORT    = ROOT / "build" / "bench_cost.txt"
RUN_LIMIT = 300.0     # seconds a run may take, as minutes = 5 in signoff/pexdiv.toml


class CostError(Exception):
    pass


def runs(spec=SPEC):
    spec = Path(spec)
    if not spec.is_dir():
        raise CostError(f"no bench runs under {spec}; run `make signoff` first")
    found = []
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        start, end = folder / "command.log.cmd", folder / "command.log"
        if not start.is_file() or not end.is_file():
            raise CostError(f"{folder}: a run without its command.log.cmd and command.log")
        seconds = end.stat().st_mtime - start.stat().st_mtime
        if seconds < 0:
            raise CostError(f"{folder}: its log is older than its command")
        found.append((folder.parent.name, folder.name, seconds))
    if not found:
        raise CostError(f"no bench runs under {spec}")
    return found


def owner(bench):
    # toggle_tspc_div2_1 belongs to pexdiv_tspc_div2_1; the ring to the library
    kind, _, cell = bench.partition("_")
    return f"pexdiv_{cell}" if cell else kind


def report(found):
    lines = [f"{'bench':<24} {'corner and load':<30} {'seconds':>8}"]
    totals, longest = defaultdict(float), max(found, key=lambda run: run[2])
    for bench, corner, seconds in found:
        lines.append(f"{bench:<24} {corner:<30} {seconds:8.1f}")
        totals[owner(bench)] += seconds
    lines.append("")
    for name, seconds in sorted(totals.items()):
        lines.append(f"{name:<24} {seconds / 60:6.1f} core-minutes")
    lines.append(f"longest run: {longest[0]} at {longest[1]}, {longest[2]:.1f} s against {RUN_LIMIT:.0f} s")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.benchcost")
    parser.add_argument("--spec", default=str(SPEC))
    parser.add_argument("--out", default=str(REPORT))
    args = parser.parse_args(argv)
    try:
        text = report(runs(args.spec))
    except CostError as error:
        print(f"benchcost: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
