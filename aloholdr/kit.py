# ==============================================================================
# kit.py  The kit's ngspice settings for runs outside signoff
# ==============================================================================
"""python3 -m aloholdr.kit FOLDER [--line 'set enable_noisy_r' ...]

Writes FOLDER/.spiceinit with the kit's own ngspice initialisation
($PDK_ROOT/sky130A/libs.tech/ngspice/spinit: ngbehavior=hsa and
ng_nomodcheck), one solver thread, and any further lines. Without the kit's
settings the models read nf against W differently, so every ngspice run
that the project starts outside signoff takes this file beside its deck.
"""

import argparse
import os
import sys
from pathlib import Path


class KitError(Exception):
    """No kit, or a kit init without the settings the models need."""


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

SPINIT   = ("sky130A", "libs.tech", "ngspice", "spinit")
REQUIRED = ("set ngbehavior=hsa", "set ng_nomodcheck")
THREADS  = "set num_threads=1"


def kit_lines(pdk_root=None):
    """The command lines of the kit's spinit, comments dropped."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    path = Path(pdk_root, *SPINIT)
    if not path.is_file():
        raise KitError(f"no kit ngspice init at {path}")
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    missing = [want for want in REQUIRED if want not in lines]
    if missing:
        raise KitError(f"{path} lacks {', '.join(missing)}")
    return lines


def write_spiceinit(folder, extra=(), pdk_root=None):
    """Write folder/.spiceinit and return its path."""
    lines = kit_lines(pdk_root) + [THREADS] + list(extra)
    path = Path(folder) / ".spiceinit"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* kit settings, written by aloholdr/kit.py\n" + "\n".join(lines) + "\n")
    return path


def ensure_settings(folder, extra=(), pdk_root=None):
    """The kit's settings for an ngspice run in folder, or None where signoff gives them.

    signoff points SPICE_USERINIT_DIR at a .spiceinit of its own that holds
    ngbehavior=hsa, and a .spiceinit beside the deck would take its place,
    so the file is written only for a run outside signoff.
    """
    if os.environ.get("SPICE_USERINIT_DIR"):
        return None
    return write_spiceinit(folder, extra, pdk_root)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aloholdr.kit", description=__doc__.split("\n")[0])
    parser.add_argument("folder")
    parser.add_argument("--line", action="append", default=[], help="one more .spiceinit line")
    args = parser.parse_args(argv)
    try:
        write_spiceinit(args.folder, args.line)
    except (KitError, OSError) as error:
        print(f"kit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
