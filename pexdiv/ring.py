# ----------------------------------------------------------------------------
# ring.py: decks clocked by the TDC ring source
# ----------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from pexdiv import waves
from pexdiv.ngspice import CORNERS, SimulationError, corner_lines, run_raw
from pexdiv.rules import ROOT
from pexdiv.spice import SchematicError, read_schematic

RING_SOURCE = ROOT / "bench" / "ring_source.spice"
STAGES      = 9
TOP_CODE    = 31
MIDDLE_CODE = 16
BOTTOM_CODE = 1
CODE_BITS   = 5
STEP        = 10e-12    # largest step while the ring is measured
SWITCH      = 10e-12    # edge of the bench's control sources
START       = 1e-9      # the start clamp lets go of the ring
CLOCK_LOAD  = 5e-15     # CLK load of the ring bench, about one cell's CLK pin
SUFFIX      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# Nets of the cell's ports in a bench; RESET_B is tied inactive and a D
# flip-flop is wired as a toggle
PORT_NETS = {"CLK": "clk", "CLK_N": "clk_n", "Q": "q", "Q_N": "q_n", "MC": "mc", "D": "q_n",
             "RESET_B": "vdd_cell", "VDD": "vdd_cell", "VSS": "0"}
OUTPUTS   = ("Q", "Q_N")


class BenchError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"\s*([0-9.]+(?:e-?[0-9]+)?)\s*([fpnum]?)f?\s*", str(text).lower())
    if not match:
        raise BenchError(f"unreadable capacitance '{text}'")
    try:
        return float(match[1]) * SUFFIX[match[2]]
    except ValueError:
        raise BenchError(f"unreadable capacitance '{text}'") from None


# ----------------------------------------------------------------------------
# Where a bench runs
# ----------------------------------------------------------------------------
# Under `signoff run` the corner, header, netlist and folder come from the
# environment; outside it they come from the command line and the kit.

@dataclass
class Setting:
    corner:  str
    vdd:     float
    header:  list
    folder:  Path
    cell:    str = None
    netlist: Path = None
    cload:   float = 0.0
    ports:   list = field(default_factory=list)

    def outputs(self):
        return [port for port in self.ports if port in OUTPUTS]


def cell_ports(cell):
    try:
        return read_schematic(cell, ROOT / "schematic" / f"{cell}.spice").ports
    except SchematicError as error:
        raise BenchError(str(error)) from None


def from_environment(cell=None, needs_load=False):
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not header.is_file():
        raise BenchError(f"no header {header}")
    setting = Setting(corner=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                      header=header.read_text().splitlines(), folder=Path(os.environ["SIGNOFF_DIR"]))
    if cell:
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist or not Path(netlist).is_file():
            raise BenchError(f"no netlist for {cell} (SIGNOFF_NETLIST is '{netlist or ''}')")
        setting.cell, setting.netlist, setting.ports = cell, Path(netlist), cell_ports(cell)
    if needs_load:
        if "SIGNOFF_CLOAD" not in os.environ:
            raise BenchError("the row gives no cload (SIGNOFF_CLOAD unset)")
        setting.cload = farads(os.environ["SIGNOFF_CLOAD"])
    return setting


def standalone(kind, corner, cell=None, netlist=None, cload=None):
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner}")
    load = farads(cload) if cload is not None else 0.0
    name = f"{corner}_{load * 1e15:g}fF" if cell else corner
    setting = Setting(corner=corner, vdd=CORNERS[corner]["vdd"], header=corner_lines(corner),
                      folder=ROOT / "build" / "bench" / kind / (cell or "ring") / name, cload=load)
    if cell:
        path = Path(netlist) if netlist else ROOT / "build" / "extracted" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"no netlist {path}; run `make extracted` first")
        setting.cell, setting.netlist, setting.ports = cell, path, cell_ports(cell)
    return setting


# ----------------------------------------------------------------------------
# Control sources
# ----------------------------------------------------------------------------

def code_bits(code):
    if not 0 <= code < 2 ** CODE_BITS:
        raise BenchError(f"trim code {code} is outside 0 to {2 ** CODE_BITS - 1}")
    return [(code >> bit) & 1 for bit in range(CODE_BITS)]


def pwl(name, node, schedule, vdd):
    # schedule: (time, level) pairs, level 0 or 1, time increasing
    points = [(0.0, schedule[0][1])]
    for time, level in schedule[1:]:
        if time <= points[-1][0]:
            raise BenchError(f"{name}: control times must increase, {time} follows {points[-1][0]}")
        points += [(time, points[-1][1]), (time + SWITCH, level)]
    text = " ".join(f"{time:.12e} {level * vdd:.4f}" for time, level in points)
    return f"{name} {node} 0 PWL({text})"


def trim_sources(codes, vdd):
    lines = []
    for bit in range(CODE_BITS):
        schedule = [(time, 1 - code_bits(code)[bit]) for time, code in codes]
        lines.append(pwl(f"VTRIM{bit}", f"trim{bit}_n", schedule, vdd))
    return lines


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@dataclass
class Clocking:
    stages:  int = STAGES
    codes:   list = field(default_factory=lambda: [(0.0, TOP_CODE)])
    enable:  list = field(default_factory=lambda: [(0.0, 1)])
    high:    list = field(default_factory=lambda: [(0.0, 0)])
    start:   list = field(default_factory=lambda: [(0.0, 1), (START, 0)])
    load:    float = 0.0
    gated:   bool = False


def check_stages(stages):
    if stages not in (3, 5, 7, 9):
        raise BenchError(f"the ring has 3, 5, 7 or 9 stages, not {stages}")


def deck(setting, clocking, stop, vectors, title, largest=STEP, extra=()):
    check_stages(clocking.stages)
    if not clocking.gated and (len(clocking.enable) > 1 or len(clocking.high) > 1):
        raise BenchError(f"{title}: the clock is stopped, but the ring's gate is left out")
    vdd = setting.vdd
    lines = [f"* {title}", *setting.header,
             f".include {RING_SOURCE}",
             "VDDR vddr 0 {vdd}",
             *trim_sources(clocking.codes, vdd),
             pwl("VEN", "en", clocking.enable, vdd),
             pwl("VHI", "hi", clocking.high, vdd),
             pwl("VSTART", "start", clocking.start, vdd),
             f"XRING clk clk_n en hi start trim0_n trim1_n trim2_n trim3_n trim4_n vddr 0 ring_source "
             f"stages={clocking.stages} load={clocking.load:.6e} complement=0 "
             f"gated={int(clocking.gated)}"]
    if setting.cell:
        nets = []
        for port in setting.ports:
            if port not in PORT_NETS:
                raise BenchError(f"{setting.cell}: no bench net for port {port}")
            nets.append(PORT_NETS[port])
        lines += [f".include {setting.netlist}",
                  "VCELL vdd_cell 0 {vdd}",
                  f"XCELL {' '.join(nets)} {setting.cell}"]
        for port in setting.outputs():
            lines.append(f"CLOAD_{port} {PORT_NETS[port]} 0 {setting.cload:.6e}")
        if "MC" in setting.ports:
            lines.append("VMC mc 0 {vdd*mc}")
    else:
        lines.append(f"CCLK clk 0 {CLOCK_LOAD:.6e}")
    lines += [*extra,
              ".control",
              "set filetype=ascii",
              f"tran {STEP:.3e} {stop:.6e} 0 {largest:.3e}",
              f"write run.raw {' '.join(vectors)}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(text, folder):
    try:
        path = run_raw(text, folder)
        return waves.read_raw(path)
    except (SimulationError, waves.WaveformError) as error:
        raise BenchError(str(error)) from None


# ----------------------------------------------------------------------------
# Ring figures
# ----------------------------------------------------------------------------

def period(times, clock, vdd, skip=4, cycles=None):
    rises = waves.crossings(times, clock, vdd / 2)
    if len(rises) < skip + 3:
        raise BenchError(f"the clock rises {len(rises)} times, too few for a period")
    used = rises[skip:] if cycles is None else rises[skip:skip + cycles + 1]
    return (used[-1] - used[0]) / (len(used) - 1), used


def stage_delay(times, phases, ring_supply, start, end):
    # Td is the mean delay from one stage output's crossing of half the ring
    # supply to the next stage output's opposite crossing. Taken over whole
    # periods, the delays of one loop add up to half a period.
    count = len(phases)
    edges = [waves.edges(times, phase, ring_supply / 2) for phase in phases]
    delays = []
    for stage in range(count):
        after = edges[(stage + 1) % count]
        for time, rising in edges[stage]:
            if not start <= time < end:
                continue
            later = next((t for t, r in after if t > time and r != rising), None)
            if later is None:
                raise BenchError(f"stage {stage + 2} never answers the edge of stage {stage + 1} "
                                 f"at {time * 1e9:.3f} ns")
            delays.append(later - time)
    if len(delays) < 4 * count:
        raise BenchError(f"only {len(delays)} stage delays measured")
    return sum(delays) / len(delays)


def edge_spans(times, clock, vdd, start, end, rising):
    # 20 % to 80 % of the supply, or 80 % to 20 % for a falling edge
    first, second = (0.2, 0.8) if rising else (0.8, 0.2)
    begins = [t for t in waves.crossings(times, clock, first * vdd, rising) if start <= t <= end]
    ends = waves.crossings(times, clock, second * vdd, rising)
    spans = []
    for begin in begins:
        finish = next((t for t in ends if t > begin), None)
        if finish is not None:
            spans.append(finish - begin)
    return spans


def edge(times, clock, vdd, after, rising=True):
    spans = edge_spans(times, clock, vdd, after, times[-1], rising)[:8]
    if not spans:
        raise BenchError(f"no {'rising' if rising else 'falling'} edge on CLK")
    return sum(spans) / len(spans)


def slowest_edge(times, clock, vdd, start, end):
    return tuple(max(edge_spans(times, clock, vdd, start, end, rising), default=0.0)
                 for rising in (True, False))


def mean_between(times, values, start, end):
    # time-weighted, since the solver's steps are not equal
    if end <= start:
        raise BenchError("no span to average over")
    area = 0.0
    for index in range(1, len(times)):
        earlier, later = times[index - 1], times[index]
        low, high = max(earlier, start), min(later, end)
        if high <= low:
            continue
        at = [waves.value_at(times, values, moment) for moment in (low, high)]
        area += (at[0] + at[1]) / 2 * (high - low)
    return area / (end - start)


def ring_run(setting, stages, code, stop, title, phases=False):
    clocking = Clocking(stages=stages, codes=[(0.0, code)])
    vectors = ["v(clk)", "v(xring.vring)"]
    if phases:
        vectors += [f"v(xring.p{stage})" for stage in range(1, stages + 1)] + ["i(v.xring.vsense)"]
    folder = setting.folder / f"ring_n{stages}_code{code}"
    return simulate(deck(setting, clocking, stop, vectors, title), folder)


def frequency(setting, stages, code, cycles=8, guess=1e9):
    # A run long enough for the guessed rate is lengthened until it holds
    # the start-up and the counted cycles.
    stop = (8 + cycles) / (guess * STAGES / stages)
    for _ in range(3):
        data = ring_run(setting, stages, code, stop, f"ring N={stages} code {code} at {setting.corner}")
        rises = waves.crossings(data["time"], data["v(clk)"], setting.vdd / 2)
        if len(rises) >= 4 + cycles + 1:
            length, _ = period(data["time"], data["v(clk)"], setting.vdd, skip=4, cycles=cycles)
            return 1 / length
        stop *= 2
    raise BenchError(f"the ring at N={stages}, code {code} gives {len(rises)} clock edges "
                     f"in {stop / 2 * 1e9:.1f} ns")


def ring_figures(setting):
    figures = {"f_top_ghz":    frequency(setting, STAGES, TOP_CODE) / 1e9,
               "f_bottom_ghz": frequency(setting, STAGES, BOTTOM_CODE, guess=0.6e9) / 1e9}

    # period and stage delay over whole periods at the middle code
    data = ring_run(setting, STAGES, MIDDLE_CODE, 30e-9, f"ring at code {MIDDLE_CODE} at {setting.corner}",
                    phases=True)
    times = data["time"]
    length, used = period(times, data["v(clk)"], setting.vdd, skip=8)
    start, end = used[0], used[-1]
    supply = mean_between(times, data["v(xring.vring)"], start, end)
    phases = [data[f"v(xring.p{stage})"] for stage in range(1, STAGES + 1)]
    delay = stage_delay(times, phases, supply, start, end)
    current = mean_between(times, data["i(v.xring.vsense)"], start, end)
    figures.update(period_ns=length * 1e9, td_ps=delay * 1e12,
                   period_error_pct=abs(length - 2 * STAGES * delay) / length * 100,
                   ring_supply_v=supply, ring_current_ma=current * 1e3)

    data = ring_run(setting, STAGES, TOP_CODE, 12e-9, f"ring edge at code {TOP_CODE} at {setting.corner}")
    figures["edge_ps"] = edge(data["time"], data["v(clk)"], setting.vdd, after=4e-9) * 1e12
    return figures
