# ==============================================================================
# spectrum.py  Coherent test tones, SFDR and SNDR
# ==============================================================================
"""Coherent tone bins, SFDR, SNDR and tone amplitude of held samples.

A coherent record holds an odd whole number of tone periods, coprime with the
record length, so every sample falls at its own phase and no window is
needed. The fundamental is the largest bin, DC excluded. SFDR is its power
over the largest other bin, SNDR its power over the sum of all other bins,
both in dB.
"""

import math

import numpy as np


LEAST_SAMPLES = 16        # shortest record
LEAST_TONE    = 1e-9      # tone amplitude, share of the peak sample


# ------------------------------------------------------------------------------
# Tone bin
# ------------------------------------------------------------------------------

def coherent_bin(samples, near_fraction):
    """Odd bin coprime with samples, below Nyquist, nearest near_fraction * samples.

    A tie goes to the lower bin, so 0.5 gives 511 for 1024 samples.
    """
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) or samples < LEAST_SAMPLES:
        raise ValueError(f"samples must be an integer of at least {LEAST_SAMPLES}, got {samples!r}")
    near = float(near_fraction)
    if not 0.0 < near <= 0.5:
        raise ValueError(f"near_fraction must be in (0, 0.5], got {near_fraction!r}")
    target = near * samples
    candidates = [k for k in range(1, (samples + 1) // 2)
                  if k % 2 == 1 and math.gcd(k, samples) == 1]
    return min(candidates, key=lambda k: (abs(k - target), k))


# ------------------------------------------------------------------------------
# Power spectrum
# ------------------------------------------------------------------------------

def power_bins(values):
    """One-sided mean-square power of bins 1 to N/2 and the fundamental's index in it.

    Index i is bin i + 1. The Nyquist bin of an even record has no mirror.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < LEAST_SAMPLES:
        raise ValueError(f"need a record of at least {LEAST_SAMPLES} samples, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("record holds non-finite values")

    power = np.abs(np.fft.rfft(values)) ** 2 / values.size ** 2
    power[1:(values.size + 1) // 2] *= 2.0
    power = power[1:]

    fundamental = int(np.argmax(power))
    if math.sqrt(2.0 * power[fundamental]) <= LEAST_TONE * float(np.max(np.abs(values))):
        raise ValueError("record holds no tone")
    return power, fundamental


def ratio_db(signal, rest):
    return math.inf if rest == 0.0 else 10.0 * math.log10(signal / rest)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def sfdr_db(values):
    """Fundamental over the largest other non-DC bin of a coherent record, dB."""
    power, fundamental = power_bins(values)
    return ratio_db(power[fundamental], float(np.max(np.delete(power, fundamental))))


def sndr_db(values):
    """Fundamental over the sum of every other non-DC bin of a coherent record, dB."""
    power, fundamental = power_bins(values)
    return ratio_db(power[fundamental], float(np.sum(np.delete(power, fundamental))))


def tone(values):
    """(bin, peak amplitude) of the fundamental, a bin below Nyquist."""
    power, fundamental = power_bins(values)
    return fundamental + 1, math.sqrt(2.0 * power[fundamental])


def largest_spur(values):
    """(bin, dB below the fundamental) of the largest other non-DC bin."""
    power, fundamental = power_bins(values)
    rest = power.copy()
    rest[fundamental] = -1.0
    spur = int(np.argmax(rest))
    return spur + 1, ratio_db(power[fundamental], float(power[spur]))
