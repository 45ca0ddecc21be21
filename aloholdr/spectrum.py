# ==============================================================================
# spectrum.py  Coherent test tones and spurious-free dynamic range
# ==============================================================================
"""Coherent tone bins and SFDR of held samples.

A coherent record holds an odd whole number of tone periods, coprime with the
record length, so every sample falls at its own phase and no window is
needed. SFDR is the fundamental's power over the largest other bin, DC
excluded, in dB.
"""

import math

import numpy as np


LEAST_SAMPLES = 16        # shortest record for sfdr_db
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
# SFDR
# ------------------------------------------------------------------------------

def sfdr_db(values):
    """Fundamental over the largest other non-DC bin of a coherent record, dB."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < LEAST_SAMPLES:
        raise ValueError(f"need a record of at least {LEAST_SAMPLES} samples, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("record holds non-finite values")

    # one-sided mean-square power; the Nyquist bin of an even record has no mirror
    power = np.abs(np.fft.rfft(values)) ** 2 / values.size ** 2
    power[1:(values.size + 1) // 2] *= 2.0
    power = power[1:]

    fundamental = int(np.argmax(power))
    if math.sqrt(2.0 * power[fundamental]) <= LEAST_TONE * float(np.max(np.abs(values))):
        raise ValueError("record holds no tone")

    spurs = np.delete(power, fundamental)
    spur = float(np.max(spurs))
    if spur == 0.0:
        return math.inf
    return 10.0 * math.log10(power[fundamental] / spur)
