# ==============================================================================
# sampler_track.py  Sampler track bench runner and measurements
# ==============================================================================
"""python3 scripts/sampler_track.py [--out build/sampler_track] [--corners ...] [--jobs 2]
                                   [--extracted | --scale GROUP=F ...]

Fills benches/sampler_track.sp for each corner, runs it in OUT/CORNER with
ngspice and the kit's settings, and measures switch resistance from the DC
sweeps and the time constant, delay and charged capacitance from each 10 mV
step. The tables go to OUT/sampler_track.txt and stdout. The schematic
sampler and input switch serve by default, --extracted takes their extracted
netlists with the well and wire add-backs from build/addback. --scale
repeats the instances of a switch group in a copy of its schematic cell
under OUT, to try sizes. Any failed run or unreadable figure is a message on
stderr and exit code 1.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from aloholdr import kit, waveform


class TrackError(Exception):
    """A failed ngspice run, a garbled data file or a step with no answer."""


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

ROOT      = Path(__file__).resolve().parent.parent
DECK      = ROOT / "benches" / "sampler_track.sp"
CELLS     = {"sampler": ROOT / "cells" / "sampler.spice", "inswitch": ROOT / "cells" / "inswitch.spice"}
EXTRACTED = {"sampler": ROOT / "build" / "addback" / "sampler.spice",
             "inswitch": ROOT / "build" / "addback" / "inswitch.spice"}
MODELS    = ("sky130A", "libs.tech", "ngspice")

TAU_MAX    = 250e-12      # track time constant at slow, mid-rail
SPREAD_MAX = 0.30         # input switch resistance change over the range
RANGE      = (0.65, 1.15) # input levels, V
MID_RAIL   = 0.9          # V
PROBE      = 10e-6        # DC probe current, A
SOURCE     = 50.0         # input source resistance, ohm

# Step slots of the deck: p side level before the step, step time
SLOT_LEVELS = (0.65, 0.775, 0.9, 1.025, 1.15)
SLOT_LENGTH = 100e-9
STEP_AT     = 50e-9
STEP_EDGE   = 20e-12
STEP_SIZE   = 10e-3       # source step per side, V
FINAL_SPAN  = 2e-9        # end of a slot averaged for the final value
SETTLED     = 0.01        # largest drift over 5 ns before the step and at the end, share of the step
FIT_HIGH    = 0.30        # remaining error share where the fit starts
FIT_LOW     = 0.03        # and where it stops

# Switch groups of the schematic cells, for --scale: cell and instances
GROUPS = {
    "input":    ("inswitch", ("xn1", "xn2", "xp1", "xp2")),
    "summing":  ("sampler", ("xn2p", "xn2pb", "xn2n", "xn2nb")),
    "flip":     ("sampler", ("xn3p", "xp3p", "xn3n", "xp3n")),
}


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str
    cap:     str


# slow and fast pair the MOS corner with the res/cap corner of the same side.
# fast_low_supply is the fast and hot crossing at the lowest supply.
CORNERS = {
    "tt":              Corner("tt",              "tt", 1.80,  27, "typical", "typical"),
    "slow":            Corner("slow",            "ss", 1.71, -40, "high",    "high"),
    "fast":            Corner("fast",            "ff", 1.89,  85, "low",     "low"),
    "fast_low_supply": Corner("fast_low_supply", "ff", 1.71,  85, "low",     "low"),
}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def model_lines(corner, folder):
    """The body of sky130.lib.spice's MOS section, with the corner's res/cap pair.

    The library's tt, ss and ff sections carry typical res/cap, and its res/cap
    sections carry tt MOS, so no two sections combine. The files of one section
    are included here with the other res/cap file in place.
    """
    rescap = f"res_{corner.res}__cap_{corner.cap}"
    files = [f"corners/{corner.process}.spice", f"r+c/{rescap}.spice",
             f"r+c/{rescap}__lin.spice", f"corners/{corner.process}/specialized_cells.spice"]
    lines = [".param mc_mm_switch=0", ".param mc_pr_switch=0"]
    for name in files:
        path = folder / name
        if not path.is_file():
            raise TrackError(f"no model file {path}")
        lines.append(f'.include "{path}"')
    return "\n".join(lines)


def scaled_cell(text, name, scales):
    """A schematic cell with each of its scaled groups' instances repeated.

    Repeats keep every device inside the kit's model bins, which select on
    the total width, so a wider single instance can find no model.
    """
    lines = text.splitlines()
    for group, factor in scales.items():
        cell, instances = GROUPS[group]
        if cell != name:
            continue
        for instance in instances:
            found = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
            if len(found) != 1:
                raise TrackError(f"instance {instance} found {len(found)} times in the {name} netlist")
            line = lines[found[0]]
            copies = [instance + f"_{copy}" + line[len(instance):] for copy in range(1, factor)]
            lines[found[0] + 1:found[0] + 1] = copies
    return "\n".join(lines) + "\n"


def cell_files(folder, scales, sources=None):
    """Netlists of the sampler and the input switch, scaled copies where asked."""
    sources = sources or CELLS
    files = []
    for name in ("sampler", "inswitch"):
        source = Path(sources[name]).resolve()
        if not source.is_file():
            raise TrackError(f"no {name} netlist {source}")
        if any(GROUPS[group][0] == name for group in scales):
            copy = folder / f"{name}_scaled.spice"
            header = f"* Generated by scripts/sampler_track.py from {source.name}, scaled " \
                     + " ".join(f"{group}={factor}" for group, factor in scales.items()) + "\n"
            copy.write_text(header + scaled_cell(source.read_text(), name, scales))
            source = copy
        files.append(source)
    return files


def write_deck(corner, folder, library, scales, sources=None):
    files = cell_files(folder, scales, sources)
    text = DECK.read_text()
    includes = "\n".join(f'.include "{path}"' for path in files)
    fields = {"@MODELS@": model_lines(corner, library), "@TEMP@": f"{corner.temp:g}",
              "@VDD@": f"{corner.vdd:g}", "@CELLS@": includes}
    for key, value in fields.items():
        if key not in text:
            raise TrackError(f"{DECK.name} lacks the field {key}")
        text = text.replace(key, value)
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise TrackError(f"{DECK.name}: unknown fields {', '.join(sorted(set(left)))}")
    deck = folder / "sampler_track.sp"
    deck.write_text(f"* sampler_track at {corner.name}, generated by scripts/sampler_track.py from benches/sampler_track.sp\n"
                    + text)
    return deck


# ------------------------------------------------------------------------------
# Run and read
# ------------------------------------------------------------------------------

DATA = ("track_dc_p.txt", "track_dc_n.txt", "track_tran.txt")


def start(corner, out, library, scales, sources):
    folder = out / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    for name in DATA:
        (folder / name).unlink(missing_ok=True)
    deck = write_deck(corner, folder, library, scales, sources)
    kit.write_spiceinit(folder)
    log = open(folder / "sampler_track.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish(corner, process, log):
    code = process.wait()
    log.close()
    text = Path(log.name).read_text()
    if code != 0:
        raise TrackError(f"{corner.name}: ngspice exit code {code}, see {log.name}")
    for word in ("Error", "error:", "Unable to open", "Undefined parameter", "Timestep too small"):
        if word in text:
            raise TrackError(f"{corner.name}: '{word}' in {log.name}")
    folder = Path(log.name).parent
    return [read_data(folder / name) for name in DATA]


def read_data(path):
    """{column name: array} from a wrdata file with one scale column."""
    try:
        columns = waveform.columns(path)
    except waveform.WaveformError as error:
        raise TrackError(str(error)) from None
    columns["scale"] = next(iter(columns.values()))
    return columns


def column(data, name):
    if name not in data:
        raise TrackError(f"no column {name}")
    return data[name]


# ------------------------------------------------------------------------------
# Switch resistance
# ------------------------------------------------------------------------------

@dataclass
class Resistance:
    levels:  np.ndarray   # input pin voltage, V
    switch:  np.ndarray   # input switch, ohm
    summing: float        # p1e switch at mid-rail, ohm


def resistance(data, side, probe=PROBE):
    pin, plate = column(data, f"v(in{side})"), column(data, f"v(bp{side})")
    switch  = (pin - plate) / probe
    summing = (column(data, "v(vcm)") - column(data, f"v(sum{side})")) / probe
    if np.any(switch <= 0) or np.any(summing <= 0):
        raise TrackError(f"side {side}: switch resistance not positive, probe current lost")
    return Resistance(pin, switch, float(np.interp(MID_RAIL, pin, summing)))


def spread(result, low=RANGE[0], high=RANGE[1]):
    """(least, most, (most - least) / least) of the input switch over the range."""
    if result.levels[0] > low or result.levels[-1] < high:
        raise TrackError(f"DC sweep {result.levels[0]:.3f} to {result.levels[-1]:.3f} V misses the range")
    inside = (result.levels > low) & (result.levels < high)
    values = np.concatenate(([np.interp(low, result.levels, result.switch)], result.switch[inside],
                             [np.interp(high, result.levels, result.switch)]))
    least, most = float(values.min()), float(values.max())
    return least, most, (most - least) / least


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

@dataclass
class Step:
    level:    float   # bottom plate before the step, V
    # tau and delay are of the held voltage, bottom plate minus summing node
    tau:      float   # exponential tail of the remaining error, s
    delay:    float   # edge midpoint to 63% of the step, s
    charge_c: float   # charge from the source over the source step, F
    kick:     float   # largest summing-node excursion, V


def step_response(time, source, pin, plate, summing, start, length=SLOT_LENGTH - STEP_AT):
    """Figures of one small step at start, read from its slot of the transient."""
    stop = start + length
    if time[0] > start - 0.5e-9 or time[-1] < stop:
        raise TrackError(f"step at {start * 1e9:.2f} ns outside the data")
    # Cs holds plate minus summing node, the sample once p1e opens
    held   = plate - summing
    source_step = float(np.interp(stop, time, source) - np.interp(start, time, source))
    if abs(abs(source_step) - STEP_SIZE) > 0.1 * STEP_SIZE:
        raise TrackError(f"no {STEP_SIZE * 1e3:.0f} mV source step at {start * 1e9:.2f} ns "
                         f"({source_step * 1e3:.3f} mV)")
    before = float(np.interp(start, time, held))
    window = (time >= stop - FINAL_SPAN) & (time <= stop)
    final  = float(np.mean(held[window]))
    height = final - before
    if abs(height) < 0.1 * STEP_SIZE:
        raise TrackError(f"step at {start * 1e9:.2f} ns moved the held voltage {height * 1e3:.3f} mV")
    drift = max(abs(before - float(np.interp(start - 5e-9, time, held))),
                abs(float(np.interp(stop, time, held)) - float(np.interp(stop - 5e-9, time, held))))
    if drift > SETTLED * abs(height):
        raise TrackError(f"step at {start * 1e9:.2f} ns: held voltage drifts {drift * 1e3:.3f} mV in 5 ns "
                         f"next to a {height * 1e3:.3f} mV step, not settled in its slot")

    inside = (time >= start) & (time <= stop)
    moment, remaining = time[inside], (final - held[inside]) / height
    crossed = np.nonzero(remaining <= math.exp(-1))[0]
    if not crossed.size or crossed[0] == 0:
        raise TrackError(f"step at {start * 1e9:.2f} ns never reaches 63%")
    index = crossed[0]
    part  = (remaining[index - 1] - math.exp(-1)) / (remaining[index - 1] - remaining[index])
    delay = moment[index - 1] + part * (moment[index] - moment[index - 1]) - (start + STEP_EDGE / 2)

    first = int(np.argmax(remaining <= FIT_HIGH))
    below = np.nonzero(remaining[first:] < FIT_LOW)[0]
    tail  = np.arange(first, first + below[0] if below.size else len(remaining))
    if tail.size < 5:
        raise TrackError(f"step at {start * 1e9:.2f} ns has {tail.size} points in its fit window")
    slope = np.polyfit(moment[tail], np.log(remaining[tail]), 1)[0]
    if slope >= 0:
        raise TrackError(f"step at {start * 1e9:.2f} ns does not settle")

    charge_window = (time >= start - 0.1e-9) & (time <= stop)
    current = (source - pin)[charge_window] / SOURCE
    base    = float(np.interp(start - 0.1e-9, time, (source - pin) / SOURCE))
    charge  = np.trapezoid(current - base, time[charge_window])
    quiet = float(np.interp(start, time, summing))
    kick  = float(np.max(np.abs(summing[inside] - quiet)))
    level = float(np.interp(start, time, plate))
    return Step(level, -1.0 / slope, delay, charge / source_step, kick)


def steps(data, side):
    time = column(data, "scale")
    waves = [column(data, name) for name in
             (f"v(in{side}_src)", f"v(in{side})", f"v(bp{side})", f"v(sum{side})")]
    return [step_response(time, *waves, slot * SLOT_LENGTH + STEP_AT) for slot in range(len(SLOT_LEVELS))]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

@dataclass
class Result:
    corner:     Corner
    resistance: dict
    steps:      dict


def mid_rail(result):
    """Worst time figure of the two sides' steps from mid-rail."""
    slot = SLOT_LEVELS.index(MID_RAIL)
    return max(max(result.steps[side][slot].tau, result.steps[side][slot].delay) for side in "pn")


def report(results):
    lines = ["Input switch resistance from the DC sweep (probe 10 uA), worse side",
             f"{'corner':16}  {'R_0.65':>7}  {'R_0.90':>7}  {'R_1.15':>7}  {'R_min':>7}  {'R_max':>7}  "
             f"{'spread':>8}  {'R_p1e':>7}",
             f"{'':16}  {'ohm':>7}  {'ohm':>7}  {'ohm':>7}  {'ohm':>7}  {'ohm':>7}  {'%':>8}  {'ohm':>7}"]
    for result in results:
        sides = {side: spread(result.resistance[side]) for side in "pn"}
        side  = max(sides, key=lambda name: sides[name][2])
        curve = result.resistance[side]
        at    = [float(np.interp(level, curve.levels, curve.switch)) for level in (0.65, 0.9, 1.15)]
        least, most, change = sides[side]
        summing = max(result.resistance[name].summing for name in "pn")
        lines.append(f"{result.corner.name:16}  {at[0]:7.1f}  {at[1]:7.1f}  {at[2]:7.1f}  {least:7.1f}  "
                     f"{most:7.1f}  {change * 100:8.1f}  {summing:7.1f}")

    lines += ["", "Step response of the held voltage (bottom plate minus summing node), 10 mV per side",
              f"{'corner':16}  {'side':4}  {'level':>5}  {'tau':>6}  {'delay':>6}  {'C':>6}  "
              f"{'R_eff':>6}  {'R_sum':>6}  {'kick':>5}",
              f"{'':16}  {'':4}  {'V':>5}  {'ps':>6}  {'ps':>6}  {'pF':>6}  {'ohm':>6}  {'ohm':>6}  {'mV':>5}"]
    for result in results:
        for side in "pn":
            curve = result.resistance[side]
            for step in result.steps[side]:
                series = SOURCE + float(np.interp(step.level, curve.levels, curve.switch)) + curve.summing
                lines.append(f"{result.corner.name:16}  {side:4}  {step.level:5.3f}  {step.tau * 1e12:6.1f}  "
                             f"{step.delay * 1e12:6.1f}  {step.charge_c * 1e12:6.3f}  "
                             f"{step.tau / step.charge_c:6.1f}  {series:6.1f}  {step.kick * 1e3:5.2f}")

    lines += ["", f"Budgets: time constant at mid-rail at most {TAU_MAX * 1e12:.0f} ps at slow, "
                  f"input switch change at most {SPREAD_MAX * 100:.0f}%",
              f"{'corner':16}  {'mid-rail':>8}  {'verdict':>7}  {'spread':>8}  {'verdict':>7}  {'tau_range':>9}",
              f"{'':16}  {'ps':>8}  {'':>7}  {'%':>8}  {'':>7}  {'ps':>9}"]
    for result in results:
        worst  = mid_rail(result)
        change = max(spread(result.resistance[side])[2] for side in "pn")
        judged = result.corner.name == "slow"
        times  = [max(step.tau, step.delay) for side in "pn" for step in result.steps[side]]
        lines.append(f"{result.corner.name:16}  {worst * 1e12:8.1f}  "
                     f"{('met' if worst <= TAU_MAX else 'missed') if judged else 'info':>7}  "
                     f"{change * 100:8.1f}  {'met' if change <= SPREAD_MAX else 'missed':>7}  "
                     f"{min(times) * 1e12:4.0f} to {max(times) * 1e12:.0f}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def scale_option(text):
    group, _, factor = text.partition("=")
    if group not in GROUPS:
        raise argparse.ArgumentTypeError(f"group {group} is not one of {', '.join(GROUPS)}")
    try:
        value = int(factor)
    except ValueError:
        raise argparse.ArgumentTypeError(f"factor {factor!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError("factor must be 1 or more")
    return group, value


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 scripts/sampler_track.py", description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/sampler_track", help="folder for the corner runs and tables")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--extracted", action="store_true",
                        help="the extracted sampler and input switch with their add-backs (build/addback)")
    parser.add_argument("--scale", nargs="*", type=scale_option, default=[], metavar="GROUP=FACTOR",
                        help=f"repeat each instance of a switch group ({', '.join(GROUPS)}) in a copy of its schematic cell")
    options = parser.parse_args(argv)
    if options.extracted and options.scale:
        parser.error("--scale repeats schematic instances and cannot act on the extracted cells")
    return options


def main(argv=None):
    options = arguments(argv)
    out = Path(options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    scales = dict(options.scale)
    corners = [CORNERS[name] for name in options.corners]
    try:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise TrackError("PDK_ROOT is not set")
        library = Path(root, *MODELS)
        sources = EXTRACTED if options.extracted else CELLS
        results, waiting, jobs = [], list(corners), max(1, options.jobs)
        while waiting:
            batch, waiting = waiting[:jobs], waiting[jobs:]
            running = [(corner, *start(corner, out, library, scales, sources)) for corner in batch]
            try:
                answers = [(corner, finish(corner, process, log)) for corner, process, log in running]
            finally:
                for corner, process, log in running:
                    if process.poll() is None:
                        process.kill()
            for corner, (dc_p, dc_n, tran) in answers:
                try:
                    results.append(Result(corner, {"p": resistance(dc_p, "p"), "n": resistance(dc_n, "n")},
                                          {side: steps(tran, side) for side in "pn"}))
                except TrackError as error:
                    raise TrackError(f"{corner.name}: {error}") from None
        text = report(results)
        if options.extracted:
            text = "Sampler and input switch extracted, with their add-backs\n\n" + text
        if scales:
            text = "Switch groups scaled: " + ", ".join(f"{group} x{factor}" for group, factor in scales.items()) \
                   + "\n\n" + text
        (out / "sampler_track.txt").write_text(text)
        print(text, end="")
    except (TrackError, kit.KitError, OSError) as error:
        print(f"sampler_track: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
