# ----------------------------------------------------------------------------
# toggle.py: maximum toggle rate for the study table
# ----------------------------------------------------------------------------
# The ring clocks the search wherever it reaches. Above its reach a PULSE
# source takes over with the ring buffer's 20-80 % edge. A full-swing pulse
# needs a period of two full ramps, which sets that source's ceiling; a cell
# that still counts there is reported as above it.

import argparse
import json
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from pexdiv import benches, ring, waves
from pexdiv.char import batch
from pexdiv.char.batch import RAMP_PER_SLEW, CharError
from pexdiv.char.corner import BUILD, stated_load
from pexdiv.files import replace_text
from pexdiv.ngspice import CORNERS, SimulationError, corner_lines
from pexdiv.ring import BenchError
from pexdiv.rules import ROOT
from pexdiv.spice import joined_lines

RESOLUTION   = 0.01       # bisection ends when the bracket is this narrow
REACH_STAGES = 3          # fastest ring: 3 stages at the top code
RING_LOADS   = (2e-15, 8)  # first stage load tried, and doublings allowed
SWING_SHARE  = 0.05       # ring buffer swing may differ this much from VDD
KIT_CELLS    = {"sg13g2_dfrbp_1": {"ties": (("D", "q_n"), ("RESET_B", "vdd")), "load": 20e-15}}
TABLE        = ROOT / "doc" / "toggle_rates.rst"


@dataclass
class Rate:
    cell:    str
    corner:  str
    rate:    float        # highest rate counted, Hz
    source:  str          # ring or pulse
    above:   bool         # still counts at the pulse ceiling
    edge:    float        # ring buffer 20-80 % edge, s
    reach:   float        # ring rate at its reach, Hz
    ceiling: float        # pulse ceiling, Hz
    energy:  float = None  # per input cycle at the ring's reach, J
    runs:    int = 0


def ceiling(edge):
    return 1 / (2 * edge * RAMP_PER_SLEW)


def pulse_trial(edge, frequency, load):
    # A request past the ceiling would clip the pulse, so it fails instead
    top = ceiling(edge)
    if frequency > top * (1 + 1e-9):
        raise CharError(f"{frequency / 1e9:.3f} GHz lies past the pulse ceiling of {top / 1e9:.3f} GHz "
                        f"for a {edge * 1e12:.1f} ps edge")
    cycles = waves.SETTLE + waves.WINDOW + 4
    return batch.symmetric(edge, 1 / frequency, load, cycles)


def buffer_swing(times, clock, after, vdd):
    # From the median level of each half, which leaves out the short
    # overshoot at every edge
    levels = [value for time, value in zip(times, clock) if time >= after]
    highs = sorted(value for value in levels if value > vdd / 2)
    lows = sorted(value for value in levels if value <= vdd / 2)
    if len(highs) < 20 or len(lows) < 20:
        raise CharError("too few clock points to measure the ring buffer's swing")
    return highs[len(highs) // 2] - lows[len(lows) // 2]


def counts(wave, vdd, output):
    verdict = waves.count(wave["time"], wave["v(clk)"], wave[output], vdd, 2)
    return verdict.ok, verdict.message


# ----------------------------------------------------------------------------
# Cells and settings
# ----------------------------------------------------------------------------

def netlist_ports(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CharError(f"{path} is not text") from None
    for line in joined_lines(text):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return tuple(word for word in words[2:] if "=" not in word)
    raise CharError(f"{path} has no .subckt {name}")


def study_cell(name):
    if name not in KIT_CELLS:
        return batch.load_cell(name), stated_load(name)
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.is_file():
        raise CharError(f"no netlist {path}; run `signoff extract signoff/pexdiv.toml {name}` first")
    ports = netlist_ports(path, name)
    wiring = KIT_CELLS[name]
    cell = batch.Cell(name, path, ports, ("CLK",), tuple(port for port in ports if port in ("Q", "Q_N")),
                      (), wiring["ties"])
    return cell, wiring["load"]


def ring_setting(cell, corner, load, folder):
    vdd = CORNERS[corner]["vdd"]
    return ring.Setting(corner=corner, vdd=vdd, header=corner_lines(corner), folder=folder,
                        cell=cell.name, netlist=cell.netlist, cload=load, ports=list(cell.ports))


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

class Search:
    def __init__(self, name, corner):
        self.cell, self.load = study_cell(name)
        self.corner, self.vdd = corner, CORNERS[corner]["vdd"]
        self.folder = BUILD / name / corner / "toggle"
        self.setting = ring_setting(self.cell, corner, self.load, self.folder)
        self.runs = 0

    def ring_count(self, stage_load, expected):
        clocking = ring.Clocking(stages=REACH_STAGES, load=stage_load)
        self.runs += 1
        data, verdict = benches.count_run(self.setting, clocking, 2, expected,
                                          self.folder / f"ring_load{stage_load * 1e15:.4g}f",
                                          f"{self.cell.name} toggle rate, ring load {stage_load:.3g} F")
        return data, verdict, benches.measured_rate(data, self.vdd, verdict)

    def pulse_count(self, edge, frequency):
        trial = pulse_trial(edge, frequency, self.load)
        self.runs += 1
        wave, = batch.run(self.cell, self.corner, [trial], self.folder / f"pulse_{frequency / 1e9:.4f}GHz",
                          "toggle rate, pulse source")
        return counts(wave, self.vdd, "v(q)")[0]

    def run(self):
        data, verdict, reach = self.ring_count(0.0, 3e9)
        edge = ring.edge(data["time"], data["v(clk)"], self.vdd, after=data["time"][len(data["time"]) // 4])
        swing = buffer_swing(data["time"], data["v(clk)"], data["time"][-1] / 4, self.vdd)
        if abs(swing - self.vdd) > SWING_SHARE * self.vdd:
            raise CharError(f"the ring buffer swings {swing:.3f} V, not rail to rail; the pulse source "
                            f"would not match it")
        energy = None
        if verdict.ok:
            energy = benches.energy(data["time"], data["i(vcell)"], self.vdd, verdict.start, verdict.end,
                                    sum(verdict.periods))
        top = ceiling(edge)
        found = Rate(self.cell.name, self.corner, reach, "ring", False, edge, reach, top, energy)
        if verdict.ok:
            found.source = "pulse"
            if self.pulse_count(edge, top):
                found.rate, found.above = top, True
            else:
                low, high = reach, top
                while high / low > 1 + RESOLUTION:
                    middle = (low * high) ** 0.5
                    low, high = (middle, high) if self.pulse_count(edge, middle) else (low, middle)
                found.rate = low
        else:
            found.rate = self.ring_bisection(reach)
        found.runs = self.runs
        return found

    def ring_bisection(self, reach):
        # Stage load slows the ring smoothly; the rate is that of the
        # slowest failing and fastest counting runs' bracket
        fast, fast_rate = 0.0, reach
        slow, tries = RING_LOADS[0], 0
        while True:
            _, verdict, rate = self.ring_count(slow, fast_rate / 2)
            if verdict.ok:
                slow_rate = rate
                break
            fast, fast_rate, slow, tries = slow, rate, slow * 2, tries + 1
            if tries > RING_LOADS[1]:
                raise CharError(f"{self.cell.name} fails to count at every ring load up to {slow:.3g} F")
        while fast_rate / slow_rate > 1 + RESOLUTION:
            middle = (fast + slow) / 2
            _, verdict, rate = self.ring_count(middle, slow_rate)
            if verdict.ok:
                slow, slow_rate = middle, rate
            else:
                fast, fast_rate = middle, rate
        return slow_rate


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def read_rates(cells):
    found = []
    for cell in cells:
        for corner in CORNERS:
            path = BUILD / cell / corner / "toggle.json"
            try:
                found.append(Rate(**json.loads(path.read_text())))
            except (OSError, UnicodeDecodeError, json.JSONDecodeError, TypeError) as error:
                raise CharError(f"cannot read {path}: {error}") from None
    return found


def table(rates, run):
    lines = [".. toggle_rates.rst: maximum toggle rate after extraction",
             f".. Generated by pexdiv/char/toggle.py from {run}; do not edit.",
             "",
             ".. list-table:: Maximum toggle rate with the stated load on each output",
             "   :header-rows: 1",
             "",
             "   * - Cell", "     - Corner", "     - Rate (GHz)", "     - Source",
             "     - Ring reach (GHz)", "     - Pulse ceiling (GHz)", "     - Energy at reach (fJ)"]
    for rate in rates:
        shown = f"above {rate.ceiling / 1e9:.2f}" if rate.above else f"{rate.rate / 1e9:.3f}"
        energy = "not counted" if rate.energy is None else f"{rate.energy * 1e15:.1f}"
        lines += [f"   * - {rate.cell}", f"     - {rate.corner}", f"     - {shown}", f"     - {rate.source}",
                  f"     - {rate.reach / 1e9:.3f}", f"     - {rate.ceiling / 1e9:.2f}", f"     - {energy}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.char.toggle")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("corner", nargs="?", choices=sorted(CORNERS))
    parser.add_argument("--table", nargs="+", metavar="CELL")
    parser.add_argument("--run", default="a run of `make study`")
    arguments = parser.parse_args(argv)
    try:
        if arguments.table:
            replace_text(TABLE, table(read_rates(arguments.table), arguments.run))
            print(f"toggle: wrote {TABLE}")
            return 0
        if not arguments.cell or not arguments.corner:
            parser.error("give a cell and a corner, or --table")
        found = Search(arguments.cell, arguments.corner).run()
    except (CharError, BenchError, SimulationError, waves.WaveformError) as error:
        print(f"toggle: {error}", file=sys.stderr)
        return 1
    path = BUILD / arguments.cell / arguments.corner / "toggle.json"
    replace_text(path, json.dumps(asdict(found), indent=1) + "\n")
    shown = "above the ceiling" if found.above else f"{found.rate / 1e9:.3f} GHz"
    print(f"toggle: {arguments.cell} at {arguments.corner}: {shown} ({found.source}), {found.runs} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
