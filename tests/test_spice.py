# ----------------------------------------------------------------------------
# test_spice.py: the schematic reader on good and broken netlists
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from pexdiv.spice import SchematicError, read_schematic

ROOT      = Path(__file__).resolve().parent.parent
CASES     = Path(__file__).resolve().parent / "cases" / "spice"
CELL      = "pexdiv_tspc_div2_1"
SCHEMATIC = ROOT / "schematic" / f"{CELL}.spice"
INVERTER  = (CASES / "case_inv.spice").read_text()

# subcircuit head with *.PININFO before, after, or one line away
HEAD          = "*.PININFO A:I Y:O VDD:B VSS:B\n.subckt case_inv A Y VDD VSS\n"
AFTER         = ".subckt case_inv A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
ABOVE_BY_TWO  = "*.PININFO A:I Y:O VDD:B VSS:B\n\n.subckt case_inv A Y VDD VSS\n"
BELOW_BY_TWO  = ".subckt case_inv A Y VDD VSS\n* inverter\n*.PININFO A:I Y:O VDD:B VSS:B\n"


def read(tmp_path, text, cell="case_inv"):
    path = tmp_path / f"{cell}.spice"
    path.write_text(text)
    return read_schematic(cell, path)


def refused(tmp_path, text, message, cell="case_inv"):
    with pytest.raises(SchematicError, match=message) as error:
        read(tmp_path, text, cell)
    assert "\n" not in str(error.value)


# ----------------------------------------------------------------------------
# Committed schematic
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def divider():
    return read_schematic(CELL, SCHEMATIC)


def test_ports_and_directions(divider):
    assert divider.cell == CELL
    assert divider.ports == ["CLK", "Q", "VDD", "VSS"]
    assert divider.pininfo == {"CLK": "INPUT", "Q": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


def test_eleven_devices_with_their_nets(divider):
    terminals = {name: (d.drain, d.gate, d.source, d.bulk, d.row) for name, d in divider.devices.items()}
    assert terminals == {
        "MP1": ("N1", "S",   "VDD", "VDD", "p"),
        "MP2": ("X",  "CLK", "N1",  "VDD", "p"),
        "MN1": ("X",  "S",   "VSS", "VSS", "n"),
        "MP3": ("Y",  "CLK", "VDD", "VDD", "p"),
        "MN3": ("Y",  "CLK", "N2",  "VSS", "n"),
        "MN2": ("N2", "X",   "VSS", "VSS", "n"),
        "MP4": ("S",  "Y",   "VDD", "VDD", "p"),
        "MN4": ("S",  "CLK", "N3",  "VSS", "n"),
        "MN5": ("N3", "Y",   "VSS", "VSS", "n"),
        "MP5": ("Q",  "S",   "VDD", "VDD", "p"),
        "MN6": ("Q",  "S",   "VSS", "VSS", "n"),
    }
    assert divider.nets == {"CLK", "Q", "VDD", "VSS", "S", "X", "Y", "N1", "N2", "N3"}


def test_widths_and_lengths(divider):
    for device in divider.devices.values():
        assert device.width == pytest.approx(0.73 if device.row == "n" else 1.01), device.name
        assert device.length == pytest.approx(0.22 if device.name in ("MP3", "MP4") else 0.13), device.name


# ----------------------------------------------------------------------------
# Accepted forms
# ----------------------------------------------------------------------------

def test_case_inverter(tmp_path):
    schematic = read(tmp_path, INVERTER)
    assert schematic.ports == ["A", "Y", "VDD", "VSS"]
    assert sorted(schematic.devices) == ["MN1", "MP1"]
    assert schematic.devices["MN1"].width == 0.73
    assert schematic.devices["MP1"].width == 1.01


def test_continuation_lines(tmp_path):
    schematic = read(tmp_path, (CASES / "case_inv_continued.spice").read_text())
    assert schematic.ports == ["A", "Y", "VDD", "VSS"]
    assert schematic.pininfo == {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    nmos, pmos = schematic.devices["MN1"], schematic.devices["MP1"]
    assert (nmos.width, nmos.length) == (0.73, 0.13)
    assert (pmos.width, pmos.length) == (1.01, 0.13)


@pytest.mark.parametrize("size, width", [
    ("0.73u",    0.73),
    ("0.73U",    0.73),
    ("730n",     0.73),
    ("730.00n",  0.73),
    ("730000p",  0.73),
    ("0.00073m", 0.73),
    ("7.3e-7",   0.73),
    ("0.73e-6",  0.73),
    ("1.5e-6",   1.5),
    ("1.005u",   1.005),
])
def test_sizes_in_any_unit(tmp_path, size, width):
    schematic = read(tmp_path, INVERTER.replace("w=0.73u", f"w={size}"))
    assert schematic.devices["MN1"].width == width


@pytest.mark.parametrize("order", ["before", "after"])
def test_other_subcircuit_keeps_its_own_pininfo(tmp_path, order):
    other = "*.PININFO B:O\n.subckt case_other B\nXMN9 B B B B sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    text = other + INVERTER if order == "before" else INVERTER + other
    schematic = read(tmp_path, text)
    assert schematic.pininfo == {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    assert sorted(schematic.devices) == ["MN1", "MP1"]


def test_lines_after_ends_are_ignored(tmp_path):
    schematic = read(tmp_path, INVERTER + "R1 A Y 1k\n")
    assert sorted(schematic.devices) == ["MN1", "MP1"]


def test_pininfo_after_subckt(tmp_path):
    assert HEAD in INVERTER
    schematic = read(tmp_path, INVERTER.replace(HEAD, AFTER))
    assert schematic.pininfo == {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    assert sorted(schematic.devices) == ["MN1", "MP1"]


# ----------------------------------------------------------------------------
# Broken schematics
# ----------------------------------------------------------------------------

FAULTS = {
    "pininfo both before and after the subcircuit": (
        INVERTER.replace(".subckt case_inv A Y VDD VSS",
                         ".subckt case_inv A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B", 1),
        r"\*\.PININFO both before and after \.subckt"),
    "no subcircuit of the cell": (
        INVERTER.replace(".subckt case_inv", ".subckt case_other"),
        r"case_inv: schematic .*case_inv\.spice has no \.subckt case_inv"),
    "no ends": (
        INVERTER.replace(".ends case_inv\n", ""), r"case_inv: schematic .* has no \.ends"),
    "pininfo entry of unknown direction": (
        INVERTER.replace("A:I", "A:X"), r"case_inv: unreadable \*\.PININFO entry 'A:X'"),
    "pininfo entry without direction": (
        INVERTER.replace("A:I", "A"), r"case_inv: unreadable \*\.PININFO entry 'A'"),
    "pininfo short of a port": (
        INVERTER.replace(" VSS:B", ""),
        r"case_inv: \*\.PININFO of .* does not list the ports A Y VDD VSS"),
    "pininfo with a port too many": (
        INVERTER.replace("VSS:B", "VSS:B B:I"), r"case_inv: \*\.PININFO of .* does not list the ports"),
    "no pininfo": (
        INVERTER.replace("*.PININFO A:I Y:O VDD:B VSS:B\n", ""),
        r"case_inv: schematic .* has no \*\.PININFO line next to \.subckt case_inv"),
    "pininfo two lines above the subcircuit": (
        INVERTER.replace(HEAD, ABOVE_BY_TWO), r"has no \*\.PININFO line next to \.subckt case_inv"),
    "pininfo two lines below the subcircuit": (
        INVERTER.replace(HEAD, BELOW_BY_TWO), r"has no \*\.PININFO line next to \.subckt case_inv"),
    "port twice in pininfo": (
        INVERTER.replace("VSS:B", "VSS:B A:O"), r"case_inv: port A appears twice in \*\.PININFO"),
    "port twice after the subcircuit": (
        INVERTER.replace(HEAD, AFTER).replace("Y:O", "A:O"), r"case_inv: port A appears twice"),
    "device of another model": (
        INVERTER.replace("sg13_lv_nmos", "sg13_hv_nmos"), r"case_inv\.spice:7: not a sg13_lv MOS device: XMN1"),
    "resistor": (
        INVERTER.replace("XMN1 Y A VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1", "R1 Y VSS 1k"),
        r"case_inv\.spice:7: not a sg13_lv MOS device: R1 Y VSS 1k"),
    "device with three terminals": (
        INVERTER.replace("XMN1 Y A VSS VSS sg13_lv_nmos", "XMN1 Y A VSS sg13_lv_nmos"),
        r"case_inv\.spice:7: not a sg13_lv MOS device"),
    "device without w": (
        INVERTER.replace("w=0.73u ", ""), r"case_inv\.spice:7: device XMN1 has no w or l"),
    "device without l": (
        INVERTER.replace("l=0.13u ng=1 m=1\nXMP1", "ng=1 m=1\nXMP1"),
        r"case_inv\.spice:7: device XMN1 has no w or l"),
    "device with ng=2": (
        INVERTER.replace("ng=1 m=1\nXMP1", "ng=2 m=1\nXMP1"),
        r"case_inv\.spice:7: device XMN1 has ng or m other than 1"),
    "device with m=2": (
        INVERTER.replace("m=1\nXMP1", "m=2\nXMP1"), r"device XMN1 has ng or m other than 1"),
    "device named twice": (
        INVERTER.replace("XMP1", "XMN1"), r"case_inv\.spice:8: device MN1 appears twice"),
    "device named twice with and without X": (
        INVERTER.replace("XMP1", "MN1"), r"case_inv\.spice:8: device MN1 appears twice"),
    "unreadable size": (
        INVERTER.replace("w=0.73u", "w=wide"), r"case_inv\.spice:7: unreadable size 'wide'"),
    "size in an unknown unit": (
        INVERTER.replace("w=0.73u", "w=0.73x"), r"unreadable size '0\.73x'"),
}


@pytest.mark.parametrize("name", FAULTS)
def test_fault_is_refused(tmp_path, name):
    text, message = FAULTS[name]
    refused(tmp_path, text, message)


def test_size_with_two_points(tmp_path):
    refused(tmp_path, INVERTER.replace("w=0.73u", "w=0.7.3u"), r"unreadable size '0\.7\.3u'")


def test_missing_file(tmp_path):
    with pytest.raises(SchematicError, match=r"case_inv: cannot read schematic .*absent\.spice"):
        read_schematic("case_inv", tmp_path / "absent.spice")


def test_directory_instead_of_file(tmp_path):
    with pytest.raises(SchematicError, match=r"case_inv: cannot read schematic"):
        read_schematic("case_inv", tmp_path)


def test_binary_file(tmp_path):
    path = tmp_path / "case_inv.spice"
    path.write_bytes(b"\xff\xfe\x00\x01" * 64)
    with pytest.raises(SchematicError, match=r"case_inv: cannot read schematic .*case_inv\.spice"):
        read_schematic("case_inv", path)


def test_empty_file(tmp_path):
    refused(tmp_path, "", r"case_inv: schematic .* has no \.subckt case_inv")
