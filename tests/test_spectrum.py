# ==============================================================================
# test_spectrum.py  Tests of the coherent bin, SFDR and SNDR
# ==============================================================================

import math

import numpy as np
import pytest

from aloholdr import spectrum


SAMPLES = 1024
TONE    = 511
FULL    = 0.5          # tone amplitude, V
SPUR    = 0.5e-3       # -60 dBc


def record(parts, samples=SAMPLES, offset=0.9):
    """offset plus a sine of each (bin, amplitude, phase)."""
    n = np.arange(samples)
    return offset + sum(amplitude * np.sin(2 * np.pi * k * n / samples + phase) for k, amplitude, phase in parts)


# ------------------------------------------------------------------------------
# Coherent bin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("samples, near, expected", [
    (1024, 0.5, 511),      # tie between 511 and 513 goes low, 513 is past Nyquist
    (1024, 0.25, 255),     # 256 even, tie goes low
    (1000, 0.5, 499),
    (1000, 0.125, 123),    # 125 shares the factor 5, 123 and 127 tie
    (1000, 0.1, 99),
    (96, 0.5, 47),
    (16, 0.5, 7),
])
def test_coherent_bin(samples, near, expected):
    tone = spectrum.coherent_bin(samples, near)
    assert tone == expected
    assert tone % 2 == 1 and math.gcd(tone, samples) == 1


@pytest.mark.parametrize("samples, near", [(8, 0.5), (1024, 0.0), (1024, 0.6), (1024.0, 0.5), (True, 0.5)])
def test_coherent_bin_refuses(samples, near):
    with pytest.raises(ValueError):
        spectrum.coherent_bin(samples, near)


# ------------------------------------------------------------------------------
# SFDR
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("spur_bin", [3, 200, 509, 510, 2])
def test_spur_below_the_tone(spur_bin):
    assert spectrum.sfdr_db(record([(TONE, FULL, 0.3), (spur_bin, SPUR, 1.1)])) == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("tone, spur_bin", [(101, 303), (101, 505), (255, 256), (3, 511)])
def test_spur_above_the_tone(tone, spur_bin):
    assert spectrum.sfdr_db(record([(tone, FULL, 0.0), (spur_bin, SPUR, 2.0)])) == pytest.approx(60.0, abs=0.1)


def test_largest_of_two_spurs_in_either_order():
    small = SPUR / math.sqrt(10)
    first = record([(TONE, FULL, 0.0), (100, SPUR, 0.0), (300, small, 0.0)])
    second = record([(TONE, FULL, 0.0), (100, small, 0.0), (300, SPUR, 0.0)])
    assert spectrum.sfdr_db(first) == pytest.approx(60.0, abs=0.1)
    assert spectrum.sfdr_db(second) == pytest.approx(60.0, abs=0.1)


def test_double_spur_is_six_db_worse():
    assert spectrum.sfdr_db(record([(TONE, FULL, 0.0), (509, 2 * SPUR, 0.0)])) == pytest.approx(53.98, abs=0.1)


def test_fundamental_is_the_largest_bin_whatever_its_place():
    # the larger of two tones is the fundamental, DC aside
    assert spectrum.sfdr_db(record([(5, SPUR, 0.0), (400, FULL, 0.0)], offset=5.0)) == pytest.approx(60.0, abs=0.1)


def test_nyquist_spur_counts_its_whole_power():
    # an alternating +/-a spur carries a^2, twice a sine of amplitude a
    n = np.arange(SAMPLES)
    values = record([(TONE, FULL, 0.0)]) + SPUR * (-1.0) ** n
    assert spectrum.sfdr_db(values) == pytest.approx(60.0 - 10 * math.log10(2), abs=0.1)


def test_pure_tone_is_far_above_limit():
    assert spectrum.sfdr_db(record([(TONE, FULL, 0.7)])) > 200.0


@pytest.mark.parametrize("values", [
    record([(7, FULL, 0.0)], samples=15),
    [],
    np.where(np.arange(SAMPLES) == 5, np.nan, record([(TONE, FULL, 0.0)])),
    np.where(np.arange(SAMPLES) == 5, np.inf, record([(TONE, FULL, 0.0)])),
    np.full(SAMPLES, 0.9),
    np.zeros(SAMPLES),
    np.ones((32, 32)),
])
def test_bad_records_fail(values):
    with pytest.raises(ValueError):
        spectrum.sfdr_db(values)


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

def test_one_spur_gives_sndr_equal_to_sfdr():
    values = record([(TONE, FULL, 0.3), (200, SPUR, 1.1)])
    assert spectrum.sndr_db(values) == pytest.approx(60.0, abs=0.01)
    assert spectrum.sfdr_db(values) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(SPUR, 2 * SPUR), (2 * SPUR, SPUR)])
def test_sndr_adds_every_spur_in_either_order(first, second):
    # 0.5 V tone over spurs of 0.5 and 1 mV: 20 log(0.5 / sqrt(0.5^2 + 1^2) mV)
    values = record([(TONE, FULL, 0.0), (100, first, 0.2), (507, second, 0.9)])
    assert spectrum.sndr_db(values) == pytest.approx(53.01, abs=0.01)
    assert spectrum.sfdr_db(values) == pytest.approx(53.98, abs=0.01)


def test_sndr_of_white_noise():
    # seeded noise of 0.25 mV rms against a 0.5 V tone of 0.354 V rms: 63.0 dB
    noise = np.random.default_rng(7).normal(0.0, 0.25e-3, 4096)
    values = record([(2047, FULL, 0.4)], samples=4096) + noise
    assert spectrum.sndr_db(values) == pytest.approx(63.01, abs=0.3)
    assert spectrum.sfdr_db(values) > spectrum.sndr_db(values) + 20


def test_sndr_ignores_dc():
    assert spectrum.sndr_db(record([(TONE, FULL, 0.0), (3, SPUR, 0.0)], offset=0.3)) == pytest.approx(60.0, abs=0.01)


def test_nyquist_spur_counts_in_sndr():
    n = np.arange(SAMPLES)
    values = record([(TONE, FULL, 0.0)]) + SPUR * (-1.0) ** n
    assert spectrum.sndr_db(values) == pytest.approx(60.0 - 10 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("values", [
    record([(7, FULL, 0.0)], samples=15),
    np.where(np.arange(SAMPLES) == 5, np.nan, record([(TONE, FULL, 0.0)])),
    np.full(SAMPLES, 0.9),
    np.ones((32, 32)),
    ["0.1"] * 8 + ["x"] * 24,
])
def test_bad_records_fail_in_sndr(values):
    with pytest.raises(ValueError):
        spectrum.sndr_db(values)


# ------------------------------------------------------------------------------
# Tone and largest spur
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [FULL, FULL / 2])
def test_tone_amplitude(amplitude):
    tone, found = spectrum.tone(record([(31, amplitude, 1.3), (29, SPUR, 0.0)], samples=64))
    assert tone == 31
    assert found == pytest.approx(amplitude, rel=1e-9)


@pytest.mark.parametrize("low, high, expected", [(SPUR, SPUR / 2, 29), (SPUR / 2, SPUR, 2)])
def test_largest_spur_whichever_is_larger(low, high, expected):
    spur, below = spectrum.largest_spur(record([(31, FULL, 0.0), (29, low, 0.0), (2, high, 0.0)], samples=64))
    assert spur == expected
    assert below == pytest.approx(60.0, abs=0.01)
