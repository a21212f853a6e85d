# ----------------------------------------------------------------------------
# test_benchcost.py: bench run times from the sign-off folders
# ----------------------------------------------------------------------------

import os

import pytest

from pexdiv import benchcost
from pexdiv.benchcost import CostError


def bench_run(spec, bench, corner, seconds, start=1000.0):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    for name, moment in (("command.log.cmd", start), ("command.log", start + seconds)):
        (folder / name).write_text("")
        os.utime(folder / name, (moment, moment))
    return folder


def test_each_run_is_timed_and_summed_by_cell(tmp_path):
    bench_run(tmp_path, "toggle_tspc_div2_1", "typ_1p20V_25C_cload_20f", 90.0)
    bench_run(tmp_path, "hold_tspc_div2_1", "slow_1p08V_125C_cload_0f", 30.0)
    bench_run(tmp_path, "ring", "typ_1p20V_25C", 42.0)
    found = benchcost.runs(tmp_path)
    assert sorted(seconds for _, _, seconds in found) == pytest.approx([30.0, 42.0, 90.0])
    text = benchcost.report(found)
    assert "pexdiv_tspc_div2_1          2.0 core-minutes" in text
    assert "ring                        0.7 core-minutes" in text


@pytest.mark.parametrize("first, second", [(120.0, 301.0), (301.0, 120.0)])
def test_longest_run_is_named_in_either_order(tmp_path, first, second):
    bench_run(tmp_path, "fmin_tspc_div2_1", "fast_1p32V_125C_cload_0f", first)
    bench_run(tmp_path, "fmin_tspc_div2_1", "slow_1p08V_125C_cload_0f", second)
    slowest = "slow" if second > first else "fast"
    assert f"at {slowest}_" in benchcost.report(benchcost.runs(tmp_path)).splitlines()[-1]
    assert "301.0 s against 300 s" in benchcost.report(benchcost.runs(tmp_path))


def test_run_without_its_log_fails(tmp_path):
    folder = bench_run(tmp_path, "ring", "typ_1p20V_25C", 10.0)
    (folder / "command.log").unlink()
    with pytest.raises(CostError, match="without its command.log"):
        benchcost.runs(tmp_path)


def test_log_older_than_its_command_fails(tmp_path):
    bench_run(tmp_path, "ring", "typ_1p20V_25C", -1.0)
    with pytest.raises(CostError, match="older than its command"):
        benchcost.runs(tmp_path)


def test_missing_or_empty_spec_folder_fails(tmp_path):
    with pytest.raises(CostError, match="run `make signoff` first"):
        benchcost.runs(tmp_path / "spec")
    with pytest.raises(CostError, match="no bench runs"):
        benchcost.runs(tmp_path)


def test_main_fails_without_runs(tmp_path, capsys):
    assert benchcost.main(["--spec", str(tmp_path / "spec"), "--out", str(tmp_path / "cost.txt")]) == 1
    assert "benchcost:" in capsys.readouterr().err
