# ==============================================================================
# test_model_bench.py  Tests of the model command bench's stimulus and reads
# ==============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from aloholdr import characterise, model, model_bench
from aloholdr.model_bench import BenchError


ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD   = 1.8


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def deck_source(lines, name):
    """(time, volts) points of a PWL source in the stimulus lines."""
    line = next(line for line in lines if line.startswith(name + " "))
    words = re.search(r"pwl\((.*)\)", line)[1].split()
    return [(float(time.rstrip("n")) * 1e-9, float(volts)) for time, volts in zip(words[::2], words[1::2])]


def test_deck_and_model_get_the_same_inputs():
    lines = model_bench.stimulus_lines(VDD)
    inp, inn = model_bench.model_inputs()
    for name, points in (("vinp", inp), ("vinn", inn)):
        deck = deck_source(lines, name)
        assert [time for time, _ in deck] == pytest.approx([time for time, _ in points], abs=1e-15)
        assert [volts + model_bench.VCM for _, volts in deck] == pytest.approx([volts for _, volts in points],
                                                                                abs=1e-9)


def test_hold_edges_match_the_model_clock():
    clock = model.Clock(period_s=model_bench.PERIOD, delay_s=model_bench.CLOCK_DELAY, edge_s=model_bench.EDGE,
                        pd_release_s=model_bench.RELEASE)
    pulse = next(line for line in model_bench.stimulus_lines(VDD) if line.startswith("vclk "))
    assert "pulse(0 1.8000 10.0000n 0.2000n 0.2000n 24.8000n 50.0000n)" in pulse
    for cycle in model_bench.STEP_CYCLES:
        assert model_bench.hold_edge(cycle) == pytest.approx(clock.falling(cycle), abs=1e-15)
    # the steps are held after the first hold that follows init
    assert min(model_bench.STEP_CYCLES) > clock.init_fall_index()


def test_steps_go_up_then_down_by_full_scale():
    inp, inn = model_bench.model_inputs()
    held = [np.interp(model_bench.hold_edge(cycle), *zip(*inp)) - np.interp(model_bench.hold_edge(cycle), *zip(*inn))
            for cycle in model_bench.STEP_CYCLES]
    assert held == pytest.approx([0.5, -0.5], abs=1e-12)
    assert model_bench.reads() == pytest.approx([model_bench.hold_edge(cycle) + 22e-9
                                                 for cycle in model_bench.STEP_CYCLES], abs=1e-15)


# ------------------------------------------------------------------------------
# Macro reads on a written record
# ------------------------------------------------------------------------------

def macro_record(folder, shift=0.0, pd_at_read=False):
    """A model_steps.txt as the deck writes it, clk pin shifted by shift."""
    time = np.arange(0, model_bench.reads()[-1] + model_bench.RUN_PAST, 20e-12)
    phase = (time - model_bench.CLOCK_DELAY - shift) % model_bench.PERIOD
    ramp = model_bench.EDGE
    clock = np.interp(phase, [0, ramp, model_bench.PERIOD / 2, model_bench.PERIOD / 2 + ramp, model_bench.PERIOD],
                      [0, VDD, VDD, 0, 0])
    clock[time < model_bench.CLOCK_DELAY + shift] = 0
    pd = np.where(time < model_bench.RELEASE, VDD, 0.0)
    if pd_at_read:
        pd[time > model_bench.reads()[0] - 1e-9] = VDD
    opening = np.interp(phase - 0.4e-9, [0, ramp, model_bench.PERIOD / 2, model_bench.PERIOD / 2 + ramp,
                                         model_bench.PERIOD], [VDD, VDD, VDD, 0, 0])
    vout = np.where(time > model_bench.hold_edge(4), -0.4987, 0.4991)
    rows = [" time clkpin pd vout p1e"] + [f" {a:.6e} {b:.6e} {c:.6e} {d:.6e} {e:.6e}"
                                            for a, b, c, d, e in zip(time, clock, pd, vout, opening)]
    Path(folder, "model_steps.txt").write_text("\n".join(rows) + "\n")


@pytest.fixture
def setting(toy_setting):
    return toy_setting("model_steps.txt", VDD)


def test_macro_reads_and_aperture(setting):
    macro_record(setting.folder)
    held, delay, spread = model_bench.macro_steps(setting)
    assert held == pytest.approx([0.4991, -0.4987], abs=1e-12)
    assert delay == pytest.approx(0.4e-9, abs=2e-12)
    deck = (setting.folder / "model_steps.sp").read_text()
    assert "vinp     inp_src  vcm_src  pwl(" in deck and ".csparam steps_stop" in deck


def test_macro_clock_off_its_stimulus_fails(setting):
    macro_record(setting.folder, shift=1e-9)
    with pytest.raises(BenchError, match="no clk pin fall"):
        model_bench.macro_steps(setting)


def test_macro_pd_high_at_a_read_fails(setting):
    macro_record(setting.folder, pd_at_read=True)
    with pytest.raises(BenchError, match="pd high"):
        model_bench.macro_steps(setting)


def test_macro_record_missing_fails(setting):
    with pytest.raises(characterise.CharacteriseError, match="cannot read"):
        model_bench.macro_steps(setting)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_missing_environment_fails(monkeypatch, capsys):
    for name in model_bench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "environment lacks SIGNOFF_HEADER" in capsys.readouterr().err


def test_arguments_are_refused(capsys):
    assert model_bench.main(["--fast"]) == 1
    assert "no arguments" in capsys.readouterr().err
