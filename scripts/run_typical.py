# ==============================================================================
# run_typical.py  Whole macro at typical, printing its held samples
# ==============================================================================
"""python3 scripts/run_typical.py [--out build/typical]

Runs benches/function_tt.sp outside sign-off on the kit's typical models and
prints the table of held samples and the figures of its post.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from aloholdr import kit


ROOT  = Path(__file__).resolve().parent.parent
DECK  = ROOT / "benches" / "function_tt.sp"
CELLS = ("thctl", "bias", "amplifier", "ota", "trimres", "cmfb", "sampler", "inswitch",
         "clkgen")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def kit_files():
    """Kit model library and standard-cell SPICE, from $PDK_ROOT."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("run_typical: PDK_ROOT is not set")
    kit_root = Path(pdk_root) / "sky130A"
    models = kit_root / "libs.tech" / "combined" / "sky130.lib.spice"
    cells = kit_root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    for path in (models, cells):
        if not path.is_file():
            raise SystemExit(f"run_typical: kit file missing: {path}")
    return models, cells


def deck_text(models, kit_cells):
    body = DECK.read_text()
    # Make the deck's project includes absolute, since ngspice runs elsewhere
    body = re.sub(r"^\.include\s+(\S+)", lambda match: f'.include "{ROOT / match.group(1)}"', body, flags=re.M)
    lines = body.splitlines()
    header = [
        f'.lib "{models}" tt',
        ".temp 27",
        ".param vdd=1.8",
        ".option seed=1",
        f'.include "{kit_cells}"',
    ]
    header += [f'.include "{ROOT / "cells" / (name + ".spice")}"' for name in CELLS]
    return "\n".join(lines[:1] + header + lines[1:]) + "\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/run_typical.py")
    parser.add_argument("--out", default=str(ROOT / "build" / "typical"))
    options = parser.parse_args(argv)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    models, kit_cells = kit_files()
    deck = out / "function_tt.sp"
    deck.write_text(deck_text(models, kit_cells))
    try:
        kit.write_spiceinit(out)
    except kit.KitError as error:
        raise SystemExit(f"run_typical: {error}")
    for stale in (out / "wave.txt", out / "ngspice.log"):
        if stale.exists():
            stale.unlink()

    print(f"run_typical: ngspice on {deck}, about a minute", flush=True)
    with open(out / "ngspice.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=out, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0 or not (out / "wave.txt").is_file():
        print(f"run_typical: ngspice failed (exit {run.returncode}), see {out / 'ngspice.log'}", file=sys.stderr)
        return 1

    post = subprocess.run([sys.executable, "-m", "aloholdr.post", "function_tt",
                           "--data", str(out / "wave.txt"), "--vdd", "1.8",
                           "--table", str(out / "held.txt")], cwd=ROOT)
    table = out / "held.txt"
    if table.is_file():
        print(table.read_text(), end="")
    return post.returncode


if __name__ == "__main__":
    sys.exit(main())
