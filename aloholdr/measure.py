# ==============================================================================
# measure.py  Held samples, settling, sine and start-up errors
# ==============================================================================
"""Measurements on the differential waveforms of the transient benches.

Clock and pd are judged at half the supply, vdd being the given value or else
the highest clock pin voltage. A hold edge is a falling clock crossing,
linearly interpolated, and its held sample is vout 22 ns later. Times are in
seconds and voltages in volts here; the posts print millivolts and
nanoseconds.
"""

from dataclasses import dataclass, field

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the asked figure."""


# ------------------------------------------------------------------------------
# Defaults
# ------------------------------------------------------------------------------

HELD_DELAY    = 22e-9     # hold edge to held sample
LEAST_VDD     = 0.5       # lowest credible supply, V
LEAST_SWING   = 0.5       # clock swing, share of vdd
RELEASE_RISES = 3         # rising clk edges after pd falls before judging
MAX_APERTURE  = 0.5e-9    # aperture delay fit range, upper end
FIT_POINTS    = 501       # aperture grid, 1 ps over 0.5 ns
FIT_REFINE    = 40        # golden-section steps around the best grid point
LEAST_JUMP    = 0.5       # staircase: least input jump each way, V
LEAST_SPAN    = 0.5       # sine: least span of the sampled input, V
STRETCHED     = 100e-9    # least low time of a stretched hold
EDGE_SLACK    = 0.5e-9    # allowance on the stretched low time
FINAL_WINDOW  = 2e-9      # final value: mean over the end of a stretched hold
HOLD_END      = 0.1       # share of vdd where the clock starts to rise
SETTLE_STEP   = 0.9       # least input step of a judged settling hold, V
STARTUP_BAND  = 2e-3      # start-up: held samples within this of steady
STEADY_HOLDS  = 3         # last held samples that give the steady value
LEAST_STEADY  = 10e-3     # steady value clear of the init level (0 V)
LEAST_RUN     = 250e-9    # init falling to the last held sample
MOST_DRIFT    = 1e-3      # common-mode move a cycle at the steady value


# ------------------------------------------------------------------------------
# Levels, edges and interpolation
# ------------------------------------------------------------------------------

def supply(wave, vdd=None):
    """The supply that sets the 50% levels; the clock must swing over half of it."""
    clock = wave["clkpin"]
    level = float(np.max(clock)) if vdd is None else float(vdd)
    if level < LEAST_VDD:
        raise MeasureError(f"supply {level:.3g} V under {LEAST_VDD} V")
    swing = float(np.max(clock) - np.min(clock))
    if swing < LEAST_SWING * level:
        raise MeasureError(f"clock pin swing {swing:.3g} V under {LEAST_SWING:g} of vdd {level:.3g} V")
    return level


def crossings(time, signal, level, falling=True):
    """Times where signal crosses level, falling or rising, interpolated."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    before, after = signal[:-1], signal[1:]
    if falling:
        where = np.nonzero((before >= level) & (after < level))[0]
    else:
        where = np.nonzero((before < level) & (after >= level))[0]
    part = (level - before[where]) / (after[where] - before[where])
    return time[where] + part * (time[where + 1] - time[where])


def at(time, values, when):
    """values linearly interpolated at the times when, all inside the data."""
    when = np.asarray(when, float)
    if when.size and (when.min() < time[0] or when.max() > time[-1]):
        raise MeasureError(f"time {when.max() * 1e9:.3f} ns outside the data "
                           f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    return np.interp(when, time, values)


def mean_over(time, values, start, stop):
    """Time average of values over [start, stop], by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns outside the data")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, values), points) / (stop - start))


def hold_edges(wave, vdd=None, release_rises=RELEASE_RISES, delay=HELD_DELAY):
    """Falling clock edges that hold a judged sample.

    An edge counts when pd is low at it and release_rises rising clock edges
    have passed since pd last fell (or since the data began, when pd starts
    low). An edge whose held sample falls past the data is left out.
    """
    level = supply(wave, vdd) / 2
    time, clock, pd = wave["time"], wave["clkpin"], wave["pd"]
    falls = crossings(time, clock, level, falling=True)
    rises = crossings(time, clock, level, falling=False)
    releases = crossings(time, pd, level, falling=True)
    kept = []
    for edge in falls:
        if edge + delay > time[-1] or at(time, pd, edge) >= level:
            continue
        earlier = releases[releases < edge]
        start = earlier[-1] if earlier.size else time[0]
        if np.count_nonzero((rises > start) & (rises < edge)) >= release_rises:
            kept.append(edge)
    return np.array(kept)


def enough(edges, least, what="hold edges judged"):
    if edges.size < max(1, least):
        raise MeasureError(f"{edges.size} {what}, at least {least} needed")


# ------------------------------------------------------------------------------
# DC staircase
# ------------------------------------------------------------------------------

@dataclass
class Staircase:
    edges:  np.ndarray
    held:   np.ndarray
    inputs: np.ndarray
    errors: np.ndarray

    @property
    def error(self):
        return float(np.max(np.abs(self.errors)))


def staircase(wave, vdd=None, min_samples=8, least_jump=LEAST_JUMP, delay=HELD_DELAY):
    """Held sample minus vin at its hold edge; the flip-around gain is 1.

    The sampled inputs must jump up and down by least_jump between judged
    samples, so that a bench whose input stands still cannot pass.
    """
    edges = hold_edges(wave, vdd, delay=delay)
    enough(edges, min_samples)
    held = at(wave["time"], wave["vout"], edges + delay)
    inputs = at(wave["time"], wave["vin"], edges)
    jumps = np.diff(inputs)
    if jumps.max() < least_jump or jumps.min() > -least_jump:
        raise MeasureError(f"sampled input jumps {jumps.min():.3g} to {jumps.max():.3g} V, "
                           f"a jump of {least_jump:g} V each way needed")
    return Staircase(edges, held, inputs, held - inputs)


# ------------------------------------------------------------------------------
# Sine with one fitted aperture delay
# ------------------------------------------------------------------------------

@dataclass
class Sine:
    edges:    np.ndarray
    held:     np.ndarray
    inputs:   np.ndarray
    errors:   np.ndarray
    aperture: float

    @property
    def error(self):
        return float(np.max(np.abs(self.errors)))


def sine(wave, vdd=None, min_samples=16, max_aperture=MAX_APERTURE, least_span=LEAST_SPAN,
         delay=HELD_DELAY):
    """Held samples against vin at edge + tau, one tau in [0, max_aperture].

    tau minimises the largest error. A 1 ps grid finds the basin and a
    golden-section search refines it.
    """
    edges = hold_edges(wave, vdd, delay=delay)
    enough(edges, min_samples)
    time, vin = wave["time"], wave["vin"]
    held = at(time, wave["vout"], edges + delay)
    span = float(np.ptp(at(time, vin, edges)))
    if span < least_span:
        raise MeasureError(f"sampled input spans {span:.3g} V, at least {least_span:g} V needed")

    def worst(tau):
        return np.max(np.abs(held - at(time, vin, edges + tau)))

    grid = np.linspace(0.0, max_aperture, FIT_POINTS)
    costs = np.array([worst(tau) for tau in grid])
    best = int(np.argmin(costs))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, FIT_POINTS - 1)]
    ratio = (np.sqrt(5.0) - 1.0) / 2.0
    for _ in range(FIT_REFINE):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if worst(left) <= worst(right):
            high = right
        else:
            low = left
    tau = min((grid[best], 0.5 * (low + high)), key=worst)
    inputs = at(time, vin, edges + tau)
    return Sine(edges, held, inputs, held - inputs, float(tau))


# ------------------------------------------------------------------------------
# Settling from stretched holds
# ------------------------------------------------------------------------------

@dataclass
class Hold:
    edge:   float
    end:    float
    step:   float        # input step from the hold before
    final:  float
    sample: float

    @property
    def error(self):
        return self.sample - self.final

    @property
    def rising(self):
        return self.step > 0


@dataclass
class Settling:
    holds: list = field(default_factory=list)

    def worst(self, rising):
        chosen = [hold for hold in self.holds if hold.rising == rising]
        return max(chosen, key=lambda hold: abs(hold.error))

    @property
    def rise(self):
        return self.worst(True).error

    @property
    def fall(self):
        return self.worst(False).error

    @property
    def error(self):
        return max(abs(self.rise), abs(self.fall))


def settling(wave, vdd=None, stretched=STRETCHED, window=FINAL_WINDOW, min_step=SETTLE_STEP,
             delay=HELD_DELAY):
    """Error at edge + delay against the final value of each stretched hold.

    A hold is stretched when its low time, 50% to 50%, is at least stretched.
    Its final value is the mean of vout over the window before the clock
    starts to rise (10% of vdd), so that no track switching enters it. Its
    direction is that of the sampled input against the hold before; a hold
    whose input moved less than min_step is not judged.
    """
    level = supply(wave, vdd)
    time, vout, vin = wave["time"], wave["vout"], wave["vin"]
    edges = hold_edges(wave, level, delay=delay)
    rises = crossings(time, wave["clkpin"], level / 2, falling=False)
    ends = crossings(time, wave["clkpin"], HOLD_END * level, falling=False)
    found = Settling()
    for number, edge in enumerate(edges):
        later = rises[rises > edge]
        # a hold cut off by the end of the data is not judged
        if not later.size or later[0] - edge < stretched - EDGE_SLACK:
            continue
        if number == 0:
            raise MeasureError(f"stretched hold at {edge * 1e9:.3f} ns has no judged hold before it")
        end = ends[ends > edge][0]
        if end - window < edge + delay:
            raise MeasureError(f"hold at {edge * 1e9:.3f} ns ends before its sample and window")
        step = float(at(time, vin, edge) - at(time, vin, edges[number - 1]))
        if abs(step) < min_step:
            continue
        final = mean_over(time, vout, end - window, end)
        found.holds.append(Hold(float(edge), float(end), step, final, float(at(time, vout, edge + delay))))
    directions = {hold.rising for hold in found.holds}
    for rising, name in ((True, "rising"), (False, "falling")):
        if rising not in directions:
            raise MeasureError(f"no stretched hold of {stretched * 1e9:g} ns with a {name} input step "
                               f"of {min_step:g} V or more")
    return found


# ------------------------------------------------------------------------------
# Start-up after power-down release
# ------------------------------------------------------------------------------

@dataclass
class Startup:
    release: float
    init:    float       # init falls
    edges:   np.ndarray
    held:    np.ndarray
    common:  np.ndarray  # output common mode of each held sample, from vcm
    steady:  float
    drift:   float       # largest common-mode move a cycle at the steady value
    first:   int         # first sample from which all stay in the band
    after:   int         # first hold edge after init falls

    @property
    def time(self):
        return float(self.edges[self.first] + HELD_DELAY - self.release)

    @property
    def first_error(self):
        """First held sample after init falls, from the steady value."""
        return float(self.held[self.after] - self.steady)

    @property
    def first_common(self):
        return float(self.common[self.after])


def startup(wave, vdd=None, band=STARTUP_BAND, steady_holds=STEADY_HOLDS, least_steady=LEAST_STEADY,
            least_run=LEAST_RUN, most_drift=MOST_DRIFT, delay=HELD_DELAY):
    """Release to the first held sample after which all stay within band of steady.

    pd falls once and stays low, and init falls once after it. Every falling
    clock edge after the release counts, those before init falls too. The
    input is constant, and the steady value is the mean of the last held
    samples, which must agree within half the band, while their output
    common mode moves by most_drift a cycle at most. The last sample lies
    least_run or more after init falls. The steady value must sit clear of
    the init level (0 V), or samples taken in init would pass as settled.
    """
    level = supply(wave, vdd) / 2
    time, pd = wave["time"], wave["pd"]
    releases = crossings(time, pd, level, falling=True)
    if releases.size != 1:
        raise MeasureError(f"pd falls {releases.size} times through 50% of vdd, once expected")
    release = float(releases[0])
    returns = crossings(time, pd, level, falling=False)
    if np.any(returns > release):
        raise MeasureError("pd rises again after its release")
    inits = crossings(time, wave["init"], level, falling=True)
    inits = inits[inits > release]
    if inits.size != 1:
        raise MeasureError(f"init falls {inits.size} times after the release, once expected")
    init = float(inits[0])
    if np.any(crossings(time, wave["init"], level, falling=False) > init):
        raise MeasureError("init rises again after it falls")
    falls = crossings(time, wave["clkpin"], level, falling=True)
    edges = falls[(falls > release) & (falls + delay <= time[-1])]
    enough(edges, steady_holds + 1, "held samples after the release")
    later = np.nonzero(edges > init)[0]
    if later.size < steady_holds + 1:
        raise MeasureError(f"{later.size} held samples after init falls, at least {steady_holds + 1} needed")
    run = edges[-1] + delay - init
    if run < least_run:
        raise MeasureError(f"last held sample {run * 1e9:.1f} ns after init falls, at least "
                           f"{least_run * 1e9:g} ns needed for a steady value")
    held = at(time, wave["vout"], edges + delay)
    common = at(time, wave["vocm"], edges + delay)
    last = held[-steady_holds:]
    steady = float(np.mean(last))
    if np.ptp(last) > band / 2:
        raise MeasureError(f"last {steady_holds} held samples spread {np.ptp(last) * 1e3:.3f} mV, "
                           f"over {band * 1e3 / 2:g} mV: no steady value")
    drift = float(np.max(np.abs(np.diff(common[-steady_holds:]))))
    if drift > most_drift:
        raise MeasureError(f"output common mode still moves {drift * 1e3:.3f} mV a cycle at the end of the "
                           f"run, over {most_drift * 1e3:g} mV: no steady value")
    if abs(steady) < least_steady:
        raise MeasureError(f"steady value {steady * 1e3:.3f} mV within {least_steady * 1e3:g} mV of the "
                           "init level: the bench must hold a larger input")
    outside = np.nonzero(np.abs(held - steady) > band)[0]
    first = int(outside[-1] + 1) if outside.size else 0
    return Startup(release, init, edges, held, common, steady, drift, first, int(later[0]))
