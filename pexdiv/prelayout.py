# ----------------------------------------------------------------------------
# prelayout.py: schematic check that a divider divides by two
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pexdiv.ngspice import CORNERS, SimulationError, corner_lines, run
from pexdiv.rules import ROOT

EDGE_PS    = 25
LOAD_FF    = 20
HOLD_LOADS = (0, 20)
FIRST      = 4
EDGES      = 12
TOLERANCE  = 0.02
WINDOW_US  = 20
VALID      = 0.1


def netlist_path(cell, netlist=None):
    return netlist or ROOT / "schematic" / f"{cell}.spice"


def run_folder(cell, netlist, name):
    source = Path(netlist).parent.name if netlist else "schematic"
    return ROOT / "build" / "prelayout" / cell / f"{source}_{name}"


def deck(cell, corner, frequency_ghz, load_ff=LOAD_FF, netlist=None):
    period = 1 / frequency_ghz
    lines = [f"* {cell} divide-by-2 check at {corner}, {frequency_ghz} GHz",
             *corner_lines(corner),
             f".include {netlist_path(cell, netlist)}",
             f".param period={period}n edge={EDGE_PS}p",
             "VDD vdd 0 {vdd}",
             "VCLK clk 0 PULSE(0 {vdd} 0.1n {edge} {edge} {period/2-edge} {period})",
             f"XDUT clk q vdd 0 {cell}",
             f"CLOAD q 0 {load_ff}f",
             f".tran 1p {period * (2 * (FIRST + EDGES) + 4):.4f}n"]
    for number in range(FIRST, FIRST + EDGES):
        lines.append(f".measure tran rise{number} WHEN v(q)={{vdd/2}} RISE={number}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def judge(figures, frequency_ghz):
    period = 1e-9 / frequency_ghz
    times = [figures[f"rise{number}"] for number in range(FIRST, FIRST + EDGES)]
    ratios = [(later - earlier) / period for earlier, later in zip(times, times[1:])]
    bad = [ratio for ratio in ratios if abs(ratio - 2) > TOLERANCE]
    if bad:
        raise SimulationError(f"output period is {bad[0]:.3f} input periods, not 2")
    return ratios


# ----------------------------------------------------------------------------
# Hold probe
# ----------------------------------------------------------------------------
# The clock runs at 1 GHz for a number of rising edges and then stops high or
# low for the window. An even and an odd edge count leave the two states, so
# each stored level is tried at each stop level. Q is lost when it leaves the
# band within VALID of its rail, which a drift that stalls short of mid-rail
# also does.

def hold_deck(cell, corner, edges, level, load_ff=LOAD_FF, netlist=None):
    clock = ["0 0"]
    for edge in range(edges):
        start = 1.0 + edge
        clock += [f"{start:.3f}n 0", f"{start + 0.025:.3f}n {{vdd}}"]
        if edge < edges - 1 or level == "low":
            clock += [f"{start + 0.5:.3f}n {{vdd}}", f"{start + 0.525:.3f}n 0"]
    stop = edges + 1.0
    return "\n".join([
        f"* {cell} hold probe at {corner}, {edges} edges, clock stopped {level}, {load_ff:g} fF",
        *corner_lines(corner),
        f".include {netlist_path(cell, netlist)}",
        "VDD vdd 0 {vdd}",
        f"VCLK clk 0 PWL({' '.join(clock)})",
        f"XDUT clk q vdd 0 {cell}",
        f"CLOAD q 0 {load_ff:g}f",
        f".tran 1n {WINDOW_US}u",
        f".measure tran stored FIND v(q) AT={stop}n",
        f".measure tran final FIND v(q) AT={WINDOW_US - 0.01}u",
        f".measure tran upper WHEN v(q)={{{1 - VALID}*vdd}} CROSS=1 FROM={stop}n",
        f".measure tran lower WHEN v(q)={{{VALID}*vdd}} CROSS=1 FROM={stop}n",
        f".measure tran supply FIND v(vdd) AT={stop}n",
        ".end"]) + "\n", stop * 1e-3


def judge_hold(figures, stop_us):
    vdd, stored = figures["supply"], figures["stored"]
    if VALID * vdd < stored < (1 - VALID) * vdd:
        raise SimulationError(f"Q is at {stored:.3f} V when the clock stops, not at a rail")
    leave = figures["upper"] if stored > vdd / 2 else figures["lower"]
    if leave is not None:
        return leave * 1e6 - stop_us, False
    final = figures["final"]
    if abs(final - stored) > VALID * vdd:
        raise SimulationError(f"Q moved from {stored:.3f} V to {final:.3f} V without leaving its band")
    return WINDOW_US - 0.01 - stop_us, True


def hold_probe(cell, netlist=None, corners=CORNERS, loads=HOLD_LOADS):
    cases = [(corner, load, level, edges) for corner in corners for load in loads
             for level in ("low", "high") for edges in (8, 9)]

    def one(case):
        corner, load, level, edges = case
        text, stop_us = hold_deck(cell, corner, edges, level, load, netlist)
        folder = run_folder(cell, netlist, f"hold_{corner}_{load:g}fF_{level}_{edges}")
        figures = run(text, folder, ["stored", "final", "upper", "lower", "supply"],
                      may_fail=["upper", "lower"])
        return figures, judge_hold(figures, stop_us)

    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        results = list(pool.map(one, cases))
    levels = {case: stored_level(figures) for case, (figures, _) in zip(cases, results)}
    untried_states(levels)
    print(f"{'corner':18} {'load':6} {'stop':5} {'stored Q':9} retention")
    for case, (_, (retention, held)) in zip(cases, results):
        corner, load, level, _ = case
        shown = f"more than {math.floor(retention * 10) / 10:.1f} us" if held else f"{retention:.2f} us"
        print(f"{corner:18} {load:3g} fF {level:5} {levels[case]:9} {shown}")


def stored_level(figures):
    return "high" if figures["stored"] > figures["supply"] / 2 else "low"


def untried_states(levels):
    # A divider that skipped an edge stores the same level after 8 and 9
    # edges, and the other state would go untried without this check.
    for (corner, load, level, edges), stored in levels.items():
        other = levels.get((corner, load, level, edges ^ 1))
        if other == stored:
            raise SimulationError(f"{corner}, {load:g} fF, clock {level}: Q is {stored} "
                                  f"after both edge counts, so one state is untried")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.prelayout")
    parser.add_argument("cell")
    parser.add_argument("--frequency", type=float, default=2.0, help="clock in GHz")
    parser.add_argument("--load", type=float, default=LOAD_FF, help="load on Q in fF")
    parser.add_argument("--hold", action="store_true", help="probe retention at each corner and load")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="a corner to run (repeatable; default: all four)")
    parser.add_argument("--netlist", help="netlist to simulate in place of the schematic")
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    if args.hold:
        try:
            hold_probe(args.cell, args.netlist, corners)
        except SimulationError as error:
            print(f"{args.cell} hold probe: {error}", file=sys.stderr)
            return 1
        return 0
    names = [f"rise{number}" for number in range(FIRST, FIRST + EDGES)]
    failed = False
    for corner in corners:
        folder = run_folder(args.cell, args.netlist, f"{args.frequency:g}GHz_{corner}")
        try:
            text = deck(args.cell, corner, args.frequency, args.load, args.netlist)
            figures = run(text, folder, names)
            ratios = judge(figures, args.frequency)
            print(f"{args.cell} {corner} {args.frequency} GHz, {args.load:g} fF: divides by 2 "
                  f"({min(ratios):.3f} to {max(ratios):.3f})")
        except SimulationError as error:
            print(f"{args.cell} {corner} {args.frequency} GHz, {args.load:g} fF: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
