# ----------------------------------------------------------------------------
# verilog.py: specify blocks from the typical Liberty
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from pexdiv.files import replace_text
from pexdiv.rules import ROOT

TYPICAL = ROOT / "lib" / "pexdiv_typ_1p20V_25C.lib"
MARK    = "// Path delays and clock limits: written by pexdiv/verilog.py"

# Path delays are the table entries at the middle of each index, a mid slew
# and a mid load, so simulation sees a typical edge.


class VerilogError(Exception):
    pass


def group(text, kind, name, where):
    match = re.search(rf"\b{kind}\s*\(\s*{re.escape(name)}\s*\)\s*{{", text)
    if not match:
        raise VerilogError(f"{where} has no {kind} ({name})")
    depth, start = 0, match.end() - 1
    for at in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return text[start + 1:at]
    raise VerilogError(f"{where}: {kind} ({name}) is not closed")


def timing_groups(text):
    for match in re.finditer(r"\btiming\s*\(\s*\)\s*{", text):
        depth = 0
        for at in range(match.end() - 1, len(text)):
            depth += {"{": 1, "}": -1}.get(text[at], 0)
            if depth == 0:
                yield text[match.end():at]
                break


def table_values(text, kind, where):
    match = re.search(rf"\b{kind}\s*\([^)]*\)\s*{{(.*?)}}", text, re.S)
    if not match:
        raise VerilogError(f"{where} has no {kind} table")
    body = re.search(r"values\s*\((.*?)\)\s*;", match[1], re.S)
    if not body:
        raise VerilogError(f"{where}: {kind} has no values")
    try:
        return [[float(value) for value in row.split(",")]
                for row in re.findall(r'"([^"]*)"', body[1])]
    except ValueError:
        raise VerilogError(f"{where}: {kind} holds a value that is no number") from None


def middle(rows):
    row = rows[len(rows) // 2]
    return row[len(row) // 2]


def attribute(text, name, where):
    match = re.search(rf"\b{name}\s*:\s*([-\d.eE+]+)\s*;", text)
    if not match:
        raise VerilogError(f"{where} has no {name}")
    return float(match[1])


def limits(cell, liberty=TYPICAL):
    try:
        text = Path(liberty).read_text()
    except OSError as error:
        raise VerilogError(f"cannot read {liberty}: {error.strerror}") from None
    where = f"{liberty} cell {cell}"
    body = group(text, "cell", cell, liberty)
    clock = group(body, "pin", "CLK", where)
    output = group(body, "pin", "Q", where)
    widths = [body for body in timing_groups(clock)
              if re.search(r"timing_type\s*:\s*min_pulse_width\s*;", body)]
    if len(widths) != 1:
        raise VerilogError(f"{where}: CLK has {len(widths)} min_pulse_width groups, not one")
    return {"rise": middle(table_values(output, "cell_rise", where)),
            "fall": middle(table_values(output, "cell_fall", where)),
            "high": table_values(widths[0], "rise_constraint", where)[0][0],
            "low": table_values(widths[0], "fall_constraint", where)[0][0],
            "period": attribute(clock, "min_period", where)}


def specify(values):
    return [f"\t{MARK}",
            "\t// from the typical Liberty; regenerate, do not edit",
            "\tspecify",
            f"\t\t(CLK => Q) = ({values['rise']:.3f}, {values['fall']:.3f});",
            f"\t\t$width(posedge CLK, {values['high']:.3f});",
            f"\t\t$width(negedge CLK, {values['low']:.3f});",
            f"\t\t$period(posedge CLK, {values['period']:.3f});",
            "\tendspecify"]


def rewrite(text, values, where):
    lines = text.splitlines()
    if MARK.strip() in (line.strip() for line in lines):
        start = next(n for n, line in enumerate(lines) if line.strip() == MARK.strip())
        end = next((n for n in range(start, len(lines)) if lines[n].strip() == "endspecify"), None)
        if end is None:
            raise VerilogError(f"{where}: the written specify block has no endspecify")
        lines[start:end + 1] = specify(values)
    else:
        ends = [n for n, line in enumerate(lines) if line.strip() == "endmodule"]
        if len(ends) != 1:
            raise VerilogError(f"{where} holds {len(ends)} endmodule lines, not one")
        lines[ends[0]:ends[0]] = specify(values) + [""]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.verilog")
    parser.add_argument("cell")
    parser.add_argument("--liberty", type=Path, default=TYPICAL)
    parser.add_argument("--out", type=Path)
    arguments = parser.parse_args(argv)
    source = ROOT / "verilog" / f"{arguments.cell}.v"
    try:
        text = rewrite(source.read_text(), limits(arguments.cell, arguments.liberty), source)
    except OSError as error:
        print(f"verilog: cannot read {source}: {error.strerror}", file=sys.stderr)
        return 1
    except VerilogError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    out = arguments.out or ROOT / "build" / "verilog" / f"{arguments.cell}.v"
    replace_text(out, text)
    print(f"verilog: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
