# ==============================================================================
# test_measure.py  Tests of the waveform reader and measurements
# ==============================================================================

import shutil
import subprocess

import numpy as np
import pytest

from aloholdr import measure, waveform


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

STEP    = 0.05e-9     # time grid
EDGE    = 0.2e-9      # clock and pd edges, linear
HIGH    = 1.8
LOW     = 0.0
PERIOD  = 50e-9
FREQ    = 20e6 * 7 / 16
RELEASE = 5e-9        # pd falls; rises at 50, 100, 150 ns release init
NAMES   = ("clkpin", "pd", "vin", "vout")
STARTUP = NAMES + ("vocm", "init")


def clock(time, holds, low=LOW, high=HIGH):
    """Clock high in track, low in each (fall, rise) hold; 50% exactly at the edges."""
    points, levels = [0.0], [high]
    for fall, rise in holds:
        points += [fall - EDGE / 2, fall + EDGE / 2, rise - EDGE / 2, rise + EDGE / 2]
        levels += [high, low, low, high]
    return np.interp(time, points, levels)


def power_down(time, falls, rises=(), high=HIGH):
    """pd high from the start, falling at each of falls and rising at each of rises."""
    changes = sorted([(when, 0.0) for when in falls] + [(when, high) for when in rises])
    points, levels, level = [0.0], [high], high
    for when, target in changes:
        points += [when - EDGE / 2, when + EDGE / 2]
        levels += [level, target]
        level = target
    return np.interp(time, points, levels)


def regular_holds(count, start=25e-9, period=PERIOD):
    return [(start + k * period, start + k * period + period / 2) for k in range(count)]


def wave(holds, vin, held, stop, release=RELEASE, low=LOW, high=HIGH):
    """vout is held(k, t - fall) inside hold k and 0 (outputs at vcm) in track."""
    time = np.arange(0.0, stop, STEP)
    vout = np.zeros_like(time)
    for k, (fall, rise) in enumerate(holds):
        inside = (time >= fall) & (time < rise)
        vout[inside] = held(k, time[inside] - fall)
    return {"time": time, "clkpin": clock(time, holds, low, high), "pd": power_down(time, [release], high=high),
            "vin": vin(time), "vout": vout}


def write(path, columns, names=NAMES):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<16}" for name in ("time", *names))]
    for row in zip(columns["time"], *(columns[name] for name in names)):
        lines.append(" " + "".join(f"{value: .8e}  " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


INIT_HOLDS = 3        # holds at 25, 75 and 125 ns come before the third rise


def staircase_case(errors, levels=(0.1, -0.5, 0.5, -0.5, 0.25, 0.5, -0.3, 0.0, 0.45, -0.45)):
    """Levels change at each rising edge, with full-scale jumps both ways.

    The holds before init release read 0.3 V off, so judging them shows.
    """
    levels = np.concatenate((np.zeros(INIT_HOLDS), levels))
    errors = np.concatenate((np.full(INIT_HOLDS, 0.3), errors))
    holds = regular_holds(len(levels))
    rises = [0.0] + [rise for _, rise in holds]

    def vin(time):
        return levels[np.clip(np.searchsorted(rises, time, side="right") - 1, 0, len(levels) - 1)]

    def held(k, since):
        # settles with 3 ns time constant onto level + error
        target = levels[k] + errors[k]
        return target - target * np.exp(-since / 3e-9)

    return wave(holds, vin, held, len(levels) * PERIOD + 5e-9), levels[INIT_HOLDS:]


def sine_case(aperture, error=0.0, count=18, amplitude=0.5):
    holds = regular_holds(count + INIT_HOLDS)

    def vin(time):
        return amplitude * np.sin(2 * np.pi * FREQ * time + 0.3)

    def held(k, since):
        return np.full_like(since, vin(holds[k][0] + aperture) + error)

    return wave(holds, vin, held, (count + INIT_HOLDS) * PERIOD + 5e-9)


def settle_case(steps, before=None):
    """Four normal holds, then one 200 ns stretched hold per (final, error at 22 ns).

    The normal holds sample before, by default the opposite of the first final.
    """
    before = -steps[0][0] if before is None else before
    holds = regular_holds(4)
    start = holds[-1][1] + 25e-9
    for _ in steps:
        holds.append((start, start + 200e-9))
        start += 250e-9
    holds += regular_holds(2, start=start)
    stretched = dict(zip(range(4, 4 + len(steps)), steps))
    levels = np.array([before] * 4 + [final for final, _ in steps] + [0.0, 0.0])
    rises = [0.0] + [rise for _, rise in holds]

    def vin(time):
        return levels[np.clip(np.searchsorted(rises, time, side="right") - 1, 0, len(levels) - 1)]

    def held(k, since):
        if k not in stretched:
            # normal holds far from settled, to be ignored
            return np.full_like(since, 0.3)
        final, error = stretched[k]
        return final + error * np.exp(-(since - 22e-9) / 5e-9)

    return wave(holds, vin, held, start + 2 * PERIOD + 5e-9)


STEADY       = 0.25
COMMON       = 12e-3      # held output common mode from vcm
TRACK_COMMON = 0.3        # common mode in track, far from any held value


def startup_case(deviations, release=52e-9, count=12, commons=None, init=None):
    """Holds every 50 ns from 25 ns; vout 0 until the held sample whose deviation list starts.

    deviations maps a hold edge in ns to vout - STEADY there; later holds
    not listed sit at STEADY, earlier ones at 0. commons maps a hold edge in
    ns to the output common mode held there, COMMON elsewhere. init falls at
    the second rising clock edge after the release, or at init when given.
    """
    holds = regular_holds(count)
    first = min(deviations)
    commons = commons or {}

    def held(k, since):
        edge = round(holds[k][0] * 1e9)
        if edge < first:
            return np.zeros_like(since)
        return np.full_like(since, STEADY + deviations.get(edge, 0.0))

    data = wave(holds, lambda time: np.full_like(time, STEADY), held, count * PERIOD + 5e-9, release=release)
    time = data["time"]
    data["vocm"] = np.full_like(time, TRACK_COMMON)
    for fall, rise in holds:
        inside = (time >= fall) & (time < rise)
        data["vocm"][inside] = commons.get(round(fall * 1e9), COMMON)
    if init is None:
        init = [rise for _, rise in holds if rise > release][1]
    data["init"] = power_down(time, [init])
    return data


# ------------------------------------------------------------------------------
# Waveform reader
# ------------------------------------------------------------------------------

def test_read_columns_by_name(tmp_path):
    time = np.array([0.0, 1e-9, 2e-9])
    data = {"time": time, "vout": time * 2, "clkpin": time * 3, "vin": time * 4, "pd": time * 5}
    path = write(tmp_path / "wave.txt", data, ("vout", "pd", "clkpin", "vin"))
    read = waveform.read(path, NAMES)
    assert np.allclose(read["clkpin"], time * 3)
    assert np.allclose(read["pd"], time * 5)
    assert np.allclose(read["vin"], time * 4)
    assert np.allclose(read["vout"], time * 2)


@pytest.mark.parametrize("text, complaint", [
    (" time clkpin pd vin\n 0 0 0 0\n 1e-9 1 1 1\n", "no column vout"),
    (" time clkpin pd vin vout\n 0 0 0 0 0\n 1e-9 1 0 x 1\n", "not a number"),
    (" time clkpin pd vin vout\n 0 0 0 0 0\n 1e-9 1 1 1\n", "4 values for 5 names"),
    (" time clkpin pd vin vout\n 0 0 0 0 0\n 2e-9 1 0 1 1\n 1e-9 1 0 1 1\n", "time not rising"),
    (" time clkpin pd vin vout\n 0 0 0 0 0\n 0 1 0 1 1\n", "time not rising"),
    (" time clkpin pd vin vout\n 0 0 0 0 0\n 1e-9 1 0 nan 1\n", "not finite"),
    (" time clkpin pd vin vout\n 0 0 0 0 0\n", "1 data rows"),
    (" clkpin time pd vin vout\n 0 0 0 0 0\n 1 1e-9 0 1 1\n", "not time"),
    ("", "empty"),
])
def test_read_rejects_garbled(tmp_path, text, complaint):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(waveform.WaveformError, match=complaint):
        waveform.read(path, NAMES)


def test_read_rejects_missing_file(tmp_path):
    with pytest.raises(waveform.WaveformError, match="cannot read"):
        waveform.read(tmp_path / "none.txt", ["vout"])


def test_read_ngspice_wrdata(tmp_path):
    # ngspice's own wrdata output, so the header format is the real one
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (tmp_path / "deck.sp").write_text(
        "wrdata format\n"
        "vclk clk 0 pulse(1.8 0 25n 0.2n 0.2n 24.8n 50n)\n"
        "vpd pd 0 pwl(0 1.8 10n 1.8 10.2n 0)\n"
        "vsp srcp 0 dc 0.65\nvsn srcn 0 dc 0.4\n"
        "r1 srcp outp 1k\nr2 srcn outn 1k\nc1 outp 0 1p\nc2 outn 0 1p\n"
        ".tran 0.1n 160n\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n"
        "let clkpin = v(clk)\nlet vin = v(srcp)-v(srcn)\nlet vout = v(outp)-v(outn)\n"
        "wrdata wave.txt clkpin pd vin vout\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)
    read = waveform.read(tmp_path / "wave.txt", NAMES)
    assert np.allclose(measure.hold_edges(read, release_rises=0), [25.1e-9, 75.1e-9, 125.1e-9], atol=2e-12)
    assert np.allclose(read["vin"], 0.25)
    assert read["pd"][0] == pytest.approx(1.8) and read["pd"][-1] == pytest.approx(0.0)
    assert read["vout"][-1] == pytest.approx(0.25, abs=1e-6)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def edge_wave(low, high, release=RELEASE):
    holds = [(30e-9, 52e-9), (83.3e-9, 110e-9), (140.01e-9, 170e-9), (190e-9, 215e-9), (240e-9, 260e-9)]
    time = np.arange(0.0, 300e-9, STEP)
    return holds, {"time": time, "clkpin": clock(time, holds, low, high), "pd": power_down(time, [release], high=high)}


def test_hold_edges_are_falling_crossings_of_half_vdd():
    holds, data = edge_wave(0.0, 1.8)
    assert np.allclose(measure.hold_edges(data, release_rises=0), [fall for fall, _ in holds], atol=1e-13)
    rises = measure.crossings(data["time"], data["clkpin"], 0.9, falling=False)
    assert np.allclose(rises, [rise for _, rise in holds], atol=1e-13)


@pytest.mark.parametrize("vdd", [None, 1.71])
def test_hold_edges_at_half_vdd_not_mid_swing(vdd):
    # the ramp from 1.71 to 0.2 V passes 0.855 V 13.25 ps after its middle
    holds, data = edge_wave(0.2, 1.71)
    late = (0.855 / 1.51 * EDGE) - EDGE / 2
    assert np.allclose(measure.hold_edges(data, vdd, release_rises=0), [fall + late for fall, _ in holds], atol=1e-13)


def test_hold_edges_wait_for_the_third_rise_after_release():
    holds, data = edge_wave(0.0, 1.8, release=60e-9)
    # rises after 60 ns: 110, 170, 215 ns; the third one precedes the hold at 240 ns
    assert np.allclose(measure.hold_edges(data), [240e-9], atol=1e-13)
    assert np.allclose(measure.hold_edges(data, release_rises=2), [190e-9, 240e-9], atol=1e-13)


def test_hold_edges_skip_power_down():
    holds, data = edge_wave(0.0, 1.8)
    data["pd"] = power_down(data["time"], [RELEASE, 175e-9], rises=[100e-9])
    # pd high over the hold at 140 ns; after 175 ns only two rises remain
    assert np.allclose(measure.hold_edges(data, release_rises=0), [30e-9, 83.3e-9, 190e-9, 240e-9], atol=1e-13)
    assert measure.hold_edges(data).size == 0


def test_flat_clock_fails():
    time = np.arange(0.0, 100e-9, STEP)
    data = {"time": time, "clkpin": np.full_like(time, 1.8), "pd": np.zeros_like(time)}
    with pytest.raises(measure.MeasureError, match="swing"):
        measure.hold_edges(data)
    with pytest.raises(measure.MeasureError, match="under 0.5 V"):
        measure.hold_edges(dict(data, clkpin=np.full_like(time, 0.1)))


def test_mean_over_ramp():
    time = np.linspace(0.0, 10e-9, 37)
    assert measure.mean_over(time, 2.0 * time / 1e-9, 4e-9, 6e-9) == pytest.approx(10.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, time, 9e-9, 11e-9)


# ------------------------------------------------------------------------------
# DC staircase
# ------------------------------------------------------------------------------

ERRORS = np.array([0.4, -1.1, 2.5, -0.2, 0.8, -3.1, 0.3, 1.0, -0.7, 0.9]) * 1e-3


@pytest.mark.parametrize("errors", [ERRORS, ERRORS[::-1], -ERRORS])
def test_staircase_errors_and_signs(errors):
    data, levels = staircase_case(errors)
    result = measure.staircase(data)
    assert result.edges.size == len(levels)
    assert result.edges[0] == pytest.approx(175e-9, abs=1e-13)
    assert np.allclose(result.inputs, levels)
    # settling left at 22 ns is target * exp(-22 / 3), under 0.33 mV
    expected = errors - (levels + errors) * np.exp(-22 / 3)
    assert np.allclose(result.errors, expected, atol=1e-9)
    assert result.error == pytest.approx(np.max(np.abs(expected)), abs=1e-9)


def test_staircase_worst_by_hand():
    data, levels = staircase_case(ERRORS)
    # -3.1 mV on the 0.5 V level, plus 0.4969 V left over after 22 / 3 time constants
    assert measure.staircase(data).error == pytest.approx(3.1e-3 + 0.4969 * np.exp(-22 / 3), abs=1e-7)


def test_staircase_judges_only_after_init_release():
    data, levels = staircase_case(ERRORS)
    # at the second rise the init holds read 0.3 V off
    assert measure.staircase(data).error < 4e-3
    early = measure.hold_edges(data, release_rises=2)
    assert early[0] == pytest.approx(125e-9, abs=1e-13)


def test_staircase_min_samples():
    data, levels = staircase_case(ERRORS)
    with pytest.raises(measure.MeasureError, match="10 hold edges judged, at least 11"):
        measure.staircase(data, min_samples=11)


def test_staircase_needs_jumps_both_ways():
    levels = np.linspace(-0.5, 0.5, 10)
    data, _ = staircase_case(ERRORS, levels)
    with pytest.raises(measure.MeasureError, match="jump"):
        measure.staircase(data)
    data, _ = staircase_case(ERRORS, levels[::-1])
    with pytest.raises(measure.MeasureError, match="jump"):
        measure.staircase(data)


# ------------------------------------------------------------------------------
# Sine with aperture delay
# ------------------------------------------------------------------------------

def test_sine_recovers_aperture_delay():
    result = measure.sine(sine_case(0.3e-9))
    assert result.aperture == pytest.approx(0.3e-9, abs=0.02e-9)
    assert result.error < 0.05e-3
    assert result.edges.size == 18


def test_sine_offset_error_keeps_its_sign():
    for error in (2e-3, -2e-3):
        result = measure.sine(sine_case(0.3e-9, error=error))
        assert result.aperture == pytest.approx(0.3e-9, abs=0.02e-9)
        assert result.error == pytest.approx(2e-3, abs=0.05e-3)
        assert np.mean(result.errors) == pytest.approx(error, abs=0.05e-3)


def test_sine_delay_outside_range_stays_an_error():
    # 0.8 ns at up to 27.5 mV/ns: 0.3 ns beyond the range is about 8 mV left
    result = measure.sine(sine_case(0.8e-9))
    assert result.aperture == pytest.approx(0.5e-9, abs=1e-12)
    assert 5e-3 < result.error < 9e-3


def test_sine_negative_delay_stays_an_error():
    result = measure.sine(sine_case(-0.3e-9))
    assert result.aperture == pytest.approx(0.0, abs=1e-12)
    assert 5e-3 < result.error < 9e-3


def test_sine_needs_samples_and_swing():
    with pytest.raises(measure.MeasureError, match="at least 16"):
        measure.sine(sine_case(0.3e-9, count=12))
    with pytest.raises(measure.MeasureError, match="spans"):
        measure.sine(sine_case(0.3e-9, amplitude=0.1))


# ------------------------------------------------------------------------------
# Settling from stretched holds
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("steps", [
    [(0.5, -1.5e-3), (-0.5, 0.7e-3)],
    [(-0.5, 0.7e-3), (0.5, -1.5e-3)],
    [(0.5, -0.7e-3), (-0.5, 1.5e-3)],
    [(-0.5, 1.5e-3), (0.5, -0.7e-3)],
])
def test_settling_worst_of_both_directions(steps):
    result = measure.settling(settle_case(steps))
    rise = next(error for final, error in steps if final > 0)
    fall = next(error for final, error in steps if final < 0)
    assert len(result.holds) == 2
    assert result.rise == pytest.approx(rise, abs=2e-6)
    assert result.fall == pytest.approx(fall, abs=2e-6)
    assert result.error == pytest.approx(1.5e-3, abs=2e-6)


def test_settling_worst_within_one_direction():
    for steps in ([(0.5, -0.4e-3), (-0.5, 0.2e-3), (0.5, 1.1e-3)], [(0.5, 1.1e-3), (-0.5, 0.2e-3), (0.5, -0.4e-3)]):
        result = measure.settling(settle_case(steps))
        assert len(result.holds) == 3
        assert result.rise == pytest.approx(1.1e-3, abs=2e-6)
        assert result.fall == pytest.approx(0.2e-3, abs=2e-6)


def test_settling_final_value_is_the_end_of_the_same_hold():
    result = measure.settling(settle_case([(0.5, -1e-3), (-0.5, 1e-3)]))
    assert [hold.final for hold in result.holds] == pytest.approx([0.5, -0.5], abs=1e-9)
    assert [hold.step for hold in result.holds] == pytest.approx([1.0, -1.0], abs=1e-12)


def test_settling_needs_both_directions():
    with pytest.raises(measure.MeasureError, match="falling"):
        measure.settling(settle_case([(0.5, -1e-3)]))
    with pytest.raises(measure.MeasureError, match="rising"):
        measure.settling(settle_case([(-0.5, 1e-3)]))


def test_settling_skips_small_steps():
    # 0.5 to 0.45 V is no settling step, though its error would be the worst
    result = measure.settling(settle_case([(0.5, -1e-3), (0.45, 1.8e-3), (-0.5, 0.2e-3)]))
    assert len(result.holds) == 2
    assert result.error == pytest.approx(1e-3, abs=2e-6)


# ------------------------------------------------------------------------------
# Start-up after power-down release
# ------------------------------------------------------------------------------

def test_startup_time_after_the_last_excursion():
    # 225 ns is in the band, 275 ns is out of it, 325 ns starts the good run
    data = startup_case({175: 5e-3, 225: -1.5e-3, 275: 2.5e-3, 325: 1e-3})
    result = measure.startup(data)
    assert result.steady == pytest.approx(STEADY, abs=1e-9)
    assert result.time == pytest.approx(325e-9 + 22e-9 - 52e-9, abs=1e-13)


def test_startup_counts_init_holds():
    # samples of 0 V before release are out of the band, and a fast part lands at once
    data = startup_case({75: 0.0})
    assert measure.startup(data).time == pytest.approx(75e-9 + 22e-9 - 52e-9, abs=1e-13)


def test_startup_band_is_two_mv():
    assert measure.startup(startup_case({175: 2.1e-3})).time == pytest.approx(225e-9 + 22e-9 - 52e-9, abs=1e-13)
    assert measure.startup(startup_case({175: -1.9e-3})).time == pytest.approx(175e-9 + 22e-9 - 52e-9, abs=1e-13)


def test_startup_fails_without_steady_value():
    data = startup_case({175: 0.0, 525: 1.5e-3})
    with pytest.raises(measure.MeasureError, match="no steady value"):
        measure.startup(data)


def test_startup_fails_with_steady_value_at_init_level():
    data = startup_case({175: 0.0})
    data["vout"] = data["vout"] * 0.01
    with pytest.raises(measure.MeasureError, match="init level"):
        measure.startup(data)


def test_startup_fails_unless_pd_falls_once():
    data = startup_case({175: 0.0})
    with pytest.raises(measure.MeasureError, match="falls 0 times"):
        measure.startup(dict(data, pd=np.full_like(data["time"], HIGH)))
    with pytest.raises(measure.MeasureError, match="falls 2 times"):
        measure.startup(dict(data, pd=power_down(data["time"], [52e-9, 300e-9], rises=[200e-9])))
    with pytest.raises(measure.MeasureError, match="rises again"):
        measure.startup(dict(data, pd=power_down(data["time"], [52e-9], rises=[400e-9])))


def test_startup_first_sample_after_init():
    # init falls at 150 ns, so the 175 ns hold is the first after it
    data = startup_case({125: 4e-3, 175: 1.5e-3, 225: -0.5e-3})
    result = measure.startup(data)
    assert result.init == pytest.approx(150e-9, abs=1e-12)
    assert result.first_error == pytest.approx(1.5e-3, abs=1e-9)


def test_startup_first_sample_follows_init():
    # init one cycle later makes 225 ns the first sample
    data = startup_case({125: 4e-3, 175: 1.5e-3, 225: -0.5e-3}, init=200e-9)
    assert measure.startup(data).first_error == pytest.approx(-0.5e-3, abs=1e-9)


@pytest.mark.parametrize("common", [31e-3, -47e-3])
def test_startup_first_common_mode(common):
    data = startup_case({175: 0.0}, commons={125: 0.2, 175: common, 225: common / 2})
    result = measure.startup(data)
    assert result.first_common == pytest.approx(common, abs=1e-9)
    assert result.common[result.after + 1] == pytest.approx(common / 2, abs=1e-9)


def test_startup_common_mode_drift_at_the_end():
    # steps of 0.4 and 0.9 mV over the last three samples
    data = startup_case({175: 0.0}, commons={475: 10.7e-3, 525: 11.1e-3, 575: 12e-3})
    assert measure.startup(data).drift == pytest.approx(0.9e-3, abs=1e-9)


@pytest.mark.parametrize("commons", [{475: 9e-3, 525: 10.5e-3}, {525: 13.2e-3, 575: 12e-3}])
def test_startup_fails_while_common_mode_moves(commons):
    with pytest.raises(measure.MeasureError, match="still moves"):
        measure.startup(startup_case({175: 0.0}, commons=commons))


def test_startup_fails_on_a_short_run():
    # eight holds end 247 ns after init, nine end 297 ns after
    assert measure.startup(startup_case({175: 0.0}, count=9)).first_error == 0.0
    with pytest.raises(measure.MeasureError, match="247.0 ns after init falls"):
        measure.startup(startup_case({175: 0.0}, count=8))


def test_startup_fails_unless_init_falls_once():
    data = startup_case({175: 0.0})
    with pytest.raises(measure.MeasureError, match="init falls 0 times"):
        measure.startup(dict(data, init=np.full_like(data["time"], HIGH)))
    with pytest.raises(measure.MeasureError, match="init falls 0 times"):
        measure.startup(dict(data, init=power_down(data["time"], [40e-9])))
    with pytest.raises(measure.MeasureError, match="init rises again"):
        measure.startup(dict(data, init=power_down(data["time"], [150e-9], rises=[300e-9])))
