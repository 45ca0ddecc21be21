# ==============================================================================
# test_post.py  Tests of the command-line posts
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aloholdr import post
from test_measure import ERRORS, STARTUP, settle_case, sine_case, staircase_case, startup_case, write


ROOT = Path(__file__).resolve().parents[1]

NAMES_WITHOUT_COMMON = tuple(name for name in STARTUP if name != "vocm")
NAMES_WITHOUT_INIT   = tuple(name for name in STARTUP if name != "init")


@pytest.fixture(autouse=True)
def clean_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


def figures(text):
    """name = number lines; any other line fails the test."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name and " " not in name, f"stray line on stdout: {line!r}"
        found[name] = float(value)
    return found


# ------------------------------------------------------------------------------
# Modes
# ------------------------------------------------------------------------------

def test_function(tmp_path, capsys):
    data, _ = staircase_case(ERRORS)
    path = write(tmp_path / "wave.txt", data)
    assert post.main(["function", "--data", str(path), "--table", str(tmp_path / "t.txt")]) == 0
    out = capsys.readouterr().out
    assert "samples = 10\n" in out
    assert figures(out)["error_mv"] == pytest.approx(3.1 + 496.9 * np.exp(-22 / 3), abs=1e-4)
    assert len((tmp_path / "t.txt").read_text().splitlines()) == 11


def test_function_too_few_samples(tmp_path, capsys):
    data, _ = staircase_case(ERRORS)
    path = write(tmp_path / "wave.txt", data)
    assert post.main(["function", "--data", str(path), "--min-samples", "11"]) == 2
    assert capsys.readouterr().out == ""


def test_function_tt(tmp_path, capsys):
    path = write(tmp_path / "wave.txt", sine_case(0.3e-9, error=-1e-3))
    assert post.main(["function_tt", "--data", str(path), "--table", str(tmp_path / "t.txt")]) == 0
    found = figures(capsys.readouterr().out)
    assert set(found) == {"error_mv", "aperture_delay_ns"}
    assert found["error_mv"] == pytest.approx(1.0, abs=0.05)
    assert found["aperture_delay_ns"] == pytest.approx(0.3, abs=0.02)


def test_settle(tmp_path, capsys):
    path = write(tmp_path / "wave.txt", settle_case([(0.5, -1.2e-3), (-0.5, 0.4e-3)]))
    assert post.main(["settle", "--data", str(path), "--table", str(tmp_path / "t.txt")]) == 0
    found = figures(capsys.readouterr().out)
    assert found["error_mv"] == pytest.approx(1.2, abs=2e-3)
    assert found["error_rise_mv"] == pytest.approx(-1.2, abs=2e-3)
    assert found["error_fall_mv"] == pytest.approx(0.4, abs=2e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_startup_worst_of_files(tmp_path, capsys, order):
    cases = [startup_case({175: 5e-3, 225: 0.0}, commons={175: -21e-3}),
             startup_case({175: -2e-3, 275: 3e-3, 325: 0.0}, release=60e-9, commons={175: 35e-3})]
    times = [225 + 22 - 52, 325 + 22 - 60]
    errors = [5.0, -2.0]
    commons = [-21.0, 35.0]
    paths = [write(tmp_path / f"wave_{k + 1}.txt", cases[index], STARTUP) for k, index in enumerate(order)]
    arguments = ["startup", "--table", str(tmp_path / "t.txt")]
    for path in paths:
        arguments += ["--data", str(path)]
    assert post.main(arguments) == 0
    found = figures(capsys.readouterr().out)
    assert found["time_ns"] == pytest.approx(max(times), abs=1e-6)
    assert found["first_error_mv"] == pytest.approx(5.0, abs=1e-6)
    assert found["first_common_mv"] == pytest.approx(35.0, abs=1e-6)
    assert found["drift_mv"] == pytest.approx(0.0, abs=1e-6)
    for k, index in enumerate(order, start=1):
        assert found[f"time_ns_{k}"] == pytest.approx(times[index], abs=1e-6)
        assert found[f"first_error_mv_{k}"] == pytest.approx(errors[index], abs=1e-6)
        assert found[f"first_common_mv_{k}"] == pytest.approx(commons[index], abs=1e-6)


def test_startup_table_holds_the_common_mode(tmp_path, capsys):
    path = write(tmp_path / "wave_1.txt", startup_case({175: 0.0}, commons={175: 40e-3, 225: 20e-3}), STARTUP)
    assert post.main(["startup", "--data", str(path), "--table", str(tmp_path / "t.txt")]) == 0
    capsys.readouterr()
    lines = (tmp_path / "t.txt").read_text().splitlines()
    assert lines[0].split()[1:] == ["file", "since_init_ns", "held_mv", "from_steady_mv", "common_mv"]
    rows = {round(float(line.split()[2])): float(line.split()[5]) for line in lines[1:]}
    assert rows[25] == pytest.approx(40.0) and rows[75] == pytest.approx(20.0) and rows[125] == pytest.approx(12.0)


def test_startup_fails_when_one_file_fails(tmp_path, capsys):
    good = write(tmp_path / "wave_1.txt", startup_case({175: 0.0}), STARTUP)
    bad = startup_case({175: 0.0})
    bad["vout"] = bad["vout"] * 0.01
    bad = write(tmp_path / "wave_2.txt", bad, STARTUP)
    assert post.main(["startup", "--data", str(good), "--data", str(bad)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "init level" in captured.err


def test_startup_needs_the_common_mode_and_init(tmp_path, capsys):
    data = startup_case({175: 0.0})
    for names, missing in ((NAMES_WITHOUT_COMMON, "vocm"), (NAMES_WITHOUT_INIT, "init")):
        path = write(tmp_path / "wave_1.txt", data, names)
        assert post.main(["startup", "--data", str(path)]) == 2
        captured = capsys.readouterr()
        assert captured.out == "" and f"no column {missing}" in captured.err


# ------------------------------------------------------------------------------
# Data, supply and environment
# ------------------------------------------------------------------------------

def test_data_defaults_to_signoff_dir(tmp_path, capsys, monkeypatch):
    data, _ = staircase_case(ERRORS)
    write(tmp_path / "wave.txt", data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["function"]) == 0
    assert figures(capsys.readouterr().out)["samples"] == 10


def test_relative_data_inside_signoff_dir(tmp_path, capsys, monkeypatch):
    write(tmp_path / "wave_1.txt", startup_case({175: 0.0}), STARTUP)
    write(tmp_path / "wave_2.txt", startup_case({225: 0.0}), STARTUP)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup", "--data", "wave_1.txt", "--data", "wave_2.txt"]) == 0
    assert figures(capsys.readouterr().out)["time_ns"] == pytest.approx(225 + 22 - 52, abs=1e-6)


def test_no_data_and_no_signoff_dir_fails(capsys):
    assert post.main(["function"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_missing_and_garbled_data_fail(tmp_path, capsys, monkeypatch):
    assert post.main(["function", "--data", str(tmp_path / "none.txt")]) == 2
    (tmp_path / "wave.txt").write_text(" time clkpin pd vin\n 0 0 0 0\n 1e-9 1 0 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["settle"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err and "no column vout" in captured.err


def test_several_files_only_for_startup(tmp_path, capsys):
    data, _ = staircase_case(ERRORS)
    path = str(write(tmp_path / "wave.txt", data))
    assert post.main(["function", "--data", path, "--data", path]) == 2
    assert capsys.readouterr().out == ""


def test_supply_from_option_then_environment(tmp_path, capsys, monkeypatch):
    data, _ = staircase_case(ERRORS)
    path = str(write(tmp_path / "wave.txt", data))
    monkeypatch.setenv("SIGNOFF_VDD", "0.3")
    assert post.main(["function", "--data", path]) == 2
    assert "supply 0.3 V" in capsys.readouterr().err
    assert post.main(["function", "--data", path, "--vdd", "1.8"]) == 0
    capsys.readouterr()
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    assert post.main(["function", "--data", path]) == 2
    assert "SIGNOFF_VDD" in capsys.readouterr().err
    # a supply of 4 V puts the 50% level above the clock's top
    monkeypatch.setenv("SIGNOFF_VDD", "4.0")
    assert post.main(["function", "--data", path]) == 2
    assert "swing" in capsys.readouterr().err


def test_module_entry_prints_figures_only(tmp_path):
    data, _ = staircase_case(ERRORS)
    write(tmp_path / "wave.txt", data)
    run = subprocess.run([sys.executable, "-m", "aloholdr.post", "function"], cwd=ROOT, capture_output=True,
                         text=True, env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"})
    assert run.returncode == 0, run.stderr
    assert set(figures(run.stdout)) == {"error_mv", "samples"}
    run = subprocess.run([sys.executable, "-m", "aloholdr.post", "function"], cwd=ROOT, capture_output=True,
                         text=True, env={"PATH": "/usr/bin:/bin"})
    assert run.returncode != 0 and run.stdout == ""
