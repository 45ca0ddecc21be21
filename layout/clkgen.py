# ==============================================================================
# clkgen.py  Drawn clock phase generator from its netlist
# ==============================================================================
"""Draw the clock generator (cells/clkgen.spice) with klayout.db.

Device sizes and nets are read from cells/clkgen.spice at run time, with
the device, contact, well and tap helpers of layout/amplifier.py. Only the
placement and the wiring are written here.

The PMOS row stands on top in its own n-well, drawn upside down so that its
terminals face down. The NMOS row below it faces up, inside a p-tap ring.
One channel between the rows holds a met2 track a net, and each terminal
takes a met1 stub straight to its track. Phase outputs and supplies run on
wide tracks, each output drain on a wide stub with two vias.

    $PYTHON_EXE layout/clkgen.py [--out build/gds/clkgen.gds]
"""

import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from amplifier import (CHANNEL_MARGIN, ISLAND_GAP, STUB_W, TRACK_W, WELL_MARGIN, Island,  # noqa: E402
                       LayoutError, Shapes, Terminal, inline, snap, tap_ring, read_leaf,
                       script_main, write_gds)


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

TOP          = "clkgen"
CELL_FILE    = "cells/clkgen.spice"
OUT          = "build/gds/clkgen.gds"

OUTPUTS      = ("p1", "p1_b", "p1e", "p1e_b", "p2", "p2_b")
SUPPLIES     = ("vdd", "vss")

# Widths in nm
WIDE_TRACK   = 800      # phase lines and supplies
WIDE_STUB    = 400      # output drains, 210 to a 260 stub at the 0.54 strip pitch
TRACK_SPACE  = 260
WIDE_VIA_DY  = 160      # two vias on a wide track, via.2 between them
PIN_W        = 300


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def read_devices(root):
    """Ports and devices of the clock generator, keyed by name less its x."""
    ports, devices = read_leaf(root, CELL_FILE, TOP)
    for key, device in devices.items():
        if device["kind"].startswith(("nfet", "pfet")) and device["l"] < 250:
            raise LayoutError(f"x{key}: shorter than 0.25 um")
    return ports, devices


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Each gate's PMOS stands over its NMOS, in signal order: the p1e NOR and
# its p1e_b driver, the p1 delay pair and the p1 and p1_b drivers, the p2
# NAND, its p2_b delay and the p2 and p2_b drivers.

def floorplan(dev):
    """PMOS and NMOS islands, left to right."""
    pmos = [[("a1p", "sd"), ("a2p", "sd"), ("a2p", "ds"), ("a1p", "ds")],
            inline("e1p", 4, "sd"),
            [("d1p", "ds"), ("d2p", "sd")],
            inline("f1p", 4, "sd"),
            inline("f2p", 4, "sd"),
            [("g1p", "sd"), ("g2p", "ds")],
            [("h1p", "sd")],
            [("k1p", "ds"), ("k2p", "sd"), ("k2p", "ds"), ("k1p", "sd")]]
    nmos = [[("a1n", "sd"), ("a1n", "ds"), ("a1n", "sd"), ("a1n", "ds"), ("a2n", "sd"),
             ("a2n", "ds")],
            inline("e1n", 4, "sd"),
            [("d1n", "ds"), ("d2n", "sd")],
            inline("f1n", 4, "sd"),
            inline("f2n", 4, "sd"),
            [("g1n", "ds"), ("g2n", "ds")],
            [("h1n", "sd")],
            [("k1n", "ds"), ("k2n", "sd"), ("k2n", "ds"), ("k1n", "sd")]]
    return ([Island(f, dev, "vdd") for f in pmos], [Island(f, dev, "vss") for f in nmos])


def draw_row(islands, drawn, xs=None):
    """Islands left to right from x = 0, or at their left edges xs, diff tops at y = 0."""
    shapes, terms, x = Shapes(), [], 0
    for index, isl in enumerate(islands):
        x = xs[index] if xs else x
        terms += isl.draw(shapes, snap(x + isl.tap_left + 125), 0, drawn)
        x += isl.extent + ISLAND_GAP
    boxes = [isl.bbox for isl in islands]
    box = (min(b[0] for b in boxes), min(b[1] for b in boxes),
           max(b[2] for b in boxes), max(b[3] for b in boxes))
    return shapes, terms, box


def column_lefts(pmos, nmos):
    """Common left edges, each PMOS island over its NMOS one.

    Gates of one net then take their pads at one x in both rows, and drains
    of one net their strips, so that few stubs of different nets meet.
    """
    lefts, x = [], 0
    for top, bottom in zip(pmos, nmos):
        lefts.append(x)
        x += max(top.extent, bottom.extent) + ISLAND_GAP
    return lefts


def flip_into(final, shapes, terms, dy):
    """Copy a row upside down, y to dy - y, its stubs turned down."""
    for layer, boxes in shapes.boxes.items():
        for x1, y1, x2, y2 in boxes:
            final.box(layer, x1, dy - y2, x2, dy - y1)
    side = {"up": "down", "down": "up"}
    return [Terminal(t.net, t.x, dy - t.y, side[t.side], t.kind) for t in terms]


def shift_into(final, shapes, terms, dy):
    for layer, boxes in shapes.boxes.items():
        for x1, y1, x2, y2 in boxes:
            final.box(layer, x1, y1 + dy, x2, y2 + dy)
    return [Terminal(t.net, t.x, t.y + dy, t.side, t.kind) for t in terms]


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# PMOS-only nets take the top tracks, NMOS-only nets the bottom ones, nets
# of both in between, each below any whose PMOS stubs its NMOS stubs meet.

def track_width(net):
    return WIDE_TRACK if net in OUTPUTS or net in SUPPLIES else TRACK_W


def stub_width(net):
    return WIDE_STUB if net in OUTPUTS else STUB_W


def constraints(terms, shared):
    """Shared nets that each shared net's track must lie below."""
    below = defaultdict(set)
    ups = [t for t in terms if t.side == "up" and t.net in shared]
    downs = [t for t in terms if t.side == "down" and t.net in shared]
    for a in ups:
        for b in downs:
            if a.net != b.net and \
                    abs(a.x - b.x) < (stub_width(a.net) + stub_width(b.net)) / 2 + 140:
                below[a.net].add(b.net)
    return below


def topological(nets, below):
    order, left = [], sorted(nets)
    while left:
        ready = [n for n in left if not (below[n] & set(left)) - {n}]
        if not ready:
            return None
        order.append(ready[0])
        left.remove(ready[0])
    return order


def track_order(terms):
    down = {t.net for t in terms if t.side == "down"}
    up = {t.net for t in terms if t.side == "up"}
    shared = down & up
    order = topological(shared, constraints(terms, shared))
    if order is None:
        raise LayoutError(f"no track order for {sorted(shared)}")
    return sorted(down - up) + order + sorted(up - down)


def track_ys(nets, top):
    ys, y = {}, top - CHANNEL_MARGIN
    for net in nets:
        w = track_width(net)
        ys[net] = snap(y - w / 2)
        y -= w + TRACK_SPACE
    return ys, top - (y + TRACK_SPACE) + CHANNEL_MARGIN


def stub_end(t, y):
    """Far end of a stub past its track's vias."""
    reach = 160 + (WIDE_VIA_DY if t.net in OUTPUTS else 0)
    return y + reach if t.side == "up" else y - reach


def check_stubs(terms, track_y):
    """met1 stubs of different nets must not touch."""
    spans = []
    for t in terms:
        y1, y2 = sorted((t.y, stub_end(t, track_y[t.net])))
        spans.append((t.net, t.x, y1, y2, stub_width(t.net)))
    for i, a in enumerate(spans):
        for b in spans[i + 1:]:
            if a[0] != b[0] and abs(a[1] - b[1]) < (a[4] + b[4]) / 2 + 140 \
                    and a[2] < b[3] + 140 and b[2] < a[3] + 140:
                raise LayoutError(f"stubs of {a[0]} and {b[0]} meet at x {a[1]}")


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def assemble(root, out_path):
    ports, dev = read_devices(root)
    drawn = defaultdict(int)
    pmos, nmos = floorplan(dev)
    lefts = column_lefts(pmos, nmos)
    p_shapes, p_terms, p_box = draw_row(pmos, drawn, lefts)
    n_shapes, n_terms, n_box = draw_row(nmos, drawn, lefts)
    for key, d in dev.items():
        if drawn[key] != d["nf"]:
            raise LayoutError(f"x{key}: {drawn[key]} fingers drawn, netlist has {d['nf']}")
    # PMOS row upside down with its top at y = 0, channel under it
    flipped = [Terminal(t.net, t.x, p_box[1] - t.y, "down", t.kind) for t in p_terms]
    nets = track_order(flipped + n_terms)
    chan_top = -(p_box[3] - p_box[1])
    track_y, height = track_ys(nets, chan_top)
    final = Shapes()
    terms = flip_into(final, p_shapes, p_terms, p_box[1])
    nmos_top = chan_top - height
    terms += shift_into(final, n_shapes, n_terms, nmos_top - n_box[3])
    check_stubs(terms, track_y)

    # tracks, stubs and vias
    for net in nets:
        xs = [t.x for t in terms if t.net == net]
        w, y = track_width(net), track_y[net]
        final.box("met2", min(xs) - 250, y - w / 2, max(xs) + 250, y + w / 2)
    vias = defaultdict(list)
    for t in terms:
        y = track_y[t.net]
        w = stub_width(t.net)
        final.box("met1", t.x - w / 2, t.y, t.x + w / 2, stub_end(t, y))
        # a PMOS and an NMOS stub of one net closer than met1.2 join at the track
        for other in terms:
            if other.net == t.net and other.side != t.side and 0 < abs(other.x - t.x) < w + 140:
                end = abs(stub_end(t, y) - y)
                final.box("met1", min(t.x, other.x) - w / 2, y - end, max(t.x, other.x) + w / 2,
                          y + end)
        # stubs of one net closer than via.2 share the vias they overlap on
        if any(0 < abs(t.x - x) < 320 for x in vias[t.net]):
            continue
        vias[t.net].append(t.x)
        if t.net in OUTPUTS:
            final.square("via", t.x, y - WIDE_VIA_DY, 150)
            final.square("via", t.x, y + WIDE_VIA_DY, 150)
        else:
            final.square("via", t.x, y, 150)

    # pins at the middle of each track
    for net in ports:
        if net not in track_y:
            raise LayoutError(f"port {net} reaches no track")
        xs = sorted(t.x for t in terms if t.net == net)
        x, y, w = xs[len(xs) // 2], track_y[net], track_width(net)
        final.box("met2_pin", x - PIN_W / 2, y - w / 2, x + PIN_W / 2, y + w / 2)
        final.labels.append(("met2_label", net, x, y))

    # n-well round the PMOS row, p-tap ring round the NMOS row
    p_placed = (p_box[0], p_box[1] - p_box[3], p_box[2], 0)
    well = (p_placed[0] - WELL_MARGIN, p_placed[1] - WELL_MARGIN,
            p_placed[2] + WELL_MARGIN, p_placed[3] + WELL_MARGIN)
    dy = nmos_top - n_box[3]
    tap_ring(final, (n_box[0], n_box[1] + dy, n_box[2], n_box[3] + dy))
    regions = {"dnwell": [], "pockets": [], "own_nwell": [("vdd", well)]}
    write_gds(final, regions, out_path, top_name=TOP)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    return script_main("clkgen.py", assemble, OUT, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
