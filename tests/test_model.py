# ==============================================================================
# test_model.py  Tests of the model, its bench and parameter file
# ==============================================================================

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aloholdr import model, spectrum
from aloholdr.model import Clock, ModelError


CASES  = Path(__file__).parent / "cases"
PARAMS = CASES / "model_params.txt"

HELD     = 22e-9      # hold edge to read
VCM      = 0.9
HALF     = 0.25       # full-scale input swing each side, 1.0 V differential step
STEP_AT  = 200e-9     # input steps, between the holds of 180.1 and 230.1 ns
BACK_AT  = 400e-9
RAMP     = 0.5e-9
CLOCK    = Clock()    # hold edges at 30.1 ns + k 50 ns, pd falls at 20.1 ns


def falling(index, clock=CLOCK):
    return clock.delay_s + clock.edge_s / 2 + clock.period_s / 2 + index * clock.period_s


def static_target(values, plates, code=0):
    held = values["sample_gain"] * plates
    gain = values["a0"] * values["beta"] / (1 + values["a0"] * values["beta"])
    return (held * gain + values["offset_v"] + values["trim_step_v"] * code
            + values["poly2_per_v"] * held ** 2 + values["poly3_per_v2"] * held ** 3)


def step_inputs(levels):
    """inp and inn PWL for a differential input at levels[0], then levels[k] from each change time."""
    first, changes = levels[0], levels[1:]
    inp, inn = [(0.0, VCM + first / 2)], [(0.0, VCM - first / 2)]
    previous = first
    for when, level in changes:
        inp += [(when, VCM + previous / 2), (when + RAMP, VCM + level / 2)]
        inn += [(when, VCM - previous / 2), (when + RAMP, VCM - level / 2)]
        previous = level
    return inp, inn


def edited(tmp_path, values=None, rtg=None, name="params.txt", cp=None):
    """The case parameters with values and tables replaced, written to tmp_path."""
    base_values, base_rtg, base_cp = model.read_params(PARAMS)
    base_values.update(values or {})
    path = tmp_path / name
    model.write_params(path, base_values, base_rtg if rtg is None else rtg, base_cp if cp is None else cp)
    return path


@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model_build"))


@pytest.fixture(scope="module")
def case():
    return model.read_params(PARAMS)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_case_file_reads_back(tmp_path, case):
    values, rtg, cp = case
    assert values["a0"] == 630.0 and values["poly3_per_v2"] == -8.0e-3
    assert rtg[2] == (0.9, 110.0) and len(rtg) == 5
    assert cp[2] == (0.9, 0.1e-12) and len(cp) == 5
    model.write_params(tmp_path / "again.txt", values, rtg, cp)
    assert model.read_params(tmp_path / "again.txt") == (values, rtg, cp)


def drop_line(start):
    return lambda text: "\n".join(line for line in text.splitlines() if not line.startswith(start))


def swap_rtg(text):
    lines = text.splitlines()
    rows = [k for k, line in enumerate(lines) if line.startswith("rtg")]
    lines[rows[1]], lines[rows[2]] = lines[rows[2]], lines[rows[1]]
    return "\n".join(lines)


BAD_FILES = {
    "missing name":     drop_line("slew_v_per_s"),
    "duplicated name":  lambda text: text + "\nbeta 0.8\n",
    "unknown name":     lambda text: text + "\ngain_db 56\n",
    "non-numeric":      lambda text: text.replace("a0                630", "a0 6x30"),
    "not finite":       lambda text: text.replace("a0                630", "a0 nan"),
    "extra field":      lambda text: text.replace("a0                630", "a0 630 1"),
    "no value":         lambda text: text.replace("a0                630", "a0"),
    "short rtg":        drop_line("rtg  1.150"),
    "unsorted rtg":     swap_rtg,
    "rtg field short":  lambda text: text.replace("rtg  0.900  110", "rtg 0.900"),
    "rtg non-positive": lambda text: text.replace("rtg  0.900  110", "rtg 0.900 0"),
    "short cp":         drop_line("cp   1.150"),
    "cp field short":   lambda text: text.replace("cp   0.900  0.10e-12", "cp 0.900"),
    "cp negative":      lambda text: text.replace("cp   0.900  0.10e-12", "cp 0.900 -1e-15"),
    "cp not ascending": lambda text: text.replace("cp   0.900  0.10e-12", "cp 0.700 0.1e-12"),
    "old c_p_f line":   lambda text: text + "\nc_p_f 0.1e-12\n",
    "beta above one":   lambda text: text.replace("beta              0.9", "beta 1.1"),
}


@pytest.fixture(params=sorted(BAD_FILES))
def bad_file(request, tmp_path):
    text = PARAMS.read_text()
    changed = BAD_FILES[request.param](text)
    assert changed != text
    path = tmp_path / "bad.txt"
    path.write_text(changed)
    return path


def test_bad_file_fails_to_read(bad_file):
    with pytest.raises(ModelError):
        model.read_params(bad_file)


def test_bad_file_stops_the_model(executable, bad_file, tmp_path):
    inp, inn = step_inputs([0.5])
    with pytest.raises(ModelError, match="exit"):
        model.run_steps(executable, bad_file, CLOCK, inp, inn, [falling(2) + HELD], tmp_path / "run")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model.read_params(tmp_path / "none.txt")


@pytest.mark.parametrize("change", [
    lambda values, rtg, cp: (dict(values, gain_db=56.0), rtg, cp),
    lambda values, rtg, cp: ({k: v for k, v in values.items() if k != "c_s_f"}, rtg, cp),
    lambda values, rtg, cp: (dict(values, ugf_hz=math.inf), rtg, cp),
    lambda values, rtg, cp: (dict(values, sample_gain=2.5), rtg, cp),
    lambda values, rtg, cp: (dict(values, ugf_hz="300e6"), rtg, cp),
    lambda values, rtg, cp: (values, rtg[:4], cp),
    lambda values, rtg, cp: (values, rtg[::-1], cp),
    lambda values, rtg, cp: (values, [(0.65 + 0.01 * k, 100.0) for k in range(51)], cp),
    lambda values, rtg, cp: (values, rtg, cp[:4]),
    lambda values, rtg, cp: (values, rtg, cp[::-1]),
    lambda values, rtg, cp: (values, rtg, [(0.9, -1e-15) if v == 0.9 else (v, c) for v, c in cp]),
    lambda values, rtg, cp: (values, rtg, [(v, math.nan) for v, _ in cp]),
])
def test_write_refuses_bad_values(tmp_path, case, change):
    values, rtg, cp = change(*case)
    with pytest.raises(ModelError):
        model.write_params(tmp_path / "params.txt", values, rtg, cp)
    assert not (tmp_path / "params.txt").exists()


# ------------------------------------------------------------------------------
# Held values
# ------------------------------------------------------------------------------

def test_full_scale_step_lands_on_target(executable, case, tmp_path):
    values, _, _ = case
    inp, inn = step_inputs([-0.5, (STEP_AT, 0.5), (BACK_AT, -0.5)])
    reads = [falling(k) + HELD for k in (3, 4, 7, 8)]
    held = model.run_steps(executable, PARAMS, CLOCK, inp, inn, reads, tmp_path)
    expected = [static_target(values, level) for level in (-0.5, 0.5, 0.5, -0.5)]
    assert held == pytest.approx(expected, abs=1e-5)


def test_late_step_is_caught_on_each_side_time_constant(executable, case, tmp_path):
    values, _, _ = case
    low, high = 60.0, 400.0
    rtg = [(0.5, low), (0.7, low), (1.1, high), (1.3, high), (1.5, high)]
    plate_low, plate_high = 0.1e-12, 0.4e-12
    cp = [(0.5, plate_low), (0.7, plate_low), (1.1, plate_high), (1.3, plate_high), (1.5, plate_high)]
    params = edited(tmp_path, {}, rtg, cp=cp)

    # steps 1 ns before the sampling instant, so each plate is caught on its way
    instant = falling(4) + values["aperture_s"]
    start, ramp = instant - 1e-9, 1e-12
    inp = [(0.0, VCM - HALF), (start, VCM - HALF), (start + ramp, VCM + HALF)]
    inn = [(0.0, VCM + HALF), (start, VCM + HALF), (start + ramp, VCM - HALF)]
    held = model.run_steps(executable, params, CLOCK, inp, inn, [falling(4) + HELD], tmp_path)

    loop = values["r_source_ohm"] + values["r_p1e_ohm"]
    elapsed = instant - start - ramp / 2
    tau_p = (loop + high) * (values["c_s_f"] + plate_high)
    tau_n = (loop + low) * (values["c_s_f"] + plate_low)
    plate_p = VCM + HALF - 2 * HALF * math.exp(-elapsed / tau_p)
    plate_n = VCM - HALF + 2 * HALF * math.exp(-elapsed / tau_n)
    assert plate_p - plate_n == pytest.approx(0.388, abs=0.001)   # 0.426 with the p side on 0.1 pF
    assert held[0] == pytest.approx(static_target(values, plate_p - plate_n), abs=1e-3)


def test_reads_come_back_in_the_given_order(executable, tmp_path):
    inp, inn = step_inputs([-0.5, (STEP_AT, 0.5)])
    early, late = falling(3) + HELD, falling(4) + HELD
    held = model.run_steps(executable, PARAMS, CLOCK, inp, inn, [late, early, late], tmp_path)
    assert held[0] == held[2] and held[0] > 0.4 and held[1] < -0.4


@pytest.mark.parametrize("code", [0, 3, -3, 15])
def test_offset_and_trim_signs(executable, case, tmp_path, code):
    values, _, _ = case
    inp, inn = step_inputs([0.0])
    held = model.run_steps(executable, PARAMS, CLOCK, inp, inn, [falling(3) + HELD], tmp_path, trim=code)
    assert held[0] == pytest.approx(values["offset_v"] + code * values["trim_step_v"], abs=1e-6)


def test_tiny_slew_falls_short(executable, case, tmp_path):
    values, _, _ = case
    slew = 1e7
    params = edited(tmp_path, {"slew_v_per_s": slew})
    inp, inn = step_inputs([0.5])
    held = model.run_steps(executable, params, CLOCK, inp, inn, [falling(2) + HELD], tmp_path)
    # first hold after init starts from vcm, so slewing bounds the move
    assert 0.9 * slew * HELD < held[0] < slew * HELD
    assert held[0] < static_target(values, 0.5) - 0.2


# pd release time, first hold edge index: pd falling before the first clk
# rise, while clk is high, while clk is low, and high one period later
RELEASES = [(2e-9, 1), (20e-9, 2), (40e-9, 2), (60e-9, 3)]


@pytest.mark.parametrize("release, first", RELEASES)
def test_first_hold_follows_the_second_rising_edge(executable, case, tmp_path, release, first):
    values, _, _ = case
    clock = Clock(pd_release_s=release)
    inp, inn = step_inputs([0.5])
    held = model.run_steps(executable, PARAMS, clock, inp, inn, [falling(k) + HELD for k in range(5)], tmp_path)
    assert held[:first] == [0.0] * first
    assert held[first:] == pytest.approx([static_target(values, 0.5)] * (5 - first), abs=1e-5)
    assert clock.first_hold_edges(1) == pytest.approx([falling(first)])


def test_halving_the_step_moves_held_values_little(executable, tmp_path):
    source = (model.ROOT / "model" / "aloholdr.sv").read_text()
    line = "localparam real STEP = 5e-12;"
    assert source.count(line) == 1
    halved = tmp_path / "aloholdr.sv"
    halved.write_text(source.replace(line, "localparam real STEP = 2.5e-12;"))
    sources = [model.SOURCES[0], halved, model.SOURCES[2]]
    fine = model.verilate(tmp_path / "build", sources)

    params = edited(tmp_path, {"slew_v_per_s": 0.2e9})
    inp, inn = step_inputs([-0.5, (STEP_AT, 0.5), (BACK_AT, -0.5)])
    reads = [falling(k) + HELD for k in (3, 4, 7, 8)]
    coarse = model.run_steps(executable, params, CLOCK, inp, inn, reads, tmp_path / "coarse")
    halved = model.run_steps(fine, params, CLOCK, inp, inn, reads, tmp_path / "fine")
    assert np.max(np.abs(np.subtract(coarse, halved))) < 1e-6


# ------------------------------------------------------------------------------
# Sine
# ------------------------------------------------------------------------------

SAMPLES   = 256
AMPLITUDE = 0.5


def sine(executable, params, tmp_path):
    tone = spectrum.coherent_bin(SAMPLES, 0.5)
    frequency = tone / SAMPLES / CLOCK.period_s
    return model.run_sine(executable, params, CLOCK, AMPLITUDE, frequency, SAMPLES, tmp_path), frequency


def test_linear_model_has_no_spur(executable, tmp_path):
    params = edited(tmp_path, {"poly2_per_v": 0.0, "poly3_per_v2": 0.0},
                    [(0.5 + 0.2 * k, 100.0) for k in range(5)])
    values, _ = sine(executable, params, tmp_path)
    assert values.size == SAMPLES
    assert spectrum.sfdr_db(values) > 120.0


def test_cube_term_gives_its_third_harmonic(executable, case, tmp_path):
    base, _, plate = case
    cube = 0.2
    params = edited(tmp_path, {"poly2_per_v": 0.0, "poly3_per_v2": cube},
                    [(0.5 + 0.2 * k, 100.0) for k in range(5)])
    values, frequency = sine(executable, params, tmp_path)

    tau = (base["r_source_ohm"] + 100.0 + base["r_p1e_ohm"]) * (base["c_s_f"] + plate[0][1])
    held = base["sample_gain"] * AMPLITUDE / math.hypot(1.0, 2 * math.pi * frequency * tau)
    gain = base["a0"] * base["beta"] / (1 + base["a0"] * base["beta"])
    fundamental = gain * held + 0.75 * cube * held ** 3
    third = 0.25 * cube * held ** 3
    expected = 20 * math.log10(fundamental / third)
    assert expected == pytest.approx(38.4, abs=0.2)
    assert spectrum.sfdr_db(values) == pytest.approx(expected, abs=0.5)


def test_sine_reads_start_after_settling_cycles():
    edges = CLOCK.first_hold_edges(3, model.SETTLE_CYCLES)
    assert edges == pytest.approx([falling(2 + model.SETTLE_CYCLES + k) for k in range(3)])


# ------------------------------------------------------------------------------
# Failed runs
# ------------------------------------------------------------------------------

FAKE = """#!/bin/sh
for argument in "$@"; do
  case $argument in +result=*) result=${argument#+result=};; esac
done
"""


@pytest.mark.parametrize("body", [
    "printf '1.0\\n' > \"$result\"\n",
    "printf '1.0\\nabc\\n2.0\\n' > \"$result\"\n",
    "printf '1.0\\n2.0\\n3.0\\n' > \"$result\"; exit 3\n",
    "printf '1.0\\nnan\\n2.0\\n' > \"$result\"\n",
    "exit 0\n",
])
def test_bad_result_fails(tmp_path, body):
    fake = tmp_path / "fake"
    fake.write_text(FAKE + body)
    fake.chmod(0o755)
    inp, inn = step_inputs([0.5])
    reads = [falling(k) + HELD for k in (2, 3, 4)]
    with pytest.raises(ModelError):
        model.run_steps(fake, PARAMS, CLOCK, inp, inn, reads, tmp_path / "run")


def test_fake_with_a_good_result_passes(tmp_path):
    fake = tmp_path / "fake"
    fake.write_text(FAKE + "printf '1.0\\n2.0\\n3.0\\n' > \"$result\"\n")
    fake.chmod(0o755)
    inp, inn = step_inputs([0.5])
    reads = [falling(k) + HELD for k in (2, 3, 4)]
    assert model.run_steps(fake, PARAMS, CLOCK, inp, inn, reads, tmp_path / "run") == [1.0, 2.0, 3.0]


@pytest.mark.parametrize("stimulus", [
    None,
    "clock 50e-9 5e-9 0.2e-9\nrelease 20e-9\nvcm 0.9\ntrim 0\nsine 0.5 1e6\nread 2e-7\nread 1e-7\n",
    "clock 50e-9 5e-9 0.2e-9\nrelease 20e-9\nvcm 0.9\ntrim 32\nsine 0.5 1e6\nread 1e-7\n",
    "clock 50e-9 5e-9\nrelease 20e-9\nvcm 0.9\ntrim 0\nsine 0.5 1e6\nread 1e-7\n",
    "release 20e-9\nvcm 0.9\ntrim 0\nsine 0.5 1e6\nread 1e-7\n",
])
def test_bench_refuses_a_bad_stimulus(executable, tmp_path, stimulus):
    arguments = [str(executable), f"+params={PARAMS}", f"+result={tmp_path / 'result.txt'}"]
    if stimulus is not None:
        (tmp_path / "stimulus.txt").write_text(stimulus)
        arguments.append(f"+stimulus={tmp_path / 'stimulus.txt'}")
    done = subprocess.run(arguments, capture_output=True, text=True)
    assert done.returncode != 0
    assert "aloholdr_bench" in done.stdout + done.stderr


@pytest.mark.parametrize("call", [
    lambda exe: model.run_steps(exe, PARAMS, CLOCK, [(1e-9, 0.9), (0.5e-9, 0.9)], [(0.0, 0.9)], [1e-7], "run"),
    lambda exe: model.run_steps(exe, PARAMS, CLOCK, [(0.0, 0.9)], [(0.0, 0.9)], [], "run"),
    lambda exe: model.run_steps(exe, PARAMS, CLOCK, [(0.0, 0.9)], [(0.0, 0.9)], [-1e-7], "run"),
    lambda exe: model.run_steps(exe, PARAMS, CLOCK, [(0.0, 0.9)], [(0.0, 0.9)], [1e-7], "run", trim=16),
    lambda exe: model.run_steps(exe, PARAMS, Clock(edge_s=0.0), [(0.0, 0.9)], [(0.0, 0.9)], [1e-7], "run"),
    lambda exe: model.run_steps(exe, "none.txt", CLOCK, [(0.0, 0.9)], [(0.0, 0.9)], [1e-7], "run"),
    lambda exe: model.run_sine(exe, PARAMS, CLOCK, 0.5, -1e6, 16, "run"),
    lambda exe: model.run_sine(exe, PARAMS, CLOCK, 0.5, 1e6, 0, "run"),
])
def test_bad_requests_fail_before_running(tmp_path, call, monkeypatch):
    monkeypatch.chdir(tmp_path)
    fake = tmp_path / "fake"
    fake.write_text(FAKE + "touch ran; printf '1.0\\n' > \"$result\"\n")
    fake.chmod(0o755)
    model.run_steps(fake, PARAMS, CLOCK, [(0.0, 0.9)], [(0.0, 0.9)], [1e-7], "good")
    assert (tmp_path / "good" / "ran").exists()
    with pytest.raises(ModelError):
        call(fake)
    assert not (tmp_path / "run" / "ran").exists()


def test_missing_verilator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="verilator"):
        model.build(tmp_path / "build")
