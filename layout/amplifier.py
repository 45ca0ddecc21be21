# ==============================================================================
# amplifier.py  Drawn amplifier core from the cell netlists
# ==============================================================================
"""Draw the amplifier core (ota, trimres and cmfb, flattened) with klayout.db.

Device sizes and nets are read from cells/amplifier.spice, cells/ota.spice,
cells/trimres.spice and cells/cmfb.spice at run time. Only the placement
order is written here. The script holds the few device shapes this cell
needs and wires them on fixed channels: met1 stubs up (or down) from each
device terminal, one met2 track a net in the channel above (or below), a
track shared by a mirrored pair that stays in one channel, met1 trunks at
the sides between channels. Every net that a pattern cannot draw is an
error.

    $PYTHON_EXE layout/amplifier.py [--out build/gds/amplifier.gds]
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as kdb


class LayoutError(Exception):
    """A netlist or placement that the drawing cannot serve."""


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

TOP        = "amplifier"
CELL_FILES = {"amplifier": "cells/amplifier.spice",
              "ota":       "cells/ota.spice",
              "trimres":   "cells/trimres.spice",
              "cmfb":      "cells/cmfb.spice"}
OUT        = "build/gds/amplifier.gds"

# GDS layers, Magic's sky130A output
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44),
    "poly":   (66, 20), "licon": (66, 44), "li":    (67, 20), "mcon":  (67, 44),
    "met1":   (68, 20), "via":   (68, 44), "met2":  (69, 20), "via2":  (69, 44),
    "met3":   (70, 20), "via3":  (70, 44), "met4":  (71, 20), "capm":  (89, 44),
    "nsdm":   (93, 44), "psdm":  (94, 20), "npc":   (95, 20), "lvtn":  (125, 44),
    "rpm":    (86, 20), "polyres": (66, 13),
    "met2_pin": (69, 16), "met2_label": (69, 5),
}

# Rules in nm, from the kit's KLayout deck and Magic's full rules
GRID           = 5
SD             = 290            # source or drain strip, licon 170 with 60 each side
LICON          = 170
LICON_SP       = 170
MCON_PITCH     = 360
ENDCAP         = 130            # poly.8
PAD            = 330            # gate contact pad, licon.1 with 80 all round
TOP_BAR        = (340, 670)     # above diff top
DUMMY_PAD      = (-580, -250)   # below diff bottom
BOT_BAR        = (-1120, -790)  # below diff bottom, clear of dummy pads
NEAR_BAR       = (-670, -340)   # the same beside dummy pads, poly.2 from the top gates' ends
LONG_BAR       = 5000           # a one-bar island this wide gets a pad at each end
NEAR_BAR_L     = 170            # shortest gate that lets the bottom bar beside a dummy pad
TAP_Y          = (830, 1240)    # above diff top, licon.9 + psdm.5a from the bar pad
IMPLANT_SPLIT  = 705            # nsdm and psdm meet here, above diff top
PAD_X          = 400            # bar contact centre beyond the diff end
FAR_PAD_X      = 850            # the same, a bar's far pad beyond the other bar's pad
TAP_STUB_X     = 850            # tap contact centre beyond the diff end
TAP_X          = 1050           # tap end beyond the diff end
TAP_X_PAD      = 460            # the same, a pad and no tap stub on that side
TAP_X_STUB     = 490            # the same, the tap stub at the pad place, li round its mcon
TAP_X_NARROW   = 215            # the same, no pad and no tap stub on that side
COLUMN_X       = 20             # an island with no tap, beside a tap column, difftap.3
COLUMN_W       = 410            # tap column, licon.7 across it
ISLAND_GAP     = 800
STUB_W         = 260            # met1 stub, via1 with 55 each side
TRACK_W        = 300            # met2 track, via2 with 50 each side
TRACK_PITCH    = 560
TRACK_SPLIT    = 400            # mirrored tracks end this far from the axis
CHANNEL_MARGIN = 400
TRUNK_PITCH    = 560
TRUNK_MARGIN   = 1500
WELL_MARGIN    = 300            # own n-well beyond its devices
POCKET_MARGIN  = 10             # pocket beyond its taps' implant, p-tap 0.13 to n-well
POCKET_GAP     = 1000           # pockets side by side, n-well 0.84 between
SUBSTRATE_GAP  = 1800           # substrate island beside a pocket, 1.03 + 0.4 + 0.13 and margin
DNWELL_MARGIN  = 1100           # nwell.6, pocket 1.03 inside deep n-well
NWELL_OVER     = 400            # nwell.5a, ring beyond deep n-well
NET_PROPERTY   = 1              # GDS property of a deep n-well piece: its pocket's net
RING_GAP       = 700            # substrate tap ring beyond the rows
RING_W         = 410            # licon.7, 120 of tap round each contact

# res_high_po
RES_HEAD       = 2160
RES_LICON      = (190, 2000)
RES_SPACE      = 500
RES_RPM        = 200
RES_NPC        = 95
RES_WIDTH      = {"0p35": 350, "0p69": 690, "1p41": 1410, "2p85": 2850}

# cap_mim_m3_1
CAPM_M3        = 140
VIA3_PITCH     = 800
MIM_GAP        = 2000
MIM_TAB        = 400


def nm(value_um):
    """Micrometres to nm on the 5 nm grid."""
    return int(round(value_um * 1000 / GRID)) * GRID


def snap(value):
    """nm to the 5 nm grid."""
    return int(round(value / GRID)) * GRID


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def read_spice(path):
    """Subcircuits of one SPICE file: name -> (ports, instances)."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LayoutError(f"{path}: continuation with no line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subckts, current = {}, None
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            current = tokens[1]
            subckts[current] = (tokens[2:], [])
        elif head == ".ends":
            current = None
        elif head.startswith("x") and current:
            subckts[current][1].append(parse_instance(tokens, path))
        elif current:
            raise LayoutError(f"{path}: cannot draw line '{line}'")
    return subckts


def parse_instance(tokens, path):
    """One x line: name, nodes, model and parameters."""
    params = {}
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        else:
            positional.append(token)
    if "m" in params:
        raise LayoutError(f"{path}: {tokens[0]} has m=, draw repeated instances")
    return {"name": tokens[0].lower(), "nodes": positional[:-1],
            "model": positional[-1], "params": params}


def read_devices(root):
    """Flatten amplifier into devices keyed block.name, nets of amplifier."""
    subckts = {}
    for path in CELL_FILES.values():
        subckts.update(read_spice(Path(root) / path))
    ports, instances = subckts[TOP]
    devices = {}
    for inst in instances:
        block = inst["model"]
        if block not in subckts:
            raise LayoutError(f"{TOP}: {inst['name']} is no known subcircuit")
        block_ports, elements = subckts[block]
        if len(block_ports) != len(inst["nodes"]):
            raise LayoutError(f"{TOP}: {inst['name']} port count differs")
        mapping = dict(zip(block_ports, inst["nodes"]))
        for element in elements:
            nets = [mapping.get(n, f"{block}.{n}") for n in element["nodes"]]
            key = f"{block}.{element['name'][1:]}"
            devices[key] = make_device(key, element, nets)
    return ports, devices


def read_leaf(root, cell_file, top):
    """Ports and devices of a leaf subcircuit, each device keyed by its name less the x."""
    subckts = read_spice(Path(root) / cell_file)
    if top not in subckts:
        raise LayoutError(f"{cell_file}: no subcircuit {top}")
    ports, elements = subckts[top]
    devices = {}
    for element in elements:
        key = element["name"][1:]
        devices[key] = make_device(key, element, element["nodes"])
    return ports, devices


def make_device(key, element, nets):
    """Nets and sizes in nm of one element, by kind."""
    model = element["model"].replace("sky130_fd_pr__", "")
    params = element["params"]
    if model.startswith(("nfet", "pfet")):
        if len(nets) != 4:
            raise LayoutError(f"{key}: MOS needs four nets")
        nf = int(params.get("nf", "1"))
        return {"key": key, "kind": model, "d": nets[0], "g": nets[1],
                "s": nets[2], "b": nets[3], "nf": nf,
                "wf": nm(float(params["w"]) / nf), "l": nm(float(params["l"]))}
    if model.startswith("res_high_po_"):
        width = model.rsplit("_", 1)[1]
        if width not in RES_WIDTH:
            raise LayoutError(f"{key}: no strip for {model}")
        return {"key": key, "kind": "res", "a": nets[0], "z": nets[1],
                "b": nets[2], "w": RES_WIDTH[width], "l": nm(float(params["l"]))}
    if model == "cap_mim_m3_1":
        return {"key": key, "kind": "mim", "top": nets[0], "bot": nets[1],
                "w": nm(float(params["w"])), "l": nm(float(params["l"]))}
    raise LayoutError(f"{key}: no drawing for {model}")


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

class Shapes:
    """Boxes by layer, and labels."""

    def __init__(self):
        self.boxes = defaultdict(list)
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 - x1 <= 0 or y2 - y1 <= 0:
            raise LayoutError(f"empty box on {layer}")
        self.boxes[layer].append((x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Terminal:
    """A connection point that a met1 stub or a via2 carries to a track."""

    def __init__(self, net, x, y, side, kind="stub"):
        self.net, self.x, self.y, self.side, self.kind = net, snap(x), snap(y), side, kind


# ------------------------------------------------------------------------------
# MOS islands
# ------------------------------------------------------------------------------
# An island is one diffusion with its fingers in order. A finger is
# (device, "sd") with the source on its left or (device, "ds"); a dummy is
# ("dummy", rail). Gates of the first device net join the top bar, of a
# second one the bottom bar. Dummies sit at the ends, with their gate, source
# and drain on the rail, so LVS drops them. Strips of a net in down take
# their stub to the channel below, the rest to the channel above.

class Island:
    """One diffusion of fingers with its bars, contacts and well tap."""

    def __init__(self, fingers, devices, body, kind=None, mirror=False, down=(), both_ends=False,
                 tap=True):
        self.fingers, self.body, self.mirror, self.down = fingers, body, mirror, set(down)
        self.tap = tap
        real = [devices[f[0]] for f in fingers if f[0] != "dummy"]
        if not real:
            raise LayoutError("island with no device")
        self.kind = kind or real[0]["kind"]
        self.wf = real[0]["wf"]
        self.l = real[0]["l"]
        for dev in real:
            if (dev["wf"], dev["l"], dev["kind"]) != (self.wf, self.l, self.kind):
                raise LayoutError(f"{dev['key']}: finger size or kind differs in its island")
        self.strips, self.gates = [], []
        for index, (name, orient) in enumerate(fingers):
            if name == "dummy":
                left = right = gate = orient
                if 0 < index < len(fingers) - 1:
                    raise LayoutError("a dummy finger stands only at an island end")
                role = "dummy"
            else:
                dev = devices[name]
                left, right = (dev["s"], dev["d"]) if orient == "sd" else (dev["d"], dev["s"])
                gate = dev["g"]
                role = None
            if self.strips and self.strips[-1] != left:
                raise LayoutError(f"{name}: strip {self.strips[-1]} meets {left}")
            if not self.strips:
                self.strips.append(left)
            self.strips.append(right)
            self.gates.append([gate, role, name])
        bars = []
        for gate in self.gates:
            if gate[1] is None:
                if gate[0] not in bars:
                    bars.append(gate[0])
                if len(bars) > 2:
                    raise LayoutError(f"island with three gate nets {bars}")
                gate[1] = "top" if gate[0] == bars[0] else "bot"
        self.width = len(self.gates) * self.l + len(self.strips) * SD
        # with no bottom bar the tap contact takes the bottom bar's place
        self.two_bars = any(g[1] == "bot" for g in self.gates)
        # a body on an up strip takes its tap contacts under those stubs, so
        # the tap needs no stubs of its own and ends short where no pad is
        self.tap_by_strip = tap and body in self.strips and body not in self.down
        # a long single bar is contacted at both ends where the far end is
        # free; two bars only on request, each far pad beyond the other's
        self.both_ends = self.tap_by_strip and (both_ends if self.two_bars
                                                else self.width > LONG_BAR)
        if both_ends and not self.both_ends:
            raise LayoutError("bars contacted at both ends need the tap under the strips")
        # with two bars, the dummy on the top pad's side takes its pad below
        # and the other one above, so that the bottom bar can rise beside
        # the dummy pads; poly.2 needs the longer gate pitch for that
        self.near_bar = self.two_bars and self.l >= NEAR_BAR_L and not self.both_ends
        self.bot_bar = NEAR_BAR if self.near_bar else BOT_BAR
        if not tap:
            # no tap: the side away from the pads meets a tap column
            pad_sides = {"L", "R"} if self.two_bars else {"R" if mirror else "L"}
            self.tap_left = TAP_X_PAD if "L" in pad_sides else COLUMN_X
            self.tap_right = TAP_X_PAD if "R" in pad_sides else COLUMN_X
        elif self.two_bars and self.both_ends:
            self.tap_left = self.tap_right = TAP_X
        elif self.tap_by_strip:
            pad_sides = {"L", "R"} if self.two_bars or self.both_ends else {"R" if mirror else "L"}
            self.tap_left = TAP_X_PAD if "L" in pad_sides else TAP_X_NARROW
            self.tap_right = TAP_X_PAD if "R" in pad_sides else TAP_X_NARROW
        elif self.two_bars:
            self.tap_left = self.tap_right = TAP_X
        else:
            # the tap stub stands at the bottom bar's pad place
            stub_side = "L" if mirror else "R"
            self.tap_left = TAP_X_STUB if stub_side == "L" else TAP_X_PAD
            self.tap_right = TAP_X_STUB if stub_side == "R" else TAP_X_PAD
        self.extent = self.width + self.tap_left + self.tap_right + 250

    def draw(self, shapes, x0, yt, devices_drawn):
        """Draw with diff left edge at x0 and diff top at yt."""
        l, wf = self.l, self.wf
        yb = yt - wf
        xl, xr = x0, x0 + self.width
        pitch = l + SD
        terms = []
        pmos = self.kind.startswith("pfet")
        well_implant, tap_implant = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")
        shapes.box("diff", xl, yb, xr, yt)
        shapes.box(well_implant, xl - 125, yb - 125, xr + 125, yt + IMPLANT_SPLIT)
        if self.kind.endswith("lvt"):
            shapes.box("lvtn", xl - 180, yb - 180, xr + 180, yt + 180)
        # strips
        nlic = max(1, (wf - 120 - LICON) // (LICON + LICON_SP) + 1)
        span = (nlic - 1) * (LICON + LICON_SP) + LICON
        ylic0 = yb + (wf - span) / 2
        li_y1, li_y2 = ylic0 - 90, ylic0 + span + 90
        nmcon = max(1, int((li_y2 - li_y1 - LICON) // MCON_PITCH) + 1)
        mspan = (nmcon - 1) * MCON_PITCH + LICON
        ymcon0 = (li_y1 + li_y2) / 2 - mspan / 2
        strip_x = []
        for index, net in enumerate(self.strips):
            cx = xl + SD / 2 + index * pitch
            strip_x.append(cx)
            for k in range(nlic):
                y = ylic0 + k * (LICON + LICON_SP)
                shapes.box("licon", cx - 85, y, cx + 85, y + LICON)
            shapes.box("li", cx - 85, li_y1, cx + 85, li_y2)
            # contact a down strip (a supply end) once at its bottom: its li
            # carries the current, and its met1 stays off the strips beside it
            for k in range(1 if net in self.down else nmcon):
                y = ymcon0 + k * MCON_PITCH
                shapes.box("mcon", cx - 85, y, cx + 85, y + LICON)
            if net in self.down:
                terms.append(Terminal(net, cx, ymcon0 + LICON + 60, "down"))
            else:
                terms.append(Terminal(net, cx, ymcon0 - 60, "up"))
        # gates
        pads = {"top": xl - PAD_X, "bot": xr + PAD_X}
        if self.mirror:
            pads = {"top": xr + PAD_X, "bot": xl - PAD_X}
        ends = {"top": [pads["top"]], "bot": [pads["bot"]]}
        if self.both_ends and self.two_bars:
            step = FAR_PAD_X - PAD_X
            ends["top"].append(pads["bot"] + (step if pads["bot"] > pads["top"] else -step))
            ends["bot"].append(pads["top"] + (step if pads["top"] > pads["bot"] else -step))
        elif self.both_ends:
            ends["top"].append(pads["bot"])
        bar_x = {role: list(xs) for role, xs in ends.items()}
        bar_net = {}
        for index, (net, role, name) in enumerate(self.gates):
            gx = xl + SD + index * pitch
            y1, y2 = yb - ENDCAP, yt + ENDCAP
            if role == "top":
                y2 = yt + TOP_BAR[1]
            elif role == "bot":
                y1 = yb + self.bot_bar[0]
            else:
                end = "L" if index == 0 else "R"
                strip = strip_x[0 if index == 0 else -1]
                if self.near_bar and end != ("R" if self.mirror else "L"):
                    y2 = yt + TOP_BAR[1]
                    self.dummy_pad(shapes, gx + l / 2, yt, TOP_BAR, strip, li_y2)
                else:
                    y1 = yb + DUMMY_PAD[0]
                    self.dummy_pad(shapes, gx + l / 2, yb, DUMMY_PAD, strip, li_y1)
            if role in ("top", "bot"):
                bar_x[role] += [gx, gx + l]
                bar_net[role] = net
            shapes.box("poly", gx, y1, gx + l, y2)
            if name != "dummy":
                devices_drawn[name] += 1
        for role, (y1, y2) in (("top", TOP_BAR), ("bot", self.bot_bar)):
            if role not in bar_net:
                continue
            base = yt if role == "top" else yb
            xs = bar_x[role]
            shapes.box("poly", min(xs) - PAD / 2 if min(xs) in ends[role] else min(xs),
                       base + y1,
                       max(xs) + PAD / 2 if max(xs) in ends[role] else max(xs), base + y2)
            cy = base + (y1 + y2) / 2
            for x in ends[role]:
                terms.append(self.gate_contact(shapes, x, cy, bar_net[role]))
        # tap
        tx1, tx2 = xl - self.tap_left, xr + self.tap_right
        if self.tap:
            ty1, ty2 = yt + TAP_Y[0], yt + TAP_Y[1]
            shapes.box("tap", tx1, ty1, tx2, ty2)
            shapes.box(tap_implant, tx1 - 125, yt + IMPLANT_SPLIT, tx2 + 125, ty2 + 125)
            count = int((tx2 - tx1 - 240 - LICON) // (LICON + LICON_SP)) + 1
            start = (tx1 + tx2) / 2 - ((count - 1) * (LICON + LICON_SP) + LICON) / 2
            for k in range(count):
                x = start + k * (LICON + LICON_SP)
                shapes.box("licon", x, ty1 + 120, x + LICON, ty2 - 120)
            shapes.box("li", tx1, ty1 + 120, tx2, ty2 - 120)
            if self.tap_by_strip:
                for x, net in zip(strip_x, self.strips):
                    if net == self.body:
                        shapes.square("mcon", x, (ty1 + ty2) / 2, LICON)
            else:
                stubs = (xl - TAP_STUB_X, xr + TAP_STUB_X) if self.two_bars else (pads["bot"],)
                for x in stubs:
                    shapes.square("mcon", x, (ty1 + ty2) / 2, LICON)
                    terms.append(Terminal(self.body, x, (ty1 + ty2) / 2 - 85 - 60, "up"))
        roles = {g[1] for g in self.gates}
        lowest = self.bot_bar[0] if "bot" in roles else DUMMY_PAD[0] if "dummy" in roles else -ENDCAP - 210
        top = yt + TAP_Y[1] + 125 if self.tap else yt + IMPLANT_SPLIT
        self.bbox = (tx1 - 125, yb + lowest, tx2 + 125, top)
        return terms

    def gate_contact(self, shapes, x, y, net):
        shapes.square("licon", x, y, LICON)
        shapes.square("npc", x, y, LICON + 200)
        shapes.square("li", x, y, PAD)
        shapes.square("mcon", x, y, LICON)
        return Terminal(net, x, y - 85 - 60, "up")

    def dummy_pad(self, shapes, gx, base, level, strip_cx, strip_li_end):
        """A dummy's gate pad at level from base, on li to its outer strip."""
        y1, y2 = base + level[0], base + level[1]
        cy = (y1 + y2) / 2
        shapes.box("poly", gx - PAD / 2, y1, gx + PAD / 2, y2)
        shapes.square("licon", gx, cy, LICON)
        shapes.square("npc", gx, cy, LICON + 200)
        shapes.box("li", min(gx - PAD / 2, strip_cx - 85), y1, max(gx + PAD / 2, strip_cx + 85), y2)
        if y1 < strip_li_end:
            shapes.box("li", strip_cx - 85, y1, strip_cx + 85, strip_li_end + 10)
        else:
            shapes.box("li", strip_cx - 85, strip_li_end - 10, strip_cx + 85, y2)


class TapColumn:
    """A body tap standing between two islands that have none of their own."""

    def __init__(self, body, wf, implant="psdm"):
        self.body, self.wf, self.implant = body, wf, implant
        self.fingers, self.gates = [], []
        self.tap_left = 0
        self.extent = COLUMN_W + 250

    def draw(self, shapes, x0, yt, devices_drawn):
        """Draw with the tap's left edge at x0, its top at the diff top yt."""
        yb = yt - self.wf
        x1, x2 = x0, x0 + COLUMN_W
        shapes.box("tap", x1, yb, x2, yt)
        shapes.box(self.implant, x1 - 125, yb - 125, x2 + 125, yt + 125)
        shapes.box("li", x1, yb, x2, yt)
        count = int((self.wf - 240 - LICON) // (LICON + LICON_SP)) + 1
        start = yb + (self.wf - ((count - 1) * (LICON + LICON_SP) + LICON)) / 2
        for k in range(count):
            y = start + k * (LICON + LICON_SP)
            shapes.box("licon", x1 + 120, y, x2 - 120, y + LICON)
        cx, cy = (x1 + x2) / 2, yt - COLUMN_W / 2
        shapes.square("mcon", cx, cy, LICON)
        self.bbox = (x1 - 125, yb - 125, x2 + 125, yt + 125)
        return [Terminal(self.body, cx, cy - 85 - 60, "up")]


# ------------------------------------------------------------------------------
# Finger patterns
# ------------------------------------------------------------------------------

def inline(key, count, start="sd"):
    """count fingers of one device sharing strips, source first."""
    other = "ds" if start == "sd" else "sd"
    return [(key, start if k % 2 == 0 else other) for k in range(count)]


def units(sequence):
    """Two-finger units sharing a drain, one letter a unit."""
    fingers = []
    for key in sequence:
        fingers += [(key, "sd"), (key, "ds")]
    return fingers


def dummy_ends(fingers, rail):
    """A shorted dummy finger on the rail at each end."""
    return [("dummy", rail)] + fingers + [("dummy", rail)]


def dummy_strips(fingers, devices):
    """A shorted dummy finger at each end on the net of the strip it meets."""
    strips = Island(fingers, devices, None).strips
    return [("dummy", strips[0])] + fingers + [("dummy", strips[-1])]


def stacked(load, cascode):
    """A load and its cascode in series, two fingers each: vdd, node, out, node, vdd."""
    return [(load, "sd"), (cascode, "sd"), (cascode, "ds"), (load, "ds")]


def mirrored(fingers, partner):
    """The mirror of a finger list, each device swapped for its partner."""
    flip = {"sd": "ds", "ds": "sd"}
    out = []
    for name, orient in reversed(fingers):
        if name == "dummy":
            out.append((name, NET_PARTNER.get(orient, orient)))
        else:
            out.append((partner[name], flip[orient]))
    return out


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Mirrored about x = 0, p side left. Rows from top, over a deep n-well that
# steps with the rows: trim switches in its n-well, then a pocket a row for
# the stage-1 cascodes and the pair (two rows), the stage-2 row with the pair
# in its pocket, a follower in its own pocket at each side and the follower
# sinks on the substrate outside the deep n-well, and the stage-2 NMOS
# cascodes. Below it: tails and power-down on the substrate in a p-tap ring,
# the stage-2 PMOS loads stacked with their cascodes (two rows) with the
# servo tail and CMFB PMOS in one n-well, the servo mirror, CMFB NMOS and
# CMFB init on the substrate in a second ring, and the servo pair in n-wells
# at its sources.

PARTNER = {}
NET_PARTNER = {"fp": "fn", "fn": "fp", "ota.ta": "ota.tb", "ota.tb": "ota.ta"}
for _k in range(4):
    NET_PARTNER[f"trimres.sp{_k}"] = f"trimres.sn{_k}"
    NET_PARTNER[f"trimres.sn{_k}"] = f"trimres.sp{_k}"


def pair(a, b):
    PARTNER[a] = b
    PARTNER[b] = a


for _a, _b in (("ota.m1a", "ota.m1b"), ("ota.m2a", "ota.m2b"), ("ota.m4a", "ota.m4b"),
               ("ota.m5a", "ota.m5b"), ("ota.m6a", "ota.m6b"), ("ota.m7a", "ota.m7b"),
               ("ota.m8a", "ota.m8b"), ("ota.m9a", "ota.m9b"), ("ota.m12a", "ota.m12b"),
               ("ota.m13a", "ota.m13b"), ("ota.r11a", "ota.r11b"),
               ("trimres.rlp", "trimres.rln"),
               ("cmfb.ccp", "cmfb.ccn"), ("cmfb.crp", "cmfb.crn")):
    pair(_a, _b)
for _k in range(4):
    pair(f"trimres.sp{_k}", f"trimres.sn{_k}")
for _s in ("1", "2", "3", "4"):
    pair(f"cmfb.n{_s}p", f"cmfb.n{_s}n")
    pair(f"cmfb.p{_s}p", f"cmfb.p{_s}n")


def split(count, parts=2):
    """Fingers of one device shared out over parts islands."""
    if count % parts:
        raise LayoutError(f"{count} fingers do not split in {parts}")
    return count // parts


def floorplan(dev):
    """Rows of islands, left to right, with their region."""
    nf = {k: d["nf"] for k, d in dev.items() if "nf" in d}
    rows = []

    def row(name, region, islands, gap=0, spread=ISLAND_GAP, gaps=None):
        rows.append({"name": name, "region": region, "islands": islands, "gap": gap,
                     "spreads": gaps or [spread] * (len(islands) - 1)})

    def tapped(pair_of_islands):
        """A mirrored pair with one tap column between, on the axis."""
        left, right = pair_of_islands
        column = TapColumn(left.body, left.wf)
        column.region = left.region
        return [left, column, right]

    def centroid_rows(a, b, count):
        """Two rows of 2 count units, ABBA over BAAB, or ABAB over BABA for odd count."""
        if count % 2 == 0:
            half = count // 2
            return ([a] * half + [b] * count + [a] * half,
                    [b] * half + [a] * count + [b] * half)
        return [a, b] * count, [b, a] * count

    def centroid_line(a, b, count):
        """One row of count units, ABBA mirrored about its middle."""
        half = []
        for k in range(split(count, 2)):
            half += [a, b] if k % 2 == 0 else [b, a]
        return half + list(reversed(half))

    def pair_rows(name, a, b, rail):
        """ABBA over BAAB in two-finger units, a dummy at each end, top bars swapped."""
        per_row = split(nf[a], 2)
        count = split(per_row, 2)
        for index, seq in enumerate(centroid_rows(a, b, count)):
            isl = Island(dummy_ends(units(seq), rail), dev, rail)
            isl.region = rail
            row(f"{name}_{index}", rail, [isl])

    def sym(fingers, body_left, body_right, region_left=None, region_right=None, kind=None,
            down=(), tap=True):
        """A left island and its mirror."""
        left = Island(fingers, dev, body_left, kind, down=down, tap=tap)
        right = Island(mirrored(fingers, PARTNER), dev, body_right, kind, mirror=True, down=down,
                       tap=tap)
        left.region, right.region = region_left, region_right
        return [left, right]

    # trim switches, body vdd, next to the resistor array
    left = []
    for k in (3, 2, 1, 0):
        key = f"trimres.sp{k}"
        left.append(Island(dummy_strips(inline(key, nf[key], "ds"), dev), dev, "vdd"))
    right = [Island(mirrored(i.fingers, PARTNER), dev, "vdd", mirror=True) for i in left]
    row("switches_p", "nwell", left + list(reversed(right)), gap=3000)

    # stage-1 cascodes in line, pocket tail1
    cas = inline("ota.m2b", nf["ota.m2b"], "sd")
    row("cascode1", "tail1", tapped(sym(cas, "tail1", "tail1", "tail1", "tail1", tap=False)),
        spread=0)

    # stage-1 pair, common centroid over two rows, left device drives d1p
    pair_rows("pair1", "ota.m1b", "ota.m1a", "tail1")

    # stage 2: pair in its pocket, a follower in its own pocket at each side
    # and its sink on the substrate outside, so that fp and fn stay in the
    # channel above this row
    seq = centroid_line("ota.m6a", "ota.m6b", split(nf["ota.m6a"], 2))
    pair2 = Island(dummy_ends(units(seq), "vs2"), dev, "vs2")
    pair2.region = "vs2"
    # followers carry no dummies: two dummy fingers and their pads would
    # add about 8 um2 of pocket, 4 fF on fp; the mirrored pockets give both
    # followers the same surroundings
    fol = inline("ota.m4a", nf["ota.m4a"], "sd")
    fol_left, fol_right = sym(fol, "fp", "fn", "fp", "fn", down=("vdd",))
    m5 = dummy_ends(inline("ota.m5a", nf["ota.m5a"], "sd"), "vss")
    sink_left, sink_right = sym(m5, "vss", "vss", "substrate", "substrate", down=("vss",))
    row("stage2", "vs2", [sink_left, fol_left, pair2, fol_right, sink_right],
        gaps=[SUBSTRATE_GAP, POCKET_GAP, POCKET_GAP, SUBSTRATE_GAP])

    # stage-2 NMOS cascodes
    cas = inline("ota.m7a", nf["ota.m7a"], "sd")
    row("cascode2", "vs2", tapped(sym(cas, "vs2", "vs2", "vs2", "vs2", tap=False)), spread=0)

    # substrate: stage-2 and stage-1 tails, split in halves
    m3 = dummy_ends(inline("ota.m3", split(nf["ota.m3"]), "sd"), "vss")
    m10 = dummy_ends(inline("ota.m10", split(nf["ota.m10"]), "sd"), "vss")
    # the power-down pull-down on the axis between the tail halves
    row("tails", "substrate", [Island(m10, dev, "vss"), Island(m3, dev, "vss"),
                               Island([("ota.m14", "sd")], dev, "vss"),
                               Island(m3, dev, "vss", mirror=True),
                               Island(m10, dev, "vss", mirror=True)], gap=2500)

    # stage-2 PMOS loads and cascodes: each load stacked with its cascode in
    # units that share vdd, interdigitated ABBA over BAAB with dummies
    load, cas = dev["ota.m9a"], dev["ota.m8a"]
    if (load["nf"], load["wf"], load["l"]) == (cas["nf"], cas["wf"], cas["l"]):
        per_row = split(split(nf["ota.m9a"], 2), 2)
        a = stacked("ota.m9a", "ota.m8a")
        b = stacked("ota.m9b", "ota.m8b")
        for index, seq in enumerate(centroid_rows(a, b, per_row)):
            fingers = dummy_ends([f for unit in seq for f in unit], "vdd")
            row(f"stage2_p_{index}", "pmos_well", [Island(fingers, dev, "vdd", both_ends=True)],
                gap=1500 if index == 0 else 0)
    else:
        # loads and cascodes of different sizes: cascodes in line, loads
        # in common centroid
        cas = dummy_ends(inline("ota.m8a", nf["ota.m8a"], "sd"), "vdd")
        row("cascode_p", "pmos_well", sym(cas, "vdd", "vdd"), gap=1500)
        seq = centroid_line("ota.m9a", "ota.m9b", split(nf["ota.m9a"], 2))
        row("load_p", "pmos_well", [Island(dummy_ends(units(seq), "vdd"), dev, "vdd")])

    # servo tail, CMFB PMOS switches and init switch, same n-well
    m11 = dummy_ends(inline("ota.m11", split(nf["ota.m11"]), "sd"), "vdd")
    p5 = inline("cmfb.p5", split(nf["cmfb.p5"]), "sd")
    cmfb_p = [Island([("cmfb.p1p", "ds"), ("cmfb.p3p", "sd")], dev, "vdd"),
              Island([("cmfb.p2p", "ds"), ("cmfb.p4p", "sd")], dev, "vdd")]
    cmfb_p_right = [Island(mirrored(i.fingers, PARTNER), dev, "vdd", mirror=True)
                    for i in reversed(cmfb_p)]
    row("servo_p", "pmos_well", [Island(m11, dev, "vdd"), Island(p5, dev, "vdd")] + cmfb_p
        + cmfb_p_right + [Island(p5, dev, "vdd", mirror=True), Island(m11, dev, "vdd", mirror=True)])

    # substrate: servo mirror, CMFB NMOS switches, CMFB init on the axis
    m13a = inline("ota.m13a", nf["ota.m13a"], "sd")
    cmfb_n = [[("cmfb.n1p", "ds"), ("cmfb.n3p", "sd")],
              [("cmfb.n2p", "ds"), ("cmfb.n4p", "sd")]]
    left = [Island(f, dev, "vss") for f in cmfb_n]
    left += [Island(m13a, dev, "vss")]
    right = [Island(mirrored(m13a, PARTNER), dev, "vss", mirror=True)]
    right += [Island(mirrored(f, PARTNER), dev, "vss", mirror=True) for f in reversed(cmfb_n)]
    mid = [Island(inline("cmfb.n5", nf["cmfb.n5"], "sd"), dev, "vss")]
    row("servo_n", "substrate", left + mid + right, gap=1500)

    # servo pair, each in an n-well at its source
    m12 = inline("ota.m12a", nf["ota.m12a"], "sd")
    isl = sym(m12, "ota.ta", "ota.tb", "ota.ta", "ota.tb")
    row("servo_pair", "own_nwell", isl, gap=5000, spread=3000)
    return rows


# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------
# Vertical strips, one direction. Left to right: dummy, p shunt chains,
# servo degeneration, R_L p, R_c, R_L n, servo degeneration, n shunt
# chains, dummy. A chain joins heads alternately at top and bottom on li.

# Chains of even count start at the bottom, so that both ends reach the
# switch row's channel; R_c starts there too, so that nc joins on top.
BOTTOM_START = {"trimres.rc"}


def resistor_plan(dev):
    def chain(prefix, k):
        keys = sorted((key for key in dev if re.fullmatch(rf"trimres\.{prefix}{k}_\d+", key)),
                      key=lambda s: int(s.rsplit("_", 1)[1]))
        return keys
    left = []
    for k in (0, 1, 2, 3):
        left.append(chain("rp", k))
    right = []
    for k in (3, 2, 1, 0):
        right.append(chain("rn", k))
    centre = [["ota.r11a"], ["trimres.rlp"], ["trimres.rc"], ["trimres.rln"], ["ota.r11b"]]
    return left + centre + right


def draw_resistors(shapes, dev, plan, top_y):
    """Strips with top heads at top_y. Returns terminals and extent."""
    strips = []
    for group in plan:
        for index, key in enumerate(group):
            strips.append((key, group, index))
    dummy_w = dev[plan[0][0]]["w"]
    dummy_l = dev[plan[0][0]]["l"]
    items = [("dummy", dummy_w, dummy_l)] + [(k, dev[k]["w"], dev[k]["l"]) for k, _, _ in strips]
    items += [("dummy", dummy_w, dummy_l)]
    total = sum(w for _, w, _ in items) + RES_SPACE * (len(items) - 1)
    x = -total / 2
    heads = {}
    terms = []
    bottom = top_y
    for key, w, l in items:
        body_top = top_y - RES_HEAD
        body_bot = body_top - l
        shapes.box("poly", x, body_bot - RES_HEAD, x + w, top_y)
        shapes.box("polyres", x, body_bot, x + w, body_top)
        bottom = min(bottom, body_bot - RES_HEAD)
        cx = x + w / 2
        for end, (hy1, hy2) in (("top", (body_top, top_y)), ("bot", (body_bot - RES_HEAD, body_bot))):
            slots = max(1, (w - 160 + 520) // (RES_LICON[0] + 520))
            pitch = RES_LICON[0] + 520
            sx0 = cx - ((slots - 1) * pitch + RES_LICON[0]) / 2
            ly = (hy1 + hy2) / 2 - RES_LICON[1] / 2
            for s in range(slots):
                shapes.box("licon", sx0 + s * pitch, ly, sx0 + s * pitch + RES_LICON[0],
                           ly + RES_LICON[1])
            shapes.box("li", x, hy1, x + w, hy2)
            heads[(key, end, x)] = (x, hy1, x + w, hy2)
        # dummy: both heads on vss through their own stubs
        if key == "dummy":
            shapes.square("mcon", cx, top_y - RES_HEAD / 2, LICON)
            terms.append(Terminal("vss", cx, top_y - RES_HEAD / 2 - 85 - 60, "up_res"))
            shapes.square("mcon", cx, body_bot - RES_HEAD / 2, LICON)
            terms.append(Terminal("vss", cx, body_bot - RES_HEAD / 2 + 85 + 60, "down_res"))
        x += w + RES_SPACE
    # chains and single strips
    for group in plan:
        for index, key in enumerate(group):
            d = dev[key]
            bottom_start = group[0] in BOTTOM_START or (len(group) % 2 == 0)
            start_top = (index % 2 == 0) != bottom_start
            a_end, z_end = ("top", "bot") if start_top else ("bot", "top")
            if index == 0:
                terms.append(res_terminal(shapes, heads, key, a_end, d["a"]))
            if index == len(group) - 1:
                terms.append(res_terminal(shapes, heads, key, z_end, d["z"]))
            else:
                nxt = group[index + 1]
                if dev[nxt]["a"] != d["z"]:
                    raise LayoutError(f"{key}: chain breaks at {nxt}")
                h1 = head_of(heads, key, z_end)
                h2 = head_of(heads, nxt, z_end)
                shapes.box("li", h1[0], h1[1], h2[2], h1[3])
    x1 = -total / 2
    shapes.box("rpm", x1 - RES_RPM, bottom - RES_RPM, -x1 + RES_RPM, top_y + RES_RPM)
    shapes.box("psdm", x1 - RES_RPM, bottom - RES_RPM, -x1 + RES_RPM, top_y + RES_RPM)
    shapes.box("npc", x1 - RES_NPC, bottom - RES_NPC, -x1 + RES_NPC, top_y + RES_NPC)
    return terms, (x1 - RES_RPM, bottom - RES_RPM, -x1 + RES_RPM, top_y + RES_RPM)


def head_of(heads, key, end):
    for (k, e, _), box in heads.items():
        if k == key and e == end:
            return box
    raise LayoutError(f"{key}: no head")


def res_terminal(shapes, heads, key, end, net):
    x1, y1, x2, y2 = head_of(heads, key, end)
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    shapes.square("mcon", cx, cy, LICON)
    if end == "top":
        return Terminal(net, cx, cy - 85 - 60, "up_res")
    return Terminal(net, cx, cy + 85 + 60, "down_res")


# ------------------------------------------------------------------------------
# MIM field
# ------------------------------------------------------------------------------
# Bottom plate on met3, top plate on met4 with via3 onto capm. A met3 tab
# takes the bottom plate down, a met4 tab the top plate, each to a via2 on
# its track in the channel below. Two rows, top first: the OTA's hold loads,
# then the CMFB and servo capacitors, each row with its channel below.

def mim_plan():
    return [["ota.c2a", "ota.c2b"],
            ["cmfb.crp", "cmfb.ccp", "ota.c1", "cmfb.ccn", "cmfb.crn"]]


def draw_mims(shapes, dev, plan, bottom_y):
    caps = [dev[k] for k in plan]
    widths = [c["w"] for c in caps]
    total = sum(widths) + 2 * CAPM_M3 * len(caps) + MIM_GAP * (len(caps) - 1)
    x = -total / 2
    terms = []
    top = bottom_y
    for index, cap in enumerate(caps):
        w, l = cap["w"], cap["l"]
        x1 = x + CAPM_M3
        y1 = bottom_y + CAPM_M3
        shapes.box("capm", x1, y1, x1 + w, y1 + l)
        shapes.box("met3", x1 - CAPM_M3, y1 - CAPM_M3, x1 + w + CAPM_M3, y1 + l + CAPM_M3)
        shapes.box("met4", x1, y1, x1 + w, y1 + l)
        nx = max(1, (w - 600) // VIA3_PITCH + 1)
        ny = max(1, (l - 600) // VIA3_PITCH + 1)
        ox = x1 + (w - (nx - 1) * VIA3_PITCH) / 2
        oy = y1 + (l - (ny - 1) * VIA3_PITCH) / 2
        for i in range(nx):
            for j in range(ny):
                shapes.square("via3", ox + i * VIA3_PITCH, oy + j * VIA3_PITCH, 200)
        # tabs: bottom plate left of centre, top plate right, mirrored on the n side
        sign = -1 if x1 + w / 2 <= 0 else 1
        bx = x1 + w / 2 + sign * w / 4
        tx = x1 + w / 2 - sign * w / 4
        terms.append(Terminal(cap["bot"], bx, y1 - CAPM_M3, "down_m3"))
        terms.append(Terminal(cap["top"], tx, y1, "down_m4"))
        top = max(top, y1 + l + CAPM_M3)
        x += w + 2 * CAPM_M3 + MIM_GAP
    return terms, (-total / 2, bottom_y, total / 2, top)


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def mim_tab(shapes, t, ty):
    """A MIM plate's tab down to its met2 track at ty: bottom plate on met3, top on met4."""
    if t.side == "down_m3":
        shapes.box("met3", t.x - MIM_TAB / 2, ty - 250, t.x + MIM_TAB / 2, t.y + 10)
        shapes.square("via2", t.x, ty, 200)
    elif t.side == "down_m4":
        shapes.box("met4", t.x - MIM_TAB / 2, ty - 250, t.x + MIM_TAB / 2, t.y + 10)
        shapes.square("via3", t.x, ty, 200)
        shapes.square("met3", t.x, ty, 500)
        shapes.square("via2", t.x, ty, 200)
    else:
        raise LayoutError(f"MIM terminal side {t.side}")


def place_row(shapes, row, yt, drawn):
    """Islands left to right centred on x = 0, diff tops at yt."""
    islands = row["islands"]
    spreads = row["spreads"] + [0]
    total = sum(i.extent for i in islands) + sum(spreads)
    x = -total / 2
    terms = []
    for isl, spread in zip(islands, spreads):
        x0 = x + isl.tap_left + 125
        terms += isl.draw(shapes, snap(x0), yt, drawn)
        x += isl.extent + spread
    return terms


def row_depth(row):
    """Row height below and above its diff top, once its islands are drawn."""
    return max(-i.bbox[1] for i in row["islands"]), max(i.bbox[3] for i in row["islands"])


def build(root):
    ports, dev = read_devices(root)
    drawn = defaultdict(int)
    rows = floorplan(dev)
    # MIM rows, resistors and transistor rows, each block with a channel
    # below it. Channel heights depend on their nets, so each block is drawn at
    # its own origin and shifted when the stack is known.
    blocks = []
    for plan in mim_plan():
        mim_shapes = Shapes()
        mim_terms, mim_box = draw_mims(mim_shapes, dev, plan, 0)
        blocks.append(("mim", mim_terms, mim_box, mim_shapes))
    res_shapes = Shapes()
    res_terms, res_box = draw_resistors(res_shapes, dev, resistor_plan(dev), 0)
    blocks.append(("res", res_terms, res_box, res_shapes))
    for row in rows:
        rs = Shapes()
        terms = place_row(rs, row, 0, drawn)
        below, above = row_depth(row)
        x1 = min(i.bbox[0] for i in row["islands"])
        x2 = max(i.bbox[2] for i in row["islands"])
        box = (x1, -below, x2, above)
        blocks.append((row["name"], terms, box, rs, row))
    # every finger and every passive drawn
    for key, d in dev.items():
        if d["kind"].startswith(("nfet", "pfet")) and drawn[key] != d["nf"]:
            raise LayoutError(f"{key}: {drawn[key]} fingers drawn, netlist has {d['nf']}")
    placed = {key for group in resistor_plan(dev) + mim_plan() for key in group}
    for key, d in dev.items():
        if d["kind"] in ("res", "mim") and key not in placed:
            raise LayoutError(f"{key}: not placed")
    return ports, dev, blocks


# ------------------------------------------------------------------------------
# Channels and trunks
# ------------------------------------------------------------------------------

def stack(blocks):
    """Channels between the blocks and their nets, top track first."""
    # channel k lies below block k and above block k+1
    chans = []
    for k in range(len(blocks) - 1):
        down = [t for t in blocks[k][1] if t.side.startswith("down")]
        up = [t for t in blocks[k + 1][1] if t.side.startswith("up")]
        chans.append({"down": down, "up": up})
    # nets reached from above take the top tracks, so that stubs seldom cross;
    # the stage-1 and follower outputs take the tracks nearest the row below,
    # for the shortest stubs beside other nets
    count = defaultdict(int)
    all_x = defaultdict(list)
    for ch in chans:
        for net in {t.net for t in ch["down"] + ch["up"]}:
            count[net] += 1
        for t in ch["down"] + ch["up"]:
            all_x[t.net].append(t.x)

    def own_side(net, xs):
        """Terminals here and the trunk side all on one side of the axis."""
        mean = sum(all_x[net]) / len(all_x[net])
        if max(xs) < -TRACK_SPLIT and (count[net] == 1 or mean <= 0):
            return "L"
        if min(xs) > TRACK_SPLIT and (count[net] == 1 or mean > 0):
            return "R"
        return None
    nets_of = []
    for k, ch in enumerate(chans):
        d_nets = {t.net for t in ch["down"]}
        u_nets = {t.net for t in ch["up"]}
        order = sorted(d_nets - u_nets) + sorted(d_nets & u_nets) + \
            sorted(u_nets - d_nets, key=lambda n: (n in INNER, n))
        # a mirrored pair on opposite sides of the axis, each with its trunk
        # on its own side, shares one track
        xs = defaultdict(list)
        for t in ch["down"] + ch["up"]:
            xs[t.net].append(t.x)
        slots, slot = [], {}
        for net in order:
            partner = mirror_net(net)
            sides = {own_side(net, xs[net]), own_side(partner, xs[partner])} if partner in slot else {}
            if sides == {"L", "R"}:
                slot[net] = slot[partner]
                slots[slot[net]].append(net)
                continue
            slot[net] = len(slots)
            slots.append([net])
        nets_of.append(slots)
    return chans, nets_of


def assemble(root, out_path):
    ports, dev, blocks = build(root)
    final = Shapes()
    chans, nets_of = stack(blocks)
    # trunk nets: nets in more than one channel
    where = defaultdict(list)
    for k, slots in enumerate(nets_of):
        for net in (n for group in slots for n in group):
            where[net].append(k)
    # y placement, top-down
    y = 0
    offsets = []
    track_y = {}
    for k, block in enumerate(blocks):
        box = block[2]
        if k == 0:
            shift = -box[1]     # block bottom at y = 0
            offsets.append(shift)
            y = 0
        else:
            gap = block[4].get("gap", 0) if len(block) > 4 else 0
            y -= gap
            shift = y - box[3]
            offsets.append(shift)
            y = shift + box[1]
        if k < len(chans):
            slots = nets_of[k]
            height = 2 * CHANNEL_MARGIN + max(0, len(slots) - 1) * TRACK_PITCH + TRACK_W
            if chans[k]["down"] and blocks[k][0] == "mim":
                height += 1800   # top plate pads 1.2 um off the bottom plates
            if blocks[k + 1][0] == "mim":
                height += 1200   # pads and tabs 1.34 um off the MIM row below (capm.11)
            top = y
            for index, net in ((i, n) for i, group in enumerate(slots) for n in group):
                track_y[(k, net)] = snap(top - CHANNEL_MARGIN - TRACK_W / 2
                                         - (1800 if blocks[k][0] == "mim" else 0)
                                         - index * TRACK_PITCH)
            y = top - height
    # copy block shapes with their offsets
    for k, block in enumerate(blocks):
        shift = offsets[k]
        for layer, boxes in block[3].boxes.items():
            for (x1, y1, x2, y2) in boxes:
                final.box(layer, x1, y1 + shift, x2, y2 + shift)
        for t in block[1]:
            t.y += shift
    # extent of the blocks below the MIM field for trunk placement
    xmax = max(max(abs(b[2][0]), abs(b[2][2])) for b in blocks if b[0] != "mim")
    # trunk side by terminal centroid
    term_x = defaultdict(list)
    for k, ch in enumerate(chans):
        for t in ch["down"] + ch["up"]:
            term_x[t.net].append(t.x)
    trunks = {}
    trunk_nets = [n for n, ks in where.items() if len(ks) > 1]

    def side(net):
        if net in ("vdd", "vss"):
            return ("L", "R")
        xs = term_x[net]
        mean = sum(xs) / len(xs)
        return ("L",) if mean <= 0 else ("R",)

    # mirrored pairs take equal slots, the stage-1 and follower outputs innermost
    def rank(net):
        return INNER.index(net) if net in INNER else len(INNER)

    order = sorted(trunk_nets, key=lambda n: (rank(n), min(where[n]), -max(where[n]),
                                              normal_name(n), n))
    slots = {"L": 0, "R": 0}

    def put(net, s, slot):
        pos = xmax + TRUNK_MARGIN + slot * TRUNK_PITCH
        trunks.setdefault(net, []).append(-pos if s == "L" else pos)

    for net in order:
        if net in trunks:
            continue
        if net in SPACED_TRUNKS:
            for s in side(net):
                put(net, s, slots[s] + 1)
                slots[s] += 3
            continue
        partner = mirror_net(net)
        if partner in trunk_nets and partner not in trunks and side(net) != side(partner) \
                and len(side(net)) == 1 and len(side(partner)) == 1:
            slot = max(slots.values())
            put(net, side(net)[0], slot)
            put(partner, side(partner)[0], slot)
            slots = {"L": slot + 1, "R": slot + 1}
            continue
        for s in side(net):
            put(net, s, slots[s])
            slots[s] += 1
    # tracks, stubs and vias
    for k, ch in enumerate(chans):
        for group in nets_of[k]:
            spans = []
            for net in group:
                ty = track_y[(k, net)]
                xs = [t.x for t in ch["down"] + ch["up"] if t.net == net]
                xs += trunks.get(net, [])
                spans.append((min(xs) - 250, max(xs) + 250, net))
                final.box("met2", min(xs) - 250, ty - TRACK_W / 2, max(xs) + 250, ty + TRACK_W / 2)
            spans.sort()
            for a, b in zip(spans, spans[1:]):
                if b[0] - a[1] < 140:
                    raise LayoutError(f"channel {k}: shared track of {a[2]} and {b[2]} meets")
        vias = defaultdict(list)
        for t in ch["up"] + ch["down"]:
            ty = track_y[(k, t.net)]
            if t.kind == "stub" and t.side in ("up", "down", "up_res", "down_res"):
                y1, y2 = (t.y, ty + 160) if t.side.startswith("up") else (ty - 160, t.y)
                final.box("met1", t.x - STUB_W / 2, y1, t.x + STUB_W / 2, y2)
                # stubs of one net closer than via.2 share the via they overlap on
                if all(abs(t.x - x) >= 320 for x in vias[t.net]):
                    final.square("via", t.x, ty, 150)
                    vias[t.net].append(t.x)
            elif t.side in ("down_m3", "down_m4"):
                mim_tab(final, t, ty)
    for net, xs in trunks.items():
        ys = [track_y[(k, net)] for k in where[net]]
        for x in xs:
            final.box("met1", x - STUB_W / 2, min(ys) - 160, x + STUB_W / 2, max(ys) + 160)
            for ty in ys:
                final.square("via", x, ty, 150)
    check_stubs(chans, track_y)
    # wells and the substrate tap ring
    regions = wells(blocks, offsets)
    for inner in regions["substrate"]:
        tap_ring(final, inner)
    # port labels on met2 tracks
    for net in ports:
        ks = where.get(net)
        if not ks:
            raise LayoutError(f"port {net} reaches no track")
        k = ks[0]
        ty = track_y[(k, net)]
        xs = [t.x for t in chans[k]["down"] + chans[k]["up"] if t.net == net] + trunks.get(net, [])
        x = sorted(xs)[len(xs) // 2]
        final.box("met2_pin", x - 150, ty - TRACK_W / 2, x + 150, ty + TRACK_W / 2)
        final.labels.append(("met2_label", net, x, ty))
    write_gds(final, regions, out_path)
    return final, regions, blocks, offsets


INNER = ["d1p", "d1n", "fp", "fn", "otap", "oton"]
# a single net that runs the height beside the output pair keeps an empty
# slot on each side, so that it couples little to either output
SPACED_TRUNKS = {"vctl"}


def mirror_net(net):
    """The net mirrored about the axis, or None."""
    for a, b in (("p", "n"), ("n", "p")):
        for stem in ("d1", "f", "ota", "out", "sum", "ota.x1", "ota.x2", "ota.y2",
                     "cmfb.rb", "cmfb.rt"):
            if net == stem + a:
                return stem + b
    match = re.fullmatch(r"(trimres\.s|shunt_)([pn])(.*)", net)
    if match:
        return match.group(1) + {"p": "n", "n": "p"}[match.group(2)] + match.group(3)
    return {"ota.ta": "ota.tb", "ota.tb": "ota.ta"}.get(net)


def normal_name(net):
    """A name shared by the two nets of a mirrored pair."""
    return re.sub(r"(d1|f|x1|x2|y2|o|out|ot|s|r[bt]|t)[pn]", r"\1_", net)


def check_stubs(chans, track_y):
    """Met1 stubs of different nets in one channel must not touch."""
    for k, ch in enumerate(chans):
        spans = []
        for t in ch["up"] + ch["down"]:
            if t.kind != "stub" or t.side.startswith("down_m"):
                continue
            ty = track_y[(k, t.net)]
            y1, y2 = sorted((t.y, ty + (160 if t.side.startswith("up") else -160)))
            spans.append((t.net, t.x, y1, y2))
        for i, a in enumerate(spans):
            for b in spans[i + 1:]:
                if a[0] == b[0]:
                    continue
                if abs(a[1] - b[1]) < STUB_W + 140 and a[2] < b[3] + 140 and b[2] < a[3] + 140:
                    raise LayoutError(f"channel {k}: stubs of {a[0]} and {b[0]} meet at x {a[1]}")


def wells(blocks, offsets):
    """Pockets, deep n-well, n-wells.

    Each row's islands of one region share a pocket, so that no pocket spans
    a channel. The deep n-well is a box a row, joined down the rows with its
    notches filled. A substrate island in a deep n-well row stands outside
    the deep n-well and keeps its own tap.
    """
    pockets = defaultdict(list)
    deep_rows = []
    own = defaultdict(list)
    sub_rows = {}
    run = 0
    for k, block in enumerate(blocks):
        if len(block) < 5:
            continue
        row = block[4]
        shift = offsets[k]
        if row["region"] != "substrate":
            run += 1
        deep = []
        for isl in row["islands"]:
            x1, y1, x2, y2 = isl.bbox
            box = (x1, y1 + shift, x2, y2 + shift)
            region = row["region"]
            if region not in ("nwell", "own_nwell", "pmos_well", "substrate"):
                region = getattr(isl, "region", None) or region
            if region == "nwell":
                deep.append(box)
            elif region == "own_nwell":
                own[isl.body].append(box)
            elif region == "pmos_well":
                own["vdd"].append(box)
            elif region == "substrate":
                if row["region"] == "substrate":
                    sub_rows.setdefault(run, []).append(box)
            else:
                pockets[(region, row["name"])].append(box)
                deep.append(None)
        if deep:
            deep_rows.append((row["name"], [b for b in deep if b]))
    regions = {"substrate": [(min(b[0] for b in bs), min(b[1] for b in bs),
                              max(b[2] for b in bs), max(b[3] for b in bs))
                             for bs in sub_rows.values()]}
    pocket_boxes = []
    for (name, row_name), boxes in pockets.items():
        x1 = min(b[0] for b in boxes) - POCKET_MARGIN
        y1 = min(b[1] for b in boxes) - POCKET_MARGIN
        x2 = max(b[2] for b in boxes) + POCKET_MARGIN
        y2 = max(b[3] for b in boxes) + POCKET_MARGIN
        pocket_boxes.append((name, row_name, (x1, y1, x2, y2)))
    # one deep n-well box a row, top row first
    boxes = []
    for row_name, deep in deep_rows:
        inner = deep + [b for _, r, b in pocket_boxes if r == row_name]
        boxes.append([min(b[0] for b in inner) - DNWELL_MARGIN,
                      min(b[1] for b in inner) - DNWELL_MARGIN,
                      max(b[2] for b in inner) + DNWELL_MARGIN,
                      max(b[3] for b in inner) + DNWELL_MARGIN])
    # join each box to the one above, fill notches between wider rows
    for k in range(1, len(boxes)):
        boxes[k][3] = boxes[k - 1][1]
    lefts = [b[0] for b in boxes]
    rights = [b[2] for b in boxes]
    for k, b in enumerate(boxes):
        above, below = lefts[:k], lefts[k + 1:]
        if above and below:
            b[0] = min(b[0], max(min(above), min(below)))
        above, below = rights[:k], rights[k + 1:]
        if above and below:
            b[2] = max(b[2], min(max(above), max(below)))
    regions["dnwell"] = [tuple(b) for b in boxes]
    regions["pockets"] = [(name, box) for name, _, box in pocket_boxes]
    regions["own_nwell"] = [(net, (min(b[0] for b in bs) - WELL_MARGIN, min(b[1] for b in bs) - WELL_MARGIN,
                                   max(b[2] for b in bs) + WELL_MARGIN, max(b[3] for b in bs) + WELL_MARGIN))
                            for net, bs in own.items()]
    return regions


def tap_ring(shapes, inner):
    """p-tap ring round the substrate rows, tied to vss through the substrate."""
    x1, y1, x2, y2 = (inner[0] - RING_GAP, inner[1] - RING_GAP,
                      inner[2] + RING_GAP, inner[3] + RING_GAP)
    w = RING_W
    sides = [(x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w),
             (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2)]
    for index, (a, b, c, d) in enumerate(sides):
        shapes.box("tap", a, b, c, d)
        shapes.box("li", a, b, c, d)
        shapes.box("psdm", a - 125, b - 125, c + 125, d + 125)
        horizontal = index < 2
        length = (c - a) if horizontal else (d - b)
        margin = 120 if horizontal else 120 + w
        count = int((length - 2 * margin - LICON) // (LICON + LICON_SP)) + 1
        start = (a if horizontal else b) + (length - ((count - 1) * (LICON + LICON_SP) + LICON)) / 2
        for k in range(count):
            p = start + k * (LICON + LICON_SP)
            if horizontal:
                shapes.box("licon", p, b + 120, p + LICON, d - 120)
            else:
                shapes.box("licon", a + 120, p, c - 120, p + LICON)


def dnwell_pieces(dnwell, pockets):
    """The deep n-well cut in abutting pieces, one round each pocket.

    Bands run between pocket rows, and each band splits midway between its
    pockets. Each piece carries its pocket's net as GDS property
    NET_PROPERTY, which the well junction script reads. Abutting pieces merge
    in both decks.
    """
    region = kdb.Region()
    for box in dnwell:
        region.insert(kdb.Box(*box))
    region.merge()
    frame = region.bbox()
    x1, y1, x2, y2 = frame.left, frame.bottom, frame.right, frame.top
    bands = []
    for net, box in sorted(pockets, key=lambda p: -p[1][3]):
        if bands and box[3] > bands[-1][0][0]:
            bands[-1][1].append((net, box))
        else:
            bands.append(([box[1], box[3]], [(net, box)]))
        bands[-1][0][0] = min(bands[-1][0][0], box[1])
    pieces = []
    top = y2
    for index, ((low, high), members) in enumerate(bands):
        bottom = y1 if index == len(bands) - 1 else snap((low + bands[index + 1][0][1]) / 2)
        members.sort(key=lambda m: m[1][0])
        left = x1
        for k, (net, box) in enumerate(members):
            right = x2 if k == len(members) - 1 else snap((box[2] + members[k + 1][1][0]) / 2)
            piece = region & kdb.Region(kdb.Box(left, bottom, right, top))
            for polygon in piece.each():
                pieces.append((net, polygon))
            left = right
        top = bottom
    return pieces


def flat_net(net):
    """An inner net block.name as the flat extraction names it, xblock_name."""
    return f"x{net.replace('.', '_')}" if "." in net else net


def write_gds(shapes, regions, out_path, top_name=TOP):
    """Shapes, wells and labels into one top cell.

    An optional regions["net_nwell"] of (net, box) holds n-wells on a signal
    net, each written apart with its net as GDS property NET_PROPERTY.
    """
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
    merged = {}
    for layer, boxes in shapes.boxes.items():
        reg = kdb.Region()
        for b in boxes:
            reg.insert(kdb.Box(*b))
        merged[layer] = reg.merged()
    # deep n-well, its n-well, pockets
    dn = kdb.Region()
    for box in regions["dnwell"]:
        dn.insert(kdb.Box(*box))
    dn.merge()
    pockets = kdb.Region()
    for _, b in regions["pockets"]:
        pockets.insert(kdb.Box(*b))
    nwell = (dn.sized(NWELL_OVER) - pockets).merged()
    tagged = list(regions.get("net_nwell", ()))
    for net, b in regions["own_nwell"]:
        box = [b[0] - 100, b[1] - 100, b[2] + 100, b[3] + 100]
        if net in ("vdd", "vss"):
            nwell.insert(kdb.Box(*box))
        else:
            # a signal well keeps its net, in the flat names of the extraction
            tagged.append((flat_net(net), box))
    merged["nwell"] = nwell.merged()
    for layer, reg in merged.items():
        top.shapes(index[layer]).insert(reg)
    for net, polygon in dnwell_pieces(regions["dnwell"], regions["pockets"]):
        shape = top.shapes(index["dnwell"]).insert(polygon)
        shape.set_property(NET_PROPERTY, net)
    for net, box in tagged:
        shape = top.shapes(index["nwell"]).insert(kdb.Box(*box))
        shape.set_property(NET_PROPERTY, net)
    for layer, text, x, y in shapes.labels:
        top.shapes(index[layer]).insert(kdb.Text(text, kdb.Trans(snap(x), snap(y))))
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def script_main(name, draw, default_out, doc, argv=None):
    """Command line of a layout script: --root, --out, and its LayoutError as exit 1."""
    parser = argparse.ArgumentParser(prog=f"layout/{name}", description=doc.splitlines()[0])
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--out", default=default_out, help="GDS to write")
    args = parser.parse_args(argv)
    out = Path(args.out) if Path(args.out).is_absolute() else Path(args.root) / args.out
    try:
        draw(args.root, out)
    except LayoutError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(f"{name}: wrote {args.out}")
    return 0


def main(argv=None):
    return script_main("amplifier.py", assemble, OUT, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
