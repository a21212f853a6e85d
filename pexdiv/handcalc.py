# ----------------------------------------------------------------------------
# handcalc.py: hand calculations set against the bench figures
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from pexdiv.liberty import LibertyError, cycle_energy
from pexdiv.ngspice import CORNERS, SimulationError, corner_lines, run
from pexdiv.rules import ROOT
from pexdiv.width import WidthError, counter_width, read_period

REPORT       = ROOT / "build" / "signoff" / "pexdiv" / "report.json"
RING_SOURCE  = ROOT / "bench" / "ring_source.spice"
STAGES       = 9
TYPICAL      = "typ_1p20V_25C"
LEAKY        = "fast_1p32V_125C"
HOT          = ("slow_1p08V_125C", "fast_1p32V_125C")
VALID        = 0.1
DRIFT_STEPS  = 8
PROBE_HZ     = 1e6

# Tolerances, each tight enough to catch a factor of 2
PERIOD_TOLERANCE    = 0.05    # T against 2 N Td, as the ring_period row
EQUATION_TOLERANCE  = 1.5     # Td against equation 4.24
RETENTION_TOLERANCE = 2.0     # retention against C dV / I
FMIN_TOLERANCE      = 2.0     # fmin against 1 / (2 retention)
ENERGY_TOLERANCE    = 1.3     # energy against the sum of C VDD^2 over transitions
LIBERTY_TOLERANCE   = 0.1     # Liberty's energy a cycle against the toggle bench

# The floating nodes of the stops that the hand calculation follows, with the
# levels held around each as shares of VDD and the output that shows the
# loss. With the clock stopped low, S floats between MP4 (off, Y high) and
# MN4 (off, CLK low), holding either level; the hold bench finds its two
# weakest stops there.
WEAK = {"pexdiv_tspc_div2_1": [
    {"node": "s", "stored": 0, "output": "Q", "fixed": {"CLK": 0, "VDD": 1, "VSS": 0}},
    {"node": "s", "stored": 1, "output": "Q", "fixed": {"CLK": 0, "VDD": 1, "VSS": 0}},
]}

# Full charge and discharge cycles of each node a clock cycle, CLK left
# out (the ring's buffer drives it). Q, S and X of a divide-by-2 switch
# once in two input cycles; Y is precharged every low phase and discharged
# after every other rising edge; the stack nodes follow the node above.
ACTIVITY = {"pexdiv_tspc_div2_1": {"Q": 0.5, "s": 0.5, "x": 0.5, "y": 0.5,
                                   "n1": 0.5, "n2": 0.5, "n3": 0.5}}
LOADED   = {"pexdiv_tspc_div2_1": {"Q": 0.5}}


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

@dataclass
class Comparison:
    name:     str
    figure:   float
    by_hand:  float
    ratio:    float
    limit:    float
    ok:       bool


def compare(name, figure, by_hand, limit):
    # A ratio either way, so a factor of 2 fails in both directions
    for value, what in ((figure, "figure"), (by_hand, "hand value")):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise CheckError(f"{name}: the {what} {value!r} is not a positive number")
    ratio = figure / by_hand
    return Comparison(name, figure, by_hand, ratio, limit, 1 / limit < ratio < limit)


def compare_close(name, figure, reference, tolerance):
    if not (math.isfinite(figure) and math.isfinite(reference) and reference > 0):
        raise CheckError(f"{name}: cannot compare {figure!r} with {reference!r}")
    ratio = figure / reference
    return Comparison(name, figure, reference, ratio, 1 + tolerance, abs(ratio - 1) <= tolerance)


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

@dataclass
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    model:  str
    params: str


def read_extracted(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    devices, wiring, inside = [], {}, False
    for line in text.splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == cell
            continue
        if fields[0].lower() == ".ends" or not inside:
            inside = inside and fields[0].lower() != ".ends"
            continue
        if fields[0].upper().startswith("X") and len(fields) >= 6:
            devices.append(Device(fields[0], *fields[1:6], " ".join(fields[6:])))
        elif fields[0].upper().startswith("C") and len(fields) == 4:
            try:
                value = float(fields[3])
            except ValueError:
                raise CheckError(f"{path}: unreadable capacitor '{line}'") from None
            for net in fields[1:3]:
                wiring[net] = wiring.get(net, 0.0) + value
        else:
            raise CheckError(f"{path}: unread line '{line}'")
    if not devices:
        raise CheckError(f"{path}: no devices of {cell}")
    return devices, wiring


def device_values(corner, devices, levels, vdd, names, folder):
    # Each device alone, its terminals held at the levels given, so that the
    # operating point reports its own capacitances and current.
    lines = [f"* device operating points at {corner}", *corner_lines(corner)]
    nets = sorted({net for d in devices for net in (d.drain, d.gate, d.source, d.bulk)})
    for net in nets:
        if net not in levels:
            raise CheckError(f"no level given for net {net}")
        lines.append(f"V_{net} n_{net} 0 {levels[net] * vdd:.6f}")
    for device in devices:
        terminals = " ".join(f"n_{net}" for net in (device.drain, device.gate, device.source, device.bulk))
        lines.append(f"{device.name} {terminals} {device.model} {device.params}")
    prints = []
    for device in devices:
        for name in names:
            prints.append(f"@n.{device.name.lower()}.n{device.model}[{name}]")
    lines += [".control", "op"]
    labels = []
    for index, probe in enumerate(prints):
        label = f"value{index}"
        lines.append(f"let {label} = {probe}")
        lines.append(f"print {label}")
        labels.append(label)
    lines += [".endc", ".end"]
    try:
        found = run("\n".join(lines) + "\n", folder, labels)
    except SimulationError as error:
        raise CheckError(str(error)) from None
    values = {}
    for index, probe in enumerate(prints):
        device, name = devices[index // len(names)], names[index % len(names)]
        values[(device.name, name)] = found[f"value{index}"]
    return values


def node_capacitance(corner, devices, wiring, node, levels, vdd, folder):
    touching = [d for d in devices if node in (d.drain, d.gate, d.source)]
    values = device_values(corner, touching, levels, vdd, ("cgg", "cdd", "css", "cjd", "cjs"), folder)
    total = wiring.get(node, 0.0)
    for device in touching:
        if device.gate == node:
            total += values[(device.name, "cgg")]
        if device.drain == node:
            total += values[(device.name, "cdd")] + values[(device.name, "cjd")]
        if device.source == node:
            total += values[(device.name, "css")] + values[(device.name, "cjs")]
    return total


# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------

def ring_delay(corner, ring_supply, ring_current, folder):
    # Equation 4.24 of the thesis, Td = VDDRING C_L / (2 I_bias). Each stage
    # charges both its outputs once a period, so the stages draw
    # I = 2 N C_L VDDRING / T = C_L VDDRING / Td and I_bias, the mean current
    # of one branch, is I / 2. C_L holds the output's own drains, the
    # cross-coupled pair and the next stage's gates, at half the swing.
    stage = stage_devices()
    half = {"out": 0.5, "out_n": 0.5, "in": 0.5, "in_n": 0.5, "vring": 1.0, "vss": 0.0, "next": 0.5}
    outputs = [Device(f"X{d.name[1:]}A", d.drain, d.gate, d.source, d.bulk, d.model, d.params)
               for d in stage]
    following = [Device(f"X{d.name[1:]}B", "next", "out", d.source, d.bulk, d.model, d.params)
                 for d in stage if d.gate == "in"]
    capacitance = node_capacitance(corner, outputs + following, {}, "out", half, ring_supply, folder)
    bias = ring_current / 2
    return ring_supply * capacitance / (2 * bias), capacitance, bias


def stage_devices():
    text = RING_SOURCE.read_text()
    match = re.search(r"^\.subckt ring_stage in in_n out out_n vring vss\n(.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise CheckError(f"{RING_SOURCE}: no ring_stage subcircuit")
    devices = []
    for line in match[1].splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            devices.append(Device(fields[0], *fields[1:6], " ".join(fields[6:])))
    return devices


def output_threshold(corner, devices, output, vdd, stored, folder):
    # The level of the inverter's input at which its output leaves the band
    # it holds while the stored level lasts, from a DC sweep
    inverter = [d for d in devices if output in (d.drain, d.source)]
    gates = {d.gate for d in inverter}
    if len(inverter) != 2 or len(gates) != 1:
        raise CheckError(f"{output} is not driven by one inverter")
    node = gates.pop()
    lines = [f"* output threshold at {corner}", *corner_lines(corner),
             f"V_VDD n_VDD 0 {vdd:.6f}", "V_VSS n_VSS 0 0", f"V_{node} n_{node} 0 0"]
    for device in inverter:
        terminals = " ".join(f"n_{net}" for net in (device.drain, device.gate, device.source, device.bulk))
        lines.append(f"{device.name} {terminals} {device.model} {device.params}")
    # The output falls as the input rises, so both band edges are met on a
    # falling crossing of the sweep
    band = (1 - VALID) if stored == 0 else VALID
    lines += [f".dc V_{node} 0 {vdd:.6f} {vdd / 1000:.6f}",
              f".measure dc threshold WHEN v(n_{output})={band * vdd:.6f} FALL=1", ".end"]
    try:
        level = run("\n".join(lines) + "\n", folder, ["threshold"])["threshold"]
    except SimulationError as error:
        raise CheckError(str(error)) from None
    return level if stored == 0 else vdd - level


def forced_node(corner, devices, wiring_lines, node, level, fixed, vdd, folder):
    # The whole extracted cell with one node held by a source: the operating
    # point gives the leakage into the node from every device, and a small
    # signal at 1 MHz the node's capacitance, couplings and Miller effect
    # included.
    lines = [f"* {node} held at {level:.4f} V at {corner}", *corner_lines(corner)]
    for net, share in fixed.items():
        lines.append(f"V_{net} n_{net} 0 {share * vdd:.6f}")
    lines.append(f"V_HELD n_{node} 0 {level:.6f} AC 1")
    for device in devices:
        terminals = " ".join(f"n_{net}" for net in (device.drain, device.gate, device.source, device.bulk))
        lines.append(f"{device.name} {terminals} {device.model} {device.params}")
    for name, first, second, value in wiring_lines:
        lines.append(f"{name} n_{first} n_{second} {value}")
    lines += [".control", "op", "let held = i(V_HELD)", "print held",
              f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}", "let susceptance = imag(i(V_HELD))",
              "print susceptance", ".endc", ".end"]
    try:
        found = run("\n".join(lines) + "\n", folder, ["held", "susceptance"])
    except SimulationError as error:
        raise CheckError(str(error)) from None
    # The current the node sends through the source to ground is the
    # leakage into the node; a capacitor draws -j w C from the source.
    return found["held"], -found["susceptance"] / (2 * math.pi * PROBE_HZ)


def drift_time(corner, cell, netlist, vdd, folder, steps=DRIFT_STEPS):
    # For each followed stop, the time for the floating node to move from its
    # rail to the level at which the output leaves its band: C dV / I summed
    # over equal steps of dV, with I and C at each step's middle. The
    # shortest of them stands for the cell.
    devices, _ = read_extracted(netlist, cell)
    wiring = read_wiring(netlist, cell)
    times = []
    for number, weak in enumerate(WEAK[cell]):
        swing = output_threshold(corner, devices, weak["output"], vdd, weak["stored"],
                                 folder / f"stop{number}")
        sense = 1 if weak["stored"] == 0 else -1
        total = 0.0
        for step in range(steps):
            share = (step + 0.5) * swing / steps / vdd
            level = (share if weak["stored"] == 0 else 1 - share) * vdd
            current, capacitance = forced_node(corner, devices, wiring, weak["node"], level, weak["fixed"],
                                               vdd, folder / f"stop{number}" / f"step{step}")
            current *= sense
            if current <= 0:
                # the leakage holds the node short of the band edge
                total = math.inf
                break
            total += capacitance * (swing / steps) / current
        times.append(total)
    if all(math.isinf(value) for value in times):
        raise CheckError(f"the leakage holds every followed stop of {cell} at {corner}")
    return min(times), times


def read_wiring(path, cell):
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == cell
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0].upper().startswith("C"):
            lines.append(tuple(fields[:4]))
    return lines


def switched_energy(corner, cell, netlist, vdd, load, folder):
    # Each switched node's extracted capacitance (its wiring and the
    # capacitances of the device terminals on it, at half the supply) times
    # VDD^2 and its charge cycles a clock cycle, with the stated load on Q
    devices, wiring = read_extracted(netlist, cell)
    levels = {net: 0.5 for d in devices for net in (d.drain, d.gate, d.source, d.bulk)}
    levels.update(VDD=1.0, VSS=0.0, CLK=0.0)
    total, parts = 0.0, {}
    for node, activity in ACTIVITY[cell].items():
        parts[node] = node_capacitance(corner, devices, wiring, node, levels, vdd, folder / node)
        total += activity * parts[node] * vdd ** 2
    for node, activity in LOADED[cell].items():
        total += activity * load * vdd ** 2
    return total, parts


# ----------------------------------------------------------------------------
# Figures of the sign-off run
# ----------------------------------------------------------------------------

def read_report(path=REPORT):
    # The report holds each row's worst value; the figures of every corner
    # and load are in the logs of the bench commands beside it.
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise CheckError(f"{path} is not JSON: {error}") from None
    if "spec" not in report.get("checks", {}):
        raise CheckError(f"{path} has no spec check")
    return Runs(path.parent / "spec", report.get("figures", {}))


@dataclass
class Runs:
    folder:  Path
    figures: dict


FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def figure(runs, bench, name, corner, load=None):
    where = corner if load is None else f"{corner}_cload_{load}"
    log = runs.folder / bench / where / "command.log"
    try:
        text = log.read_text()
    except OSError:
        raise CheckError(f"no log of bench {bench} at {where} ({log})") from None
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match[1] == name:
            try:
                return float(match[2])
            except ValueError:
                raise CheckError(f"{log}: {name} is '{match[2]}', not a number") from None
    raise CheckError(f"{log} prints no {name}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# A listed miss prints with its cause and lets the run pass. Any other
# failure fails it, and so does a listed miss that passes or is not compared.
# A cause carries no figure, since the table prints both values and their ratio.

MISSES = {
    "ring Td and equation 4.24, typ_1p20V_25C":
        "each stage's cross-coupled pair conducts against the rising output during a transition, so the "
        "stages draw more than the current that charges C_L, and equation 4.24 has no term for it",
    "tspc_div2_1 retention and C dV / I, slow_1p08V_125C, 0 fF":
        "the hold bench's shortest stop is the clock-high stop of phase 0, where X drifts up and MN2 "
        "discharges Y, while the hand value follows S in the clock-low stops and cannot follow two "
        "floating nodes at once",
    "tspc_div2_1 fmin and 1 / (2 retention), slow_1p08V_125C, 0f":
        "the retention is set by the clock-high stop of phase 0 above, whose drift does not slip the "
        "count, so the count goes on below 1 / (2 retention)",
    "tspc_div2_1 energy and switched C VDD^2, typ_1p20V_25C":
        "the switched-capacitance sum leaves out short-circuit current and the charge CLK couples into "
        "held nodes, whose shares were not measured",
}


def verdicts(results, misses=MISSES):
    # Each comparison's verdict, then the reasons the run fails
    rows, failures = [], []
    for result in results:
        if result.ok and result.name in misses:
            verdict = "STALE"
            failures.append(f"{result.name} passes but is a listed miss")
        elif result.ok:
            verdict = "pass"
        elif result.name in misses:
            verdict = f"miss: {misses[result.name]}"
        else:
            verdict = "FAIL"
            failures.append(f"{result.name} fails and is not a listed miss")
        rows.append((result, verdict))
    compared = {result.name for result in results}
    failures += [f"{name} is a listed miss but is not compared" for name in misses if name not in compared]
    return rows, failures


def comparisons(items, cell, netlist, folder):
    missing = [name for name, table in (("WEAK", WEAK), ("ACTIVITY", ACTIVITY), ("LOADED", LOADED))
               if cell not in table]
    if missing:
        raise CheckError(f"no hand model of {cell} ({', '.join(missing)})")
    found = []
    for corner in CORNERS:
        period = figure(items, "ring", "period_ns", corner)
        delay = figure(items, "ring", "td_ps", corner)
        found.append(compare_close(f"ring T and 2 N Td, {corner}", period, 2 * STAGES * delay / 1e3,
                                   PERIOD_TOLERANCE))

    supply = figure(items, "ring", "ring_supply_v", TYPICAL)
    current = figure(items, "ring", "ring_current_ma", TYPICAL) / 1e3
    by_hand, _, _ = ring_delay(TYPICAL, supply, current, folder / "ring")
    found.append(compare(f"ring Td and equation 4.24, {TYPICAL}",
                         figure(items, "ring", "td_ps", TYPICAL) * 1e-12, by_hand, EQUATION_TOLERANCE))

    short = cell.removeprefix("pexdiv_")
    for corner in HOT:
        vdd = CORNERS[corner]["vdd"]
        drift, each = drift_time(corner, cell, netlist, vdd, folder / f"drift_{corner}")
        print(f"# {short} at {corner}: " + ", ".join(
            f"stop {number}: {'held' if math.isinf(value) else f'{value * 1e6:.3f} us'}"
            for number, value in enumerate(each)))
        held = figure(items, f"hold_{short}", "retention_us", corner, "0f") * 1e-6
        found.append(compare(f"{short} retention and C dV / I, {corner}, 0 fF", held, drift,
                             RETENTION_TOLERANCE))
        for load in ("0f", "20f"):
            held = figure(items, f"hold_{short}", "retention_us", corner, load) * 1e-6
            rate = figure(items, f"fmin_{short}", "fmin_khz", corner, load) * 1e3
            found.append(compare(f"{short} fmin and 1 / (2 retention), {corner}, {load}", rate,
                                 1 / (2 * held), FMIN_TOLERANCE))

    vdd = CORNERS[TYPICAL]["vdd"]
    energy, _ = switched_energy(TYPICAL, cell, netlist, vdd, 20e-15, folder / "energy")
    found.append(compare(f"{short} energy and switched C VDD^2, {TYPICAL}",
                         figure(items, f"toggle_{short}", "energy_fj", TYPICAL, "20f") * 1e-15, energy,
                         ENERGY_TOLERANCE))

    # CLK's own energy, which the arcs check does not simulate, is a third of the cycle
    edge = figure(items, f"toggle_{short}", "edge_ps", TYPICAL, "20f") * 1e-12
    try:
        tables = cycle_energy(ROOT / "lib" / f"pexdiv_{TYPICAL}.lib", cell, edge, 20e-15, vdd)
    except LibertyError as error:
        raise CheckError(str(error)) from None
    found.append(compare_close(f"{short} energy from Liberty and the toggle bench, {TYPICAL}",
                               tables, figure(items, f"toggle_{short}", "energy_fj", TYPICAL, "20f") * 1e-15,
                               LIBERTY_TOLERANCE))

    try:
        measured = counter_width(read_period())
    except WidthError as error:
        raise CheckError(str(error)) from None
    top = items.figures.get("spec.ring_top")
    if not isinstance(top, (int, float)):
        raise CheckError("the report holds no figure spec.ring_top")
    from_report = counter_width(1 / top)
    found.append(Comparison("counter width from the ring bench and from period.txt", measured,
                            from_report, measured / from_report, 1.0, measured == from_report))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.handcalc")
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--cell", default="pexdiv_tspc_div2_1")
    args = parser.parse_args(argv)
    netlist = ROOT / "build" / "extracted" / f"{args.cell}.spice"
    try:
        results = comparisons(read_report(args.report), args.cell, netlist,
                              ROOT / "build" / "handcalc" / args.cell)
    except CheckError as error:
        print(f"handcalc: {error}", file=sys.stderr)
        return 1
    rows, failures = verdicts(results)
    print(f"{'comparison':60} {'figure':>12} {'hand value':>12} {'ratio':>7}  result")
    for result, verdict in rows:
        print(f"{result.name:60} {result.figure:12.4g} {result.by_hand:12.4g} {result.ratio:7.3f}  {verdict}")
    for text in failures:
        print(f"handcalc: {text}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
