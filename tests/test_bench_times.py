# ==============================================================================
# test_bench_times.py  Tests of the bench time table
# ==============================================================================

import os

import pytest

from loader import load

bench_times = load("scripts/bench_times.py")


def run_folder(path, log, start, stop):
    """A run folder whose files span start to stop seconds."""
    path.mkdir(parents=True)
    first, last = path / "run.sp", path / log
    first.write_text("* deck\n")
    last.write_text("done\n")
    os.utime(first, (start, start))
    os.utime(last, (stop, stop))


# ------------------------------------------------------------------------------
# Known spans
# ------------------------------------------------------------------------------

def test_spans_grouped_by_bench(tmp_path):
    top = tmp_path / "aloholdr"
    run_folder(top / "spec" / "settle" / "tt", "run.log", 1000, 1060)
    run_folder(top / "spec" / "settle" / "slow", "run.log", 1000, 1180)
    run_folder(top / "spec" / "trim" / "tt_sample_1", "command.log", 2000, 2030)
    found = bench_times.bench_times([top])
    assert found == {"settle": (2, 240.0), "trim": (1, 30.0)}


def test_table_orders_by_time_in_both_orders(tmp_path):
    first = bench_times.table({"small": (1, 60.0), "large": (2, 180.0)})
    second = bench_times.table({"large": (2, 180.0), "small": (1, 60.0)})
    assert first == second
    lines = first.splitlines()
    assert lines[1].startswith("large") and lines[1].endswith("75.0%")
    assert lines[2].startswith("small") and lines[2].endswith("25.0%")
    assert lines[3].split()[1:3] == ["3", "4.0"]


def test_run_outside_spec_takes_first_folder(tmp_path):
    top = tmp_path / "aloholdr"
    run_folder(top / "faults" / "cascode_to_vss" / "gain", "run.log", 10, 40)
    assert bench_times.bench_times([top]) == {"faults": (1, 30.0)}


# ------------------------------------------------------------------------------
# Missing or empty input
# ------------------------------------------------------------------------------

def test_missing_folder_fails(tmp_path, capsys):
    assert bench_times.main([str(tmp_path / "none")]) == 1
    assert "no such folder" in capsys.readouterr().err


def test_folder_without_runs_fails(tmp_path, capsys):
    (tmp_path / "empty").mkdir()
    assert bench_times.main([str(tmp_path / "empty")]) == 1
    assert "no run.log" in capsys.readouterr().err


def test_run_with_one_file_fails(tmp_path):
    lone = tmp_path / "top" / "spec" / "noise" / "tt"
    lone.mkdir(parents=True)
    (lone / "run.log").write_text("x\n")
    with pytest.raises(bench_times.TimesError, match="fewer than two files"):
        bench_times.bench_times([tmp_path / "top"])
