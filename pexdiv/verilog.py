# ----------------------------------------------------------------------------
# verilog.py: specify blocks from the typical Liberty
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from pexdiv.files import replace_text
from pexdiv.liberty import LibertyError, attribute, groups, lookup, named_group
from pexdiv.rules import ROOT

TYPICAL = ROOT / "lib" / "pexdiv_typ_1p20V_25C.lib"
MARK    = "// Path delays and clock limits: written by pexdiv/verilog.py"

# Path delays are the table entries at the middle of each index, a mid slew
# and a mid load, so simulation sees a typical edge.


class VerilogError(Exception):
    pass


def middle(rows):
    row = rows[len(rows) // 2]
    return row[len(row) // 2]


def limits(cell, liberty=TYPICAL):
    try:
        text = Path(liberty).read_text()
    except OSError as error:
        raise VerilogError(f"cannot read {liberty}: {error.strerror}") from None
    where = f"{liberty} cell {cell}"
    try:
        body = named_group(text, "cell", cell, liberty)
        clock = named_group(body, "pin", "CLK", where)
        output = named_group(body, "pin", "Q", where)
        widths = [group for group in groups(clock, "timing", where)
                  if re.search(r"timing_type\s*:\s*min_pulse_width\s*;", group)]
        if len(widths) != 1:
            raise VerilogError(f"{where}: CLK has {len(widths)} min_pulse_width groups, not one")
        return {"rise": middle(lookup(output, "cell_rise", where)[1]),
                "fall": middle(lookup(output, "cell_fall", where)[1]),
                "high": lookup(widths[0], "rise_constraint", where)[1][0][0],
                "low": lookup(widths[0], "fall_constraint", where)[1][0][0],
                "period": attribute(clock, "min_period", where)}
    except LibertyError as error:
        raise VerilogError(str(error)) from None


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
