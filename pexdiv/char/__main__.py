# ----------------------------------------------------------------------------
# __main__.py: characterise one cell at one corner
# ----------------------------------------------------------------------------

import argparse
import json
import sys

from pexdiv.char import corner as stage
from pexdiv.char.batch import CharError
from pexdiv.char.measure import MeasureError
from pexdiv.files import replace_text
from pexdiv.ngspice import CORNERS, SimulationError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pexdiv.char")
    parser.add_argument("step", choices=("limits", "tables"))
    parser.add_argument("cell")
    parser.add_argument("corner", choices=sorted(CORNERS))
    arguments = parser.parse_args(argv)
    try:
        if arguments.step == "limits":
            record = stage.limits(arguments.cell, arguments.corner)
        else:
            transition, worst = stage.max_transition(stage.read_limits(arguments.cell))
            record = stage.tables(arguments.cell, arguments.corner, transition)
            record["max_transition_corner"] = worst
    except (CharError, MeasureError, SimulationError) as error:
        print(f"char: {arguments.cell} {arguments.step} at {arguments.corner}: {error}", file=sys.stderr)
        return 1
    path = stage.BUILD / arguments.cell / arguments.corner / f"{arguments.step}.json"
    replace_text(path, json.dumps(record, indent=1) + "\n")
    print(f"char: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
