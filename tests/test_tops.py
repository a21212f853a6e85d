# ----------------------------------------------------------------------------
# test_tops.py: ring rate records and the margin trim code
# ----------------------------------------------------------------------------

import pytest

from pexdiv import ring, tops
from pexdiv.ring import BenchError
from pexdiv.tops import Rates

CORNER = "typ_1p20V_25C"
RATES  = {(9, 31): 1.3e9,
          (7, 31): 1.65e9,
          (5, 31): 2.3e9,
          (3, 31): 3.7e9,
          (5, 22): 2.05e9}


def record(tmp_path, rates=None, margin_code=22, corner=CORNER):
    found = Rates(corner, dict(RATES if rates is None else rates), margin_code)
    return tops.write(found, tmp_path / f"{CORNER}.toml")


def without(key):
    return {pair: rate for pair, rate in RATES.items() if pair != key}


# ----------------------------------------------------------------------------
# Reading the record
# ----------------------------------------------------------------------------

def test_written_record_reads_back(tmp_path):
    found = tops.read(CORNER, record(tmp_path))
    assert found.rates == RATES
    assert found.margin_code == 22
    assert found.top == 1.3e9


def test_missing_record_fails(tmp_path):
    with pytest.raises(BenchError, match="no ring record .*make ring-tops"):
        tops.read(CORNER, tmp_path / f"{CORNER}.toml")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / f"{CORNER}.toml"
    path.write_text('corner = "typ_1p20V_25C\nmargin_code = 22\n')
    with pytest.raises(BenchError, match="unreadable"):
        tops.read(CORNER, path)


def test_record_of_another_corner_fails(tmp_path):
    with pytest.raises(BenchError, match="written for corner 'nokit_typ', not typ_1p20V_25C"):
        tops.read(CORNER, record(tmp_path, corner="nokit_typ"))


def test_record_of_another_ring_fails(monkeypatch, tmp_path):
    other = tmp_path / "ring_source.spice"
    other.write_text(ring.RING_SOURCE.read_text().replace("w=40u", "w=41u"))
    digest = tops.ring_digest(other)
    with monkeypatch.context() as patch:
        patch.setattr(tops, "ring_digest", lambda: digest)
        path = record(tmp_path)
    with pytest.raises(BenchError, match="another ring source"):
        tops.read(CORNER, path)


def test_a_comment_changes_no_ring_digest(tmp_path):
    other = tmp_path / "ring_source.spice"
    other.write_text("* one more line\n" + ring.RING_SOURCE.read_text())
    assert tops.ring_digest(other) == tops.ring_digest()


def test_record_without_the_three_stage_top_fails(tmp_path):
    with pytest.raises(BenchError, match="no rate for N=3, code 31"):
        tops.read(CORNER, record(tmp_path, without((3, 31))))


def test_rate_given_twice_fails(tmp_path):
    path = record(tmp_path)
    path.write_text(path.read_text() + "\n[[rate]]\nstages = 7\ncode   = 31\nhz     = 1.7e9\n")
    with pytest.raises(BenchError, match="N=7, code 31 is given twice"):
        tops.read(CORNER, path)


@pytest.mark.parametrize("rate", [0.0, -1.65e9])
def test_non_positive_rate_fails(tmp_path, rate):
    with pytest.raises(BenchError, match="the rate of N=7, code 31 is"):
        tops.read(CORNER, record(tmp_path, {**RATES, (7, 31): rate}))


@pytest.mark.parametrize("code", [0, 32])
def test_margin_code_outside_the_trim_range_fails(tmp_path, code):
    with pytest.raises(BenchError, match=f"margin_code {code} is not a trim code from 1 to 31"):
        tops.read(CORNER, record(tmp_path, margin_code=code))


def test_margin_point_exactly_at_the_target_passes(tmp_path):
    rates = {**without((5, 22)), (5, 22): 1.95e9}
    assert tops.read(CORNER, record(tmp_path, rates)).hz(5, 22) == tops.MARGIN_TARGET * 1.3e9


def test_margin_point_just_under_the_target_fails(tmp_path):
    rates = {**without((5, 22)), (5, 22): 1.9499e9}
    with pytest.raises(BenchError, match="N=5 at code 22 runs under 1.5 times the 9-stage top"):
        tops.read(CORNER, record(tmp_path, rates))


# ----------------------------------------------------------------------------
# Margin trim code
# ----------------------------------------------------------------------------

def test_lowest_code_meets_the_floor_exactly(monkeypatch):
    rates = {code: 1e9 + code * 20e6 for code in range(32)}
    monkeypatch.setattr(ring, "frequency", lambda s, n, code, guess=None: rates[code])
    assert tops.lowest_code(None, 5, rates[17]) == 17
    assert tops.lowest_code(None, 5, rates[17] + 1) == 18
    assert tops.lowest_code(None, 5, rates[1]) == 1
    with pytest.raises(BenchError, match="stays under"):
        tops.lowest_code(None, 5, rates[31] + 1)
