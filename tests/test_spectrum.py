# ==============================================================================
# test_spectrum.py  Tests of the coherent bin and SFDR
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
