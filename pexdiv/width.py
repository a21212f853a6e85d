# ----------------------------------------------------------------------------
# width.py: coarse counter width from the ring's measured period
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

from pexdiv import tops
from pexdiv.ring import STAGES, TOP_CODE, BenchError
from pexdiv.rules import ROOT

CONVERSION_NS = 200.0     # longest conversion, thesis section 4.5
CORNER        = "typ_1p20V_25C"
PERIOD_FILE   = ROOT / "build" / "ring" / "period.txt"


class WidthError(Exception):
    pass


def counter_width(period_ns):
    if not (isinstance(period_ns, (int, float)) and math.isfinite(period_ns) and period_ns > 0):
        raise WidthError(f"ring period {period_ns!r} ns is not a positive number")
    return math.ceil(math.log2(CONVERSION_NS / period_ns))


def read_period(path=PERIOD_FILE):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WidthError(f"cannot read {path}: {error.strerror}") from None
    values = [line.split("=", 1) for line in text.splitlines() if line.strip() and not line.startswith("#")]
    figures = {}
    for fields in values:
        if len(fields) != 2:
            raise WidthError(f"{path}: unreadable line '{'='.join(fields)}'")
        name, value = fields[0].strip(), fields[1].strip()
        try:
            figures[name] = float(value)
        except ValueError:
            raise WidthError(f"{path}: {name} is '{value}', not a number") from None
    if "period_ns" not in figures:
        raise WidthError(f"{path}: no period_ns line")
    return figures["period_ns"]


def write_period(path=PERIOD_FILE):
    record = tops.record_path(CORNER)
    period_ns = 1e9 / tops.read(CORNER).top
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"# written by pexdiv/width.py from {record.name}: the {STAGES}-stage ring at code "
                    f"{TOP_CODE}, {CORNER}\nperiod_ns = {period_ns:.6f}\n")
    return period_ns


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.width")
    parser.add_argument("--measure", action="store_true", help="write the period file from the ring record")
    parser.add_argument("--period-file", default=str(PERIOD_FILE))
    args = parser.parse_args(argv)
    try:
        if args.measure:
            write_period(args.period_file)
        period_ns = read_period(args.period_file)
        width = counter_width(period_ns)
    except (WidthError, BenchError) as error:
        print(f"width: {error}", file=sys.stderr)
        return 1
    print(f"period_ns = {period_ns:.6f}")
    print(f"cycles = {CONVERSION_NS / period_ns:.2f}")
    print(f"width = {width}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
