# ==============================================================================
# sfdr_terms.py  Model SFDR with each distortion term removed
# ==============================================================================
"""python3 scripts/sfdr_terms.py PARAMS [--out build/sfdr_terms]

Reads a model_params.txt that the model bench wrote, and runs the model's
1024-sample near-Nyquist sine five times: as characterised, with the input
switch resistance held at the mean of its table, with the plate parasitic
held at the mean of its table, with the static polynomial removed, and with
all three. The SFDR of each goes to stdout. A bad file or a failed model run
is a message on stderr and exit code 1.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from aloholdr import model, spectrum  # noqa: E402


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

SAMPLES   = 1024
NEAR      = 0.5       # share of the sample rate
AMPLITUDE = 0.5       # V, peak differential


def flat(rows):
    """A table with every value at the table's mean."""
    mean = float(np.mean([value for _, value in rows]))
    return [(voltage, mean) for voltage, _ in rows]


def cases(values, rtg, cp):
    """The five parameter sets, by name."""
    linear = dict(values, poly2_per_v=0.0, poly3_per_v2=0.0)
    return {"as characterised":           (values, rtg, cp),
            "constant R_TG":              (values, flat(rtg), cp),
            "constant C_p":               (values, rtg, flat(cp)),
            "no static polynomial":       (linear, rtg, cp),
            "constant R_TG, C_p, no poly": (linear, flat(rtg), flat(cp))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sfdr_terms.py", description=__doc__.split("\n")[0])
    parser.add_argument("params", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/sfdr_terms"))
    options = parser.parse_args(argv)
    try:
        values, rtg, cp = model.read_params(options.params)
        executable = model.build(options.out / "model")
        clock = model.Clock()
        frequency = spectrum.coherent_bin(SAMPLES, NEAR) / SAMPLES / clock.period_s
        print(f"{'case':<28}  sfdr_db")
        for number, (name, case) in enumerate(cases(values, rtg, cp).items()):
            path = options.out / f"params_{number}.txt"
            model.write_params(path, *case)
            held = model.run_sine(executable, path, clock, AMPLITUDE, frequency, SAMPLES,
                                  options.out / f"run_{number}")
            print(f"{name:<28}  {spectrum.sfdr_db(held):7.2f}")
    except (model.ModelError, ValueError, OSError) as error:
        print(f"sfdr_terms: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
