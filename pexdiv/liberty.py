# ----------------------------------------------------------------------------
# liberty.py: Liberty view of each corner from characterisation
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

from pexdiv.char.corner import BUILD
from pexdiv.files import replace_text
from pexdiv.ngspice import CORNERS
from pexdiv.rules import ROOT

# Cells whose state sits on a floating node with the clock stopped
DYNAMIC = {"pexdiv_tspc_div2_1"}

# Toggle cells: an ff whose next state is its inverted state
FUNCTION = {"pexdiv_tspc_div2_1": "toggle"}

PROCESS = {"tt": 1.0, "ss": 1.0, "ff": 1.0}


class LibertyError(Exception):
    pass


def ns(seconds):
    return f"{seconds * 1e9:.6g}"


def pf(farads):
    return f"{farads * 1e12:.6g}"


def pj(joules):
    return f"{joules * 1e12:.6g}"


def pw(watts):
    return f"{watts * 1e12:.6g}"


def quoted(values, unit):
    return '"' + ", ".join(unit(value) for value in values) + '"'


def table(kind, template, index, values, unit, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{"]
    for number, axis in enumerate(index, 1):
        lines.append(f"{pad}  index_{number} ({axis});")
    rows = values if isinstance(values[0], list) else [values]
    body = f", \\\n{pad}    ".join(quoted(row, unit) for row in rows)
    lines += [f"{pad}  values ( \\", f"{pad}    {body} \\", f"{pad}  );", f"{pad}}}"]
    return lines


def read_record(cell, corner):
    path = BUILD / cell / corner / "tables.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LibertyError(f"cannot read {path}: {error}") from None
    if not isinstance(record, dict):
        raise LibertyError(f"{path} holds no record")
    for key in ("slews", "loads", "tables", "max_transition", "max_capacitance", "min_period",
                "min_pulse_width_high", "min_pulse_width_low", "pulse_slews", "leakage",
                "rise_capacitance", "fall_capacitance", "clock_fall_power"):
        if key not in record:
            raise LibertyError(f"{path} has no {key}")
    if record.get("corner") != corner or record.get("cell") != cell:
        raise LibertyError(f"{path} describes {record.get('cell')} at {record.get('corner')}")
    shape = (len(record["slews"]), len(record["loads"]))
    for name, rows in record["tables"].items():
        if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
            raise LibertyError(f"{path}: table {name} does not match its {shape[0]} by {shape[1]} index")
    if len(record["clock_fall_power"]) != shape[0]:
        raise LibertyError(f"{path}: clock_fall_power does not match the slew index")
    if not record["leakage"]:
        raise LibertyError(f"{path} gives no leakage state")
    return record


def cell_area(cell):
    path = ROOT / "lef" / f"{cell}.lef"
    try:
        match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    if not match:
        raise LibertyError(f"{path} gives no SIZE")
    return float(match[1]) * float(match[2])


# ----------------------------------------------------------------------------
# Cell groups
# ----------------------------------------------------------------------------

def toggle_cell(cell, record):
    slews, loads, tables = record["slews"], record["loads"], record["tables"]
    index = [quoted(slews, ns), quoted(loads, pf)]
    pulse_index = [quoted(record["pulse_slews"], ns)]
    slew_index = [quoted(slews, ns)]
    leakage = record["leakage"]
    lines = [f"  cell ({cell}) {{",
             f"    area : {cell_area(cell):.4f};",
             f"    cell_leakage_power : {pw(sum(leakage.values()) / len(leakage))};"]
    if cell in DYNAMIC:
        lines.append("    dont_use : true;")
    for when, watts in leakage.items():
        lines += ["    leakage_power () {", f"      value : {pw(watts)};", f'      when : "{when}";', "    }"]
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", '      voltage_name : "VDD";', "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", '      voltage_name : "VSS";', "    }",
              "    ff (IQ, IQN) {", '      clocked_on : "CLK";', '      next_state : "IQN";', "    }",
              "    pin (CLK) {",
              "      clock : true;",
              '      direction : "input";',
              '      related_ground_pin : "VSS";',
              '      related_power_pin : "VDD";',
              f"      capacitance : {pf((record['rise_capacitance'] + record['fall_capacitance']) / 2)};",
              f"      rise_capacitance : {pf(record['rise_capacitance'])};",
              f"      fall_capacitance : {pf(record['fall_capacitance'])};",
              f"      max_transition : {ns(record['max_transition'])};",
              f"      min_period : {ns(record['min_period'])};",
              "      timing () {",
              '        related_pin : "CLK";',
              "        timing_type : min_pulse_width;",
              *table("rise_constraint", "width_template", pulse_index, record["min_pulse_width_high"], ns, 8),
              *table("fall_constraint", "width_template", pulse_index, record["min_pulse_width_low"], ns, 8),
              "      }",
              "      internal_power () {",
              '        related_pg_pin : "VDD";',
              "        rise_power (scalar) {", '          values ("0");', "        }",
              *table("fall_power", "clock_power_template", slew_index, record["clock_fall_power"], pj, 8),
              "      }",
              "    }",
              "    pin (Q) {",
              '      direction : "output";',
              '      function : "IQ";',
              '      related_ground_pin : "VSS";',
              '      related_power_pin : "VDD";',
              f"      max_capacitance : {pf(record['max_capacitance'])};",
              "      timing () {",
              '        related_pin : "CLK";',
              "        timing_sense : non_unate;",
              "        timing_type : rising_edge;",
              *table("cell_rise", "delay_template", index, tables["delay_rise"], ns, 8),
              *table("rise_transition", "delay_template", index, tables["slew_rise"], ns, 8),
              *table("cell_fall", "delay_template", index, tables["delay_fall"], ns, 8),
              *table("fall_transition", "delay_template", index, tables["slew_fall"], ns, 8),
              "      }",
              "      internal_power () {",
              '        related_pin : "CLK";',
              '        related_pg_pin : "VDD";',
              *table("rise_power", "power_template", index, tables["power_rise"], pj, 8),
              *table("fall_power", "power_template", index, tables["power_fall"], pj, 8),
              "      }",
              "    }",
              "  }"]
    return lines


# ----------------------------------------------------------------------------
# Reading tables back
# ----------------------------------------------------------------------------

def braced(text, start, where):
    depth = 0
    for at in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return text[start + 1:at]
    raise LibertyError(f"{where}: a group is not closed")


def named_group(text, kind, name, where):
    found = list(re.finditer(rf"\b{kind}\s*\(\s*{re.escape(name)}\s*\)\s*{{", text))
    if not found:
        raise LibertyError(f"{where} has no {kind} ({name})")
    if len(found) > 1:
        raise LibertyError(f"{where} holds {kind} ({name}) {len(found)} times, not once")
    try:
        return braced(text, found[0].end() - 1, where)
    except LibertyError:
        raise LibertyError(f"{where}: {kind} ({name}) is not closed") from None


def groups(text, kind, where):
    # The bodies of the unnamed groups of one kind, such as timing ()
    for match in re.finditer(rf"\b{kind}\s*\(\s*\)\s*{{", text):
        yield braced(text, match.end() - 1, where)


def attribute(text, name, where):
    found = re.findall(rf"^\s*{name}\s*:\s*(\S+?)\s*;", text, re.M)
    if len(found) != 1:
        raise LibertyError(f"{where} gives {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise LibertyError(f"{where}: {name} is '{found[0]}', no number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {name} is '{found[0]}', no number")
    return value


def numbers(text, where):
    try:
        values = [float(value) for value in text.split(",")]
    except ValueError:
        raise LibertyError(f"{where} holds a value that is no number: '{text.strip()}'") from None
    if not all(map(math.isfinite, values)):
        raise LibertyError(f"{where} holds a value that is not finite: '{text.strip()}'")
    return values


def lookup(body, kind, where):
    # (axes, rows) of the one table of this kind in a group body
    found = list(re.finditer(rf"\b{kind}\s*\([^)]*\)\s*{{", body))
    if len(found) != 1:
        raise LibertyError(f"{where} holds {len(found)} {kind} tables, not one")
    table = braced(body, found[0].end() - 1, where)
    axes = [numbers(text, f"{where}: {kind}") for text in re.findall(r'index_\d\s*\(\s*"([^"]*)"\s*\)', table)]
    values = re.search(r"values\s*\((.*?)\)\s*;", table, re.S)
    if not axes or not values:
        raise LibertyError(f"{where}: {kind} has no index or no values")
    rows = [numbers(row, f"{where}: {kind}") for row in re.findall(r'"([^"]*)"', values[1])]
    if len(axes) == 1:
        rows = [[value] for value in rows[0]] if len(rows) == 1 else rows
    shape = (len(axes[0]), len(axes[1]) if len(axes) > 1 else 1)
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise LibertyError(f"{where}: {kind} values do not fill its index")
    return axes, rows


def interpolate(axes, rows, point):
    # Linear along each axis, and linear past the ends, as STA reads a table
    def weights(axis, value):
        if len(axis) == 1:
            return [(0, 1.0)]
        at = max(0, min(len(axis) - 2, sum(1 for mark in axis[1:-1] if mark <= value)))
        share = (value - axis[at]) / (axis[at + 1] - axis[at])
        return [(at, 1 - share), (at + 1, share)]
    if len(point) != len(axes):
        raise LibertyError(f"a point of {len(point)} values for a table of {len(axes)} axes")
    second = weights(axes[1], point[1]) if len(axes) > 1 else [(0, 1.0)]
    return sum(first_share * second_share * rows[row][column]
               for row, first_share in weights(axes[0], point[0])
               for column, second_share in second)


def cycle_energy(path, cell, slew, load, vdd):
    # Energy a clock cycle of a toggle cell: one rising edge, which moves Q
    # up or down in turn, and one falling edge. The supply charges the load
    # on the rising Q, which Liberty leaves out of rise_power.
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read {path}: {error}") from None
    where = f"{path} {cell}"
    body = named_group(text, "cell", cell, path)
    output = named_group(body, "pin", "Q", where)
    clock = named_group(body, "pin", "CLK", where)
    power = re.search(r"\binternal_power\s*\(\s*\)\s*{", output)
    clock_power = re.search(r"\binternal_power\s*\(\s*\)\s*{", clock)
    if not power or not clock_power:
        raise LibertyError(f"{where}: Q or CLK has no internal_power")
    output_power = braced(output, power.end() - 1, where)
    clock_power = braced(clock, clock_power.end() - 1, where)
    point = (slew * 1e9, load * 1e12)
    rise = interpolate(*lookup(output_power, "rise_power", where), point) * 1e-12
    fall = interpolate(*lookup(output_power, "fall_power", where), point) * 1e-12
    falling_clock = interpolate(*lookup(clock_power, "fall_power", where), point[:1]) * 1e-12
    return (rise + load * vdd ** 2 + fall) / 2 + falling_clock


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def library(corner, cells):
    if corner not in CORNERS:
        raise LibertyError(f"unknown corner {corner}")
    if not cells:
        raise LibertyError("no cells to write")
    values = CORNERS[corner]
    name = f"pexdiv_{corner}"
    records = {cell: read_record(cell, corner) for cell in cells}
    unknown = [cell for cell in cells if cell not in FUNCTION]
    if unknown:
        raise LibertyError(f"no function known for {', '.join(unknown)}")
    lines = [f"/* {name}.lib: Pexdiv cells at {corner} */",
             "/* Generated by pexdiv/liberty.py from ngspice runs of pexdiv/char on the */",
             "/* netlists of `signoff extract`; edit the characteriser, not this file.  */",
             "",
             f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  time_unit : \"1ns\";",
             "  voltage_unit : \"1V\";",
             "  current_unit : \"1uA\";",
             "  capacitive_load_unit (1, pf);",
             "  leakage_power_unit : \"1pW\";",
             "  pulling_resistance_unit : \"1kohm\";",
             "  input_threshold_pct_rise : 50;",
             "  input_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;",
             "  slew_lower_threshold_pct_rise : 20;",
             "  slew_lower_threshold_pct_fall : 20;",
             "  slew_upper_threshold_pct_rise : 80;",
             "  slew_upper_threshold_pct_fall : 80;",
             "  slew_derate_from_library : 1;",
             "  default_max_transition : 0.5;",
             f"  nom_process : {PROCESS[values['models'][-2:]]};",
             f"  nom_temperature : {values['temp']};",
             f"  nom_voltage : {values['vdd']};",
             f"  voltage_map (VDD, {values['vdd']});",
             "  voltage_map (VSS, 0);",
             f"  operating_conditions ({corner}) {{",
             f"    process : {PROCESS[values['models'][-2:]]};",
             f"    temperature : {values['temp']};",
             f"    voltage : {values['vdd']};",
             "  }",
             f"  default_operating_conditions : {corner};",
             "  lu_table_template (delay_template) {",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             "  }",
             "  power_lut_template (power_template) {",
             "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             "  }",
             "  power_lut_template (clock_power_template) {",
             "    variable_1 : input_transition_time;",
             "  }",
             "  lu_table_template (width_template) {",
             "    variable_1 : constrained_pin_transition;",
             "  }"]
    for cell in cells:
        lines += toggle_cell(cell, records[cell])
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.liberty")
    parser.add_argument("corner")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", type=Path)
    arguments = parser.parse_args(argv)
    try:
        text = library(arguments.corner, arguments.cells)
    except LibertyError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    out = arguments.out or ROOT / "build" / "lib" / f"pexdiv_{arguments.corner}.lib"
    replace_text(out, text)
    print(f"liberty: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
