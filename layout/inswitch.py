# ==============================================================================
# inswitch.py  Drawn input transmission gate, one side
# ==============================================================================
"""Draw the input switch (cells/inswitch.spice) with klayout.db.

Device sizes and nets are read from cells/inswitch.spice at run time, with
the device, contact, well and tap helpers of layout/amplifier.py. The NMOS
fingers stand in one row in an isolated p-well on the plate, the PMOS
fingers in one row beside it in their own n-well on the plate. One channel
above both rows carries the plate, input, gate and supply tracks. A p-tap
ring to vss closes the cell.

    $PYTHON_EXE layout/inswitch.py [--out build/gds/inswitch.gds]
"""

import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from amplifier import (CHANNEL_MARGIN, DNWELL_MARGIN, LICON, LICON_SP, NWELL_OVER,  # noqa: E402
                       POCKET_MARGIN, RING_GAP, RING_W, STUB_W, TRACK_W, Island, LayoutError,
                       Shapes, inline, snap, tap_ring, read_leaf, script_main, write_gds)


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

TOP       = "inswitch"
CELL_FILE = "cells/inswitch.spice"
OUT       = "build/gds/inswitch.gds"

NMOS      = ("n1", "n2")    # isolated p-well on the plate
PMOS      = ("p1", "p2")    # own n-well on the plate
BODY      = "plate"

# Rules in nm
DNWELL_NWELL  = 4500        # nwell.7, deep n-well to an n-well of another net
NTAP_INSET    = 300         # ring n-tap from the pocket edge, nwell enclosure 0.18
NTAP_W        = 410         # licon.7 across the tap
SIGNAL_W      = 1000        # plate and input tracks, carry the switch current
SIGNAL_SPACE  = 300
PIN_W         = 300
PLATE_WELL    = 100         # plate n-well beyond the island, 225 beyond diff and tap


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def read_devices(root):
    """Ports and devices of the input switch, keyed by name less its x."""
    ports, devices = read_leaf(root, CELL_FILE, TOP)
    for key in NMOS + PMOS:
        if key not in devices:
            raise LayoutError(f"{TOP}: no device x{key}")
        if devices[key]["b"] != BODY or devices[key]["s"] != BODY:
            raise LayoutError(f"x{key}: source and body must be on {BODY}")
    extra = set(devices) - set(NMOS + PMOS)
    if extra:
        raise LayoutError(f"{TOP}: no place for {sorted(extra)}")
    return ports, devices


def fingers_of(keys, dev):
    """The fingers of each device in turn, source strips first."""
    fingers = []
    for key in keys:
        fingers += inline(key, dev[key]["nf"], "sd")
    return fingers


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

def via_stack(shapes, x, y):
    """met1 to met2 via with its met1 landing."""
    shapes.box("met1", x - STUB_W / 2, y - 160, x + STUB_W / 2, y + 160)
    shapes.square("via", x, y, 150)


def stub(shapes, term, ty):
    """met1 from a terminal up to its track, via on the track."""
    shapes.box("met1", term.x - STUB_W / 2, term.y, term.x + STUB_W / 2, ty + 160)
    shapes.square("via", term.x, ty, 150)


def pin(shapes, net, x, y, height):
    """Label and pin box on met2."""
    shapes.box("met2_pin", x - PIN_W / 2, y - height / 2, x + PIN_W / 2, y + height / 2)
    shapes.labels.append(("met2_label", net, x, y))


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def assemble(root, out_path):
    ports, dev = read_devices(root)
    shapes = Shapes()
    drawn = defaultdict(int)

    # rows, NMOS left and PMOS right, diff tops at y = 0
    nmos = Island(fingers_of(NMOS, dev), dev, BODY)
    pmos = Island(fingers_of(PMOS, dev), dev, BODY)
    terms = nmos.draw(shapes, 0, 0, drawn)
    pocket = (nmos.bbox[0] - POCKET_MARGIN, nmos.bbox[1] - POCKET_MARGIN,
              nmos.bbox[2] + POCKET_MARGIN, nmos.bbox[3] + POCKET_MARGIN)
    dnwell = (pocket[0] - DNWELL_MARGIN, pocket[1] - DNWELL_MARGIN,
              pocket[2] + DNWELL_MARGIN, pocket[3] + DNWELL_MARGIN)
    # PMOS n-well at nwell.7 from the deep n-well
    well_left = dnwell[2] + DNWELL_NWELL
    x0 = well_left + PLATE_WELL + pmos.tap_left + 125
    terms += pmos.draw(shapes, snap(x0), 0, drawn)
    pwell = (pmos.bbox[0] - PLATE_WELL, pmos.bbox[1] - PLATE_WELL,
             pmos.bbox[2] + PLATE_WELL, pmos.bbox[3] + PLATE_WELL)
    for key in NMOS + PMOS:
        if drawn[key] != dev[key]["nf"]:
            raise LayoutError(f"x{key}: {drawn[key]} fingers drawn, netlist has {dev[key]['nf']}")

    # ring n-tap on the pocket's right side, to vdd
    nx1 = pocket[2] + NTAP_INSET
    nx2 = nx1 + NTAP_W
    ny1, ny2 = nmos.bbox[1] + 600, nmos.bbox[3] - 300
    shapes.box("tap", nx1, ny1, nx2, ny2)
    shapes.box("nsdm", nx1 - 125, ny1 - 125, nx2 + 125, ny2 + 125)
    shapes.box("li", nx1, ny1, nx2, ny2)
    count = int((ny2 - ny1 - 240 - LICON) // (LICON + LICON_SP)) + 1
    start = (ny1 + ny2) / 2 - ((count - 1) * (LICON + LICON_SP) + LICON) / 2
    for k in range(count):
        y = start + k * (LICON + LICON_SP)
        shapes.box("licon", nx1 + 120, y, nx2 - 120, y + LICON)
    vdd_x = (nx1 + nx2) / 2
    vdd_y = ny2 - 205
    shapes.square("mcon", vdd_x, vdd_y, LICON)

    # channel above both rows, tracks from the bottom up
    base = max(nmos.bbox[3], pmos.bbox[3]) + CHANNEL_MARGIN
    plate_y = base + SIGNAL_W / 2
    input_y = plate_y + SIGNAL_W + SIGNAL_SPACE
    gate_y = input_y + SIGNAL_W / 2 + SIGNAL_SPACE + TRACK_W / 2
    supply_y = gate_y + TRACK_W + SIGNAL_SPACE
    track_y = {"plate": plate_y, "input": input_y, "p1": gate_y, "p1_b": gate_y}
    xs = defaultdict(list)
    for term in terms:
        if term.net not in track_y:
            raise LayoutError(f"{term.net}: no track")
        stub(shapes, term, track_y[term.net])
        xs[term.net].append(term.x)
    left = min(min(v) for v in xs.values()) - 250
    right = max(max(v) for v in xs.values()) + 250
    for net in ("plate", "input"):
        shapes.box("met2", left, track_y[net] - SIGNAL_W / 2, right, track_y[net] + SIGNAL_W / 2)
    for net in ("p1", "p1_b"):
        shapes.box("met2", min(xs[net]) - 250, gate_y - TRACK_W / 2,
                   max(xs[net]) + 250, gate_y + TRACK_W / 2)
    # vdd stub from the ring tap, its track over the gap between the wells
    shapes.box("met1", vdd_x - STUB_W / 2, vdd_y - 145, vdd_x + STUB_W / 2, supply_y + 160)
    shapes.square("via", vdd_x, supply_y, 150)
    vdd_right = well_left - 250
    shapes.box("met2", vdd_x - 250, supply_y - TRACK_W / 2, vdd_right, supply_y + TRACK_W / 2)

    # substrate tap ring round wells and channel, to vss at its top side
    inner = (dnwell[0] - NWELL_OVER, dnwell[1] - NWELL_OVER, pwell[2],
             supply_y + TRACK_W / 2 + 200)
    tap_ring(shapes, inner)
    ring_y = inner[3] + RING_GAP + RING_W / 2
    vss_x = left + 1000
    shapes.square("mcon", vss_x, ring_y, LICON)
    via_stack(shapes, vss_x, ring_y)
    shapes.box("met2", vss_x - 250, ring_y - TRACK_W / 2, vss_x + 1500, ring_y + TRACK_W / 2)

    # pins on met2, the unused init and init_b on boxes of their own
    pins = {"plate": (right - 250, plate_y, SIGNAL_W),
            "input": (left + 250, input_y, SIGNAL_W),
            "p1": (min(xs["p1"]), gate_y, TRACK_W),
            "p1_b": (max(xs["p1_b"]), gate_y, TRACK_W),
            "vdd": ((vdd_x + vdd_right) / 2, supply_y, TRACK_W),
            "vss": (vss_x + 750, ring_y, TRACK_W)}
    spare_x = well_left + 1000
    for net in ("init", "init_b"):
        shapes.box("met2", spare_x - 300, supply_y - TRACK_W / 2, spare_x + 300,
                   supply_y + TRACK_W / 2)
        pins[net] = (spare_x, supply_y, TRACK_W)
        spare_x += 1500
    for net in ports:
        if net not in pins:
            raise LayoutError(f"port {net}: no pin")
        x, y, h = pins[net]
        pin(shapes, net, x, y, h)

    regions = {"dnwell": [dnwell], "pockets": [(BODY, pocket)], "own_nwell": [],
               "net_nwell": [(BODY, pwell)]}
    write_gds(shapes, regions, out_path, top_name=TOP)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    return script_main("inswitch.py", assemble, OUT, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
