# ----------------------------------------------------------------------------
# tops.py: ring rates at one corner, measured ahead of the benches
# ----------------------------------------------------------------------------
# The ring's rate does not depend on the cell it clocks, because the cell
# hangs behind the squaring chain's bridge. Each corner's rates are
# therefore measured once, before the benches and the characterisation, and
# every toggle bench reads the trim code of its margin point from here.

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from pexdiv import ring, spice
from pexdiv.ngspice import CORNERS
from pexdiv.ring import STAGES, TOP_CODE, BenchError
from pexdiv.rules import ROOT

MARGIN_TARGET = 1.5
MARGIN_STAGES = 5
REACH         = (9, 7, 5, 3)
RECORD_FOLDER = ROOT / "build" / "ring"


@dataclass
class Rates:
    corner:      str
    rates:       dict      # (stages, code) to Hz
    margin_code: int

    def hz(self, stages, code):
        if (stages, code) not in self.rates:
            raise BenchError(f"the ring record of {self.corner} holds no rate for N={stages}, code {code}")
        return self.rates[(stages, code)]

    @property
    def top(self):
        return self.hz(STAGES, TOP_CODE)


def ring_digest(path=ring.RING_SOURCE):
    try:
        return spice.digest(path)
    except spice.SchematicError as error:
        raise BenchError(str(error)) from None


def record_path(corner):
    return RECORD_FOLDER / f"{corner}.toml"


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def lowest_code(setting, stages, floor):
    # Frequency rises with the code, so the lowest code at or above the
    # floor is found by bisection over 1 to 31.
    if ring.frequency(setting, stages, TOP_CODE) < floor:
        raise BenchError(f"N={stages} at code {TOP_CODE} stays under {floor / 1e9:.3f} GHz")
    low, high = 0, TOP_CODE
    while high - low > 1:
        middle = (low + high) // 2
        if ring.frequency(setting, stages, middle, guess=floor / 1.3 * stages / STAGES) >= floor:
            high = middle
        else:
            low = middle
    return high


def measure(corner):
    setting = ring.standalone("tops", corner)
    rates = {(stages, TOP_CODE): ring.frequency(setting, stages, TOP_CODE) for stages in REACH}
    code = lowest_code(setting, MARGIN_STAGES, MARGIN_TARGET * rates[(STAGES, TOP_CODE)])
    if code != TOP_CODE:
        floor = MARGIN_TARGET * rates[(STAGES, TOP_CODE)]
        rates[(MARGIN_STAGES, code)] = ring.frequency(setting, MARGIN_STAGES, code,
                                                      guess=floor * MARGIN_STAGES / STAGES)
    return Rates(corner, rates, code)


def write(found, path=None):
    path = Path(path) if path else record_path(found.corner)
    lines = [f"# {path.name}: written by python -m pexdiv.tops, the ring's rates at one corner",
             f'corner      = "{found.corner}"',
             f'ring_sha256 = "{ring_digest()}"',
             f"margin_code = {found.margin_code}"]
    for (stages, code), rate in sorted(found.rates.items(), key=lambda item: (-item[0][0], -item[0][1])):
        lines += ["", "[[rate]]", f"stages = {stages}", f"code   = {code}", f"hz     = {rate:.9e}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def read(corner, path=None):
    path = Path(path) if path else record_path(corner)
    try:
        record = tomllib.loads(path.read_text())
    except OSError as error:
        raise BenchError(f"no ring record {path} ({error.strerror}); run `make ring-tops` first") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: unreadable ({error})") from None
    if record.get("corner") != corner:
        raise BenchError(f"{path}: written for corner {record.get('corner')!r}, not {corner}")
    if record.get("ring_sha256") != ring_digest():
        raise BenchError(f"{path}: measured on another ring source; run `make ring-tops` again")
    rates = {}
    for entry in record.get("rate", []):
        try:
            stages, code, rate = int(entry["stages"]), int(entry["code"]), float(entry["hz"])
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"{path}: unreadable rate entry {entry}") from None
        if not (math.isfinite(rate) and rate > 0):
            raise BenchError(f"{path}: the rate of N={stages}, code {code} is {rate}")
        if (stages, code) in rates:
            raise BenchError(f"{path}: N={stages}, code {code} is given twice")
        rates[(stages, code)] = rate
    code = record.get("margin_code")
    if not isinstance(code, int) or not 1 <= code <= TOP_CODE:
        raise BenchError(f"{path}: margin_code {code!r} is not a trim code from 1 to {TOP_CODE}")
    found = Rates(corner, rates, code)
    for stages in REACH:
        found.hz(stages, TOP_CODE)
    if found.hz(MARGIN_STAGES, code) < MARGIN_TARGET * found.top:
        raise BenchError(f"{path}: N={MARGIN_STAGES} at code {code} runs under {MARGIN_TARGET} "
                         f"times the {STAGES}-stage top")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.tops")
    parser.add_argument("corner", choices=sorted(CORNERS))
    args = parser.parse_args(argv)
    try:
        path = write(measure(args.corner))
        found = read(args.corner, path)
    except BenchError as error:
        print(f"tops: {error}", file=sys.stderr)
        return 1
    for (stages, code), rate in sorted(found.rates.items(), key=lambda item: (-item[0][0], -item[0][1])):
        print(f"N={stages} code {code}: {rate / 1e9:.4f} GHz")
    print(f"margin code {found.margin_code}, {found.hz(MARGIN_STAGES, found.margin_code) / found.top:.3f} "
          f"times the top")
    return 0


if __name__ == "__main__":
    sys.exit(main())
