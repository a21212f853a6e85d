# ----------------------------------------------------------------------------
# batch.py: batched ngspice sessions of clocked trials
# ----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from pexdiv.char.measure import MeasureError, read_wrdata
from pexdiv.ngspice import CORNERS, SimulationError, corner_lines, execute, simulator_errors
from pexdiv.rules import ROOT
from pexdiv.spice import SchematicError, read_schematic

CONFIGURATION = ROOT / "signoff" / "pexdiv.toml"
DELAY         = 0.5e-9     # first clock edge
STEPS_A_RAMP  = 10         # largest step, as a share of the clock ramp
LARGEST_STEP  = 10e-12
OPTIONS       = ".options method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16"

# Ramps run between the slew thresholds (20 % and 80 %), so the full ramp of
# a source is its slew over 0.6, as a straight ramp in `signoff run` is.
RAMP_PER_SLEW = 1 / 0.6


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    name:    str
    netlist: Path
    ports:   tuple
    inputs:  tuple
    outputs: tuple
    start:   tuple          # (internal net, volts) at power-up
    ties:    tuple = ()     # (port, net) wired other than to its own net

    def net(self, port):
        return dict(self.ties).get(port, node(port))


@dataclass(frozen=True)
class Trial:
    ramp:         float                 # 0 to 100 % of each clock edge
    high:         float                 # flat top of each clock pulse
    period:       float
    load:         float                 # on every output
    cycles:       int                   # rising clock edges
    largest_step: float = LARGEST_STEP  # solver step, at most

    @property
    def stop(self):
        return DELAY + self.cycles * self.period

    @property
    def step(self):
        return min(self.largest_step, self.ramp / STEPS_A_RAMP)

    def check(self):
        if (self.ramp <= 0 or self.high < 0 or self.load < 0 or self.cycles < 1
                or self.largest_step <= 0):
            raise CharError(f"trial out of range: {self}")
        if self.high + 2 * self.ramp > self.period * (1 + 1e-9):
            raise CharError(f"clock pulse of {self.high + 2 * self.ramp:.4g} s does not fit "
                            f"a period of {self.period:.4g} s")


def symmetric(slew, period, load, cycles):
    # At two full ramps a period the flat top is zero, give or take rounding
    ramp = slew * RAMP_PER_SLEW
    high = period / 2 - ramp
    return Trial(ramp, 0.0 if abs(high) < 1e-9 * period else high, period, load, cycles)


def high_pulse(slew, width, long, load, cycles):
    # Width at the input threshold is the flat top plus one ramp
    ramp = slew * RAMP_PER_SLEW
    return Trial(ramp, width - ramp, width + long, load, cycles)


def low_pulse(slew, width, long, load, cycles):
    ramp = slew * RAMP_PER_SLEW
    return Trial(ramp, long - ramp, long + width, load, cycles)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def start_nets(name, configuration=CONFIGURATION):
    try:
        entries = tomllib.loads(Path(configuration).read_text()).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read {configuration}: {error}") from None
    found = [entry.get("start", {}) for entry in entries if entry.get("name") == name]
    if len(found) > 1:
        raise CharError(f"{configuration} has {len(found)} [[cell]] entries for {name}")
    return tuple(sorted(found[0].items())) if found else ()


def load_cell(name, netlist=None, configuration=CONFIGURATION):
    path = Path(netlist) if netlist else ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.is_file():
        raise CharError(f"no netlist {path}; run `make extracted` first")
    try:
        schematic = read_schematic(name, ROOT / "schematic" / f"{name}.spice")
    except SchematicError as error:
        raise CharError(str(error)) from None
    inputs = tuple(port for port in schematic.ports if schematic.pininfo[port] == "INPUT")
    outputs = tuple(port for port in schematic.ports if schematic.pininfo[port] == "OUTPUT")
    if "CLK" not in inputs or not outputs:
        raise CharError(f"{name} has no CLK input or no output")
    return Cell(name, path, tuple(schematic.ports), inputs, outputs,
                start_nets(name, configuration))


def node(port):
    return {"VDD": "vdd", "VSS": "0"}.get(port, port.lower())


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# One session loads the models once. Each trial sets the clock and load by
# alterparam, resets and writes its waveforms to its own file.

def deck(cell, corner, trials, title, header=None):
    if corner not in CORNERS:
        raise CharError(f"unknown corner {corner}")
    if not trials:
        raise CharError("no trials to run")
    for trial in trials:
        trial.check()
    supply = CORNERS[corner]["vdd"]
    columns = " ".join(["v(clk)"] + [f"v({node(port)})" for port in cell.outputs]
                       + ["i(vsupply)", "i(vclock)"])
    first = trials[0]
    lines = [f"* {cell.name} {title} at {corner}",
             *(header if header is not None else corner_lines(corner)),
             f".param ramp={first.ramp:.6g} high={first.high:.6g} period={first.period:.6g} "
             f"load={first.load:.6g}",
             f".include {cell.netlist}",
             "VSUPPLY vdd 0 {vdd}",
             f"VCLOCK clk 0 PULSE(0 {{vdd}} {DELAY:.6g} {{ramp}} {{ramp}} {{high}} {{period}})",
             f"XDUT {' '.join(cell.net(port) for port in cell.ports)} {cell.name}",
             *(f"CLOAD_{port} {node(port)} 0 {{load}}" for port in cell.outputs),
             *(f".ic v(xdut.{net.lower()})={supply if volts == 'vdd' else volts}"
               for net, volts in cell.start),
             OPTIONS,
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]
    for number, trial in enumerate(trials):
        step = trial.step
        lines += [f"alterparam ramp={trial.ramp:.6g}",
                  f"alterparam high={trial.high:.6g}",
                  f"alterparam period={trial.period:.6g}",
                  f"alterparam load={trial.load:.6g}",
                  "reset",
                  f"tran {step / 10:.4g} {trial.stop:.6g} 0 {step:.4g}",
                  f"wrdata trial{number}.txt {columns}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(cell, corner, trials, folder, title, header=None):
    folder = Path(folder)
    for stale in folder.glob("trial*.txt"):
        stale.unlink()
    status, text = execute(deck(cell, corner, trials, title, header), folder)
    if status != 0 or simulator_errors(text, ()):
        raise SimulationError(f"ngspice failed in {folder}; see run.log")
    names = ["time", "v(clk)", *(f"v({node(port)})" for port in cell.outputs),
             "i(vsupply)", "i(vclock)"]
    results = []
    for number, trial in enumerate(trials):
        try:
            columns = read_wrdata(folder / f"trial{number}.txt", names)
        except MeasureError as error:
            raise SimulationError(f"trial {number} in {folder}: {error}") from None
        if columns["time"][-1] < trial.stop * 0.9999:
            raise SimulationError(f"trial {number} in {folder} ends at {columns['time'][-1]:.4g} s, "
                                  f"short of {trial.stop:.4g} s")
        results.append(columns)
    return results
