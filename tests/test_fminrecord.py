# ----------------------------------------------------------------------------
# test_fminrecord.py: written minimum rates, their digests and rows
# ----------------------------------------------------------------------------

import pytest

from pexdiv import fminrecord
from pexdiv.fminrecord import BELOW, RATE_TOLERANCE, Written
from pexdiv.ring import BenchError

CELL    = "pexdiv_tspc_div2_1"
CORNER  = "slow_1p08V_125C"
LOAD    = 20e-15
NETLIST = """* extracted pexdiv_tspc_div2_1
.subckt pexdiv_tspc_div2_1 CLK Q VDD VSS
M0 X CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u

M1 Q X VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
"""


def netlist(tmp_path, text=NETLIST, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def point(corner=CORNER, cload=LOAD, mc=None, fmin_hz=100e3, below_hz=None):
    below = BELOW * fmin_hz if below_hz is None else below_hz
    return Written(corner, cload, mc, fmin_hz, 1.2e-9, below, 1.5e-9)


def record(tmp_path, points, cell=CELL):
    return fminrecord.write(cell, points, netlist(tmp_path), "test run", path=tmp_path / f"{CELL}.toml")


def read(tmp_path, path, corner=CORNER, cload=LOAD, text=NETLIST):
    return fminrecord.read(CELL, corner, cload, netlist(tmp_path, text, "now.spice"), path=path)


# ----------------------------------------------------------------------------
# Netlist digest
# ----------------------------------------------------------------------------

def test_digest_leaves_out_comments_and_blank_lines(tmp_path):
    headed = "* The cells of bench signoff/pexdiv.toml\n\n" + NETLIST + "   \n"
    assert fminrecord.netlist_digest(netlist(tmp_path, headed, "headed.spice")) == \
           fminrecord.netlist_digest(netlist(tmp_path))


def test_digest_follows_a_device_line(tmp_path):
    wider = NETLIST.replace("w=0.3u", "w=0.4u")
    assert fminrecord.netlist_digest(netlist(tmp_path, wider, "wider.spice")) != \
           fminrecord.netlist_digest(netlist(tmp_path))


@pytest.mark.parametrize("text, message", [("* only a comment\n\n", "no netlist lines"),
                                           (None, "cannot read")])
def test_empty_or_missing_netlist_fails(tmp_path, text, message):
    path = tmp_path / "cell.spice" if text is None else netlist(tmp_path, text)
    with pytest.raises(BenchError, match=message):
        fminrecord.netlist_digest(path)


# ----------------------------------------------------------------------------
# Reading the record
# ----------------------------------------------------------------------------

def test_record_gives_the_point_of_its_corner_and_load(tmp_path):
    path = record(tmp_path, [point(), point(cload=0.0, fmin_hz=150e3),
                             point("fast_1p32V_125C", fmin_hz=70e3)])
    found = read(tmp_path, path)
    assert list(found) == [None]
    assert found[None].fmin_hz == 100e3 and found[None].below_hz == 80e3
    assert found[None].load_f == 1.2e-9 and found[None].below_load_f == 1.5e-9


def test_missing_record_fails(tmp_path):
    with pytest.raises(BenchError, match="no written minimum rate .*make fmin"):
        read(tmp_path, tmp_path / f"{CELL}.toml")


def test_garbled_record_fails(tmp_path):
    path = record(tmp_path, [point()])
    path.write_text(path.read_text().replace("[[point]]", "[[point]"))
    with pytest.raises(BenchError, match="unreadable"):
        read(tmp_path, path)


def test_record_of_another_cell_fails(tmp_path):
    with pytest.raises(BenchError, match=f"written for 'pexdiv_tspc_div2r_1', not {CELL}"):
        read(tmp_path, record(tmp_path, [point()], cell="pexdiv_tspc_div2r_1"))


def test_record_of_another_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="another layout"):
        read(tmp_path, record(tmp_path, [point()]), text=NETLIST.replace("w=0.3u", "w=0.4u"))


def test_record_of_another_ring_fails(monkeypatch, tmp_path):
    with monkeypatch.context() as patch:
        patch.setattr(fminrecord, "ring_digest", lambda: "0" * 64)
        path = record(tmp_path, [point()])
    with pytest.raises(BenchError, match="another ring source"):
        read(tmp_path, path)


@pytest.mark.parametrize("corner, cload", [(CORNER, 0.0), ("fast_1p32V_125C", LOAD)])
def test_record_without_the_corner_and_load_fails(tmp_path, corner, cload):
    with pytest.raises(BenchError, match="no minimum rate written for"):
        read(tmp_path, record(tmp_path, [point()]), corner, cload)


def test_point_written_twice_fails(tmp_path):
    with pytest.raises(BenchError, match="20 fF is written twice"):
        read(tmp_path, record(tmp_path, [point(), point(fmin_hz=110e3)]))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(BenchError, match="unknown corner 'nokit_typ'"):
        read(tmp_path, record(tmp_path, [point(), point("nokit_typ")]))


def test_unknown_mc_level_fails(tmp_path):
    with pytest.raises(BenchError, match="unknown MC level 2"):
        read(tmp_path, record(tmp_path, [point(mc=0), point(mc=2)]))


def test_non_positive_fmin_fails(tmp_path):
    with pytest.raises(BenchError, match="fmin_hz of slow_1p08V_125C is 0.0, not a positive number"):
        read(tmp_path, record(tmp_path, [point(fmin_hz=0.0, below_hz=80e3)]))


# ----------------------------------------------------------------------------
# Rate under fmin
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [1 + RATE_TOLERANCE, 1 - RATE_TOLERANCE, 1.0099, 0.9901])
def test_rate_under_fmin_within_the_tolerance_passes(tmp_path, ratio):
    below = BELOW * 100e3 * ratio
    assert read(tmp_path, record(tmp_path, [point(below_hz=below)]))[None].below_hz == pytest.approx(below)


@pytest.mark.parametrize("ratio", [1.0101, 0.9899])
def test_rate_under_fmin_just_past_the_tolerance_fails(tmp_path, ratio):
    with pytest.raises(BenchError, match="times fmin, not 0.8"):
        read(tmp_path, record(tmp_path, [point(below_hz=BELOW * 100e3 * ratio)]))


# ----------------------------------------------------------------------------
# Rows of the specification
# ----------------------------------------------------------------------------

LIMITS = """
[[corner]]
name = "typ_1p20V_25C"

[[corner]]
name = "slow_1p08V_125C"

[[spec]]
name    = "tspc_div2_1_retention"
figure  = "hold_tspc_div2_1.retention_us"
at      = {cload = ["5f"]}
corners = ["fast_1p32V_m40C"]

[[spec]]
name    = "tspc_div2_1_below_fmin"
figure  = "fmin_tspc_div2_1.below_fails"
at      = {cload = ["20f", "0f"]}
corners = ["slow_1p08V_125C", "fast_1p32V_125C"]

[[spec]]
name    = "tspc_div2r_1_below_fmin"
figure  = "fmin_tspc_div2r_1.below_fails"
at      = {cload = "10f"}
corners = ["typ_1p20V_25C"]
"""


def limits(tmp_path, text=LIMITS):
    path = tmp_path / "pexdiv.limits.toml"
    path.write_text(text)
    return path


def test_row_gives_every_corner_and_load(tmp_path):
    assert fminrecord.rows(CELL, limits(tmp_path)) == [("fast_1p32V_125C", "0f"), ("fast_1p32V_125C", "20f"),
                                                       ("slow_1p08V_125C", "0f"), ("slow_1p08V_125C", "20f")]


def test_row_of_another_cell_is_left_out(tmp_path):
    assert all(load != "10f" for _, load in fminrecord.rows(CELL, limits(tmp_path)))


def test_row_with_a_single_load_is_taken(tmp_path):
    assert fminrecord.rows("pexdiv_tspc_div2r_1", limits(tmp_path)) == [("typ_1p20V_25C", "10f")]


@pytest.mark.parametrize("text", [None, "[[spec]\nfigure = 1\n"])
def test_unreadable_limits_fail(tmp_path, text):
    path = tmp_path / "pexdiv.limits.toml" if text is None else limits(tmp_path, text)
    with pytest.raises(BenchError, match="cannot read"):
        fminrecord.rows(CELL, path)
