# ----------------------------------------------------------------------------
# ngspice.py: batch ngspice runs with the kit's models
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

CORNERS = {
    "typ_1p20V_25C":   {"models": "mos_tt", "vdd": 1.20, "temp": 25},
    "slow_1p08V_125C": {"models": "mos_ss", "vdd": 1.08, "temp": 125},
    "fast_1p32V_m40C": {"models": "mos_ff", "vdd": 1.32, "temp": -40},
    "fast_1p32V_125C": {"models": "mos_ff", "vdd": 1.32, "temp": 125},
}

# Retention and the minimum rate are specified at the hot corners
HOT_CORNERS = ("slow_1p08V_125C", "fast_1p32V_125C")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
FAILED = re.compile(r"^\.measure\s+\w+\s+([A-Za-z_][A-Za-z0-9_]*)\s.*\bfailed!?$", re.I)


class SimulationError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise SimulationError(f"no ngspice set-up under {kit}")
    return kit


def corner_lines(corner):
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner}")
    values = CORNERS[corner]
    return [f".lib cornerMOSlv.lib {values['models']}",
            f".param vdd={values['vdd']}",
            f".temp {values['temp']}"]


def read_figures(text, names, may_fail=()):
    figures = {}
    for line in text.splitlines():
        failed = FAILED.match(line.strip())
        if failed and failed[1] in names:
            if failed[1] not in may_fail:
                raise SimulationError(f"measurement {failed[1]} failed: '{line.strip()}'")
            figures[failed[1]] = None
            continue
        match = FIGURE.match(line.strip())
        if not match or match[1] not in names:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            if match[1] in may_fail and match[2] == "failed":
                figures[match[1]] = None
                continue
            raise SimulationError(f"measurement {match[1]} failed: '{line.strip()}'") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return figures


def execute(deck, folder):
    # One thread a run, so parallel make jobs share the cores evenly
    kit = kit_root()
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "deck.spice").write_text(deck)
    for stale in ("run.raw", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    environment.pop("SPICE_USERINIT_DIR", None)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout + "\n" + result.stderr


def run(deck, folder, names, may_fail=()):
    status, text = execute(deck, folder)
    if status != 0 or simulator_errors(text, names):
        raise SimulationError(f"ngspice failed in {folder}; see run.log")
    return read_figures(text, names, may_fail)


def run_raw(deck, folder):
    status, text = execute(deck, folder)
    raw = Path(folder) / "run.raw"
    if status != 0 or simulator_errors(text, ()) or not raw.is_file():
        raise SimulationError(f"ngspice failed in {folder}; see run.log")
    return raw


def simulator_errors(text, names):
    # A measurement that finds no crossing prints an error line of its own; it is
    # judged by read_figures as a failed figure, not as a failed simulation.
    return [line for line in text.splitlines()
            if line.startswith("Error") and
            not any(re.match(rf"Error: measure\s+{name}\s", line) for name in names)]
