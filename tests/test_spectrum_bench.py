# ==============================================================================
# test_spectrum_bench.py  Tests of the spectrum bench's stimulus and reads
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from aloholdr import characterise, model, spectrum, spectrum_bench
from aloholdr.model_bench import BenchError


ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
VDD     = 1.8
SAMPLES = 64
WAIT    = 2
STEP    = 0.1e-9           # record time step
OPENING = 0.3e-9           # clk pin fall to p1e fall in the record


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def source(lines, name):
    line = next(line for line in lines if line.startswith(name + " "))
    return [float(word) for word in re.search(r"sin\((.*)\)", line)[1].split()]


def test_deck_sine_is_the_models():
    lines = spectrum_bench.stimulus_lines(VDD, SAMPLES, WAIT)
    tone, frequency = spectrum_bench.tone_frequency(SAMPLES)
    assert tone == 31 and frequency == pytest.approx(9.6875e6, rel=1e-12)
    assert source(lines, "vinp") == [0.0, 0.25, frequency]
    assert source(lines, "vinn") == [0.0, -0.25, frequency]
    pulse = next(line for line in lines if line.startswith("vclk "))
    assert "pulse(0 1.8000 10.0000n 0.2000n 0.2000n 24.8000n 50.0000n)" in pulse


def test_reads_follow_the_wait_and_the_run_covers_them():
    clock = spectrum_bench.clock()
    first = clock.init_fall_index() + WAIT
    times = spectrum_bench.reads(SAMPLES, WAIT)
    assert len(times) == SAMPLES
    assert times[0] == pytest.approx(clock.falling(first) + 22e-9, abs=1e-15)
    assert times[-1] == pytest.approx(clock.falling(first + SAMPLES - 1) + 22e-9, abs=1e-15)
    assert times[0] == pytest.approx(135.1e-9 + WAIT * 50e-9 + 22e-9, abs=1e-15)
    stop = next(line for line in spectrum_bench.stimulus_lines(VDD, SAMPLES, WAIT) if "spectrum_stop" in line)
    assert float(stop.split("=")[1]) == pytest.approx(times[-1] + 1e-9, rel=1e-6)


# ------------------------------------------------------------------------------
# Macro record
# ------------------------------------------------------------------------------

def held_sine(times, gain=0.99, third=0.0):
    """Held value of each read: the input at its hold edge, with a cube term."""
    _, frequency = spectrum_bench.tone_frequency(SAMPLES)
    x = gain * 0.5 * np.sin(2 * np.pi * frequency * (np.asarray(times) - 22e-9))
    return x + third * x ** 3


def macro_record(folder, shift=0.0, pd_at=None, p1e=True, drop=None, end=0.0):
    """A spectrum.txt as the deck writes it; vout holds the held value through each hold."""
    clock = spectrum_bench.clock()
    stop = spectrum_bench.reads(SAMPLES, WAIT)[-1] + 1e-9 + end
    time = np.arange(0.0, stop, STEP)
    period, edge = clock.period_s, clock.edge_s
    phase = (time - clock.delay_s - shift) % period
    shape = ([0, edge, period / 2, period / 2 + edge, period], [0, VDD, VDD, 0, 0])
    clk = np.interp(phase, *shape)
    clk[time < clock.delay_s + shift] = 0.0
    opening = np.interp((time - clock.delay_s - shift - OPENING) % period, *shape) if p1e else np.full_like(time, VDD)
    pd = np.where(time < clock.pd_release_s, VDD, 0.0)
    if pd_at is not None:
        pd[time > pd_at] = VDD
    # each hold keeps the value of its read from its edge to the next rise
    index = np.floor((time - clock.delay_s - period / 2) / period)
    hold = (time - clock.delay_s - period / 2 - index * period) < period / 2
    vout = np.where(hold, held_sine(clock.delay_s + period / 2 + edge / 2 + index * period + 22e-9), 0.0)
    # the summing nodes sit 1 mV apart in hold, and the plates follow the input
    source = 0.5 * np.sin(2 * np.pi * spectrum_bench.tone_frequency(SAMPLES)[1] * time)
    vsum = np.where(hold, 1e-3, 0.0)
    columns = {"time": time, "clkpin": clk, "pd": pd, "vin": source, "vout": vout,
               "vocm": np.full_like(time, 0.9 + 2e-3), "p1e": opening, "vsum": vsum,
               "vplate": source}
    if drop:
        columns.pop(drop)
    rows = [" " + " ".join(columns)] + [" " + " ".join(f"{value:.9e}" for value in row)
                                        for row in zip(*columns.values())]
    Path(folder, "spectrum.txt").write_text("\n".join(rows) + "\n")


@pytest.fixture
def setting(toy_setting):
    return toy_setting("spectrum.txt", VDD)


def test_macro_reads_held_values_and_aperture(setting):
    macro_record(setting.folder)
    found = spectrum_bench.macro_sine(setting, SAMPLES, WAIT, 0.8)
    held = held_sine(spectrum_bench.reads(SAMPLES, WAIT))
    assert found["held"] == pytest.approx(held, abs=1e-8)
    assert found["common"] == pytest.approx(np.full(SAMPLES, 0.902), abs=1e-9)
    assert found["charge"] == pytest.approx(held - 1e-3 / 0.8, abs=1e-8)
    assert found["aperture"] == pytest.approx(OPENING, abs=2e-12)
    # the track record is the source TRACK_LEAD before each p1e fall, still in track where vsum is 0
    _, frequency = spectrum_bench.tone_frequency(SAMPLES)
    instants = np.array(spectrum_bench.hold_edges(SAMPLES, WAIT)) + OPENING - spectrum_bench.TRACK_LEAD
    assert found["track"] == pytest.approx(0.5 * np.sin(2 * np.pi * frequency * instants), abs=2e-5)
    deck = (setting.folder / "spectrum.sp").read_text()
    assert "vinp     inp_src  vcm_src  sin(" in deck and ".csparam spectrum_stop" in deck


@pytest.mark.parametrize("change, message", [
    ({"shift": 1e-9}, "no clk pin fall"),
    ({"pd_at": 1.5e-6}, "pd high"),
    ({"p1e": False}, "p1e does not fall"),
    ({"drop": "vocm"}, "no column vocm"),
    ({"end": -30e-9}, "ends at"),
])
def test_bad_macro_record_fails(setting, change, message):
    macro_record(setting.folder, **change)
    with pytest.raises((BenchError, characterise.CharacteriseError), match=message):
        spectrum_bench.macro_sine(setting, SAMPLES, WAIT, 0.8)


def test_missing_macro_record_fails(setting):
    with pytest.raises(characterise.CharacteriseError, match="cannot read"):
        spectrum_bench.macro_sine(setting, SAMPLES, WAIT, 0.8)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_of_known_records():
    times = spectrum_bench.reads(SAMPLES, WAIT)
    # a cube term c x^3 on a tone of amplitude a gives a third of c a^3 / 4
    transistor = held_sine(times, gain=0.99, third=0.04)
    modelled = held_sine(times, gain=0.995, third=0.02)
    common = np.array([0.905] + [0.9] * (SAMPLES - 2) + [0.899])
    figures = spectrum_bench.compare(transistor, modelled, common)

    def sfdr(gain, cube):
        amplitude = 0.5 * gain
        return 20 * math.log10((amplitude + 0.75 * cube * amplitude ** 3) / (0.25 * cube * amplitude ** 3))

    assert figures["transistor_sfdr_db"] == pytest.approx(sfdr(0.99, 0.04), abs=0.01)
    assert figures["model_sfdr_db"] == pytest.approx(sfdr(0.995, 0.02), abs=0.01)
    assert figures["sfdr_difference_db"] == pytest.approx(sfdr(0.995, 0.02) - sfdr(0.99, 0.04), abs=0.01)
    assert figures["transistor_sndr_db"] == pytest.approx(figures["transistor_sfdr_db"], abs=0.01)
    assert figures["transistor_gain"] == pytest.approx(0.99 * (1 + 0.75 * 0.04 * 0.495 ** 2), rel=1e-6)
    assert figures["transistor_spur_bin"] == 29          # 3 x 31 folds to 64 - 93 + 64
    assert figures["cm_first_mv"] == pytest.approx(5.0) and figures["cm_last_mv"] == pytest.approx(-1.0)
    assert figures["held_difference_mv"] > 0


def test_records_of_unequal_length_fail():
    times = spectrum_bench.reads(SAMPLES, WAIT)
    with pytest.raises(BenchError):
        spectrum_bench.compare(held_sine(times), held_sine(times)[:-1], np.full(SAMPLES, 0.9))


def test_short_record_is_refused(capsys):
    assert spectrum_bench.main(["--samples", "32"]) == 1
    assert "at least 64" in capsys.readouterr().err


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert spectrum_bench.main([]) == 1
    assert "environment lacks" in capsys.readouterr().err


def test_model_reads_the_same_times(tmp_path):
    # a stand-in model that answers every read with 0.5, so the stimulus it got can be checked
    fake = tmp_path / "fake"
    fake.write_text("#!/bin/sh\nfor a in \"$@\"; do case $a in +result=*) r=${a#+result=};; "
                    "+stimulus=*) s=${a#+stimulus=};; esac; done\n"
                    "grep -c '^read' \"$s\" | xargs -I N sh -c 'for i in $(seq N); do echo 0.5; done' > \"$r\"\n")
    fake.chmod(0o755)
    params = CASES / "model_params.txt"
    _, frequency = spectrum_bench.tone_frequency(SAMPLES)
    values = model.run_sine(fake, params, spectrum_bench.clock(), 0.5, frequency, SAMPLES, tmp_path / "run",
                            skip=WAIT)
    assert values.size == SAMPLES
    stimulus = (tmp_path / "run" / model.STIMULUS).read_text().splitlines()
    times = [float(line.split()[1]) for line in stimulus if line.startswith("read ")]
    assert times == pytest.approx(spectrum_bench.reads(SAMPLES, WAIT), abs=1e-15)
    assert f"sine 0.5 {frequency!r}" in stimulus
