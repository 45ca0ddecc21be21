# ==============================================================================
# sampler.py  Drawn flip-around sampling network
# ==============================================================================
"""Draw the sampler (cells/sampler.spice) with klayout.db.

Device sizes and nets are read from cells/sampler.spice at run time, with
the device, contact, well, tap and MIM helpers of layout/amplifier.py. The
two halves are mirrored about x = 0, p side left. From the top: the two
sampling capacitors, channel 0, the summing-node and flip-around switches
(row 1), the init PMOS and output-short PMOS (row 2, drawn upside down so
that it shares channel 1 with the row below), channel 1, and the init NMOS
and output-short NMOS (row 3). Rows 1 and 2 stand over one deep n-well;
the flip-around PMOS stand in n-wells on their plates beside it. outp, outn
and vcm run between the channels on met1 trunks at the sides. A p-tap ring
to vss closes the cell.

    $PYTHON_EXE layout/sampler.py [--out build/gds/sampler.gds]
"""

import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from amplifier import (CHANNEL_MARGIN, DNWELL_MARGIN, ENDCAP, LICON, POCKET_GAP,  # noqa: E402
                       POCKET_MARGIN, RING_GAP, RING_W, STUB_W, TAP_Y, TRACK_PITCH, TRACK_W,
                       TRUNK_MARGIN, TRUNK_PITCH, Island, LayoutError, Shapes, draw_mims,
                       inline, mirrored, snap, tap_ring, read_leaf, mim_tab, script_main,
                       write_gds)


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

TOP       = "sampler"
CELL_FILE = "cells/sampler.spice"
OUT       = "build/gds/sampler.gds"

# p-side device and its n-side partner
PAIRS = {"csp": "csn", "n2p": "n2n", "n2pb": "n2nb", "n3p": "n3n", "p3p": "p3n",
         "n5p": "n5n", "n5pb": "n5nb", "n5pc": "n5nc", "n5pd": "n5nd",
         "p5p": "p5n", "p5pb": "p5nb", "p5pc": "p5nc", "p5pd": "p5nd"}
PARTNER = {**PAIRS, **{b: a for a, b in PAIRS.items()}}
NET_PARTNER = {"sump": "sumn", "bpp": "bpn", "outp": "outn"}
NET_PARTNER.update({b: a for a, b in list(NET_PARTNER.items())})

# devices of the left half by row, mirrored on the right
CAPS     = ["csp", "csn"]
FLIP_P   = ["p3p"]                          # row 1, outside the deep n-well
FLIP_N   = ["n3p"]                          # row 1, pocket on the plate
SUMMING  = ["n2p", "n2pb"]                  # row 1, pocket on vcm, next to the axis
INIT_P   = ["p5p", "p5pb", "p5pc", "p5pd"]  # row 2
INIT_N   = ["n5p", "n5pb", "n5pc", "n5pd"]  # row 3
SHORT_P  = "p4"                             # row 2, output short on the axis
SHORT_N  = "n4"                             # row 3, the same

# channel tracks, top first; nets whose terminals lie apart share a track.
# The flip-around switches and the summing-node switches stand apart, so
# plates and summing nodes share the track above vcm, and their stubs cross
# no phase line
CHANNEL0 = [("p2_b",), ("p2",), ("outp", "p1e", "outn"), ("bpp", "sump", "sumn", "bpn"),
            ("vcm",)]
CHANNEL1 = [("vdd",), ("init_b",), ("p1_b",), ("outn",), ("outp",), ("vcm",), ("init",),
            ("p1",), ("vss",)]
TRUNKS   = ["outp", "vcm"]  # left side, mirrored on the right

# Rules in nm
DNWELL_NWELL = 4500              # nwell.7, deep n-well to an n-well of another net
PLATE_WELL   = 100               # plate n-well beyond its island, 225 beyond diff and tap
ROW_GAP      = 1000              # row 2 below the row 1 pockets, p+ diff 0.18 in n-well
ISLAND_GAP   = 800               # islands of one well side by side
MIM_CLEAR    = 1800              # top plate pads 1.2 um off the bottom plates
PIN_W        = 300
ISLAND_TOP   = TAP_Y[1] + 125    # outline above diff top, tap implant
ISLAND_FOOT  = ENDCAP + 210      # outline below diff bottom, one gate bar and no dummy
SPARE_X      = 3000              # the unused p1e_b pin, right of the axis


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def read_devices(root):
    """Ports and devices of the sampler, keyed by name less its x."""
    ports, devices = read_leaf(root, CELL_FILE, TOP)
    for a, b in PAIRS.items():
        for key in (a, b):
            if key not in devices:
                raise LayoutError(f"{TOP}: no device x{key}")
        da, db = devices[a], devices[b]
        for term in ("d", "g", "s", "b", "top", "bot"):
            if term in da and NET_PARTNER.get(da[term], da[term]) != db[term]:
                raise LayoutError(f"x{b}: {term} on {db[term]} does not mirror x{a}")
    return ports, devices


def chain(keys, dev):
    """Fingers of devices in turn, each oriented to continue the last strip."""
    fingers, last = [], None
    for key in keys:
        d = dev[key]
        start = "ds" if last is not None and last == d["d"] else "sd"
        fingers += inline(key, d["nf"], start)
        finger = fingers[-1]
        last = d["s"] if finger[1] == "ds" else d["d"]
    return fingers


def body_of(keys, dev):
    bodies = {dev[k]["b"] for k in keys}
    if len(bodies) != 1:
        raise LayoutError(f"{keys}: bodies differ {sorted(bodies)}")
    return bodies.pop()


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def island_x0(island, right):
    """Diff left edge that puts an island's outline right edge at right."""
    return snap(right - 125 - island.tap_right - island.width)


def draw_pair(shapes, left, right, x0, yt, drawn, flip_y=None):
    """A left island at x0 and its mirror about x = 0."""
    terms = draw(shapes, left, x0, yt, drawn, flip_y)
    terms += draw(shapes, right, -(x0 + left.width), yt, drawn, flip_y)
    return terms


def draw(shapes, island, x0, yt, drawn, flip_y=None):
    """Draw an island, upside down about flip_y when given."""
    if flip_y is None:
        return island.draw(shapes, x0, yt, drawn)
    scratch = Shapes()
    terms = island.draw(scratch, x0, 0, drawn)
    for layer, boxes in scratch.boxes.items():
        for x1, y1, x2, y2 in boxes:
            shapes.box(layer, x1, flip_y - y2, x2, flip_y - y1)
    for term in terms:
        term.y = snap(flip_y - term.y)
        term.side = "down"
    x1, y1, x2, y2 = island.bbox
    island.bbox = (x1, flip_y - y2, x2, flip_y - y1)
    return terms


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

def channel_tracks(order, top):
    """Track centre of each net, the first track top - CHANNEL_MARGIN."""
    track_y = {}
    for index, nets in enumerate(order):
        for net in nets:
            if net in track_y:
                raise LayoutError(f"{net}: two tracks in one channel")
            track_y[net] = snap(top - CHANNEL_MARGIN - TRACK_W / 2 - index * TRACK_PITCH)
    bottom = top - 2 * CHANNEL_MARGIN - TRACK_W - (len(order) - 1) * TRACK_PITCH
    return track_y, bottom


def wire_channel(shapes, name, terms, track_y, extra_x):
    """Stubs to tracks, tracks over their stubs and trunks; x spans by net."""
    spans = defaultdict(list)
    vias = defaultdict(list)
    stubs = []
    for t in terms:
        if t.net not in track_y:
            raise LayoutError(f"{name}: {t.net} has no track")
        ty = track_y[t.net]
        if t.side == "up":
            y1, y2 = t.y, ty + 160
        elif t.side == "down":
            y1, y2 = ty - 160, t.y
        else:
            raise LayoutError(f"{name}: terminal side {t.side}")
        shapes.box("met1", t.x - STUB_W / 2, y1, t.x + STUB_W / 2, y2)
        stubs.append((t.net, t.x, min(y1, y2), max(y1, y2)))
        if all(abs(t.x - x) >= 320 for x in vias[t.net]):
            shapes.square("via", t.x, ty, 150)
            vias[t.net].append(t.x)
        spans[t.net].append(t.x)
    for net, xs in extra_x.items():
        spans[net] += xs
    segments = []
    for net, xs in spans.items():
        ty = track_y[net]
        x1, x2 = min(xs) - 250, max(xs) + 250
        shapes.box("met2", x1, ty - TRACK_W / 2, x2, ty + TRACK_W / 2)
        segments.append((ty, x1, x2, net))
    # mirrored nets on one track must not meet, nor stubs of two nets
    segments.sort()
    for a, b in zip(segments, segments[1:]):
        if a[0] == b[0] and b[1] - a[2] < 140:
            raise LayoutError(f"{name}: tracks of {a[3]} and {b[3]} meet")
    for i, a in enumerate(stubs):
        for b in stubs[i + 1:]:
            if a[0] != b[0] and abs(a[1] - b[1]) < STUB_W + 140 \
                    and a[2] < b[3] + 140 and b[2] < a[3] + 140:
                raise LayoutError(f"{name}: stubs of {a[0]} and {b[0]} meet at x {a[1]}")
    return {net: (min(xs) - 250, max(xs) + 250) for net, xs in spans.items()}


def mim_tabs(shapes, terms, track_y):
    """Bottom plates down on met3, top plates on met4, to their tracks."""
    xs = defaultdict(list)
    for t in terms:
        ty = track_y[t.net]
        mim_tab(shapes, t, ty)
        xs[t.net].append(t.x)
    return xs


def pin(shapes, net, x, y):
    """Label and pin box on met2."""
    shapes.box("met2_pin", x - PIN_W / 2, y - TRACK_W / 2, x + PIN_W / 2, y + TRACK_W / 2)
    shapes.labels.append(("met2_label", net, x, y))


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def pair_islands(keys, dev, **options):
    """The left island of keys and its mirror, bodies from the netlist."""
    fingers = chain(keys, dev)
    body = body_of(keys, dev)
    left = Island(fingers, dev, body, **options)
    right = Island(mirrored(fingers, PARTNER), dev, NET_PARTNER.get(body, body), mirror=True,
                   **options)
    return left, right


def assemble(root, out_path):
    ports, dev = read_devices(root)
    shapes = Shapes()
    drawn = defaultdict(int)
    regions = {"dnwell": [], "pockets": [], "own_nwell": [], "net_nwell": []}

    # row 1, diff tops at y = 0: summing-node switches next to the axis,
    # flip-around NMOS beside them, both in pockets; the flip-around PMOS
    # outside the deep n-well in n-wells on their plates
    summing = pair_islands(SUMMING, dev)
    flip_n = pair_islands(FLIP_N, dev)
    flip_p = pair_islands(FLIP_P, dev)
    for isl in summing + flip_n:
        if not isl.kind.startswith("nfet") or isl.body == "vss":
            raise LayoutError(f"row 1 pocket holds an NMOS off vss, not {isl.kind} on {isl.body}")
    for isl in flip_p:
        if not isl.kind.startswith("pfet") or isl.body == "vdd":
            raise LayoutError(f"row 1 plate well holds a PMOS off vdd, not {isl.kind} on {isl.body}")
    terms0 = []
    right = -(POCKET_GAP / 2)
    x_sum = island_x0(summing[0], right)
    terms0 += draw_pair(shapes, *summing, x_sum, 0, drawn)
    right = summing[0].bbox[0] - POCKET_GAP
    x_flip = island_x0(flip_n[0], right)
    terms0 += draw_pair(shapes, *flip_n, x_flip, 0, drawn)
    pockets = []
    for isl in summing + flip_n:
        box = (isl.bbox[0] - POCKET_MARGIN, isl.bbox[1] - POCKET_MARGIN,
               isl.bbox[2] + POCKET_MARGIN, isl.bbox[3] + POCKET_MARGIN)
        pockets.append((isl.body, box))
    row1_bottom = min(isl.bbox[1] for isl in summing + flip_n)

    # row 2, upside down below the pockets, in the deep n-well's n-well: init
    # PMOS at each side and the output-short PMOS on the axis
    init_p = pair_islands(INIT_P, dev)
    short_p = Island(inline(SHORT_P, dev[SHORT_P]["nf"], "sd"), dev, dev[SHORT_P]["b"])
    for isl in init_p + (short_p,):
        if not isl.kind.startswith("pfet") or isl.body != "vdd":
            raise LayoutError(f"row 2 holds PMOS on vdd, not {isl.kind} on {isl.body}")
    wf2 = max(init_p[0].wf, short_p.wf)
    flip2 = snap(row1_bottom - ROW_GAP - POCKET_MARGIN - wf2 - ISLAND_FOOT)
    terms1 = draw(shapes, short_p, -short_p.width / 2, 0, drawn, flip2)
    right = short_p.bbox[0] - ISLAND_GAP
    terms1 += draw_pair(shapes, *init_p, island_x0(init_p[0], right), 0, drawn, flip2)
    row2 = init_p + (short_p,)
    row2_bottom = min(isl.bbox[1] for isl in row2)

    # one deep n-well over rows 1 and 2
    inner = [b for _, b in pockets] + [isl.bbox for isl in row2]
    dnwell = (min(b[0] for b in inner) - DNWELL_MARGIN, min(b[1] for b in inner) - DNWELL_MARGIN,
              max(b[2] for b in inner) + DNWELL_MARGIN, max(b[3] for b in inner) + DNWELL_MARGIN)
    regions["dnwell"].append(dnwell)
    regions["pockets"] += pockets

    # flip-around PMOS at nwell.7 from the deep n-well
    right = dnwell[0] - DNWELL_NWELL - PLATE_WELL
    terms0 += draw_pair(shapes, *flip_p, island_x0(flip_p[0], right), 0, drawn)
    for isl in flip_p:
        regions["net_nwell"].append((isl.body, (isl.bbox[0] - PLATE_WELL, isl.bbox[1] - PLATE_WELL,
                                                isl.bbox[2] + PLATE_WELL, isl.bbox[3] + PLATE_WELL)))
    row1 = summing + flip_n + flip_p
    row1_top = max(isl.bbox[3] for isl in row1)
    row_left = min(isl.bbox[0] for isl in row1) - PLATE_WELL

    # channel 1 below row 2, row 3 below it: init NMOS outside the init
    # PMOS, so that no stubs of two rows share an x; output-short NMOS on the
    # axis, its strips under the PMOS strips of the same net
    track1, bottom1 = channel_tracks(CHANNEL1, row2_bottom)
    init_n = pair_islands(INIT_N, dev)
    short_n = Island(inline(SHORT_N, dev[SHORT_N]["nf"], "ds"), dev, dev[SHORT_N]["b"])
    for isl in init_n + (short_n,):
        if not isl.kind.startswith("nfet") or isl.body != "vss":
            raise LayoutError(f"row 3 holds NMOS on vss, not {isl.kind} on {isl.body}")
    yt3 = snap(bottom1 - ISLAND_TOP)
    terms1 += draw(shapes, short_n, -short_n.width / 2, yt3, drawn)
    right = init_p[0].bbox[0] - ISLAND_GAP
    terms1 += draw_pair(shapes, *init_n, island_x0(init_n[0], right), yt3, drawn)

    # every finger drawn
    for key, d in dev.items():
        if d["kind"].startswith(("nfet", "pfet")) and drawn[key] != d["nf"]:
            raise LayoutError(f"x{key}: {drawn[key]} fingers drawn, netlist has {d['nf']}")

    # channel 0 and the capacitors above it
    track0, _ = channel_tracks(CHANNEL0, row1_top + CHANNEL_MARGIN + TRACK_W
                               + (len(CHANNEL0) - 1) * TRACK_PITCH + CHANNEL_MARGIN)
    mim_bottom = max(track0.values()) + TRACK_W / 2 + CHANNEL_MARGIN + MIM_CLEAR
    mim_shapes = Shapes()
    mim_terms, mim_box = draw_mims(mim_shapes, dev, CAPS, 0)
    for layer, boxes in mim_shapes.boxes.items():
        for x1, y1, x2, y2 in boxes:
            shapes.box(layer, x1, y1 + mim_bottom, x2, y2 + mim_bottom)
    for t in mim_terms:
        t.y += snap(mim_bottom)
    tab_x = mim_tabs(shapes, mim_terms, track0)

    # trunks at the sides, outside every row and capacitor
    edge = min(row_left, mim_box[0]) - TRUNK_MARGIN
    extra0, extra1 = defaultdict(list), defaultdict(list)
    for net, xs in tab_x.items():
        extra0[net] += xs
    for index, net in enumerate(TRUNKS):
        x = snap(edge - index * TRUNK_PITCH)
        for side_net, side_x in ((net, x), (NET_PARTNER.get(net, net), -x)):
            extra0[side_net].append(side_x)
            extra1[side_net].append(side_x)
            y1, y2 = track1[side_net], track0[side_net]
            shapes.box("met1", side_x - STUB_W / 2, y1 - 160, side_x + STUB_W / 2, y2 + 160)
            shapes.square("via", side_x, y1, 150)
            shapes.square("via", side_x, y2, 150)
    outer = snap(edge - (len(TRUNKS) - 1) * TRUNK_PITCH - STUB_W / 2 - CHANNEL_MARGIN)

    # substrate ring round everything, to vss on channel 1's track
    row3_bottom = min(isl.bbox[1] for isl in init_n + (short_n,))
    cell = (outer, row3_bottom, -outer, mim_box[3] + mim_bottom)
    tap_ring(shapes, cell)
    ring_x = cell[0] - RING_GAP - RING_W / 2
    vss_y = track1["vss"]
    shapes.square("mcon", ring_x, vss_y, LICON)
    shapes.box("met1", ring_x - STUB_W / 2, vss_y - 160, ring_x + STUB_W / 2, vss_y + 160)
    shapes.square("via", ring_x, vss_y, 150)
    extra1["vss"].append(ring_x)

    span0 = wire_channel(shapes, "channel 0", terms0, track0, extra0)
    span1 = wire_channel(shapes, "channel 1", terms1, track1, extra1)

    # pins: plates and outputs at their outer ends, beside the flip-around
    # switches; summing nodes at the top-plate tabs; the rest on the axis
    pins = {}
    for net in ("bpp", "outp"):
        pins[net] = (span0[net][0] + 250, track0[net])
        pins[NET_PARTNER[net]] = (span0[NET_PARTNER[net]][1] - 250, track0[NET_PARTNER[net]])
    for net in ("sump", "sumn"):
        pins[net] = (tab_x[net][0], track0[net])
    for net in ("p1e", "p2", "p2_b", "vcm"):
        pins[net] = (0, track0[net])
    for net in ("vdd", "init_b", "p1_b", "init", "vss"):
        pins[net] = (sum(span1[net]) / 2, track1[net])
    pins["p1"] = (sum(span1["p1"]) / 2, track1["p1"])
    spare = snap(SPARE_X)
    for net in ports:
        if net in pins:
            continue
        # a port with no device: a met2 box of its own on the p1 track
        y = track1["p1"]
        if spare - 300 < span1["p1"][1] + 300:
            raise LayoutError(f"port {net}: no room for its pin")
        shapes.box("met2", spare - 300, y - TRACK_W / 2, spare + 300, y + TRACK_W / 2)
        pins[net] = (spare, y)
        spare += 1500
    for net in ports:
        pin(shapes, net, *pins[net])

    write_gds(shapes, regions, out_path, top_name=TOP)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    return script_main("sampler.py", assemble, OUT, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
