# ==============================================================================
# sfdr_terms.py  Model SFDR with each distortion term removed
# ==============================================================================
"""python3 scripts/sfdr_terms.py PARAMS [--out build/sfdr_terms]

Reads a model_params.txt that the model bench wrote, and runs the model's
1024-sample near-Nyquist sine four times: as characterised, with the input
switch resistance held at the mean of its table, with the static polynomial
removed, and with both. The SFDR of each goes to stdout. A bad file or a
failed model run is a message on stderr and exit code 1.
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


def cases(values, rtg):
    """The four parameter sets, by name."""
    mean = float(np.mean([resistance for _, resistance in rtg]))
    flat = [(voltage, mean) for voltage, _ in rtg]
    linear = dict(values, poly2_per_v=0.0, poly3_per_v2=0.0)
    return {"as characterised":        (values, rtg),
            "constant R_TG":           (values, flat),
            "no static polynomial":    (linear, rtg),
            "constant R_TG, no poly":  (linear, flat)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sfdr_terms.py", description=__doc__.split("\n")[0])
    parser.add_argument("params", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/sfdr_terms"))
    options = parser.parse_args(argv)
    try:
        values, rtg = model.read_params(options.params)
        executable = model.build(options.out / "model")
        clock = model.Clock()
        frequency = spectrum.coherent_bin(SAMPLES, NEAR) / SAMPLES / clock.period_s
        print(f"{'case':<24}  sfdr_db")
        for number, (name, (case_values, case_rtg)) in enumerate(cases(values, rtg).items()):
            path = options.out / f"params_{number}.txt"
            model.write_params(path, case_values, case_rtg)
            held = model.run_sine(executable, path, clock, AMPLITUDE, frequency, SAMPLES,
                                  options.out / f"run_{number}")
            print(f"{name:<24}  {spectrum.sfdr_db(held):7.2f}")
    except (model.ModelError, ValueError, OSError) as error:
        print(f"sfdr_terms: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
