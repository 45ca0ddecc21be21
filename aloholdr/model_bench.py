# ==============================================================================
# model_bench.py  Model command bench, parameters, agreement and SFDR
# ==============================================================================
"""Model command bench at one corner.

    python3 -m aloholdr.model_bench

The bench builds the model, takes its parameters at the corner from the
block decks of aloholdr.characterise and writes them to model_params.txt.
It then runs the model and the macro on the same two full-scale steps, and
the model alone on a coherent near-Nyquist sine. The figures go to stdout
as 'name = number' lines, and everything else stays in $SIGNOFF_DIR, with a
summary of fits and CPU time in model_bench.txt.

Environment: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD.
Any failure is a message on stderr and exit code 1.
"""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from aloholdr import characterise, model, spectrum
from aloholdr.characterise import CharacteriseError


class BenchError(Exception):
    """A missing environment entry or a macro run that disagrees with its stimulus."""


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
# pd falls at 20 ns and init at the rising clk edge at 110 ns. The input
# steps by 1.0 V at the start of the track phases at 160 and 210 ns, up to
# +0.5 V and down to -0.5 V, and the hold edges at 185.1 and 235.1 ns hold
# them. The run ends just after the second read.

VCM         = 0.9
PERIOD      = 50e-9
CLOCK_DELAY = 10e-9
EDGE        = 0.2e-9
RELEASE     = 20e-9
STEP_EDGE   = 0.5e-9
STEP_CYCLES = (3, 4)                # clock cycles whose track phase starts a step
LEVELS      = (-0.5, 0.5, -0.5)     # differential input before, between and after
HELD_DELAY  = 22e-9
RUN_PAST    = 1e-9
EDGE_SLACK  = 0.1e-9                # macro's clk pin fall against the source's
SAMPLES     = 1024
NEAR        = 0.5                   # sine near Nyquist, share of the sample rate
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
STEPS_BODY  = "benches/model_steps.sp"


def rise(cycle):
    return CLOCK_DELAY + cycle * PERIOD


def hold_edge(cycle):
    """Middle of the falling edge of clock cycle cycle."""
    return CLOCK_DELAY + PERIOD / 2 + EDGE / 2 + cycle * PERIOD


def differential_input():
    """Differential input as PWL points from time 0."""
    points = [(0.0, LEVELS[0])]
    for cycle, level in zip(STEP_CYCLES, LEVELS[1:]):
        points += [(rise(cycle), points[-1][1]), (rise(cycle) + STEP_EDGE, level)]
    return points


def reads():
    return [hold_edge(cycle) + HELD_DELAY for cycle in STEP_CYCLES]


def stimulus_lines(vdd):
    """Clock, input and timing lines above the macro body, from the same stimulus."""
    points = differential_input()

    def pwl(sign):
        return " ".join(f"{time * 1e9:.4f}n {sign * level / 2:+.4f}" for time, level in points)

    stop = reads()[-1] + RUN_PAST
    return ["* stimulus of the model's step run",
            f".param trelease = {RELEASE * 1e9:.4f}n",
            f".csparam steps_stop = {stop:.6e}",
            f"vclk     clk_src  0        pulse(0 {vdd:.4f} {CLOCK_DELAY * 1e9:.4f}n {EDGE * 1e9:.4f}n "
            f"{EDGE * 1e9:.4f}n {(PERIOD / 2 - EDGE) * 1e9:.4f}n {PERIOD * 1e9:.4f}n)",
            f"vinp     inp_src  vcm_src  pwl({pwl(+1)})",
            f"vinn     inn_src  vcm_src  pwl({pwl(-1)})"]


def model_inputs():
    points = differential_input()
    return ([(time, VCM + level / 2) for time, level in points],
            [(time, VCM - level / 2) for time, level in points])


# ------------------------------------------------------------------------------
# Macro run
# ------------------------------------------------------------------------------

def macro_steps(setting):
    """Held values of the macro at the reads, and the aperture.

    The aperture is taken from this run, where it costs nothing: clk pin
    fall to p1e fall, both at vdd/2, averaged over the run's hold edges.
    """
    deck = characterise.write_deck(setting, STEPS_BODY, "model_steps", stimulus_lines(setting.vdd))
    characterise.run_deck(deck, ("model_steps.txt",))
    wave = characterise.data(Path(setting.folder, "model_steps.txt"), ("clkpin", "pd", "vout", "p1e"))
    time = characterise.rising(wave["scale"], "macro run time")
    falls = np.array(characterise.crossings(time, wave["clkpin"], setting.vdd / 2))
    for cycle in STEP_CYCLES:
        expected = hold_edge(cycle)
        if not falls.size or np.min(np.abs(falls - expected)) > EDGE_SLACK:
            raise BenchError(f"macro run: no clk pin fall within {EDGE_SLACK * 1e9:g} ns of the hold edge at "
                             f"{expected * 1e9:.3f} ns")
    times = reads()
    if time[-1] < times[-1]:
        raise BenchError(f"macro run ends at {time[-1] * 1e9:.3f} ns, before the read at {times[-1] * 1e9:.3f} ns")
    for when in times:
        if np.interp(when, time, wave["pd"]) > setting.vdd / 2:
            raise BenchError(f"macro run: pd high at the read at {when * 1e9:.3f} ns")
    held = [float(np.interp(when, time, wave["vout"])) for when in times]
    delay, spread = characterise.aperture(time, wave["clkpin"], wave["p1e"], setting.vdd)
    return held, delay, spread


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"no folder {folder}")
    return characterise.Setting(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                                folder, Path.cwd(), vdd)


class CpuTimes:
    """CPU seconds of this process and its children, step by step."""

    def __init__(self):
        self.steps, self.last = [], self.now()

    @staticmethod
    def now():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime

    def mark(self, name):
        now = self.now()
        self.steps.append((name, now - self.last))
        self.last = now


def parameters(hold, sampler, sample, static, charge, delay):
    """The model's parameter values and switch table."""
    values = {
        "a0":               hold["transfer"].a0,
        "beta":             hold["beta"],
        "ugf_hz":           hold["ugf_hz"],
        "phase_margin_deg": hold["phase_margin_deg"],
        "slew_v_per_s":     sample["slew_v_per_s"],
        "offset_v":         static.offset_v,
        "trim_step_v":      hold["trim_step_v"],
        "poly2_per_v":      static.poly2_per_v,
        "poly3_per_v2":     static.poly3_per_v2,
        "aperture_s":       delay,
        "sample_gain":      charge.gain,
        "r_source_ohm":     characterise.SOURCE_OHM,
        "r_p1e_ohm":        sampler["r_p1e_ohm"],
        "c_s_f":            sampler["c_s_f"],
    }
    return values, sampler["rtg"], sampler["cp"]


def bench(setting, clock):
    """Every run of the bench in order; the printed figures and a summary."""
    executable = model.build(setting.folder / "model_build")
    clock.mark("model build")
    hold = characterise.hold_bench(setting)
    clock.mark("hold loop, DC transfer and trim deck")
    sampler = characterise.sampler_bench(setting)
    clock.mark("sampler deck")
    sample = characterise.sample_bench(setting, hold["beta"])
    clock.mark("hold step and held charge deck")
    held, delay, spread = macro_steps(setting)
    clock.mark("macro step run")

    # the model scales the plate difference by sample_gain, so the static
    # terms are fitted against that scaled v_held and leave no linear term
    charge = sample["charge"]
    static = characterise.static_terms(hold["transfer"], hold["beta"], charge, charge.gain)
    values, rtg, cp = parameters(hold, sampler, sample, static, charge, delay)
    params = setting.folder / "model_params.txt"
    model.write_params(params, values, rtg, cp)
    timing = model.Clock(period_s=PERIOD, delay_s=CLOCK_DELAY, edge_s=EDGE, pd_release_s=RELEASE)
    inp, inn = model_inputs()
    modelled = model.run_steps(executable, params, timing, inp, inn, reads(), setting.folder / "model_steps_run",
                               vcm=VCM)
    clock.mark("model step run")
    error, worst = characterise.held_error(modelled, held)

    bin_number = spectrum.coherent_bin(SAMPLES, NEAR)
    frequency = bin_number / (SAMPLES * PERIOD)
    sine = model.run_sine(executable, params, timing, characterise.FULL_SCALE, frequency, SAMPLES,
                          setting.folder / "model_sine_run", delay_after_hold_s=HELD_DELAY, vcm=VCM)
    sfdr = spectrum.sfdr_db(sine)
    clock.mark("model sine run")

    low, high = characterise.table_span(rtg)
    plate_low, plate_high = characterise.table_span(cp)
    transfer = hold["transfer"]
    figures = {
        "held_error_mv":    error * 1e3,
        "gain_db":          20 * math.log10(transfer.a0),
        "sfdr_db":          sfdr,
        "ugf_mhz":          hold["ugf_hz"] * 1e-6,
        "phase_margin_deg": hold["phase_margin_deg"],
        "beta":             hold["beta"],
        "slew_v_per_ns":    sample["slew_v_per_s"] * 1e-9,
        "offset_mv":        values["offset_v"] * 1e3,
        "trim_step_mv":     values["trim_step_v"] * 1e3,
        "poly2_per_v":      values["poly2_per_v"],
        "poly3_per_v2":     values["poly3_per_v2"],
        "sample_gain":      charge.gain,
        "aperture_ns":      delay * 1e9,
        "r_tg_min_ohm":     low,
        "r_tg_max_ohm":     high,
        "r_p1e_ohm":        values["r_p1e_ohm"],
        "c_s_pf":           values["c_s_f"] * 1e12,
        "c_p_pf":           sampler["c_p_f"] * 1e12,
        "c_p_min_pf":       plate_low * 1e12,
        "c_p_max_pf":       plate_high * 1e12,
        "track_delay_ps":   sampler["track_delay_s"] * 1e12,
        "held_rise_mv":     held[0] * 1e3,
        "held_fall_mv":     held[1] * 1e3,
        "model_rise_mv":    modelled[0] * 1e3,
        "model_fall_mv":    modelled[1] * 1e3,
        "sine_bin":         bin_number,
    }
    summary = {"transfer": transfer, "static": static, "charge": charge, "levels": sample["levels"],
               "charges": sample["charges"], "aperture_spread_s": spread,
               "worst": ("rise", "fall")[worst], "executable": executable, "params": params}
    return figures, summary


def report(folder, figures, summary, clock):
    """model_bench.txt beside the runs: figures, fit quality and CPU time."""
    lines = ["Model bench at " + os.environ.get("SIGNOFF_CORNER", "its corner"), "", "Figures"]
    lines += [f"  {name:18} {value:.6g}" for name, value in figures.items()]
    lines.append(f"  worst held error on the {summary['worst']} step")
    transfer, static = summary["transfer"], summary["static"]
    lines += ["", "Held charge at the sampling levels, mV"]
    lines += [f"  {level * 1e3:+9.3f}  {charge * 1e3:+10.5f}"
              for level, charge in zip(summary["levels"], summary["charges"])]
    lines += ["", "Fits",
              f"  DC transfer g0 {transfer.g0 * 1e6:.4f} uV, largest residual {transfer.residual * 1e6:.4f} uV",
              f"  static terms, largest residual {static.residual * 1e6:.4f} uV, linear term left "
              f"{static.gain_error:.3g} of v_held",
              f"  held charge, largest residual {summary['charge'].residual * 1e6:.4f} uV",
              f"  aperture spread over the hold edges {summary['aperture_spread_s'] * 1e12:.3f} ps",
              "", "CPU seconds, this process and its children"]
    lines += [f"  {name:40} {seconds:8.1f}" for name, seconds in clock.steps]
    lines.append(f"  {'total':40} {sum(seconds for _, seconds in clock.steps):8.1f}")
    Path(folder, "model_bench.txt").write_text("\n".join(lines) + "\n")


def main(argv=None):
    if argv:
        print(f"model_bench: no arguments are taken, got {' '.join(argv)}", file=sys.stderr)
        return 1
    clock = CpuTimes()
    try:
        setting = environment()
        figures, summary = bench(setting, clock)
        report(setting.folder, figures, summary, clock)
    except (CharacteriseError, BenchError, model.ModelError, ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def print_figures(figures):
    """'name = number' lines on stdout, integers as they are."""
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
