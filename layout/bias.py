# ==============================================================================
# bias.py  Drawn bias cell from its netlist
# ==============================================================================
"""Draw the bias cell (cells/bias.spice) with klayout.db.

Device sizes and nets are read from cells/bias.spice at run time, with the
device, contact, well, tap and resistor helpers of layout/amplifier.py. Only
the placement and the wiring are written here.

The PMOS row stands on top, drawn upside down so that its terminals face the
bus channel below it. Under the bus, the lvt replicas stand each in its own
isolated p-well, in the deep n-well that also holds the PMOS row, whose
n-taps tie the well ring to vdd. Two NMOS rows follow on the substrate in a
p-tap ring. The res_high_po strips stand right of the replicas and NMOS
rows, their top heads on the bus. Each terminal takes a met1 stub to one
met2 track of its net in the channel next to its row, and met1 trunks
beside the rows join a net's tracks.

    $PYTHON_EXE layout/bias.py [--out build/gds/bias.gds]
"""

import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from amplifier import (CHANNEL_MARGIN, DNWELL_MARGIN, ISLAND_GAP, POCKET_GAP, POCKET_MARGIN,  # noqa: E402
                       STUB_W, TRACK_PITCH, TRACK_W, TRUNK_MARGIN, TRUNK_PITCH, Island,
                       LayoutError, Shapes, Terminal, draw_resistors, inline, snap, stacked,
                       tap_ring, read_leaf, script_main, write_gds)


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

TOP         = "bias"
CELL_FILE   = "cells/bias.spice"
OUT         = "build/gds/bias.gds"

# Rules and margins in nm
TRACK_SPACE = TRACK_PITCH - TRACK_W
WELL_GAP    = 3500      # replica wells to the p-tap ring, n-well 0.4 out and p-tap 0.13 beyond
RES_GAP     = 2500      # last right trunk to the resistor array
RES_TOP     = 600       # resistor array below the bus
PIN_W       = 300

# Resistor strips left to right, dummies added at both ends
RESISTORS   = [["r2"], ["r3"], ["r4"], ["r5"]]

FLIP_SIDE   = {"up": "down", "down": "up", "up_res": "down_res", "down_res": "up_res"}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def read_devices(root):
    """Ports and devices of the bias cell, keyed by name less its x."""
    ports, devices = read_leaf(root, CELL_FILE, TOP)
    return ports, devices


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# A row is drawn once with its diff tops at y = 0 and then placed, upside
# down where flip is set, which turns its stubs down.

class Row:
    """Islands left to right with their region, one gap between each.

    Islands from index split on start at the x that draw is given, so that
    the row leaves room for the trunks under it.
    """

    def __init__(self, name, islands, flip=False, align="left", gap=ISLAND_GAP, split=None):
        self.name, self.islands, self.flip, self.align, self.gap = name, islands, flip, align, gap
        self.split = split

    def draw(self, drawn, split_x=0):
        self.shapes = Shapes()
        self.local = []
        x = 0
        for index, isl in enumerate(self.islands):
            if index == self.split:
                self.split_left = x - self.gap
                x = max(x, split_x)
            self.local += isl.draw(self.shapes, snap(x + isl.tap_left + 125), 0, drawn)
            x += isl.extent + self.gap
        boxes = [isl.bbox for isl in self.islands]
        self.box = (min(b[0] for b in boxes), min(b[1] for b in boxes),
                    max(b[2] for b in boxes), max(b[3] for b in boxes))
        self.terms = [moved(t, 0, 0, self.flip) for t in self.local]

    def width(self):
        """Width of the islands left of the split."""
        return (self.split_left if self.split is not None else self.box[2]) - self.box[0]

    def height(self):
        return self.box[3] - self.box[1]

    def place(self, final, dx, top):
        """Copy into final with the row's top edge at top."""
        dy = top + self.box[1] if self.flip else top - self.box[3]
        self.terms = [moved(t, dx, dy, self.flip) for t in self.local]
        copy_shapes(final, self.shapes, dx, dy, self.flip)
        for isl in self.islands:
            isl.placed = moved_box(isl.bbox, dx, dy, self.flip)
        self.placed = moved_box(self.box, dx, dy, self.flip)


def moved_box(box, dx, dy, flip):
    x1, y1, x2, y2 = box
    if flip:
        y1, y2 = -y2, -y1
    return (x1 + dx, y1 + dy, x2 + dx, y2 + dy)


def moved(term, dx, dy, flip):
    side = FLIP_SIDE[term.side] if flip else term.side
    return Terminal(term.net, term.x + dx, (-term.y if flip else term.y) + dy, side, term.kind)


def copy_shapes(final, source, dx, dy, flip=False):
    for layer, boxes in source.boxes.items():
        for box in boxes:
            final.box(layer, *moved_box(box, dx, dy, flip))


def island(dev, fingers, body, region):
    isl = Island(fingers, dev, body)
    isl.region = region
    return isl


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Mirror fingers stand side by side in one direction. The vbp mirror sits at
# the right of the PMOS row over vt's resistor, the replicas under it, the
# vcn1 and vcn2 clamps at the right of the upper NMOS row, so that vt, vcn1
# and vcn2 stay short.

def floorplan(dev):
    """The rows from the top."""
    stack = []
    for _ in range(4):
        stack += stacked("m13", "m14")
    mirror_b = [("m10", "ds"), ("m3", "sd"), ("m3", "ds")]
    mirror_a = [("m4", "ds"), ("m3", "sd"), ("m3", "ds"), ("m5", "sd")]
    # the vbp mirror and its clamps over the resistors, right of the trunks
    pmos = Row("pmos", [island(dev, stack, "vdd", "nwell"),
                        island(dev, inline("b7", 2, "sd"), "vdd", "nwell"),
                        island(dev, inline("b1", 2, "sd"), "vdd", "nwell"),
                        island(dev, [("b2", "sd")], "vdd", "nwell"),
                        island(dev, [("m11", "ds")], "vdd", "nwell"),
                        island(dev, [("p1", "ds"), ("p2", "sd")], "vdd", "nwell"),
                        island(dev, mirror_b, "vdd", "nwell"),
                        island(dev, mirror_a, "vdd", "nwell")], flip=True, split=5)
    # replicas, each lvt in its own pocket on its source
    replicas = Row("replicas", [island(dev, [("m7", "ds")], "ta", "pocket"),
                                island(dev, [("m9", "sd")], "tb", "pocket"),
                                island(dev, [("m17", "sd")], "rc", "pocket"),
                                island(dev, [("m6", "sd")], "vcn2_source", "pocket")],
                   align="right", gap=POCKET_GAP)
    vbn_mirror = [("m1", "ds")]
    for _ in range(2):
        vbn_mirror += [("m2", "sd"), ("m2", "ds"), ("m12", "sd"), ("m12", "ds")]
    nmos_upper = Row("nmos_upper", [island(dev, [("s1", "sd")], "vss", "substrate"),
                                    island(dev, vbn_mirror, "vss", "substrate"),
                                    island(dev, [("m8", "ds")], "vss", "substrate"),
                                    island(dev, [("s2", "sd")], "vss", "substrate"),
                                    island(dev, [("n1", "ds"), ("n2", "sd")], "vss", "substrate"),
                                    island(dev, [("n3", "ds"), ("n4", "sd")], "vss", "substrate")])
    nmos_lower = Row("nmos_lower", [island(dev, [("b5", "ds"), ("b6", "sd")], "vss", "substrate"),
                                    island(dev, inline("b3", 2, "sd"), "vss", "substrate"),
                                    island(dev, inline("b4", 2, "sd"), "vss", "substrate"),
                                    island(dev, inline("m16", 10, "sd"), "vss", "substrate")])
    return [pmos, replicas, nmos_upper, nmos_lower]


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
# Channel k lies below row k-1 and above row k. Nets reached only from above
# take the top tracks, nets reached only from below the bottom ones, so that
# stubs seldom cross.

def channel_nets(terms):
    down = {t.net for t in terms if t.side.startswith("down")}
    up = {t.net for t in terms if t.side.startswith("up")}
    return sorted(down - up) + shared_order(terms, down & up) + sorted(up - down)


def shared_order(terms, shared):
    """Nets reached from both sides, each below any whose down stubs its up stubs meet."""
    below = defaultdict(set)
    for a in terms:
        for b in terms:
            if a.net in shared and b.net in shared and a.net != b.net and \
                    a.side.startswith("up") and b.side.startswith("down") and \
                    abs(a.x - b.x) < STUB_W + 140:
                below[a.net].add(b.net)
    order, left = [], sorted(shared)
    while left:
        ready = [n for n in left if not (below[n] & set(left)) - {n}]
        if not ready:
            raise LayoutError(f"no track order for {left}")
        order.append(ready[0])
        left.remove(ready[0])
    return order


def channel_height(nets, least=0):
    if not nets:
        return least
    return max(least, 2 * CHANNEL_MARGIN + len(nets) * TRACK_W + (len(nets) - 1) * TRACK_SPACE)


def track_ys(nets, top):
    return {net: snap(top - CHANNEL_MARGIN - TRACK_W / 2 - k * TRACK_PITCH)
            for k, net in enumerate(nets)}


def check_stubs(channel, terms, track_y):
    """met1 stubs of different nets in one channel must not touch."""
    spans = []
    for t in terms:
        ty = track_y[t.net]
        y1, y2 = sorted((t.y, ty + (160 if t.side.startswith("up") else -160)))
        spans.append((t.net, t.x, y1, y2, t.side[:2]))
    for i, a in enumerate(spans):
        for b in spans[i + 1:]:
            near = abs(a[1] - b[1]) < STUB_W + 140 and a[2] < b[3] + 140 and b[2] < a[3] + 140
            if near and (a[0] != b[0] or a[4] == b[4]):
                raise LayoutError(f"channel {channel}: stubs of {a[0]} and {b[0]} meet at x {a[1]}")


def draw_channel(final, terms, nets, track_y, trunk_x):
    """Tracks of one channel with their stubs and vias."""
    for net in nets:
        xs = [t.x for t in terms if t.net == net] + trunk_x.get(net, [])
        y = track_y[net]
        final.box("met2", min(xs) - 250, y - TRACK_W / 2, max(xs) + 250, y + TRACK_W / 2)
    vias = defaultdict(list)
    for t in terms:
        y = track_y[t.net]
        y1, y2 = (t.y, y + 160) if t.side.startswith("up") else (y - 160, t.y)
        final.box("met1", t.x - STUB_W / 2, y1, t.x + STUB_W / 2, y2)
        for x in vias[t.net]:
            # an up and a down stub of one net closer than met1.2 join at the track
            if abs(t.x - x) < STUB_W + 140:
                final.box("met1", min(x, t.x) - STUB_W / 2, y - 160, max(x, t.x) + STUB_W / 2,
                          y + 160)
        # stubs of one net closer than via.2 share the via they overlap on
        if all(abs(t.x - x) >= 320 for x in vias[t.net]):
            final.square("via", t.x, y, 150)
        vias[t.net].append(t.x)


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------
# Channels from the top: the bus under the PMOS row, the well gap over the
# upper NMOS row, the NMOS channel, the bottom channel under the resistors.
# A row's up terminals face the channel above it, its down ones the one below.

CHANNELS = ["bus", "well", "nmos", "bottom"]


def channel_terms(rows, res_terms):
    """Terminals by channel, rows in order from the top."""
    chans = [[] for _ in CHANNELS]
    for index, row in enumerate(rows):
        for t in row.terms:
            k = index - 1 if t.side.startswith("up") else index
            if not 0 <= k < len(CHANNELS):
                raise LayoutError(f"{row.name}: terminal of {t.net} faces no channel")
            chans[k].append(t)
    for t in res_terms:
        chans[0 if t.side == "up_res" else len(CHANNELS) - 1].append(t)
    return chans


class Plan:
    """Rows, resistors, channels and trunks for one resistor position."""

    def __init__(self, dev, right_x):
        self.drawn = defaultdict(int)
        self.rows = floorplan(dev)
        for row in self.rows:
            row.draw(self.drawn, right_x)
        self.res_shapes = Shapes()
        self.res_local, self.res_box = draw_resistors(self.res_shapes, dev, RESISTORS, 0)
        pmos = self.rows[0]
        # lower rows left aligned, the replicas right aligned to them
        self.column = max(r.width() for r in self.rows)
        self.dx = {r.name: (self.column - r.width() if r.align == "right" else 0) - r.box[0]
                   for r in self.rows}
        for row in self.rows:
            row.terms = [moved(t, self.dx[row.name], 0, False) for t in row.terms]
        self.res_x = right_x - self.res_box[0]
        chans = channel_terms(self.rows, [moved(t, self.res_x, 0, False) for t in self.res_local])
        self.nets = [channel_nets(ts) for ts in chans]
        self.where = defaultdict(list)
        for k, ns in enumerate(self.nets):
            for net in ns:
                self.where[net].append(k)
        # trunks beside the lower rows, supplies on both sides
        trunk_nets = sorted((n for n, ks in self.where.items() if len(ks) > 1),
                            key=lambda n: (min(self.where[n]), -max(self.where[n]), n))
        xs_of = defaultdict(list)
        for ts in chans:
            for t in ts:
                xs_of[t.net].append(t.x)
        slots = {"L": 0, "R": 0}
        self.trunk_x = defaultdict(list)
        for net in trunk_nets:
            mean = sum(xs_of[net]) / len(xs_of[net])
            sides = ("L", "R") if net in ("vdd", "vss") else \
                ("L",) if mean < self.column / 2 else ("R",)
            for side in sides:
                offset = TRUNK_MARGIN + slots[side] * TRUNK_PITCH
                self.trunk_x[net].append(-offset if side == "L" else self.column + offset)
                slots[side] += 1
        self.right_x = self.column + TRUNK_MARGIN + max(0, slots["R"] - 1) * TRUNK_PITCH + RES_GAP
        if pmos.split_left + self.dx["pmos"] > self.column:
            raise LayoutError("PMOS row wider than the lower rows")


def assemble(root, out_path):
    ports, dev = read_devices(root)
    # first plan finds the trunks, the second places the resistors beyond them
    plan = Plan(dev, 1000000)
    plan = Plan(dev, plan.right_x)
    if plan.right_x != Plan(dev, plan.right_x).right_x:
        raise LayoutError("trunks change with the resistor position")
    for key, d in dev.items():
        if d["kind"].startswith(("nfet", "pfet")) and plan.drawn[key] != d["nf"]:
            raise LayoutError(f"x{key}: {plan.drawn[key]} fingers drawn, netlist has {d['nf']}")
    placed = {key for group in RESISTORS for key in group}
    for key, d in dev.items():
        if d["kind"] == "res" and key not in placed:
            raise LayoutError(f"x{key}: not placed")
    rows, nets = plan.rows, plan.nets
    pmos, replicas, nmos_upper, nmos_lower = rows

    # vertical placement, top down
    tops = {"pmos": 0}
    chan_top = [-pmos.height()]
    tops["replicas"] = chan_top[0] - channel_height(nets[0])
    chan_top.append(tops["replicas"] - replicas.height())
    tops["nmos_upper"] = chan_top[1] - channel_height(nets[1], WELL_GAP)
    chan_top.append(tops["nmos_upper"] - nmos_upper.height())
    tops["nmos_lower"] = chan_top[2] - channel_height(nets[2])
    res_dy = tops["replicas"] - RES_TOP - plan.res_box[3]
    chan_top.append(min(tops["nmos_lower"] - nmos_lower.height(), res_dy + plan.res_box[1]))

    # rows and resistors in place
    final = Shapes()
    for row in rows:
        row.place(final, plan.dx[row.name], tops[row.name])
    copy_shapes(final, plan.res_shapes, plan.res_x, res_dy)
    chans = channel_terms(rows, [moved(t, plan.res_x, res_dy, False) for t in plan.res_local])

    # tracks, stubs, vias and trunks
    track_y = []
    for k, ts in enumerate(chans):
        ty = track_ys(nets[k], chan_top[k])
        track_y.append(ty)
        check_stubs(CHANNELS[k], ts, ty)
        draw_channel(final, ts, nets[k], ty, plan.trunk_x)
    for net, xs in plan.trunk_x.items():
        ys = [track_y[k][net] for k in plan.where[net]]
        for x in xs:
            final.box("met1", x - STUB_W / 2, min(ys) - 160, x + STUB_W / 2, max(ys) + 160)
            for y in ys:
                final.square("via", x, y, 150)

    # pins on each port's first track
    for net in ports:
        if net not in plan.where:
            raise LayoutError(f"port {net} reaches no track")
        k = plan.where[net][0]
        xs = sorted(t.x for t in chans[k] if t.net == net)
        x = xs[len(xs) // 2]
        y = track_y[k][net]
        final.box("met2_pin", x - PIN_W / 2, y - TRACK_W / 2, x + PIN_W / 2, y + TRACK_W / 2)
        final.labels.append(("met2_label", net, x, y))

    # wells: one deep n-well under the PMOS row and the replicas, a pocket
    # a replica, the p-tap ring round the NMOS rows
    upper = grown(pmos.placed, DNWELL_MARGIN)
    lower = grown(replicas.placed, DNWELL_MARGIN)
    lower = (lower[0], lower[1], lower[2], upper[1])
    pockets = [(isl.body, grown(isl.placed, POCKET_MARGIN)) for isl in replicas.islands]
    inner = (min(nmos_upper.placed[0], nmos_lower.placed[0]), nmos_lower.placed[1],
             max(nmos_upper.placed[2], nmos_lower.placed[2]), nmos_upper.placed[3])
    tap_ring(final, inner)
    regions = {"dnwell": [upper, lower], "pockets": pockets, "own_nwell": []}
    write_gds(final, regions, out_path, top_name=TOP)
    return final


def grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    return script_main("bias.py", assemble, OUT, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
