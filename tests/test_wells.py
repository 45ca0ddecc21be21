# ==============================================================================
# test_wells.py  Tests of the well and wire add-back scripts
# ==============================================================================

from pathlib import Path

import pytest

import klayout.db as db

from loader import load


ROOT  = Path(__file__).resolve().parents[1]
wells = load("layout/wells.py")


# ------------------------------------------------------------------------------
# Synthetic layouts
# ------------------------------------------------------------------------------

def well_gds(path, sizes, skip_property=None):
    """One deep n-well per net, each with a 1 um n-well ring inside its edge."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("amplifier")
    dnwell = layout.layer(64, 18)
    nwell = layout.layer(64, 20)
    x = 0
    for net, (width, height) in sizes.items():
        box = db.Box(x, 0, x + int(width * 1000), int(height * 1000))
        shape = top.shapes(dnwell).insert(box)
        if net != skip_property:
            shape.set_property(wells.NET_PROPERTY, net)
        ring = db.Region(box) - db.Region(box.enlarged(-1000, -1000))
        top.shapes(nwell).insert(ring)
        x += int(width * 1000) + 5000
    layout.write(str(path))


SIZES = {"tail1": (12.0, 12.0), "fp": (6.0, 8.0), "fn": (8.0, 6.0), "vs2": (14.0, 10.0)}


def test_area_and_perimeter_inside_the_ring(tmp_path):
    gds = tmp_path / "wells.gds"
    well_gds(gds, SIZES)
    measured = wells.measure_wells(gds)
    # inner p-well of tail1 is 10 x 10 um
    assert measured["tail1"][0] == pytest.approx(100.0, abs=1e-6)
    assert measured["tail1"][1] == pytest.approx(40.0, abs=1e-6)
    # unequal wells keep their own figures in either order
    assert measured["fp"][0] == pytest.approx(4.0 * 6.0, abs=1e-6)
    assert measured["fn"][0] == pytest.approx(6.0 * 4.0, abs=1e-6)
    assert measured["vs2"][0] == pytest.approx(12.0 * 8.0, abs=1e-6)


def test_added_capacitance_is_junction_less_overlap(tmp_path):
    gds = tmp_path / "wells.gds"
    well_gds(gds, SIZES)
    found = {well.net: well for well in wells.junctions(gds, tech_file(tmp_path / "probe.tech"))}
    expected = 100.0 * (wells.JUNCTION_AREA_FF_UM2 - 0.12) + 40.0 * wells.JUNCTION_SIDE_FF_UM
    assert found["tail1"].added == pytest.approx(expected, abs=0.01)
    assert found["tail1"].to == "vdd"


def test_well_without_net_fails(tmp_path):
    gds = tmp_path / "wells.gds"
    well_gds(gds, SIZES, skip_property="fp")
    with pytest.raises(wells.WellError):
        wells.measure_wells(gds)


def test_missing_well_fails(tmp_path):
    gds = tmp_path / "wells.gds"
    well_gds(gds, {net: size for net, size in SIZES.items() if net != "vs2"})
    with pytest.raises(wells.WellError):
        wells.measure_wells(gds, required=tuple(SIZES))


def test_overlap_read_from_tech_file(tmp_path):
    tech = tmp_path / "nokit.tech"
    tech.write_text("cap\n defaultoverlap     pwell well dnwell dwell 120\nend\n")
    assert wells.extracted_area_capacitance(tech) == pytest.approx(0.12)
    tech.write_text("cap\nend\n")
    with pytest.raises(wells.WellError):
        wells.extracted_area_capacitance(tech)


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

def test_node_capacitance_sums_both_terminals(tmp_path):
    netlist = tmp_path / "amplifier.spice"
    netlist.write_text("C0 d1p vss 12.5f\nC1 vdd d1p 2.5f\nC2 d1n vss 20f\nC3 fp 0 1e-15\n")
    totals = wells.node_capacitance(netlist, ("d1p", "d1n", "fp"))
    assert totals["d1p"] == pytest.approx(15.0)
    assert totals["d1n"] == pytest.approx(20.0)
    assert totals["fp"] == pytest.approx(1.0)


def test_node_capacitance_garbled_or_missing_fails(tmp_path):
    netlist = tmp_path / "amplifier.spice"
    netlist.write_text("C0 d1p vss twelve\n")
    with pytest.raises(wells.WellError):
        wells.node_capacitance(netlist, ("d1p",))
    netlist.write_text("C0 d1p vss 12f\n")
    with pytest.raises(wells.WellError):
        wells.node_capacitance(netlist, ("d1p", "vctl"))


# ------------------------------------------------------------------------------
# Signal n-wells
# ------------------------------------------------------------------------------

def nwell_gds(path, name="probe", pockets=(), nwells=(), untagged=()):
    """Pockets as in well_gds, and n-well boxes (net, x, width, height)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    dnwell = layout.layer(64, 18)
    nwell = layout.layer(64, 20)
    for net, x, width, height in pockets:
        box = db.Box(int(x * 1000), 0, int((x + width) * 1000), int(height * 1000))
        top.shapes(dnwell).insert(box).set_property(wells.NET_PROPERTY, net)
        top.shapes(nwell).insert(db.Region(box) - db.Region(box.enlarged(-1000, -1000)))
    for net, x, width, height in nwells:
        shape = top.shapes(nwell).insert(db.Box(int(x * 1000), 0, int((x + width) * 1000), int(height * 1000)))
        shape.set_property(wells.NET_PROPERTY, net)
    for x, width, height in untagged:
        top.shapes(nwell).insert(db.Box(int(x * 1000), 0, int((x + width) * 1000), int(height * 1000)))
    layout.write(str(path))


def tech_file(path):
    path.write_text("extract\n"
                    " defaultoverlap     pwell well dnwell dwell 120\n"
                    " defaultareacap     nwell well dnwell dwell 120\n"
                    " defaultareacap     allm2 metal2 17.5\n"
                    " defaultperimeter   allm2 metal2 37.76\n"
                    "end\n")
    return path


def test_signal_nwell_gives_its_ps2nw_junction(tmp_path):
    gds = tmp_path / "probe.gds"
    nwell_gds(gds, nwells=[("nb", 0.0, 10.0, 20.0)], untagged=[(30.0, 10.0, 10.0)])
    found = wells.junctions(gds, tech_file(tmp_path / "probe.tech"))
    assert [(well.kind, well.net) for well in found] == [("nwell", "nb")]
    well = found[0]
    assert well.area == pytest.approx(200.0) and well.perimeter == pytest.approx(60.0)
    # 200 um2 at 0.0900 and 60 um at 0.5761, less Magic's 200 um2 at 0.120
    assert well.junction == pytest.approx(52.566, abs=1e-3)
    assert well.magic == pytest.approx(24.0)
    assert well.added == pytest.approx(28.566, abs=1e-3)
    assert well.to == "vss"


def test_wide_nwell_adds_nothing(tmp_path):
    gds = tmp_path / "probe.gds"
    nwell_gds(gds, nwells=[("nb", 0.0, 100.0, 100.0)])
    well = wells.junctions(gds, tech_file(tmp_path / "probe.tech"))[0]
    # 900 + 230.4 fF of junction against Magic's 1200 fF
    assert well.magic > well.junction
    assert well.added == 0.0


def test_nwell_touching_deep_nwell_fails(tmp_path):
    gds = tmp_path / "probe.gds"
    nwell_gds(gds, pockets=[("tail", 0.0, 10.0, 10.0)], nwells=[("nb", 9.0, 5.0, 5.0)])
    with pytest.raises(wells.WellError):
        wells.measure_nwells(gds)


def test_nwell_capacitance_read_from_tech_file(tmp_path):
    assert wells.nwell_area_capacitance(tech_file(tmp_path / "probe.tech")) == pytest.approx(0.12)
    empty = tmp_path / "empty.tech"
    empty.write_text("extract\nend\n")
    with pytest.raises(wells.WellError):
        wells.nwell_area_capacitance(empty)


# ------------------------------------------------------------------------------
# Appended netlist
# ------------------------------------------------------------------------------

addback = load("layout/addback.py")

PROBE_NETLIST = """\
* probe, extracted by Magic
.subckt probe vdd vss in out tail nb
X0 out in tail tail sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.15
X1 out in nb nb sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2
+ l=0.15
X2 vss in vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
Cw0 out vss 1.5e-15
Cw1 tail vdd 2.0e-15
.ends probe
"""

PROBE_WIRES = """\
wire = [
  { net = "out", cell = "probe", metal = "met2", width_um = 0.30, length_um = 100, route = "to the next leaf" },
  { net = "in",  cell = "other", metal = "met2", width_um = 0.30, length_um = 50,  route = "elsewhere" },
]
"""


@pytest.fixture
def probe(tmp_path):
    """GDS, netlist, wire table and tech file of one probe leaf."""
    gds = tmp_path / "probe.gds"
    nwell_gds(gds, pockets=[("tail", 0.0, 12.0, 12.0)], nwells=[("nb", 20.0, 10.0, 20.0)])
    netlist = tmp_path / "probe.spice"
    netlist.write_text(PROBE_NETLIST)
    wires = tmp_path / "wires.toml"
    wires.write_text(PROBE_WIRES)
    return {"cell": "probe", "gds": gds, "extracted": netlist, "wires_path": wires,
            "out": tmp_path / "addback" / "probe.spice", "tech_path": tech_file(tmp_path / "probe.tech")}


def added_lines(text):
    """Capacitor lines of the output that Magic's netlist does not hold."""
    given = set(PROBE_NETLIST.splitlines())
    return sorted(line for line in text.splitlines() if line.startswith("C") and line not in given)


def test_appended_netlist_carries_exactly_the_add_backs(probe):
    addback.build(**probe)
    text = probe["out"].read_text()
    assert "Generated by layout/addback.py" in text
    # 10 x 10 um pocket, 10 x 20 um n-well, 100 um of met2 at 0.3 um
    pocket = 100.0 * (wells.JUNCTION_AREA_FF_UM2 - 0.12) + 40.0 * wells.JUNCTION_SIDE_FF_UM
    nwell = 200.0 * (wells.NWELL_AREA_FF_UM2 - 0.12) + 60.0 * wells.NWELL_SIDE_FF_UM
    wire = 100 * (0.30 * 17.5 + 2 * 37.76) / 1000.0
    expected = {"Cpwell_tail": ("tail", "vdd", pocket), "Cnwell_nb": ("nb", "vss", nwell),
                "Cwire_out": ("out", "vss", wire)}
    lines = added_lines(text)
    assert [line.split()[0] for line in lines] == sorted(expected)
    for line in lines:
        name, plus, minus, value = line.split()
        assert (plus, minus) == expected[name][:2]
        assert float(value) * 1e15 == pytest.approx(expected[name][2], abs=0.01)
    # Magic's lines stay as written, inside the one subcircuit
    body = [line for line in PROBE_NETLIST.splitlines()[1:-1]]
    assert all(line in text.splitlines() for line in body)
    assert text.count(".subckt") == 1 and text.rstrip().endswith(".ends probe")
    record = probe["out"].with_suffix(".csv").read_text().splitlines()
    assert len(record) == 4


def test_reading_the_appended_netlist_back_sums_the_add_backs(probe):
    addback.build(**probe)
    again = addback.read_netlist(probe["out"], "probe", from_magic=False)
    first = addback.read_netlist(probe["extracted"], "probe")
    wire = 100 * (0.30 * 17.5 + 2 * 37.76) / 1000.0
    assert again.capacitance["out"] - first.capacitance["out"] == pytest.approx(wire, abs=0.01)


def test_pocket_and_nwell_on_one_net_keep_their_own_names(probe):
    probe["extracted"].write_text(PROBE_NETLIST.replace(" nb nb ", " tail tail ").replace(" tail nb\n", "\n"))
    nwell_gds(probe["gds"], pockets=[("tail", 0.0, 12.0, 12.0)], nwells=[("tail", 20.0, 10.0, 20.0)])
    addback.build(**probe)
    names = [line.split()[0] for line in added_lines(probe["out"].read_text())]
    assert names == ["Cnwell_tail", "Cpwell_tail", "Cwire_out"]


def test_wire_net_missing_from_ports_fails(probe):
    probe["wires_path"].write_text(PROBE_WIRES.replace('net = "out"', 'net = "outx"'))
    with pytest.raises(addback.AddbackError, match="outx"):
        addback.build(**probe)


def test_body_without_tagged_well_fails(probe):
    nwell_gds(probe["gds"], pockets=[("tail", 0.0, 12.0, 12.0)])
    with pytest.raises(addback.AddbackError, match="pfet body nb"):
        addback.build(**probe)


def test_well_net_missing_from_netlist_fails(probe):
    nwell_gds(probe["gds"], pockets=[("tail", 0.0, 12.0, 12.0), ("tailx", 20.0, 8.0, 8.0)],
              nwells=[("nb", 40.0, 10.0, 20.0)])
    with pytest.raises(addback.AddbackError, match="tailx"):
        addback.build(**probe)


@pytest.mark.parametrize("garbled", [
    "Cw0 out vss twelve",
    "Cw0 out vss",
    "Q1 out in vss npn",
    ".option scale=1e-6",
])
def test_garbled_line_fails(probe, garbled):
    probe["extracted"].write_text(PROBE_NETLIST.replace("Cw0 out vss 1.5e-15", garbled))
    with pytest.raises(addback.AddbackError):
        addback.build(**probe)


def test_missing_files_and_cut_netlist_fail(probe):
    probe["extracted"].write_text(PROBE_NETLIST.replace(".ends probe\n", ""))
    with pytest.raises(addback.AddbackError):
        addback.build(**probe)
    probe["extracted"].unlink()
    with pytest.raises(addback.AddbackError):
        addback.build(**probe)
    probe["extracted"].write_text(PROBE_NETLIST)
    probe["wires_path"].unlink()
    with pytest.raises(addback.AddbackError):
        addback.build(**probe)


def test_netlist_not_from_magic_fails(probe):
    probe["extracted"].write_text(PROBE_NETLIST.replace("extracted by Magic", "extracted by the project"))
    with pytest.raises(addback.AddbackError, match="not Magic's extraction"):
        addback.build(**probe)


def test_name_already_in_use_fails(probe):
    probe["extracted"].write_text(PROBE_NETLIST.replace("Cw1 tail", "Cpwell_tail tail"))
    with pytest.raises(addback.AddbackError, match="in use"):
        addback.build(**probe)


def test_duplicate_wire_row_fails(tmp_path):
    wires = tmp_path / "wires.toml"
    wires.write_text(PROBE_WIRES.replace('net = "in", ', 'net = "out",'))
    with pytest.raises(addback.AddbackError, match="twice"):
        addback.read_wires(wires)


# ------------------------------------------------------------------------------
# Committed wire table
# ------------------------------------------------------------------------------

WIRE_NETS = {"bpp", "bpn", "sump", "sumn", "outp", "outn", "p1", "p1_b", "p1e", "p1e_b", "p2", "p2_b",
             "vbn", "vbp", "vt", "vcn1", "vcn2", "vcp", "vbcm", "servo", "clk_g_b", "init", "init_b", "pd_a"}


def subckt_ports(path, name):
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1] == name:
            return tokens[2:]
    raise AssertionError(f"no .subckt {name} in {path}")


def test_committed_wire_table_covers_every_net_on_a_leaf_port():
    rows = addback.read_wires(ROOT / "layout" / "wires.toml")
    assert {row["net"] for row in rows} == WIRE_NETS
    for row in rows:
        assert row["net"] in subckt_ports(ROOT / "cells" / f"{row['cell']}.spice", row["cell"])
        assert row["metal"] in addback.METALS


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def test_table_rewrites_only_its_section(probe, tmp_path, monkeypatch):
    addback.build(**probe)
    root = tmp_path / "root"
    (root / "layout").mkdir(parents=True)
    (root / "layout" / "probe.py").write_text("")
    (root / "build" / "addback").mkdir(parents=True)
    (root / "build" / "addback" / "probe.csv").write_text(probe["out"].with_suffix(".csv").read_text())
    record = root / "record.rst"
    record.write_text(f"Heading\n\n{addback.TABLE_BEGIN}\nold\n{addback.TABLE_END}\n\nTail\n")
    monkeypatch.chdir(root)
    addback.write_table(record, ["probe", "bias"])
    text = record.read_text()
    assert text.startswith("Heading\n") and text.rstrip().endswith("Tail")
    assert "old" not in text
    assert "Cpwell" not in text
    assert any(line.split()[:3] == ["probe", "tail", "p-well"] for line in text.splitlines())
    assert "Not yet drawn, so not listed: bias." in text


def test_supply_wells_get_nothing(tmp_path):
    gds = tmp_path / "probe.gds"
    nwell_gds(gds, pockets=[("vss", 0.0, 12.0, 12.0)], nwells=[("vdd", 20.0, 10.0, 20.0), ("nb", 40.0, 5.0, 5.0)])
    assert [well.net for well in wells.junctions(gds, tech_file(tmp_path / "probe.tech"))] == ["nb"]
