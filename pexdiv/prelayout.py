# ----------------------------------------------------------------------------
# prelayout.py: schematic check that a divider divides by two
# ----------------------------------------------------------------------------

import argparse
import sys

from pexdiv.ngspice import CORNERS, SimulationError, corner_lines, run
from pexdiv.rules import ROOT

EDGE_PS  = 25
LOAD_FF  = 5
FIRST    = 4
EDGES    = 12
TOLERANCE = 0.02


def deck(cell, corner, frequency_ghz):
    period = 1 / frequency_ghz
    lines = [f"* {cell} divide-by-2 check at {corner}, {frequency_ghz} GHz",
             *corner_lines(corner),
             f".include {ROOT / 'schematic' / (cell + '.spice')}",
             f".param period={period}n edge={EDGE_PS}p",
             "VDD vdd 0 {vdd}",
             "VCLK clk 0 PULSE(0 {vdd} 0.1n {edge} {edge} {period/2-edge} {period})",
             f"XDUT clk q vdd 0 {cell}",
             f"CLOAD q 0 {LOAD_FF}f",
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.prelayout")
    parser.add_argument("cell")
    parser.add_argument("--frequency", type=float, default=2.0, help="clock in GHz")
    args = parser.parse_args(argv)
    names = [f"rise{number}" for number in range(FIRST, FIRST + EDGES)]
    failed = False
    for corner in CORNERS:
        folder = ROOT / "build" / "prelayout" / args.cell / corner
        try:
            figures = run(deck(args.cell, corner, args.frequency), folder, names)
            ratios = judge(figures, args.frequency)
            print(f"{args.cell} {corner} {args.frequency} GHz: divides by 2 "
                  f"({min(ratios):.3f} to {max(ratios):.3f})")
        except SimulationError as error:
            print(f"{args.cell} {corner} {args.frequency} GHz: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
