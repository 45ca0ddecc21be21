# ==============================================================================
# test_spectrum_runner.py  Tests of the three-corner spectrum runner
# ==============================================================================

from pathlib import Path

import pytest

from loader import load

runner = load("scripts/spectrum.py", "spectrum_runner")


def log(tmp_path, skip=None, garble=None):
    """A bench log with every column's figure, one left out or garbled."""
    lines = ["samples = 64"]
    for number, (name, _, _) in enumerate(runner.COLUMNS):
        if name == skip:
            continue
        lines.append(f"{name} = {'6o.1' if name == garble else 60.0 + number}")
    path = tmp_path / "command.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_figures_of_a_log(tmp_path):
    found = runner.figures(log(tmp_path))
    assert found["transistor_sfdr_db"] == 60.0 and found["samples"] == 64.0
    lines = runner.table([("slow", found)])
    assert lines[0].split()[:3] == ["corner", "SFDR", "tr."]
    assert lines[1].split()[:3] == ["slow", "60.00", "61.00"]


@pytest.mark.parametrize("change", [{"skip": "model_sndr_db"}, {"garble": "cpu_minutes"}])
def test_bad_log_fails(tmp_path, change):
    with pytest.raises(runner.SpectrumError):
        runner.figures(log(tmp_path, **change))


def test_missing_log_fails(tmp_path):
    with pytest.raises(runner.SpectrumError):
        runner.figures(tmp_path / "none.log")


def test_waits_need_every_corner():
    assert runner.waits(["tt=6", "slow=16", "fast=6"]) == {"tt": 6, "slow": 16, "fast": 6}
    for settings in (["tt=6", "slow=16"], ["tt=6", "slow=16", "fast=x"], ["tt=6", "slow=16", "hot=6"]):
        with pytest.raises(runner.SpectrumError):
            runner.waits(settings)


def test_command_names_the_corner_and_wait():
    words = runner.command("slow", 64, 16, runner.ROOT / "build" / "spectrum")
    assert words[:6] == ["signoff", "sim", "spectrum/aloholdr_spectrum.toml", "spectrum", "--corner", "slow"]
    assert "wait=16" in words and "samples=64" in words
    assert words[-1] == str(Path("build/spectrum/slow"))
