# ==============================================================================
# characterise.py  Model parameters from block simulations in ngspice
# ==============================================================================
"""Block decks of the model bench and the figures taken from their output.

Each deck is a body under benches/ placed below $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and run by ngspice in batch in the bench folder. The
extractions take plain arrays, so that known answers can be fed to them.
Times are in seconds, voltages in volts and frequencies in hertz. Every
fault is a CharacteriseError.
"""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from aloholdr import kit, waveform


class CharacteriseError(Exception):
    """A failed simulation, a garbled output or a figure that cannot be taken."""


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

FULL_SCALE   = 0.5          # differential full scale, input and output, V
SOURCE_OHM   = 50.0         # input source resistance, the specification's
MID_RAIL     = 0.9          # input level of the track step's printed figures, V
INPUT_RANGE  = (0.65, 1.15) # one side's input over the full scale, V
TRACK_LEVELS = tuple(round(0.60 + 0.05 * k, 2) for k in range(13))   # track steps, V, as model_sampler.sp
PROBE        = 10e-6        # switch resistance probe current, A
BETA_AT      = 1e6          # feedback factor read here, far above the fixtures
TRIM_CODE    = 15           # trim codes +15 and -15
SWEEP_POINTS = 8            # least DC transfer points inside the full scale
FINAL_SPAN   = 1e-9         # end of a step averaged for its final value
STEP_SETTLED = 0.01         # most that a track step moves over FINAL_SPAN, share of the step
SLEW_LOW     = 0.5          # slope taken between these shares of the step,
SLEW_HIGH    = 0.8          # above the charge-sharing jump when p2 closes
APERTURE_MAX = 5e-9         # largest credible clk to p1e delay
HOLD_SETTLED = 10e-9        # least time from a hold edge to its charge read
READ_SPAN    = 1e-9         # charge read, averaged over this
READ_GUARD   = 0.5e-9       # and ending this far before the hold ends

# Log lines that void a run. A failed measure or a missing vector leaves an
# old value or none at all, so both count as errors.
FAULT = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|Warning from checkvalid|"
                   r"simulation\(s\) aborted|Timestep too small|singular matrix|no such vector|"
                   r"Undefined parameter|Unable to open|is not a valid .* line|measure .* failed", re.M)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

@dataclass
class Setting:
    header:  Path           # $SIGNOFF_HEADER
    netlist: Path           # $SIGNOFF_NETLIST
    folder:  Path           # $SIGNOFF_DIR
    root:    Path           # project root, for $ROOT in the bodies
    vdd:     float


def body_lines(path, root, fields=None):
    """A body without its title line and .end, with $ROOT and the given $FIELDS made whole."""
    try:
        lines = Path(path).read_text().splitlines()[1:]
    except OSError as error:
        raise CharacteriseError(f"body {path}: {error.strerror}") from None
    fields = {"$ROOT": str(root), **(fields or {})}
    out = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        for key in sorted(fields, key=len, reverse=True):
            line = line.replace(key, fields[key])
        out.append(line)
    return out


def write_deck(setting, body, name, above=(), fields=None):
    """Header, cells, the lines above and the body, as NAME.sp in the folder."""
    for path in (setting.header, setting.netlist):
        if not Path(path).is_file():
            raise CharacteriseError(f"no file {path}")
    lines = [f"* {name} at {os.environ.get('SIGNOFF_CORNER', 'its corner')}, written by aloholdr.model_bench",
             f'.include "{Path(setting.header).resolve()}"', f'.include "{Path(setting.netlist).resolve()}"']
    lines += list(above) + body_lines(Path(setting.root, body), setting.root, fields) + [".end"]
    deck = Path(setting.folder, f"{name}.sp")
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_deck(deck, outputs=()):
    """Run a deck in batch in its folder; return its log text.

    The output files are removed first, so that a run which writes none
    cannot pass with an old one.
    """
    deck = Path(deck)
    tool = shutil.which("ngspice")
    if not tool:
        raise CharacteriseError("ngspice not found on PATH")
    for name in outputs:
        Path(deck.parent, name).unlink(missing_ok=True)
    log = deck.with_suffix(".log")
    try:
        kit.ensure_settings(deck.parent)
    except kit.KitError as error:
        raise CharacteriseError(f"{deck.name}: {error}") from None
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        code = subprocess.run([tool, "-b", deck.name], cwd=deck.parent, stdout=stream,
                              stderr=subprocess.STDOUT, env=environment).returncode
    text = log.read_text(errors="replace")
    check_log(text, f"{deck.name} (see {log})")
    if code != 0:
        raise CharacteriseError(f"{deck.name}: ngspice exit code {code}, see {log}")
    return text


def check_log(text, what):
    fault = FAULT.search(text)
    if fault:
        line = text[text.rfind("\n", 0, fault.start()) + 1:].split("\n", 1)[0]
        raise CharacteriseError(f"{what}: {line.strip()[:160]}")


def printed(text, names, what):
    """The last printed value of each name in a log, all finite."""
    found = {}
    for match in VALUE.finditer(text):
        if match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise CharacteriseError(f"{what}: {match[1]} printed as {match[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"{what}: no value printed for {', '.join(missing)}")
    for name in names:
        if not math.isfinite(found[name]):
            raise CharacteriseError(f"{what}: {name} printed as {found[name]}")
    return found


def data(path, names):
    """Columns of a wrdata file, the scale as 'scale'."""
    try:
        columns = waveform.columns(path)
    except waveform.WaveformError as error:
        raise CharacteriseError(str(error)) from None
    missing = [name for name in names if name not in columns]
    if missing:
        raise CharacteriseError(f"{path}: no column {', '.join(missing)}")
    found = {name: columns[name] for name in names}
    found["scale"] = next(iter(columns.values()))
    return found


def rising(values, what):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise CharacteriseError(f"{what}: fewer than 2 finite points")
    if np.any(np.diff(values) <= 0):
        raise CharacteriseError(f"{what}: not rising")
    return values


# ------------------------------------------------------------------------------
# Hold loop
# ------------------------------------------------------------------------------

def crossover(frequency, gain_db, phase_deg):
    """(unity-gain frequency, phase margin) at the first fall through 0 dB.

    As loop.sp's measure: log-frequency interpolation between the points
    either side, and the margin is 180 degrees plus the loop phase there.
    """
    frequency = rising(frequency, "loop frequency")
    gain_db, phase_deg = np.asarray(gain_db, float), np.asarray(phase_deg, float)
    if gain_db.shape != frequency.shape or phase_deg.shape != frequency.shape:
        raise CharacteriseError("loop gain, phase and frequency differ in length")
    if frequency[0] <= 0 or gain_db[0] <= 0:
        raise CharacteriseError(f"loop gain {gain_db[0]:.3g} dB at the lowest frequency, no crossover above it")
    below = np.nonzero(gain_db <= 0)[0]
    if not below.size:
        raise CharacteriseError(f"loop gain never falls to 0 dB up to {frequency[-1]:.3g} Hz")
    index = below[0]
    share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
    logs = np.log10(frequency[index - 1:index + 1])
    unity = 10 ** (logs[0] + share * (logs[1] - logs[0]))
    phase = phase_deg[index - 1] + share * (phase_deg[index] - phase_deg[index - 1])
    return float(unity), float(180.0 + phase)


def feedback_factor(frequency, beta_magnitude, at=BETA_AT):
    """beta at one frequency, log-frequency interpolated."""
    frequency = rising(frequency, "loop frequency")
    if not frequency[0] <= at <= frequency[-1]:
        raise CharacteriseError(f"loop data {frequency[0]:.3g} to {frequency[-1]:.3g} Hz miss {at:.3g} Hz")
    beta = float(np.interp(math.log10(at), np.log10(frequency), np.asarray(beta_magnitude, float)))
    if not 0 < beta <= 1:
        raise CharacteriseError(f"feedback factor {beta:.4g} outside 0 to 1")
    return beta


# ------------------------------------------------------------------------------
# Held charge
# ------------------------------------------------------------------------------

@dataclass
class Charge:
    """Held charge over Cs against the plate difference at the sampling instant.

    held(x) = offset + gain x + square x^2 + cube x^3, in volts. The
    summing-node switches' channel charge splits through the input switch's
    signal-dependent resistance as p1e opens, so gain is not exactly 1.
    """
    offset:   float
    gain:     float
    square:   float
    cube:     float
    residual: float     # largest fit error, V

    def held(self, plate):
        plate = np.asarray(plate, float)
        return self.offset + self.gain * plate + self.square * plate ** 2 + self.cube * plate ** 3


IDEAL_CHARGE = Charge(0.0, 1.0, 0.0, 0.0, 0.0)


def held_charge(levels, charges, full_scale=FULL_SCALE):
    """Cubic fit of held charge against plate level."""
    levels, charges = np.asarray(levels, float), np.asarray(charges, float)
    if levels.shape != charges.shape or not (np.all(np.isfinite(levels)) and np.all(np.isfinite(charges))):
        raise CharacteriseError("held charge: levels and charges differ in length or are not finite")
    if np.unique(np.round(levels, 6)).size < 4:
        raise CharacteriseError(f"held charge: {np.unique(np.round(levels, 6)).size} distinct levels, 4 needed")
    if levels.min() > -0.9 * full_scale or levels.max() < 0.9 * full_scale:
        raise CharacteriseError(f"held charge: levels {levels.min():.3g} to {levels.max():.3g} V short of "
                                f"+/-{full_scale} V")
    cube, square, gain, offset = np.polyfit(levels, charges, 3)
    if not 0.5 < gain < 1.5:
        raise CharacteriseError(f"held charge: gain {gain:.4g}, the hold does not keep the sample")
    fit = Charge(float(offset), float(gain), float(square), float(cube), 0.0)
    fit.residual = float(np.max(np.abs(fit.held(levels) - charges)))
    return fit


# ------------------------------------------------------------------------------
# Open-loop DC transfer and the hold's static terms
# ------------------------------------------------------------------------------

@dataclass
class Transfer:
    """vid(vout) = g0 + vout/a0 + g2 vout^2 + g3 vout^3 of the OTA."""
    g0:       float     # V
    a0:       float     # V/V
    g2:       float     # 1/V
    g3:       float     # 1/V^2
    residual: float     # largest fit error, V

    def vid(self, vout):
        vout = np.asarray(vout, float)
        return self.g0 + vout / self.a0 + self.g2 * vout ** 2 + self.g3 * vout ** 3


def dc_transfer(vout, vid, full_scale=FULL_SCALE, least=SWEEP_POINTS):
    """Cubic fit of the OTA input against its output over the full scale."""
    vout, vid = np.asarray(vout, float), np.asarray(vid, float)
    if vout.shape != vid.shape or not np.all(np.isfinite(vout)) or not np.all(np.isfinite(vid)):
        raise CharacteriseError("DC transfer: vout and vid differ in length or are not finite")
    inside = np.abs(vout) <= full_scale
    if np.count_nonzero(inside) < least:
        raise CharacteriseError(f"DC transfer: {np.count_nonzero(inside)} points inside +/-{full_scale} V, "
                                f"at least {least} needed")
    kept_out, kept_id = vout[inside], vid[inside]
    if kept_out.min() > -0.9 * full_scale or kept_out.max() < 0.9 * full_scale:
        raise CharacteriseError(f"DC transfer: output spans {kept_out.min():.3g} to {kept_out.max():.3g} V, "
                                f"short of +/-{full_scale} V")
    g3, g2, g1, g0 = np.polyfit(kept_out, kept_id, 3)
    if not g1 > 0:
        raise CharacteriseError(f"DC transfer: slope {g1:.4g}, the output does not follow the input")
    fit = Transfer(float(g0), float(1.0 / g1), float(g2), float(g3), 0.0)
    fit.residual = float(np.max(np.abs(fit.vid(kept_out) - kept_id)))
    return fit


def closed_gain(a0, beta):
    return a0 * beta / (1.0 + a0 * beta)


def held_output(transfer, beta, held):
    """Hold output for held inputs, by the flip-around relation.

    The summing node keeps the charge of the sampling instant, so it sits
    beta (vout - v_held) from its reset level and the OTA needs -1 times
    that at its input: vout = v_held - vid(vout)/beta, solved by Newton.
    """
    held = np.asarray(held, float)
    vout = closed_gain(transfer.a0, beta) * held
    for _ in range(50):
        error = vout + transfer.vid(vout) / beta - held
        slope = 1.0 + (1.0 / transfer.a0 + 2 * transfer.g2 * vout + 3 * transfer.g3 * vout ** 2) / beta
        step = error / slope
        vout = vout - step
        if np.max(np.abs(step)) < 1e-15:
            return vout
    raise CharacteriseError("hold output: Newton steps did not converge")


@dataclass
class Static:
    offset_v:     float
    poly2_per_v:  float
    poly3_per_v2: float
    gain_error:   float     # linear term left outside the model's form, share of v_held
    residual:     float     # largest error of the fit, V


def static_terms(transfer, beta, charge=IDEAL_CHARGE, sample_gain=1.0, full_scale=FULL_SCALE, points=41):
    """Model target terms beside v_held a0 beta/(1 + a0 beta).

    The exact hold output of each plate difference x (held charge, then the
    flip-around relation) less the model's linear term is fitted by least
    squares over the full scale in powers of the model's v_held =
    sample_gain x. The sampled offset and polynomial land in the model's
    offset and polynomial, so both are totals of sampling and amplifier.
    Whatever linear term is left is returned as gain_error, zero when
    sample_gain is the charge's gain.
    """
    plate = np.linspace(-full_scale, full_scale, points)
    held = sample_gain * plate
    gain = closed_gain(transfer.a0, beta)
    rest = held_output(transfer, beta, charge.held(plate)) - gain * held
    basis = np.column_stack([np.ones_like(held), held, held ** 2, held ** 3])
    terms, *_ = np.linalg.lstsq(basis, rest, rcond=None)
    residual = float(np.max(np.abs(basis @ terms - rest)))
    offset, linear, square, cube = (float(term) for term in terms)
    return Static(offset, square, cube, linear / gain, residual)


def trim_step(transfer, beta, up, down, code=TRIM_CODE):
    """Hold output change per trim code, signed, from (vout, vid) at +code and -code.

    A code moves the OTA's input offset g0; the hold output moves by -G/beta
    times that, G = a0 beta/(1 + a0 beta), as in held_output.
    """
    offsets = []
    for vout, vid in (up, down):
        if not all(math.isfinite(value) for value in (vout, vid)):
            raise CharacteriseError(f"trim readings {vout!r}, {vid!r} not finite")
        offsets.append(vid - (float(transfer.vid(vout)) - transfer.g0))
    per_code = (offsets[0] - offsets[1]) / (2 * code)
    return -closed_gain(transfer.a0, beta) / beta * per_code


# ------------------------------------------------------------------------------
# Sampler in track
# ------------------------------------------------------------------------------

def switch_resistance(pin, plate, probe=PROBE):
    """(pin levels, resistance) of one input switch from the DC probe."""
    pin = rising(pin, "switch sweep input")
    resistance = (pin - np.asarray(plate, float)) / probe
    if resistance.shape != pin.shape or not np.all(np.isfinite(resistance)) or np.any(resistance <= 0):
        raise CharacteriseError("switch resistance not positive or not finite, probe current lost")
    return pin, resistance


def switch_table(positive, negative):
    """Mean of both sides' resistance at the p side's levels, as (V, ohm) rows."""
    (levels, first), (other_levels, second) = positive, negative
    if other_levels[0] > levels[0] + 1e-6 or other_levels[-1] < levels[-1] - 1e-6:
        raise CharacteriseError("switch sweeps of the two sides cover different levels")
    mean = 0.5 * (first + np.interp(levels, other_levels, second))
    return [(float(level), float(value)) for level, value in zip(levels, mean)]


def table_span(rows, low=INPUT_RANGE[0], high=INPUT_RANGE[1]):
    """(least, most) resistance of a table over [low, high], ends interpolated."""
    levels = np.array([row[0] for row in rows])
    values = np.array([row[1] for row in rows])
    if levels[0] > low or levels[-1] < high:
        raise CharacteriseError(f"switch table {levels[0]:.3f} to {levels[-1]:.3f} V misses {low} to {high} V")
    inside = (levels > low) & (levels < high)
    span = np.concatenate(([np.interp(low, levels, values)], values[inside], [np.interp(high, levels, values)]))
    return float(span.min()), float(span.max())


def summing_resistance(pin, reference, summing, probe=PROBE, at=MID_RAIL):
    """p1e switch resistance from the DC probe, at one input level."""
    pin = rising(pin, "switch sweep input")
    resistance = (np.asarray(reference, float) - np.asarray(summing, float)) / probe
    value = float(np.interp(at, pin, resistance))
    if not (math.isfinite(value) and value > 0):
        raise CharacteriseError(f"summing-node switch resistance {value:.4g} ohm")
    return value


def track_delay(time, source, held, start, final_span=FINAL_SPAN, settled=STEP_SETTLED):
    """Mean delay of the held voltage behind the source after a small step at start.

    Both are scaled from their level at start to their final value, and the
    delay is the area between them. For a sine far below the track
    bandwidth this is the held voltage's lag whatever the order of the
    network, where the tail's time constant leaves out the faster poles.
    """
    time = rising(time, "track step time")
    source, held = np.asarray(source, float), np.asarray(held, float)
    if source.shape != time.shape or held.shape != time.shape:
        raise CharacteriseError("track step: source, held and time differ in length")
    if time[0] > start or time[-1] < start + 2 * final_span:
        raise CharacteriseError(f"track step at {start * 1e9:.3f} ns outside the data")
    ending = time >= time[-1] - final_span
    before, final = float(np.interp(start, time, source)), float(np.mean(source[ending]))
    held_before, held_final = float(np.interp(start, time, held)), float(np.mean(held[ending]))
    step, height = final - before, held_final - held_before
    if step == 0 or not 0.5 < height / step < 1.5:
        raise CharacteriseError(f"track step: held voltage moved {height * 1e3:.4g} mV for a "
                                f"{step * 1e3:.4g} mV source step")
    if np.ptp(held[ending]) > settled * abs(height):
        raise CharacteriseError(f"track step still moves by {np.ptp(held[ending]) / abs(height):.1%} "
                                f"over its last {final_span * 1e9:g} ns")
    after = time >= start
    lag = (source[after] - before) / step - (held[after] - held_before) / height
    delay = float(np.sum(0.5 * (lag[1:] + lag[:-1]) * np.diff(time[after])))
    if not delay > 0:
        raise CharacteriseError(f"track step: held voltage leads the source by {-delay * 1e12:.4g} ps")
    return delay


# ------------------------------------------------------------------------------
# Hold step and clock
# ------------------------------------------------------------------------------

def first_crossing(time, signal, level, after, falling=False):
    """First crossing of level after a time, interpolated."""
    later = time >= after
    moment, values = time[later], signal[later]
    if falling:
        where = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    else:
        where = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    if not where.size:
        return None
    index = where[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(moment[index] + share * (moment[index + 1] - moment[index]))


def slew_rate(time, vout, edge, low=SLEW_LOW, high=SLEW_HIGH, final_span=FINAL_SPAN):
    """Slope of a hold step between two shares of its final value, V/s.

    The output starts at the reset level 0. The step is judged from edge
    (p2 closing) to the end of the data, whose last final_span gives the
    final value.
    """
    time = rising(time, "slew step time")
    vout = np.asarray(vout, float)
    if vout.shape != time.shape or not np.all(np.isfinite(vout)):
        raise CharacteriseError("slew step: output and time differ in length or are not finite")
    if not time[0] <= edge < time[-1] - final_span:
        raise CharacteriseError(f"slew step edge at {edge * 1e9:.3f} ns outside the data")
    final = float(np.mean(vout[time >= time[-1] - final_span]))
    if abs(final) < 0.1 * FULL_SCALE:
        raise CharacteriseError(f"slew step ends at {final * 1e3:.4g} mV, no step")
    progress = vout / final
    start = first_crossing(time, progress, low, edge)
    stop = first_crossing(time, progress, high, edge) if start is not None else None
    if start is None or stop is None or stop <= start:
        raise CharacteriseError(f"slew step never passes {low:.0%} and {high:.0%} of {final * 1e3:.4g} mV")
    return (high - low) * abs(final) / (stop - start)


def aperture(time, clock, p1e, vdd, longest=APERTURE_MAX):
    """Mean delay from each clk pin fall to the p1e fall after it, both at vdd/2.

    Every p1e fall must follow a clk fall within longest, so an edge that
    comes first or a lost one fails.
    """
    time = rising(time, "aperture time")
    level = vdd / 2
    falls = crossings(time, clock, level)
    opens = crossings(time, p1e, level)
    if not opens:
        raise CharacteriseError("p1e never falls, no sampling instant")
    delays = []
    for opening in opens:
        before = [edge for edge in falls if edge <= opening]
        if not before or opening - before[-1] > longest:
            raise CharacteriseError(f"p1e falls at {opening * 1e9:.3f} ns with no clk fall "
                                    f"within {longest * 1e9:g} ns before it")
        delays.append(opening - before[-1])
    return float(np.mean(delays)), float(np.ptp(delays))


def crossings(time, signal, level, falling=True):
    """Every falling (or rising) crossing of level, interpolated."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if falling:
        where = np.nonzero((signal[:-1] > level) & (signal[1:] <= level))[0]
    else:
        where = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    share = (level - signal[where]) / (signal[where + 1] - signal[where])
    return list(time[where] + share * (time[where + 1] - time[where]))


def hold_windows(time, clock, opening, vdd, end_guard=READ_GUARD):
    """(hold edge, p1e fall, end) of each hold, all at vdd/2.

    A hold is a clk fall that p1e follows within APERTURE_MAX, so the falls
    of a gated clock are left out, and it ends at the next clk rise. The
    last hold ends end_guard past the data, so that a read ending end_guard
    before its end stops at the last point.
    """
    falls = crossings(time, clock, vdd / 2)
    rises = crossings(time, clock, vdd / 2, falling=False)
    opens = crossings(time, opening, vdd / 2)
    windows = []
    for edge in falls:
        sampled = [moment for moment in opens if edge <= moment <= edge + APERTURE_MAX]
        if sampled:
            later = [moment for moment in rises if moment > edge]
            windows.append((edge, sampled[0], later[0] if later else float(time[-1]) + end_guard))
    return windows


def held_charges(time, clock, source, opening, vout, vsum, beta, vdd, span=READ_SPAN, guard=READ_GUARD,
                 settled=HOLD_SETTLED):
    """(plate level, held charge over Cs) of each hold.

    The summing node keeps its charge through the hold, so vout - vsum/beta
    is the held charge over Cs whatever the loop is doing. It is averaged
    over span, ending guard before the hold ends, and the level is the
    source difference when p1e falls.
    """
    time = rising(time, "hold step time")
    windows = hold_windows(time, clock, opening, vdd, guard)
    if not windows:
        raise CharacteriseError("no hold: p1e never falls after a clk fall")
    charge = np.asarray(vout, float) - np.asarray(vsum, float) / beta
    levels, charges = [], []
    for edge, sampled, end in windows:
        stop, start = end - guard, end - guard - span
        if start < edge + settled:
            raise CharacteriseError(f"hold at {edge * 1e9:.3f} ns ends at {end * 1e9:.3f} ns, too short to read")
        levels.append(float(np.interp(sampled, time, source)))
        points = np.linspace(start, stop, 21)
        charges.append(float(np.mean(np.interp(points, time, charge))))
    return np.array(levels), np.array(charges)


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def held_error(model, transistor):
    """Worst |model - transistor| over the held values, and its index."""
    model, transistor = np.asarray(model, float), np.asarray(transistor, float)
    if model.shape != transistor.shape or model.ndim != 1 or not model.size:
        raise CharacteriseError(f"{model.size} model values against {transistor.size} transistor values")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise CharacteriseError("held values not finite")
    errors = np.abs(model - transistor)
    worst = int(np.argmax(errors))
    return float(errors[worst]), worst


# ------------------------------------------------------------------------------
# Block benches
# ------------------------------------------------------------------------------

HOLD_BODY    = "benches/model_hold.sp"
SAMPLER_BODY = "benches/model_sampler.sp"
SAMPLE_BODY  = "benches/model_sample.sp"
CM_LIMIT     = 50e-3        # output common mode off vcm that voids the hold figures, V
TRACK_STEP   = 1e-9         # start of the sampler's track step
TRIM_NAMES   = ("trim_up_vout", "trim_up_vid", "trim_down_vout", "trim_down_vid")
CAP_NAMES    = ("sampling_cap_p", "sampling_cap_n")


def hold_bench(setting):
    """Loop crossover, margin and beta, the OTA's DC transfer and the trim step."""
    deck = write_deck(setting, HOLD_BODY, "model_hold")
    text = run_deck(deck, ("model_loop.txt", "model_dc.txt"))
    common = printed(text, ("hold_cm_error_mv",), deck.name)["hold_cm_error_mv"] * 1e-3
    if abs(common) > CM_LIMIT:
        raise CharacteriseError(f"{deck.name}: output common mode {common * 1e3:.4g} mV off vcm, "
                                f"more than {CM_LIMIT * 1e3:g} mV")
    loop = data(Path(setting.folder, "model_loop.txt"), ("loop_db", "loop_phase", "beta_mag"))
    unity, margin = crossover(loop["scale"], loop["loop_db"], loop["loop_phase"])
    beta = feedback_factor(loop["scale"], loop["beta_mag"])
    sweep = data(Path(setting.folder, "model_dc.txt"), ("vout", "vid"))
    transfer = dc_transfer(sweep["vout"], sweep["vid"])
    trims = printed(text, TRIM_NAMES, deck.name)
    step = trim_step(transfer, beta, (trims["trim_up_vout"], trims["trim_up_vid"]),
                     (trims["trim_down_vout"], trims["trim_down_vid"]))
    return {"ugf_hz": unity, "phase_margin_deg": margin, "beta": beta, "transfer": transfer,
            "trim_step_v": step}


def step_file(level):
    return f"model_step_{level:.2f}.txt"


def plate_table(levels, delays, rtg, r_p1e, c_s, source=SOURCE_OHM):
    """Plate parasitic against input level, as (V, F) rows.

    C_p(v) = tau(v) / (R_source + R_TG(v) + R_p1e) - C_s, where tau(v) is
    the track step's mean delay at level v (track_delay).
    """
    levels, delays = np.asarray(levels, float), np.asarray(delays, float)
    switch_levels = np.array([row[0] for row in rtg])
    if levels[0] < switch_levels[0] - 1e-9 or levels[-1] > switch_levels[-1] + 1e-9:
        raise CharacteriseError(f"track steps {levels[0]:.3f} to {levels[-1]:.3f} V outside the switch table")
    series = source + np.interp(levels, switch_levels, [row[1] for row in rtg]) + r_p1e
    plate = delays / series - c_s
    if np.any(plate < 0):
        level = float(levels[np.argmin(plate)])
        raise CharacteriseError(f"track delay at {level:.3f} V over its series resistance leaves "
                                f"{np.min(plate) * 1e15:.4g} fF beside the {c_s * 1e15:.4g} fF sampling capacitor")
    return [(float(level), float(value)) for level, value in zip(levels, plate)]


MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


def netlist_cards(text):
    """Cards of a SPICE text, continuations joined, comments dropped."""
    cards = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise CharacteriseError("netlist starts with a continuation")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def sampling_capacitors(netlist, cell="sampler", plates=(("sump", "bpp"), ("sumn", "bpn"))):
    """The instance name of each sampling capacitor in the cell, one a side.

    The schematic names them, an extraction numbers them, so the name is
    found by the MIM model and the two nets it joins.
    """
    try:
        cards = netlist_cards(Path(netlist).read_text())
    except OSError as error:
        raise CharacteriseError(f"netlist {netlist}: {error.strerror}") from None
    inside, found = False, {pair: [] for pair in plates}
    for card in cards:
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and MIM_MODEL in (word.lower() for word in words):
            nets = {word.lower() for word in words[1:3]}
            for pair in plates:
                if nets == set(pair):
                    found[pair].append(head)
    names = []
    for pair, instances in found.items():
        if len(instances) != 1:
            raise CharacteriseError(f"{netlist}: {len(instances)} MIM capacitors of {cell} between "
                                    f"{' and '.join(pair)}, one expected")
        names.append(instances[0])
    return names


def sampler_bench(setting):
    """Switch table, p1e switch resistance, sampling capacitor and plate parasitic table.

    c_s_f is the sampling capacitor instance's own value. The plate
    parasitic at each level is the rest of the capacitance that a small
    track step at that level charges in its mean delay (plate_table).
    """
    cap_p, cap_n = sampling_capacitors(setting.netlist)
    deck = write_deck(setting, SAMPLER_BODY, "model_sampler",
                      fields={"$SAMPLING_CAP_P": f"xsampler.{cap_p}", "$SAMPLING_CAP_N": f"xsampler.{cap_n}"})
    outputs = ("model_switch_p.txt", "model_switch_n.txt") + tuple(step_file(level) for level in TRACK_LEVELS)
    text = run_deck(deck, outputs)
    sides, summing = {}, []
    for side in "pn":
        sweep = data(Path(setting.folder, f"model_switch_{side}.txt"), ("pin", "plate", "reference", "summing"))
        sides[side] = switch_resistance(sweep["pin"], sweep["plate"])
        summing.append(summing_resistance(sweep["pin"], sweep["reference"], sweep["summing"]))
    rtg = switch_table(sides["p"], sides["n"])
    r_p1e = float(np.mean(summing))
    capacitance = printed(text, CAP_NAMES, deck.name)
    c_s = float(np.mean([capacitance[name] for name in CAP_NAMES]))
    if not c_s > 0:
        raise CharacteriseError(f"{deck.name}: sampling capacitor {c_s:.4g} F")
    delays = []
    for level in TRACK_LEVELS:
        step = data(Path(setting.folder, step_file(level)), ("source", "held"))
        delays.append(track_delay(step["scale"], step["source"], step["held"], TRACK_STEP))
    try:
        cp = plate_table(TRACK_LEVELS, delays, rtg, r_p1e, c_s)
    except CharacteriseError as error:
        raise CharacteriseError(f"{deck.name}: {error}") from None
    delay = float(np.interp(MID_RAIL, TRACK_LEVELS, delays))
    c_p = float(np.interp(MID_RAIL, TRACK_LEVELS, [row[1] for row in cp]))
    return {"rtg": rtg, "r_p1e_ohm": r_p1e, "c_s_f": c_s, "cp": cp, "c_p_f": c_p, "track_delay_s": delay}


def sample_bench(setting, beta):
    """Full-scale slewing step and the held charge at five levels.

    The first hold only lets the loops settle after init. The slope is taken
    on the second, the +0.5 V step, from p2 closing to the end of that hold.
    """
    deck = write_deck(setting, SAMPLE_BODY, "model_sample")
    run_deck(deck, ("model_sample.txt",))
    wave = data(Path(setting.folder, "model_sample.txt"), ("clkpin", "source", "opening", "phase", "vout", "vsum"))
    time = rising(wave["scale"], "hold step time")
    levels, charges = held_charges(time, wave["clkpin"], wave["source"], wave["opening"], wave["vout"],
                                   wave["vsum"], beta, setting.vdd)
    if levels.size != 6 or levels[1] < 0.9 * FULL_SCALE:
        raise CharacteriseError(f"{deck.name}: holds at {', '.join(f'{level:.4g}' for level in levels)} V, "
                                f"six with +{FULL_SCALE} V second expected")
    edge, _, end = hold_windows(time, wave["clkpin"], wave["opening"], setting.vdd)[1]
    closing = first_crossing(time, wave["phase"], setting.vdd / 2, edge)
    if closing is None or closing > end:
        raise CharacteriseError(f"{deck.name}: p2 does not close in the +{FULL_SCALE} V hold")
    step = (time >= edge) & (time <= end - READ_GUARD)
    slew = slew_rate(time[step], wave["vout"][step], closing)
    return {"slew_v_per_s": slew, "charge": held_charge(levels[1:], charges[1:]),
            "levels": levels[1:], "charges": charges[1:]}
