# ==============================================================================
# test_layout_parse.py  Tests of the amplifier layout script's netlist reading
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from loader import load

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "amplifier.py"


amp = load("layout/amplifier.py", "amplifier_layout")

# ------------------------------------------------------------------------------
# Small netlists
# ------------------------------------------------------------------------------

TOP_CELL = """\
* top
.subckt amplifier vdd vss a b
xota vdd vss a
+    b ota
xtrimres vdd vss trimres
xcmfb vdd vss cmfb
.ends amplifier
"""

OTA = """\
.subckt ota vdd vss in out
xm1 out in mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=3 ad=1 as=1  $ note
xm2 mid in vss vss sky130_fd_pr__nfet_01v8_lvt w=2
+ l=0.15
.ends ota
"""

TRIM = """\
.subckt trimres vdd vss
xr1 vdd n1 vss sky130_fd_pr__res_high_po_0p35 l=18.2
.ends trimres
"""

CMFB = """\
.subckt cmfb vdd vss
xc1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
.ends cmfb
"""


def write_tree(base, ota=OTA):
    cells = base / "cells"
    cells.mkdir()
    (cells / "amplifier.spice").write_text(TOP_CELL)
    (cells / "ota.spice").write_text(ota)
    (cells / "trimres.spice").write_text(TRIM)
    (cells / "cmfb.spice").write_text(CMFB)
    return base


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_continuation_and_comments(tmp_path):
    write_tree(tmp_path)
    subckts = amp.read_spice(tmp_path / "cells" / "amplifier.spice")
    ports, instances = subckts["amplifier"]
    assert ports == ["vdd", "vss", "a", "b"]
    assert instances[0]["nodes"] == ["vdd", "vss", "a", "b"]
    assert instances[0]["model"] == "ota"


def test_flattened_devices(tmp_path):
    ports, dev = amp.read_devices(write_tree(tmp_path))
    assert ports == ["vdd", "vss", "a", "b"]
    m1 = dev["ota.m1"]
    assert (m1["d"], m1["g"], m1["s"], m1["b"]) == ("b", "a", "ota.mid", "vss")
    assert (m1["nf"], m1["wf"], m1["l"]) == (3, 4000, 500)
    m2 = dev["ota.m2"]
    assert (m2["kind"], m2["nf"], m2["wf"], m2["l"]) == ("nfet_01v8_lvt", 1, 2000, 150)
    r1 = dev["trimres.r1"]
    assert (r1["a"], r1["z"], r1["w"], r1["l"]) == ("vdd", "trimres.n1", 350, 18200)
    c1 = dev["cmfb.c1"]
    assert (c1["top"], c1["bot"], c1["w"]) == ("vdd", "vss", 8660)


def test_sizes_follow_the_netlist(tmp_path):
    ota = OTA.replace("w=12 l=0.5 nf=3", "w=18 l=0.35 nf=3")
    _, dev = amp.read_devices(write_tree(tmp_path, ota))
    assert (dev["ota.m1"]["wf"], dev["ota.m1"]["l"]) == (6000, 350)


def test_multiplier_is_refused(tmp_path):
    write_tree(tmp_path, OTA.replace("nf=3", "nf=3 m=2"))
    with pytest.raises(amp.LayoutError, match="m="):
        amp.read_devices(tmp_path)


def test_unknown_resistor_width(tmp_path):
    write_tree(tmp_path)
    (tmp_path / "cells" / "trimres.spice").write_text(TRIM.replace("0p35", "5p73"))
    with pytest.raises(amp.LayoutError, match="no strip"):
        amp.read_devices(tmp_path)


def test_unknown_element(tmp_path):
    write_tree(tmp_path, OTA.replace(".ends ota", "r9 in out 1k\n.ends ota"))
    with pytest.raises(amp.LayoutError, match="cannot draw"):
        amp.read_devices(tmp_path)


# ------------------------------------------------------------------------------
# Islands
# ------------------------------------------------------------------------------

def test_island_strips_and_bars(tmp_path):
    _, dev = amp.read_devices(write_tree(tmp_path))
    island = amp.Island([("ota.m1", "sd"), ("ota.m1", "ds")], dev, "vss")
    assert island.strips == ["ota.mid", "b", "ota.mid"]
    assert [g[1] for g in island.gates] == ["top", "top"]


def test_island_refuses_a_broken_strip(tmp_path):
    _, dev = amp.read_devices(write_tree(tmp_path))
    with pytest.raises(amp.LayoutError, match="meets"):
        amp.Island([("ota.m1", "sd"), ("ota.m1", "sd")], dev, "vss")


def test_dummy_only_at_ends(tmp_path):
    _, dev = amp.read_devices(write_tree(tmp_path))
    fingers = [("ota.m1", "ds"), ("dummy", "ota.mid"), ("ota.m1", "sd")]
    with pytest.raises(amp.LayoutError, match="dummy"):
        amp.Island(fingers, dev, "vss")


def test_dummy_strips_take_the_end_nets(tmp_path):
    _, dev = amp.read_devices(write_tree(tmp_path))
    fingers = amp.dummy_strips([("ota.m2", "ds")], dev)
    assert fingers[0] == ("dummy", "ota.mid") and fingers[-1] == ("dummy", "vss")
    island = amp.Island(fingers, dev, "vss")
    assert island.strips == ["ota.mid", "ota.mid", "vss", "vss"]


STACK = """\
.subckt ota vdd vss in out
xm8 out in y vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
xm9 y in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
.ends ota
"""


def test_stacked_unit_shares_vdd_at_its_ends(tmp_path):
    _, dev = amp.read_devices(write_tree(tmp_path, STACK))
    island = amp.Island(amp.stacked("ota.m9", "ota.m8"), dev, "vdd")
    assert island.strips == ["vdd", "ota.y", "b", "ota.y", "vdd"]
    assert island.tap_by_strip


def test_long_single_bar_has_two_contacts(tmp_path):
    long_ota = OTA.replace("w=12 l=0.5 nf=3", "w=24 l=0.5 nf=12")
    _, dev = amp.read_devices(write_tree(tmp_path, long_ota))
    island = amp.Island(amp.inline("ota.m1", 12, "ds"), dev, "ota.mid")
    assert island.both_ends
    terms = island.draw(amp.Shapes(), 0, 0, amp.defaultdict(int))
    assert sum(1 for t in terms if t.net == "a") == 2


def test_island_without_tap_meets_a_column(tmp_path):
    _, dev = amp.read_devices(write_tree(tmp_path))
    island = amp.Island(amp.inline("ota.m1", 3, "sd"), dev, "vss", tap=False)
    assert (island.tap_left, island.tap_right) == (amp.TAP_X_PAD, amp.COLUMN_X)
    terms = island.draw(amp.Shapes(), 0, 0, amp.defaultdict(int))
    assert all(t.net != "vss" for t in terms)
    column = amp.TapColumn("vss", island.wf)
    shapes = amp.Shapes()
    terms = column.draw(shapes, 0, 0, amp.defaultdict(int))
    assert [t.net for t in terms] == ["vss"]
    assert shapes.boxes["tap"] == [(0, -island.wf, amp.COLUMN_W, 0)]


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

def test_mirrored_pair_shares_a_track():
    up = [amp.Terminal("fp", -3000, 0, "up"), amp.Terminal("fn", 3000, 0, "up"),
          amp.Terminal("vdd", -1000, 0, "up"), amp.Terminal("vdd", 1000, 0, "up")]
    blocks = [("above", [], (0, 0, 1, 1)), ("below", up, (0, 0, 1, 1))]
    _, nets_of = amp.stack(blocks)
    assert sorted(sorted(g) for g in nets_of[0]) == [["fn", "fp"], ["vdd"]]


def test_pair_across_the_axis_keeps_two_tracks():
    up = [amp.Terminal("fp", -3000, 0, "up"), amp.Terminal("fn", 200, 0, "up")]
    blocks = [("above", [], (0, 0, 1, 1)), ("below", up, (0, 0, 1, 1))]
    _, nets_of = amp.stack(blocks)
    assert len(nets_of[0]) == 2


# ------------------------------------------------------------------------------
# Project netlists
# ------------------------------------------------------------------------------

def test_project_cells_draw_every_finger(tmp_path):
    for name in amp.CELL_FILES.values():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    amp.assemble(tmp_path, tmp_path / "amplifier.gds")
    assert (tmp_path / "amplifier.gds").stat().st_size > 0


def test_project_pockets_stay_in_their_rows(tmp_path):
    for name in amp.CELL_FILES.values():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    _, regions, blocks, offsets = amp.assemble(tmp_path, tmp_path / "amplifier.gds")
    rows = [(b[2][1] + o, b[2][3] + o) for b, o in zip(blocks, offsets) if len(b) > 4]
    for net, (x1, y1, x2, y2) in regions["pockets"]:
        inside = [r for r in rows if r[0] - 100 <= y1 and y2 <= r[1] + 100]
        assert len(inside) == 1, f"pocket {net} spans a channel"
    sizes = {net: (b[2] - b[0], b[3] - b[1]) for net, b in regions["pockets"]
             if net in ("fp", "fn")}
    assert sizes["fp"] == sizes["fn"]
    layout = amp.kdb.Layout()
    layout.read(str(tmp_path / "amplifier.gds"))
    top = layout.top_cell()
    nets = set()
    for shape in top.shapes(layout.find_layer(*amp.LAYERS["dnwell"])).each():
        assert shape.property(amp.NET_PROPERTY) is not None
        nets.add(shape.property(amp.NET_PROPERTY))
    assert {"tail1", "fp", "fn", "vs2"} <= nets
