# ==============================================================================
# test_sweep_track.py  Tests of the device sweep and sampler track figures
# ==============================================================================

import math

import numpy as np
import pytest

from loader import load




def script(name):
    """A module of scripts/, loaded by path."""
    return load(f"scripts/{name}.py")


sweep = script("sweep_lvt")
track = script("sampler_track")


# ------------------------------------------------------------------------------
# Synthetic device sweeps
# ------------------------------------------------------------------------------

GATE  = np.round(np.arange(0.0, sweep.GATE_STOP + sweep.GATE_STEP / 2, sweep.GATE_STEP), 6)
SLOPE = 25.0          # gm/Id of the exponential law, 1/V


def exponential(gate, floor=1e-9, slope=SLOPE):
    """Drain current with a constant gm/Id of slope."""
    return floor * np.exp(slope * gate)


def square(gate, gain=1e-3, threshold=0.4):
    """Square-law drain current, 1 pA below threshold."""
    return gain * np.maximum(gate - threshold, 0.0) ** 2 + 1e-12


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    return path


# ------------------------------------------------------------------------------
# sweep_lvt operating point
# ------------------------------------------------------------------------------

def test_operating_point_exponential():
    vgs, gm_id = sweep.operating_point(GATE, exponential(GATE), 1e-6)
    assert vgs == pytest.approx(math.log(1000) / SLOPE, abs=1e-4)
    assert gm_id == pytest.approx(SLOPE, rel=1e-3)


def test_operating_point_square_law():
    # gm/Id = 2 / (Vgs - Vt), not 1 / (Vgs - Vt)
    vgs, gm_id = sweep.operating_point(GATE, square(GATE), 1e-4)
    overdrive = math.sqrt(1e-4 / 1e-3)
    assert vgs == pytest.approx(0.4 + overdrive, abs=1e-4)
    assert gm_id == pytest.approx(2 / overdrive, rel=1e-2)


def test_operating_point_first_crossing():
    # current falls back after the peak; the first crossing counts
    current = np.interp(GATE, [0.0, 0.5, 0.8, 1.2], [1e-9, 2e-4, 2e-6, 2e-4])
    vgs, _ = sweep.operating_point(GATE, current, 1e-4)
    assert vgs == pytest.approx(0.5 * (1e-4 - 1e-9) / (2e-4 - 1e-9), abs=1e-4)


@pytest.mark.parametrize("share", [2.0, 1.0, 0.5])
def test_operating_point_target_outside_sweep(share):
    # twice the last current, or at or below the first
    current = exponential(GATE)
    target  = share * (current[-1] if share > 1 else current[0])
    with pytest.raises(sweep.SweepError, match="outside"):
        sweep.operating_point(GATE, current, target)


def test_operating_point_falling_gate():
    with pytest.raises(sweep.SweepError, match="does not rise"):
        sweep.operating_point(GATE[::-1], exponential(GATE)[::-1], 1e-6)


def test_operating_point_ngspice_sign():
    # source current as ngspice writes it, not yet negated
    with pytest.raises(sweep.SweepError, match="outside"):
        sweep.operating_point(GATE, -exponential(GATE), 1e-6)


def test_operating_point_zero_below_target():
    current = np.where(GATE < 0.5, 0.0, 1e-4)
    with pytest.raises(sweep.SweepError, match="not positive"):
        sweep.operating_point(GATE, current, 1e-5)


def test_width_for_scales_inversely():
    current = exponential(GATE)
    # at the gate voltage giving half the target, twice the width
    vgs = math.log(500) / SLOPE
    assert sweep.width_for(GATE, current, 32, 1e-6, vgs) == pytest.approx(64, rel=1e-3)
    vgs = math.log(4000) / SLOPE
    assert sweep.width_for(GATE, current, 32, 1e-6, vgs) == pytest.approx(8, rel=1e-3)


def test_width_for_no_current():
    with pytest.raises(sweep.SweepError, match="no current"):
        sweep.width_for(GATE, np.zeros_like(GATE), 32, 1e-6, 0.5)


# ------------------------------------------------------------------------------
# sweep_lvt figures and level chain
# ------------------------------------------------------------------------------

# floor current per device, so each device gets its own Vgs
FLOORS = {"stage1_pair": 1e-9, "follower": 2e-9, "stage2_pair": 4e-9}


def sweep_data(sign=-1.0, drop=None):
    """Columns as read_data returns them, source currents in ngspice's sign."""
    data = {"v-sweep": GATE.copy()}
    for device in sweep.DEVICES:
        for drain in sweep.DRAINS:
            name = f"i({sweep.source_name(device, drain)})"
            if name != drop:
                # drain voltage raises the current by 10% per volt
                data[name] = sign * exponential(GATE, FLOORS[device.name] * (1 + 0.1 * drain))
    return data


def expected_vgs(device, drain, corner):
    return math.log(device.current[corner] / (FLOORS[device.name] * (1 + 0.1 * drain))) / SLOPE


@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_figures_rows(corner):
    rows = sweep.figures(sweep.CORNERS[corner], sweep_data())
    assert len(rows) == len(sweep.DEVICES) * len(sweep.DRAINS)
    for row in rows:
        device = next(item for item in sweep.DEVICES if item.name == row.device)
        assert row.corner == corner
        assert row.current == device.current[corner]
        assert row.density == pytest.approx(device.current[corner] / device.width * 1e6)
        assert row.vgs == pytest.approx(expected_vgs(device, row.drain, corner), abs=1e-4)
        assert row.gm_id == pytest.approx(SLOPE, rel=1e-3)
        if corner == "tt":
            assert math.isnan(row.estimate) and math.isnan(row.width)
        else:
            # width that carries the current at the planned Vgs
            planned = FLOORS[device.name] * (1 + 0.1 * row.drain) * math.exp(SLOPE * sweep.ESTIMATE[corner])
            assert row.estimate == sweep.ESTIMATE[corner]
            assert row.width == pytest.approx(device.width * row.current / planned, rel=1e-3)


def test_figures_missing_column():
    name = f"i({sweep.source_name(sweep.DEVICES[1], sweep.DRAINS[0])})"
    with pytest.raises(sweep.SweepError, match="no column"):
        sweep.figures(sweep.CORNERS["tt"], sweep_data(drop=name))


def test_figures_wrong_sign():
    with pytest.raises(sweep.SweepError, match="tt stage1_pair"):
        sweep.figures(sweep.CORNERS["tt"], sweep_data(sign=1.0))


def test_chain_levels():
    corner = sweep.CORNERS["slow"]
    vgs = {("stage1_pair", 0.3): 0.61, ("stage1_pair", 0.6): 0.59, ("follower", 0.3): 0.47,
           ("follower", 0.6): 0.45, ("stage2_pair", 0.3): 0.52, ("stage2_pair", 0.6): 0.50}
    rows = [sweep.Row("slow", device, drain, 1e-4, 1.0, value, 10.0, math.nan, math.nan)
            for (device, drain), value in vgs.items()]
    # another corner's rows are ignored
    rows += [sweep.Row("tt", device, drain, 1e-4, 1.0, 0.1, 10.0, math.nan, math.nan)
             for (device, drain) in vgs]
    levels = sweep.chain(rows, corner)
    assert levels["vs2"] == pytest.approx(0.28)
    assert levels["stage2_gates"] == pytest.approx(0.28 + 0.52)
    assert levels["stage1_outputs"] == pytest.approx(0.28 + 0.52 + 0.45)
    assert levels["load_drop"] == pytest.approx(1.71 - 1.25)
    assert levels["stage1_tail"] == pytest.approx(0.9 - 0.61)


# ------------------------------------------------------------------------------
# sweep_lvt data file
# ------------------------------------------------------------------------------

def test_sweep_read_data(tmp_path):
    path = write(tmp_path / "good.txt", ["v-sweep", "i(vd_a_300)"], [["0", "-1e-9"], ["0.001", "-2e-9"]])
    data = sweep.read_data(path)
    assert list(data) == ["v-sweep", "i(vd_a_300)"]
    assert data["i(vd_a_300)"].tolist() == [-1e-9, -2e-9]


@pytest.mark.parametrize("rows", [
    [["0", "-1e-9"], ["0.001", "garbled"]],
    [["0", "-1e-9"], ["0.001"]],
    [["0", "-1e-9"], ["0.001", "nan"]],
    [["0", "-1e-9"]],
])
def test_sweep_read_data_garbled(tmp_path, rows):
    path = write(tmp_path / "bad.txt", ["v-sweep", "i(vd_a_300)"], rows)
    with pytest.raises(sweep.SweepError):
        sweep.read_data(path)


def test_sweep_read_data_missing(tmp_path):
    with pytest.raises(sweep.SweepError, match="cannot read"):
        sweep.read_data(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# sampler_track data file
# ------------------------------------------------------------------------------

def test_track_read_data(tmp_path):
    path = write(tmp_path / "good.txt", ["time", "v(inp)"], [["0", "0.9"], ["1e-12", "0.91"], ["2e-12", "0.92"]])
    data = track.read_data(path)
    assert data["scale"].tolist() == [0, 1e-12, 2e-12]
    assert data["v(inp)"].tolist() == [0.9, 0.91, 0.92]


@pytest.mark.parametrize("rows", [
    [["0", "0.9"], ["1e-12", "x"]],
    [["0", "0.9"], ["1e-12"]],
    [["0", "0.9"], ["1e-12", "inf"]],
    [["0", "0.9"], ["0", "0.91"]],
    [["1e-12", "0.9"], ["0", "0.91"]],
    [["0", "0.9"]],
])
def test_track_read_data_garbled(tmp_path, rows):
    path = write(tmp_path / "bad.txt", ["time", "v(inp)"], rows)
    with pytest.raises(track.TrackError):
        track.read_data(path)


def test_track_read_data_missing(tmp_path):
    with pytest.raises(track.TrackError, match="cannot read"):
        track.read_data(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# sampler_track switch resistance
# ------------------------------------------------------------------------------

LEVELS = np.round(np.arange(0.55, 1.25 + 0.0025, 0.005), 6)


def dc_data(side, switch, summing, probe=track.PROBE):
    """DC sweep columns for given input and p1e switch resistance curves."""
    vcm = 0.9 + 0.001 * (LEVELS - 0.9)   # vcm moves slightly with the input
    return {"v-sweep": LEVELS, f"v(in{side})": LEVELS, f"v(bp{side})": LEVELS - probe * switch(LEVELS),
            "v(vcm)": vcm, f"v(sum{side})": vcm - probe * summing(LEVELS), "scale": LEVELS}


def hump(levels):
    """Input switch resistance, 60 ohm at the ends, 240 ohm peak at 1.05 V."""
    return np.interp(levels, [0.55, 0.65, 1.05, 1.15, 1.25], [20.0, 60.0, 240.0, 60.0, 900.0])


@pytest.mark.parametrize("side", ["p", "n"])
def test_resistance_curves(side):
    result = track.resistance(dc_data(side, hump, lambda level: 150 + 200 * (level - 0.9)), side)
    assert np.allclose(result.levels, LEVELS)
    assert np.allclose(result.switch, hump(LEVELS), rtol=1e-6)
    assert result.summing == pytest.approx(150.0, rel=1e-6)


def test_resistance_probe_current():
    data = dc_data("p", hump, lambda level: 150 + 0 * level, probe=20e-6)
    assert track.resistance(data, "p", probe=20e-6).summing == pytest.approx(150.0, rel=1e-6)
    assert track.resistance(data, "p").summing == pytest.approx(300.0, rel=1e-6)


def test_resistance_summing_at_mid_rail():
    # the p1e switch is read at 0.9 V input, not at an end of the sweep
    result = track.resistance(dc_data("p", hump, lambda level: 100 + 400 * (level - 0.55)), "p")
    assert result.summing == pytest.approx(100 + 400 * 0.35, rel=1e-6)


def test_resistance_plate_above_pin():
    data = dc_data("p", hump, lambda level: 150 + 0 * level)
    data["v(inp)"], data["v(bpp)"] = data["v(bpp)"], data["v(inp)"]
    with pytest.raises(track.TrackError, match="not positive"):
        track.resistance(data, "p")


def test_resistance_summing_above_vcm():
    data = dc_data("n", hump, lambda level: -150 + 0 * level)
    with pytest.raises(track.TrackError, match="not positive"):
        track.resistance(data, "n")


def test_resistance_missing_column():
    data = dc_data("n", hump, lambda level: 150 + 0 * level)
    del data["v(bpn)"]
    with pytest.raises(track.TrackError, match="no column"):
        track.resistance(data, "n")


def test_resistance_wrong_side():
    with pytest.raises(track.TrackError, match="no column"):
        track.resistance(dc_data("p", hump, lambda level: 150 + 0 * level), "n")


# ------------------------------------------------------------------------------
# sampler_track spread over the input range
# ------------------------------------------------------------------------------

def curve(switch, levels=LEVELS):
    return track.Resistance(levels, switch(levels), 100.0)


def test_spread_peak_inside():
    # the 900 ohm outside the range is left out
    least, most, change = track.spread(curve(hump))
    assert (least, most) == pytest.approx((60.0, 240.0))
    assert change == pytest.approx(3.0)


@pytest.mark.parametrize("ends", [(80.0, 160.0), (160.0, 80.0)])
def test_spread_either_end(ends):
    low, high = ends
    result = curve(lambda levels: np.interp(levels, [0.55, 0.65, 1.15, 1.25], [10.0, low, high, 10.0]))
    least, most, change = track.spread(result)
    assert (least, most) == pytest.approx((80.0, 160.0))
    assert change == pytest.approx(1.0)


def test_spread_range_off_grid():
    # range ends fall between sweep points, and are interpolated
    levels = np.round(np.arange(0.55, 1.26, 0.04), 6)
    result = curve(lambda values: 50.0 + 100.0 * (values - 0.65), levels)
    least, most, change = track.spread(result)
    assert (least, most, change) == pytest.approx((50.0, 100.0, 1.0))


@pytest.mark.parametrize("limits", [(0.7, 1.25), (0.55, 1.1)])
def test_spread_sweep_misses_range(limits):
    levels = LEVELS[(LEVELS >= limits[0]) & (LEVELS <= limits[1])]
    with pytest.raises(track.TrackError, match="misses the range"):
        track.spread(curve(hump, levels))


# ------------------------------------------------------------------------------
# sampler_track step response
# ------------------------------------------------------------------------------

GRID   = 1e-12        # time step of the synthetic transient
VCM    = 0.9
CHARGE = 1.3e-12      # capacitance charged by the step, F


def step_waves(time, start, level, tau, lag=0.0, size=track.STEP_SIZE, height=None, kick=2e-3,
               capacitance=CHARGE):
    """(source, pin, plate, summing) of one step at start.

    The held voltage is an exponential of tau starting lag after the edge
    midpoint, so its delay is lag + tau. The summing node bumps by kick and
    returns; the source current carries capacitance times the step.
    """
    height = size if height is None else height
    edge   = np.clip((time - start) / track.STEP_EDGE, 0.0, 1.0)
    source = level + size * edge
    since  = np.maximum(time - (start + track.STEP_EDGE / 2 + lag), 0.0)
    held   = level - VCM + height * (1.0 - np.exp(-since / tau))
    summing = VCM + kick * (since / 50e-12) * np.exp(1.0 - since / 50e-12)
    # current pulse t / tau^2 exp(-t / tau), area capacitance * size
    current = capacitance * size * since / tau ** 2 * np.exp(-since / tau)
    pin = source - track.SOURCE * current
    return source, pin, held + summing, summing


def slot_time(start):
    return np.round(np.arange(start - 10e-9, start + 50e-9 + GRID / 2, GRID) / GRID) * GRID


@pytest.mark.parametrize("tau, lag", [(200e-12, 0.0), (120e-12, 80e-12)])
def test_step_rising(tau, lag):
    start = 250e-9
    time = slot_time(start)
    step = track.step_response(time, *step_waves(time, start, 0.9, tau, lag), start)
    assert step.level == pytest.approx(0.9, abs=1e-9)
    assert step.tau == pytest.approx(tau, rel=2e-3)
    assert step.delay == pytest.approx(lag + tau, abs=1e-12)
    assert step.charge_c == pytest.approx(CHARGE, rel=5e-3)
    assert step.kick == pytest.approx(2e-3, rel=1e-3)


def test_step_falling():
    start = 50e-9
    time = slot_time(start)
    waves = step_waves(time, start, 1.15, 300e-12, 50e-12, size=-track.STEP_SIZE, kick=-1e-3)
    step = track.step_response(time, *waves, start)
    assert step.level == pytest.approx(1.15, abs=1e-9)
    assert step.tau == pytest.approx(300e-12, rel=2e-3)
    assert step.delay == pytest.approx(350e-12, abs=1e-12)
    assert step.charge_c == pytest.approx(CHARGE, rel=5e-3)
    assert step.kick == pytest.approx(1e-3, rel=1e-3)


def test_step_charge_over_source_step():
    # held voltage reaches 90% of the source step; capacitance is over the source step
    start = 50e-9
    time = slot_time(start)
    waves = step_waves(time, start, 0.65, 150e-12, height=0.9 * track.STEP_SIZE, capacitance=2e-12)
    step = track.step_response(time, *waves, start)
    assert step.tau == pytest.approx(150e-12, rel=2e-3)
    assert step.charge_c == pytest.approx(2e-12, rel=5e-3)


@pytest.mark.parametrize("size", [2 * track.STEP_SIZE, 0.5 * track.STEP_SIZE, 0.0])
def test_step_wrong_source_step(size):
    start = 50e-9
    time = slot_time(start)
    waves = step_waves(time, start, 0.9, 200e-12, size=size if size else track.STEP_SIZE)
    if not size:
        waves = (np.full_like(time, 0.9),) + waves[1:]
    with pytest.raises(track.TrackError, match="source step"):
        track.step_response(time, *waves, start)


def test_step_held_still():
    start = 50e-9
    time = slot_time(start)
    waves = step_waves(time, start, 0.9, 200e-12, height=0.0)
    with pytest.raises(track.TrackError, match="moved the held voltage"):
        track.step_response(time, *waves, start)


def test_step_not_settled():
    start = 50e-9
    time = slot_time(start)
    with pytest.raises(track.TrackError, match="not settled"):
        track.step_response(time, *step_waves(time, start, 0.9, 15e-9), start)


def test_step_outside_data():
    start = 50e-9
    time = slot_time(start)
    waves = step_waves(time, start, 0.9, 200e-12)
    with pytest.raises(track.TrackError, match="outside the data"):
        track.step_response(time, *waves, start + 20e-9)
    with pytest.raises(track.TrackError, match="outside the data"):
        track.step_response(time[time > start - 0.2e-9], *(wave[time > start - 0.2e-9] for wave in waves), start)


def test_step_too_few_fit_points():
    # a step that jumps at once leaves no points between 30% and 3%
    start = 50e-9
    time = slot_time(start)
    with pytest.raises(track.TrackError, match="fit window|63%"):
        track.step_response(time, *step_waves(time, start, 0.9, 0.2e-12), start)


# ------------------------------------------------------------------------------
# sampler_track steps of a whole transient
# ------------------------------------------------------------------------------

def transient(taus):
    """The deck's five slots on both sides, tau per (side, slot)."""
    coarse = np.arange(0.0, len(track.SLOT_LEVELS) * track.SLOT_LENGTH + 1e-9, 20e-12)
    fine = [np.arange(slot * track.SLOT_LENGTH + track.STEP_AT - 6e-9,
                      slot * track.SLOT_LENGTH + track.STEP_AT + 6e-9, GRID)
            for slot in range(len(track.SLOT_LEVELS))]
    time = np.unique(np.round(np.concatenate([coarse, *fine]) / GRID) * GRID)
    data = {"time": time, "scale": time}
    for side, sign in (("p", 1.0), ("n", -1.0)):
        waves = [np.zeros_like(time) for _ in range(4)]
        for slot, level in enumerate(track.SLOT_LEVELS):
            begin = slot * track.SLOT_LENGTH
            # a slot ends on its boundary, as the deck's level ramps start there
            inside = (time > begin) & (time <= begin + track.SLOT_LENGTH) if slot else time <= track.SLOT_LENGTH
            mirrored = level if side == "p" else 2 * VCM - level
            parts = step_waves(time, begin + track.STEP_AT, mirrored, taus[side][slot], size=sign * track.STEP_SIZE)
            for wave, part in zip(waves, parts):
                wave[inside] = part[inside]
        for name, wave in zip((f"v(in{side}_src)", f"v(in{side})", f"v(bp{side})", f"v(sum{side})"), waves):
            data[name] = wave
    return data


TAUS = {"p": (110e-12, 120e-12, 130e-12, 140e-12, 150e-12), "n": (210e-12, 220e-12, 230e-12, 240e-12, 250e-12)}


def test_steps_slots():
    data = transient(TAUS)
    for side in "pn":
        found = track.steps(data, side)
        levels = track.SLOT_LEVELS if side == "p" else tuple(2 * VCM - level for level in track.SLOT_LEVELS)
        assert [step.level for step in found] == pytest.approx(levels, abs=1e-9)
        assert [step.tau for step in found] == pytest.approx(TAUS[side], rel=5e-3)
        assert [step.delay for step in found] == pytest.approx(TAUS[side], abs=2e-12)


def test_steps_missing_column():
    data = transient(TAUS)
    del data["v(inn_src)"]
    assert len(track.steps(data, "p")) == len(track.SLOT_LEVELS)
    with pytest.raises(track.TrackError, match="no column"):
        track.steps(data, "n")


# ------------------------------------------------------------------------------
# sampler_track mid-rail figure and report
# ------------------------------------------------------------------------------

def step_list(mid_tau, mid_delay, other=900e-12, level=0.9, charge=1.25e-12):
    """Five steps, the mid-rail slot with the given figures, the rest larger."""
    return [track.Step(level, mid_tau, mid_delay, charge, 1e-3) if slot == track.SLOT_LEVELS.index(track.MID_RAIL)
            else track.Step(level, other, other, charge, 1e-3) for slot in range(len(track.SLOT_LEVELS))]


@pytest.mark.parametrize("p, n, worst", [
    ((300e-12, 200e-12), (100e-12, 250e-12), 300e-12),
    ((100e-12, 250e-12), (300e-12, 200e-12), 300e-12),
    ((150e-12, 400e-12), (200e-12, 100e-12), 400e-12),
    ((200e-12, 100e-12), (150e-12, 400e-12), 400e-12),
])
def test_mid_rail_worst(p, n, worst):
    result = track.Result(track.CORNERS["slow"], {}, {"p": step_list(*p), "n": step_list(*n)})
    assert track.mid_rail(result) == pytest.approx(worst)


def flat(ohm, summing=100.0):
    return track.Resistance(LEVELS, np.full_like(LEVELS, ohm), summing)


def ramp(least, most, summing=100.0):
    return track.Resistance(LEVELS, np.interp(LEVELS, [0.65, 1.15], [least, most]), summing)


def rows_of(text, title):
    """Data rows of one table of the report, split into words."""
    block = text.split(title, 1)[1].split("\n\n", 1)[0].splitlines()
    return [line.split() for line in block[3:] if line.strip()]


@pytest.mark.parametrize("worse", ["p", "n"])
def test_report_worse_side(worse):
    other = "n" if worse == "p" else "p"
    resistance = {worse: ramp(50.0, 200.0, summing=120.0), other: ramp(40.0, 60.0, summing=300.0)}
    steps = {"p": step_list(200e-12, 150e-12), "n": step_list(200e-12, 150e-12)}
    text = track.report([track.Result(track.CORNERS["tt"], resistance, steps)])
    row = text.splitlines()[3].split()
    assert row[0] == "tt"
    assert [float(word) for word in row[1:]] == pytest.approx([50.0, 125.0, 200.0, 50.0, 200.0, 300.0, 300.0], abs=0.05)


@pytest.mark.parametrize("corner, mid_tau, change, verdicts", [
    ("slow", 240e-12, 0.25, ["met", "met"]),
    ("slow", 260e-12, 0.35, ["missed", "missed"]),
    ("tt",   260e-12, 0.25, ["info", "met"]),
    ("fast", 100e-12, 0.35, ["info", "missed"]),
])
def test_report_budgets(corner, mid_tau, change, verdicts):
    resistance = {"p": ramp(100.0, 100.0 * (1 + change)), "n": flat(100.0)}
    steps = {"p": step_list(mid_tau, 100e-12, other=120e-12), "n": step_list(90e-12, 80e-12, other=110e-12)}
    text = track.report([track.Result(track.CORNERS[corner], resistance, steps)])
    row = rows_of(text, "Budgets:")[0]
    assert row[0] == corner
    assert float(row[1]) == pytest.approx(mid_tau * 1e12, abs=0.05)
    assert [row[2], row[4]] == verdicts
    assert float(row[3]) == pytest.approx(change * 100, abs=0.05)
    # range of the larger of tau and delay over every step
    assert [float(row[5]), float(row[7])] == pytest.approx([90.0, max(120.0, mid_tau * 1e12)], abs=0.5)


def test_report_step_table():
    resistance = {"p": flat(80.0, summing=120.0), "n": flat(70.0, summing=130.0)}
    steps = {"p": step_list(250e-12, 200e-12, other=250e-12, charge=1.25e-12),
             "n": step_list(250e-12, 200e-12, other=250e-12, charge=1.25e-12)}
    text = track.report([track.Result(track.CORNERS["fast_low_supply"], resistance, steps)])
    rows = rows_of(text, "Step response")
    assert len(rows) == 2 * len(track.SLOT_LEVELS)
    first, last = rows[0], rows[-1]
    assert first[:2] == ["fast_low_supply", "p"] and last[1] == "n"
    # tau over C, and source plus both switches
    assert float(first[6]) == pytest.approx(200.0, abs=0.05)
    assert float(first[7]) == pytest.approx(50 + 80 + 120, abs=0.05)
    assert float(last[7]) == pytest.approx(50 + 70 + 130, abs=0.05)


def test_switch_groups_name_instances_of_their_cells():
    for group, (cell, names) in track.GROUPS.items():
        text = track.CELLS[cell].read_text()
        instances = {line.split()[0] for line in text.splitlines() if line.startswith("x")}
        assert set(names) <= instances, group
