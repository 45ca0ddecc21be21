# ==============================================================================
# test_characterise.py  Tests of the model bench's block extractions
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from aloholdr import characterise as ch
from aloholdr.characterise import CharacteriseError


ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOY   = CASES / "model_toy.sp"


# ------------------------------------------------------------------------------
# Toy decks through ngspice
# ------------------------------------------------------------------------------

@pytest.fixture
def toy(tmp_path):
    """Run the toy body, or a variant with lines replaced, below the toy header and cells."""
    setting = ch.Setting(CASES / "model_toy_header.sp", CASES / "model_toy_cells.sp", tmp_path, ROOT, 1.8)

    def run(replace=None, outputs=("model_toy.txt",)):
        text = TOY.read_text()
        for old, new in (replace or {}).items():
            assert old in text, old
            text = text.replace(old, new)
        body = tmp_path / "body.sp"
        body.write_text(text)
        deck = ch.write_deck(setting, body, "toy")
        return ch.run_deck(deck, outputs)

    return run


def test_toy_deck_prints_and_writes(toy, tmp_path):
    text = toy()
    assert ch.printed(text, ("toy_half",), "toy")["toy_half"] == pytest.approx(0.9, abs=1e-9)
    sweep = ch.data(tmp_path / "model_toy.txt", ("half",))
    assert sweep["half"] == pytest.approx(0.5 * sweep["scale"], abs=1e-9)


def test_ngspice_error_fails(toy):
    with pytest.raises(CharacteriseError, match="toy.sp"):
        toy({"print toy_half": "print toy_missing"})


def test_unknown_device_fails(toy):
    with pytest.raises(CharacteriseError):
        toy({"xdivider top 0 middle divider": "xdivider top 0 middle nodivider"})


def test_stale_output_is_removed(toy, tmp_path):
    (tmp_path / "model_toy.txt").write_text(" v-sweep half\n 0 0\n 1 0.5\n")
    toy({"wrdata model_toy.txt half": "echo no file"})
    with pytest.raises(CharacteriseError, match="cannot read"):
        ch.data(tmp_path / "model_toy.txt", ("half",))


def test_printed_value_missing_or_garbled_fails():
    with pytest.raises(CharacteriseError, match="no value printed for b"):
        ch.printed("a = 1.0\n", ("a", "b"), "log")
    with pytest.raises(CharacteriseError, match="printed as"):
        ch.printed("a = 1.0x\n", ("a",), "log")
    with pytest.raises(CharacteriseError, match="printed as"):
        ch.printed("a = nan\n", ("a",), "log")
    assert ch.printed("a = 1.0\na = 2.5\n", ("a",), "log")["a"] == 2.5


def test_garbled_or_short_data_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time vout\n 0 0\n 1e-9 0.5 0.7\n")
    with pytest.raises(CharacteriseError, match="values for"):
        ch.data(path, ("vout",))
    path.write_text(" time vout\n 0 0\n 1e-9 0.5\n")
    with pytest.raises(CharacteriseError, match="no column vsum"):
        ch.data(path, ("vout", "vsum"))


# ------------------------------------------------------------------------------
# Hold loop
# ------------------------------------------------------------------------------

def two_pole(dc_gain, first, second):
    """Frequency, gain in dB and phase in degrees of a two-pole loop, dec 40 as the deck."""
    frequency = np.logspace(4, 10, 241)
    loop = dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def exact_crossover(dc_gain, first, second):
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = dc_gain / math.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    margin = 180 - math.degrees(math.atan(low / first)) - math.degrees(math.atan(low / second))
    return low, margin


@pytest.mark.parametrize("second", [600e6, 1.2e9])
def test_crossover_of_two_pole_loop(second):
    unity, margin = ch.crossover(*two_pole(1000, 300e3, second))
    exact_unity, exact_margin = exact_crossover(1000, 300e3, second)
    assert unity == pytest.approx(exact_unity, rel=2e-3)
    assert margin == pytest.approx(exact_margin, abs=0.2)


def test_crossover_needs_a_fall_through_zero():
    frequency, gain, phase = two_pole(1000, 300e3, 600e6)
    with pytest.raises(CharacteriseError, match="lowest frequency"):
        ch.crossover(frequency, gain - 80, phase)
    with pytest.raises(CharacteriseError, match="never falls"):
        ch.crossover(frequency[:100], gain[:100], phase[:100])
    with pytest.raises(CharacteriseError, match="not rising"):
        ch.crossover(frequency[::-1], gain, phase)
    with pytest.raises(CharacteriseError, match="differ in length"):
        ch.crossover(frequency, gain[:-1], phase)


def test_feedback_factor():
    frequency = np.logspace(4, 10, 241)
    beta = np.where(frequency < 1e5, 0.5, 0.87)
    assert ch.feedback_factor(frequency, beta) == pytest.approx(0.87, abs=1e-12)
    with pytest.raises(CharacteriseError, match="outside 0 to 1"):
        ch.feedback_factor(frequency, beta * 2)
    with pytest.raises(CharacteriseError, match="miss"):
        ch.feedback_factor(frequency[100:], beta[100:])


# ------------------------------------------------------------------------------
# DC transfer, hold terms and trim
# ------------------------------------------------------------------------------

A0, G0, G2, G3 = 800.0, 2e-4, 3e-4, 4e-4


def sweep(a0=A0, g0=G0, g2=G2, g3=G3):
    vout = np.linspace(-0.6, 0.6, 25)
    vid = g0 + vout / a0 + g2 * vout ** 2 + g3 * vout ** 3
    # outside the full scale the output stage gives out, which the fit must ignore
    vid = np.where(np.abs(vout) > 0.5, vid + 1e-3 * np.sign(vout), vid)
    return vout, vid


def test_dc_transfer_of_known_cubic():
    fit = ch.dc_transfer(*sweep())
    assert fit.a0 == pytest.approx(A0, rel=1e-9)
    assert fit.g0 == pytest.approx(G0, abs=1e-12)
    assert fit.g2 == pytest.approx(G2, abs=1e-10)
    assert fit.g3 == pytest.approx(G3, abs=1e-10)
    assert fit.residual < 1e-12


def test_dc_transfer_faults():
    vout, vid = sweep()
    with pytest.raises(CharacteriseError, match="points inside"):
        ch.dc_transfer(vout[::4], vid[::4])
    with pytest.raises(CharacteriseError, match="short of"):
        ch.dc_transfer(vout[12:], vid[12:])
    with pytest.raises(CharacteriseError, match="does not follow"):
        ch.dc_transfer(vout, -vid)
    with pytest.raises(CharacteriseError, match="not finite"):
        ch.dc_transfer(vout, np.where(vout > 0.3, np.nan, vid))


def test_held_output_meets_flip_around_relation():
    transfer = ch.Transfer(G0, A0, G2, G3, 0.0)
    held = np.linspace(-0.5, 0.5, 11)
    vout = ch.held_output(transfer, 0.9, held)
    assert vout + transfer.vid(vout) / 0.9 == pytest.approx(held, abs=1e-14)


def test_static_terms_of_linear_amplifier_with_offset():
    beta, gain = 0.9, ch.closed_gain(1000, 0.9)
    static = ch.static_terms(ch.Transfer(1e-4, 1000, 0.0, 0.0, 0.0), beta)
    assert static.offset_v == pytest.approx(-gain * 1e-4 / beta, abs=1e-12)
    assert abs(static.poly2_per_v) < 1e-12 and abs(static.poly3_per_v2) < 1e-12
    assert abs(static.gain_error) < 1e-12


def test_static_terms_cube_has_the_opposite_sign():
    beta, gain = 0.9, ch.closed_gain(1000, 0.9)
    static = ch.static_terms(ch.Transfer(0.0, 1000, 0.0, 2e-3, 0.0), beta)
    # first order in the cube term, which the exact solution meets within 0.5%
    assert static.poly3_per_v2 == pytest.approx(-gain ** 4 * 2e-3 / beta, rel=5e-3)
    assert abs(static.poly2_per_v) < 1e-12


def test_static_terms_take_the_held_charge():
    ideal = ch.Transfer(0.0, 1e12, 0.0, 0.0, 0.0)
    charge = ch.Charge(2e-4, 0.998, 1e-3, 0.0, 0.0)
    static = ch.static_terms(ideal, 1.0, charge, sample_gain=0.998)
    assert static.offset_v == pytest.approx(2e-4, abs=1e-9)
    assert static.poly2_per_v == pytest.approx(1e-3 / 0.998 ** 2, rel=1e-6)
    assert abs(static.gain_error) < 1e-9
    left = ch.static_terms(ideal, 1.0, charge, sample_gain=1.0)
    assert left.gain_error == pytest.approx(-0.002, rel=1e-6)


def test_trim_step_sign_and_size():
    transfer, beta = ch.Transfer(0.0, 1000, 0.0, 0.0, 0.0), 0.9
    per_code = 1.1e-3      # positive code lowers the OTA's input offset by this
    up = (16e-3, float(transfer.vid(16e-3)) - 15 * per_code)
    down = (-16e-3, float(transfer.vid(-16e-3)) + 15 * per_code)
    expected = ch.closed_gain(1000, beta) * per_code / beta
    assert ch.trim_step(transfer, beta, up, down) == pytest.approx(expected, rel=1e-9)
    assert ch.trim_step(transfer, beta, down, up) == pytest.approx(-expected, rel=1e-9)
    with pytest.raises(CharacteriseError, match="not finite"):
        ch.trim_step(transfer, beta, (math.nan, 0.0), down)


# ------------------------------------------------------------------------------
# Sampler
# ------------------------------------------------------------------------------

LEVELS = np.arange(0.5495, 1.2500, 0.02)


def known_switch(level):
    return 10 + 200 * (level - 0.55) ** 2


def test_switch_resistance_and_table():
    plate = LEVELS - known_switch(LEVELS) * ch.PROBE
    levels, resistance = ch.switch_resistance(LEVELS, plate)
    assert resistance == pytest.approx(known_switch(LEVELS), rel=1e-9)
    rows = ch.switch_table((levels, resistance), (levels, resistance + 2))
    assert [row[1] for row in rows] == pytest.approx(known_switch(LEVELS) + 1, rel=1e-9)
    low, high = ch.table_span(rows)
    assert low == pytest.approx(known_switch(0.65) + 1, rel=1e-3)
    assert high == pytest.approx(known_switch(1.15) + 1, rel=1e-3)


def test_switch_faults():
    with pytest.raises(CharacteriseError, match="not positive"):
        ch.switch_resistance(LEVELS, LEVELS + 1e-4)
    levels, resistance = ch.switch_resistance(LEVELS, LEVELS - 1e-4)
    with pytest.raises(CharacteriseError, match="different levels"):
        ch.switch_table((levels, resistance), (levels[5:], resistance[5:]))
    with pytest.raises(CharacteriseError, match="misses"):
        ch.table_span(ch.switch_table((levels[10:], resistance[10:]), (levels, resistance)))


def test_summing_resistance():
    reference = np.full(LEVELS.size, 0.899)
    assert ch.summing_resistance(LEVELS, reference, reference - 24 * ch.PROBE) == pytest.approx(24, rel=1e-9)
    with pytest.raises(CharacteriseError, match="resistance"):
        ch.summing_resistance(LEVELS, reference, reference + 24 * ch.PROBE)


def track_step(tau, final_share=1.0, second=None, share=0.5):
    """20 ps source ramp from 1 ns, held voltage starting 30 ps later with one or two poles."""
    time = np.arange(0, 6e-9, 1e-12)
    source = np.clip((time - 1e-9) / 20e-12, 0, 1) * 0.02
    moving = np.clip(time - 1.03e-9, 0, None)
    remaining = np.exp(-moving / tau) if second is None else \
        share * np.exp(-moving / tau) + (1 - share) * np.exp(-moving / second)
    return time, source, 0.02 * final_share * (1 - remaining)


@pytest.mark.parametrize("tau", [120e-12, 240e-12])
def test_track_delay_of_one_pole(tau):
    # the ramp's middle is 20 ps ahead of the held voltage's start
    assert ch.track_delay(*track_step(tau), 1e-9) == pytest.approx(tau + 20e-12, rel=2e-3)


def test_track_delay_of_two_poles_is_their_weighted_sum():
    found = ch.track_delay(*track_step(300e-12, second=30e-12, share=0.4), 1e-9)
    assert found == pytest.approx(0.4 * 300e-12 + 0.6 * 30e-12 + 20e-12, rel=2e-3)


def test_track_delay_faults():
    time, source, held = track_step(120e-12)
    with pytest.raises(CharacteriseError, match="moved"):
        ch.track_delay(time, source, held * 0.1, 1e-9)
    with pytest.raises(CharacteriseError, match="still moves"):
        ch.track_delay(*track_step(2e-9), 1e-9)
    with pytest.raises(CharacteriseError, match="outside"):
        ch.track_delay(time, source, held, 7e-9)
    with pytest.raises(CharacteriseError, match="leads"):
        ch.track_delay(time, held, source, 1e-9)
    with pytest.raises(CharacteriseError, match="differ in length"):
        ch.track_delay(time, source, held[:-1], 1e-9)


def test_plate_table_of_known_time_constants():
    # 1 pF sampling capacitor, 25 ohm p1e switch, switch rising from 10 to 110 ohm
    rtg = [(0.55, 10.0), (0.9, 10.0), (1.25, 110.0)]
    levels = [0.6, 0.9, 1.2]
    plate = [0.2e-12, 0.25e-12, 0.35e-12]
    series = [85.0, 85.0, 50 + 10 + 100 / 0.35 * 0.3 + 25]
    taus = [r * (1e-12 + c) for r, c in zip(series, plate)]
    rows = ch.plate_table(levels, taus, rtg, 25.0, 1e-12)
    assert [row[0] for row in rows] == levels
    assert [row[1] for row in rows] == pytest.approx(plate, rel=1e-9)


def test_plate_table_faults():
    rtg = [(0.55, 10.0), (0.9, 10.0), (1.25, 110.0)]
    with pytest.raises(CharacteriseError, match="leaves"):
        ch.plate_table([0.6, 0.9], [85e-12, 60e-12], rtg, 25.0, 1e-12)
    with pytest.raises(CharacteriseError, match="outside the switch table"):
        ch.plate_table([0.5, 0.9], [100e-12, 100e-12], rtg, 25.0, 1e-12)


def test_sampler_body_steps_at_the_track_levels():
    body = (ROOT / ch.SAMPLER_BODY).read_text()
    line = next(line for line in body.splitlines() if line.strip().startswith("foreach input"))
    assert tuple(float(word) for word in line.split()[2:]) == ch.TRACK_LEVELS
    assert ch.TRACK_LEVELS[0] <= ch.INPUT_RANGE[0] and ch.TRACK_LEVELS[-1] >= ch.INPUT_RANGE[1]
    assert "wrdata model_step_{$input}.txt" in body
    assert ch.step_file(0.6) == "model_step_0.60.txt"


# ------------------------------------------------------------------------------
# Hold step, clock and held charge
# ------------------------------------------------------------------------------

def ramp_step(slope, sign=1.0, jump=0.2, final=0.5, edge=2e-9):
    """Reset level, a charge-sharing jump at edge, then a ramp to final."""
    time = np.arange(0, 20e-9, 1e-12)
    after = np.clip(time - edge, 0, None)
    jumped = jump * np.clip(after / 0.1e-9, 0, 1)
    ramped = np.clip(jump + slope * np.clip(after - 0.1e-9, 0, None), None, final)
    return time, sign * np.where(after > 0.1e-9, ramped, jumped)


@pytest.mark.parametrize("slope", [0.2e9, 0.4e9])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_slew_of_ramp(slope, sign):
    time, vout = ramp_step(slope, sign)
    assert ch.slew_rate(time, vout, 2e-9) == pytest.approx(slope, rel=1e-3)


def test_slew_faults():
    time, vout = ramp_step(0.2e9)
    with pytest.raises(CharacteriseError, match="no step"):
        ch.slew_rate(time, vout * 0.01, 2e-9)
    with pytest.raises(CharacteriseError, match="outside the data"):
        ch.slew_rate(time, vout, 25e-9)
    with pytest.raises(CharacteriseError, match="never passes"):
        ch.slew_rate(time, vout, 15e-9)


def edges(time, points):
    """A PWL waveform over time from (time, volts) points."""
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def test_aperture_from_two_edges():
    time = np.arange(0, 80e-9, 5e-12)
    clock = edges(time, [(0, 1.8), (10e-9, 1.8), (10.2e-9, 0), (35e-9, 0), (35.2e-9, 1.8), (60e-9, 1.8),
                         (60.2e-9, 0)])
    p1e = edges(time, [(0, 1.8), (10.45e-9, 1.8), (10.55e-9, 0), (36e-9, 0), (36.1e-9, 1.8), (60.65e-9, 1.8),
                       (60.75e-9, 0)])
    delay, spread = ch.aperture(time, clock, p1e, 1.8)
    assert delay == pytest.approx((0.4e-9 + 0.6e-9) / 2, abs=1e-12)
    assert spread == pytest.approx(0.2e-9, abs=1e-12)


def test_aperture_faults():
    time = np.arange(0, 40e-9, 5e-12)
    clock = edges(time, [(0, 1.8), (10e-9, 1.8), (10.2e-9, 0)])
    early = edges(time, [(0, 1.8), (9.5e-9, 1.8), (9.6e-9, 0)])
    with pytest.raises(CharacteriseError, match="no clk fall"):
        ch.aperture(time, clock, early, 1.8)
    with pytest.raises(CharacteriseError, match="never falls"):
        ch.aperture(time, clock, np.full(time.size, 1.8), 1.8)
    late = edges(time, [(0, 1.8), (20e-9, 1.8), (20.1e-9, 0)])
    with pytest.raises(CharacteriseError, match="no clk fall"):
        ch.aperture(time, clock, late, 1.8)


CHARGES = {0.5: 0.49903, -0.5: -0.49877, 0.25: 0.24966, -0.25: -0.24937, 0.0: 0.00015}


def hold_record(levels, beta=0.87, hold=16e-9, track=6e-9):
    """Clock, source, p1e, vout and vsum of holds whose charge over Cs is CHARGES[level]."""
    # the last hold runs to the end of the record, as in the deck
    time = np.arange(0, 1e-9 + len(levels) * (hold + track) + 1e-12, 10e-12)
    # a clk pulse that the release gates leaves p1e high and is no hold
    clock_points = [(0, 1.8), (0.2e-9, 1.8), (0.3e-9, 0), (0.5e-9, 0), (0.6e-9, 1.8)]
    source_points, open_points = [(0, levels[0])], [(0, 1.8)]
    vout, vsum = np.zeros(time.size), np.zeros(time.size)
    for number, level in enumerate(levels):
        start = 1e-9 + number * (hold + track)
        edge = start + track
        clock_points += [(start, 0 if number else 1.8), (start + 0.2e-9, 1.8), (edge, 1.8), (edge + 0.2e-9, 0)]
        source_points += [(start, source_points[-1][1]), (start + 0.5e-9, level)]
        open_points += [(start + 0.3e-9, 1.8), (edge + 0.4e-9, 1.8), (edge + 0.5e-9, 0), (edge + hold, 0)]
        inside = (time > edge) & (time <= edge + hold)
        # the loop is still moving: the summing node follows charge conservation
        vout[inside] = level * (1 - np.exp(-(time[inside] - edge) / 1e-9)) + 1e-3 * np.sin(time[inside] * 1e9)
        vsum[inside] = beta * (vout[inside] - CHARGES[level])
    return (time, edges(time, clock_points), edges(time, source_points), edges(time, open_points), vout, vsum)


def test_held_charges_of_known_holds():
    levels = [0.5, -0.5, 0.25, -0.25, 0.0]
    found_levels, charges = ch.held_charges(*hold_record(levels), beta=0.87, vdd=1.8)
    assert found_levels == pytest.approx(levels, abs=1e-9)
    assert charges == pytest.approx([CHARGES[level] for level in levels], abs=1e-9)


def test_held_charges_faults():
    time, clock, source, opening, vout, vsum = hold_record([0.5, -0.5], hold=8e-9)
    with pytest.raises(CharacteriseError, match="too short"):
        ch.held_charges(time, clock, source, opening, vout, vsum, 0.87, 1.8)
    time, clock, source, opening, vout, vsum = hold_record([0.5, -0.5])
    with pytest.raises(CharacteriseError, match="no hold"):
        ch.held_charges(time, clock, source, np.full(time.size, 1.8), vout, vsum, 0.87, 1.8)


def test_held_charge_fit():
    charge = ch.Charge(1.5e-4, 0.998, -8e-5, -1.4e-3, 0.0)
    levels = np.array([0.5, -0.5, 0.25, -0.25, 0.0])
    fit = ch.held_charge(levels, charge.held(levels))
    assert (fit.offset, fit.gain, fit.square, fit.cube) == pytest.approx((1.5e-4, 0.998, -8e-5, -1.4e-3),
                                                                         abs=1e-12)
    with pytest.raises(CharacteriseError, match="distinct levels"):
        ch.held_charge(levels[:3], charge.held(levels[:3]))
    with pytest.raises(CharacteriseError, match="short of"):
        ch.held_charge(levels / 2, charge.held(levels / 2))
    with pytest.raises(CharacteriseError, match="does not keep"):
        ch.held_charge(levels, charge.held(levels) * 0.1)


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def test_held_error_picks_the_worst_in_both_orders():
    assert ch.held_error([1.0, 3.0], [1.5, 1.0]) == (pytest.approx(2.0), 1)
    assert ch.held_error([3.0, 1.0], [1.0, 1.5]) == (pytest.approx(2.0), 0)
    assert ch.held_error([-0.4990, 0.4985], [-0.4992, 0.4980])[0] == pytest.approx(0.5e-3, abs=1e-12)


def test_held_error_faults():
    with pytest.raises(CharacteriseError, match="against"):
        ch.held_error([1.0, 2.0], [1.0])
    with pytest.raises(CharacteriseError, match="not finite"):
        ch.held_error([1.0, math.nan], [1.0, 2.0])
    with pytest.raises(CharacteriseError, match="against"):
        ch.held_error([], [])


# ------------------------------------------------------------------------------
# Sampling capacitors found in the netlist
# ------------------------------------------------------------------------------

SCHEMATIC_SAMPLER = """* two cells
.subckt other a b
xcsp sump bpp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends other
.subckt sampler vdd vss bpp bpn
xcsp  sump  bpp  sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36     $ 1 pF
xcsn  sumn  bpn
+     sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xccx  sump  vss  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends sampler
"""

EXTRACTED_SAMPLER = """* sampler, extracted by Magic
.subckt sampler vdd vss bpp bpn
X7 bpn sumn sky130_fd_pr__cap_mim_m3_1 l=22.36 w=22.36
X12 sump bpp sky130_fd_pr__cap_mim_m3_1 l=22.36 w=22.36
Cw0 bpp vss 1.2e-14
.ends sampler
"""


def test_sampling_capacitors_by_nets_in_schematic(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(SCHEMATIC_SAMPLER)
    assert ch.sampling_capacitors(netlist) == ["xcsp", "xcsn"]


def test_sampling_capacitors_by_nets_in_extraction(tmp_path):
    # plates in either order, p side first whatever the line order
    netlist = tmp_path / "cells.sp"
    netlist.write_text(EXTRACTED_SAMPLER)
    assert ch.sampling_capacitors(netlist) == ["x12", "x7"]


def test_sampling_capacitor_missing_or_doubled_fails(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(EXTRACTED_SAMPLER.replace("X7 bpn sumn", "X7 bpn vss"))
    with pytest.raises(CharacteriseError, match="0 MIM capacitors of sampler between sumn and bpn"):
        ch.sampling_capacitors(netlist)
    netlist.write_text(EXTRACTED_SAMPLER.replace("X7 bpn sumn", "X7 bpp sump"))
    with pytest.raises(CharacteriseError, match="2 MIM capacitors of sampler between sump and bpp"):
        ch.sampling_capacitors(netlist)


def test_sampling_capacitors_need_the_netlist(tmp_path):
    with pytest.raises(CharacteriseError, match="netlist"):
        ch.sampling_capacitors(tmp_path / "absent.sp")


def test_body_fields_are_filled(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("* title\nlet c = @c.$CAP_P.c1[capacitance]\nlet d = $CAP_PN $ROOT\n.end\n")
    lines = ch.body_lines(body, "/root", {"$CAP_P": "xsampler.x12", "$CAP_PN": "both"})
    assert lines == ["let c = @c.xsampler.x12.c1[capacitance]", "let d = both /root"]
