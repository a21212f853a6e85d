# ----------------------------------------------------------------------------
# spice.py: hand-written cell schematics read for layout and LEF
# ----------------------------------------------------------------------------

import hashlib
import re
from dataclasses import dataclass
from pathlib import Path

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
MODELS     = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SCALE      = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


class SchematicError(Exception):
    pass


def digest(path):
    # Comment and blank lines are left out, so a changed comment or a header
    # line that a tool adds keeps the digest
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SchematicError(f"cannot read {path}: {error.strerror}") from None
    kept = [line.strip() for line in lines if line.strip() and not line.lstrip().startswith("*")]
    if not kept:
        raise SchematicError(f"{path}: no netlist lines")
    return hashlib.sha256("\n".join(kept).encode()).hexdigest()


@dataclass
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    row:    str
    width:  float
    length: float


@dataclass
class Schematic:
    cell:    str
    ports:   list
    pininfo: dict
    devices: dict

    @property
    def nets(self):
        found = set(self.ports)
        for device in self.devices.values():
            found.update((device.drain, device.gate, device.source, device.bulk))
        return found


def microns(text, where):
    match = re.fullmatch(r"([0-9]+(?:\.[0-9]*)?(?:e-?[0-9]+)?)([unpm]?)", text.lower())
    if not match:
        raise SchematicError(f"{where}: unreadable size '{text}'")
    value = float(match[1])
    return round(value * SCALE[match[2]] if match[2] else value * 1e6, 6)


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_schematic(cell, path):
    path = Path(path)
    try:
        lines = joined_lines(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise SchematicError(f"{cell}: cannot read schematic {path}: {error}") from None

    # subcircuit and its pin directions
    heads = [n for n, line in enumerate(lines)
             if [w.lower() for w in line.split()[:2]] == [".subckt", cell.lower()]]
    if not heads:
        raise SchematicError(f"{cell}: schematic {path} has no .subckt {cell}")
    start = heads[0]
    ports = [w for w in lines[start].split()[2:] if "=" not in w]
    # the kit's CDL puts *.PININFO after .subckt, hand-written decks often before it
    neighbours = [lines[n] for n in (start - 1, start + 1) if 0 <= n < len(lines)]
    info = [line for line in neighbours if line.upper().startswith("*.PININFO")]
    if not info:
        raise SchematicError(f"{cell}: schematic {path} has no *.PININFO line next to .subckt {cell}")
    if len(info) > 1:
        raise SchematicError(f"{cell}: schematic {path} has *.PININFO both before and after .subckt")
    pininfo = {}
    for word in info[0].split()[1:]:
        match = re.fullmatch(r"([^:]+):([IOB])", word)
        if not match:
            raise SchematicError(f"{cell}: unreadable *.PININFO entry '{word}' in {path}")
        if match[1] in pininfo:
            raise SchematicError(f"{cell}: port {match[1]} appears twice in *.PININFO of {path}")
        pininfo[match[1]] = DIRECTIONS[match[2]]
    if sorted(pininfo) != sorted(ports):
        raise SchematicError(f"{cell}: *.PININFO of {path} does not list the ports {' '.join(ports)}")

    # devices
    devices = {}
    for number, line in enumerate(lines[start + 1:], start + 2):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower().startswith(".ends"):
            return Schematic(cell, ports, pininfo, devices)
        where = f"{path}:{number}"
        if words[0][0].upper() not in "XM" or len(words) < 6 or words[5] not in MODELS:
            raise SchematicError(f"{where}: not a sg13_lv MOS device: {line.strip()}")
        params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
        if "w" not in params or "l" not in params:
            raise SchematicError(f"{where}: device {words[0]} has no w or l")
        if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
            raise SchematicError(f"{where}: device {words[0]} has ng or m other than 1")
        name = words[0][1:] if words[0][0].upper() == "X" else words[0]
        if name in devices:
            raise SchematicError(f"{where}: device {name} appears twice")
        devices[name] = Device(name, words[1], words[2], words[3], words[4], MODELS[words[5]],
                               microns(params["w"], where), microns(params["l"], where))
    raise SchematicError(f"{cell}: schematic {path} has no .ends")
