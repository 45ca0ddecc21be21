# ==============================================================================
# spectrum_bench.py  Transistor and model spectra of one sine
# ==============================================================================
"""Spectrum command bench at one corner, outside CI.

    python3 -m aloholdr.spectrum_bench [--samples 64] [--wait 6]

The bench first runs the model bench (aloholdr.model_bench) at the corner,
which characterises the model and gives its held error and 1024-sample
SFDR. It then runs the macro on a coherent near-Nyquist full-scale sine from
pd release to the last judged read, and the model on the same stimulus and
read times. The judged record is --samples held values, read 22 ns after
the hold edges, from the first hold edge after init falls plus --wait. The
figures go to stdout as 'name = number' lines, the held records to
spectrum_held.txt and a summary to spectrum_bench.txt, in $SIGNOFF_DIR.

Environment: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD.
Any failure is a message on stderr and exit code 1.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from aloholdr import characterise, model, model_bench, spectrum
from aloholdr.characterise import CharacteriseError
from aloholdr.model_bench import BenchError, CpuTimes


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
# The clock, release and read delay are the model bench's, so that init
# falls at the rising clk edge at 110 ns and hold edges follow at
# 135.1 ns + k 50 ns.

SAMPLES     = 64                    # judged held values
LEAST       = 64                    # shortest judged record
WAIT        = 6                     # hold edges after init before the record
NEAR        = 0.5                   # tone near Nyquist, share of the sample rate
BODY        = "benches/spectrum.sp"
WAVE        = "spectrum.txt"
COLUMNS     = ("clkpin", "pd", "vin", "vout", "vocm", "p1e", "vsum", "vplate")
VCM         = model_bench.VCM
PERIOD      = model_bench.PERIOD
HELD_DELAY  = model_bench.HELD_DELAY
RUN_PAST    = model_bench.RUN_PAST
EDGE_SLACK  = model_bench.EDGE_SLACK
TRACK_LEAD  = 0.5e-9                # track record read this long before each p1e fall


def clock():
    return model.Clock(period_s=PERIOD, delay_s=model_bench.CLOCK_DELAY, edge_s=model_bench.EDGE,
                       pd_release_s=model_bench.RELEASE)


def tone_frequency(samples):
    """(bin, frequency) of the coherent tone."""
    tone = spectrum.coherent_bin(samples, NEAR)
    return tone, tone / (samples * PERIOD)


def hold_edges(samples, wait):
    """Hold edges of the judged record."""
    return clock().first_hold_edges(samples, wait)


def reads(samples, wait):
    return [edge + HELD_DELAY for edge in hold_edges(samples, wait)]


def stimulus_lines(vdd, samples, wait):
    """Clock, sine sources and timing above the macro body, as the model gets them."""
    timing = clock()
    _, frequency = tone_frequency(samples)
    stop = reads(samples, wait)[-1] + RUN_PAST
    half = characterise.FULL_SCALE / 2
    return ["* stimulus of the spectrum run",
            f".param trelease = {timing.pd_release_s * 1e9:.4f}n",
            f".csparam spectrum_stop = {stop:.6e}",
            f"vclk     clk_src  0        pulse(0 {vdd:.4f} {timing.delay_s * 1e9:.4f}n {timing.edge_s * 1e9:.4f}n "
            f"{timing.edge_s * 1e9:.4f}n {(PERIOD / 2 - timing.edge_s) * 1e9:.4f}n {PERIOD * 1e9:.4f}n)",
            f"vinp     inp_src  vcm_src  sin(0 {half:+.4f} {frequency!r})",
            f"vinn     inn_src  vcm_src  sin(0 {-half:+.4f} {frequency!r})"]


# ------------------------------------------------------------------------------
# Macro record
# ------------------------------------------------------------------------------

def judged(wave, vdd, samples, wait, beta):
    """Records of the macro: held value, output common mode, held charge and track.

    The held value and common mode are read at the reads. The held charge
    over Cs is vout - vsum/beta at the reads, as in the model bench, and
    the track record is the plate difference less the summing-node
    difference TRACK_LEAD before each p1e fall, while both switches still
    conduct. Every judged hold edge needs a clk pin fall
    within EDGE_SLACK of its time and a p1e fall after it, and pd must be
    low at every read. The mean clk to p1e delay comes back as aperture.
    """
    time = characterise.rising(wave["scale"], "spectrum run time")
    edges, times = hold_edges(samples, wait), reads(samples, wait)
    if time[-1] < times[-1]:
        raise BenchError(f"spectrum run ends at {time[-1] * 1e9:.3f} ns, before the read at "
                         f"{times[-1] * 1e9:.3f} ns")
    falls = np.array(characterise.crossings(time, wave["clkpin"], vdd / 2))
    opens = np.array(characterise.crossings(time, wave["p1e"], vdd / 2))
    delays, instants = [], []
    for edge in edges:
        if not falls.size or np.min(np.abs(falls - edge)) > EDGE_SLACK:
            raise BenchError(f"spectrum run: no clk pin fall within {EDGE_SLACK * 1e9:g} ns of the hold edge at "
                             f"{edge * 1e9:.3f} ns")
        fall = falls[np.argmin(np.abs(falls - edge))]
        after = opens[(opens >= fall) & (opens <= fall + characterise.APERTURE_MAX)]
        if not after.size:
            raise BenchError(f"spectrum run: p1e does not fall after the hold edge at {edge * 1e9:.3f} ns")
        delays.append(after[0] - fall)
        instants.append(after[0])
    for when in times:
        if np.interp(when, time, wave["pd"]) > vdd / 2:
            raise BenchError(f"spectrum run: pd high at the read at {when * 1e9:.3f} ns")
    def at(column, moments):
        return np.interp(moments, time, wave[column])

    return {"held": at("vout", times), "common": at("vocm", times),
            "charge": at("vout", times) - at("vsum", times) / beta,
            "track": at("vplate", np.array(instants) - TRACK_LEAD) - at("vsum", np.array(instants) - TRACK_LEAD),
            "aperture": float(np.mean(delays))}


def macro_sine(setting, samples, wait, beta):
    deck = characterise.write_deck(setting, BODY, "spectrum", stimulus_lines(setting.vdd, samples, wait))
    characterise.run_deck(deck, (WAVE,))
    wave = characterise.data(Path(setting.folder, WAVE), COLUMNS)
    return judged(wave, setting.vdd, samples, wait, beta)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def record_figures(held, amplitude=characterise.FULL_SCALE):
    """SFDR, SNDR, held gain and largest spur's bin of one record."""
    tone, found = spectrum.tone(held)
    spur, _ = spectrum.largest_spur(held)
    return {"sfdr_db": spectrum.sfdr_db(held), "sndr_db": spectrum.sndr_db(held), "gain": found / amplitude,
            "tone_bin": tone, "spur_bin": spur}


def compare(transistor, modelled, common, vcm=VCM):
    """Printed figures of both records and their differences."""
    transistor, modelled = np.asarray(transistor, float), np.asarray(modelled, float)
    if transistor.shape != modelled.shape:
        raise BenchError(f"{transistor.size} transistor values against {modelled.size} model values")
    ours, theirs = record_figures(transistor), record_figures(modelled)
    if ours["tone_bin"] != theirs["tone_bin"]:
        raise BenchError(f"tone in bin {ours['tone_bin']} on transistors and {theirs['tone_bin']} on the model")
    figures = {f"transistor_{name}": value for name, value in ours.items() if name != "tone_bin"}
    figures |= {f"model_{name}": value for name, value in theirs.items() if name != "tone_bin"}
    figures["sfdr_difference_db"] = theirs["sfdr_db"] - ours["sfdr_db"]
    figures["held_difference_mv"] = float(np.max(np.abs(modelled - transistor))) * 1e3
    figures["cm_first_mv"] = (float(common[0]) - vcm) * 1e3
    figures["cm_last_mv"] = (float(common[-1]) - vcm) * 1e3
    return figures


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench(setting, samples, wait, clock_times):
    bench_figures, summary = model_bench.bench(setting, clock_times)
    tone, frequency = tone_frequency(samples)
    macro = macro_sine(setting, samples, wait, bench_figures["beta"])
    transistor, common = macro["held"], macro["common"]
    clock_times.mark("macro sine run")
    modelled = model.run_sine(summary["executable"], summary["params"], clock(), characterise.FULL_SCALE,
                              frequency, samples, setting.folder / "spectrum_model_run",
                              delay_after_hold_s=HELD_DELAY, vcm=VCM, skip=wait)
    clock_times.mark("model sine run")

    figures = {"samples": samples, "wait": wait, "tone_bin": tone, "tone_mhz": frequency * 1e-6}
    figures |= compare(transistor, modelled, common)
    figures["transistor_charge_sfdr_db"] = spectrum.sfdr_db(macro["charge"])
    figures["transistor_track_sfdr_db"] = spectrum.sfdr_db(macro["track"])
    figures["sine_aperture_ns"] = macro["aperture"] * 1e9
    figures["model_bench_held_error_mv"] = bench_figures["held_error_mv"]
    figures["model_bench_sfdr_db"] = bench_figures["sfdr_db"]
    figures["model_bench_aperture_ns"] = bench_figures["aperture_ns"]
    figures["cpu_minutes"] = sum(seconds for _, seconds in clock_times.steps) / 60

    rows = ["# index  read_ns  transistor_v  model_v  output_cm_v  charge_v  track_v"]
    rows += [f"{k:5d}  {when * 1e9:10.4f}  {a:+.9f}  {b:+.9f}  {c:.9f}  {d:+.9f}  {e:+.9f}"
             for k, (when, a, b, c, d, e) in enumerate(zip(reads(samples, wait), transistor, modelled, common,
                                                            macro["charge"], macro["track"]))]
    Path(setting.folder, "spectrum_held.txt").write_text("\n".join(rows) + "\n")
    return figures


def report(folder, figures, clock_times):
    lines = ["Spectrum bench at " + os.environ.get("SIGNOFF_CORNER", "its corner"), "", "Figures"]
    lines += [f"  {name:26} {value:.6g}" for name, value in figures.items()]
    lines += ["", "CPU seconds, this process and its children"]
    lines += [f"  {name:40} {seconds:8.1f}" for name, seconds in clock_times.steps]
    Path(folder, "spectrum_bench.txt").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spectrum_bench", description=__doc__.split("\n")[0])
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--wait", type=int, default=WAIT)
    options = parser.parse_args(argv)
    if options.samples < LEAST or options.wait < 0:
        print(f"spectrum_bench: --samples must be at least {LEAST} and --wait at least 0", file=sys.stderr)
        return 1
    clock_times = CpuTimes()
    try:
        setting = model_bench.environment()
        figures = bench(setting, options.samples, options.wait, clock_times)
        report(setting.folder, figures, clock_times)
    except (CharacteriseError, BenchError, model.ModelError, ValueError, OSError) as error:
        print(f"spectrum_bench: {error}", file=sys.stderr)
        return 1
    model_bench.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
