# ==============================================================================
# wells.py  Well junctions that the extraction leaves out
# ==============================================================================
"""$PYTHON_EXE layout/wells.py GDS [--extracted NETLIST] [--table CSV]

Measures, in any leaf GDS, the area and perimeter of each isolated p-well
and of each n-well on a signal net, and sizes the junction that Magic's
sky130A extraction leaves out. An isolated p-well is a deep n-well shape
minus its n-well ring, and its net is GDS property attribute 1 on the deep
n-well shape (layout/amplifier.py sets it). A signal n-well is an n-well
shape with property attribute 1 set to its net. An untagged n-well, or a
well on vdd or vss, is a supply well and gets nothing.

A pocket gets its pw2dn junction at zero bias (area and sidewall) less the
plain area capacitance that Magic extracts, as a capacitor to vdd. A signal
n-well gets its ps2nw junction at zero bias less Magic's area capacitance,
as a capacitor to vss, or nothing where Magic extracts more. With
--extracted the table also gives the total capacitance that the extracted
netlist carries on each net. A deep n-well with no net, a missing tech file
value or a net that the extracted netlist lacks is an error.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

DNWELL = (64, 18)
NWELL  = (64, 20)
# GDS keeps only numbered properties, so the net name is attribute 1
NET_PROPERTY = 1

# pw2dn at tt, zero bias, from the kit's diode model (cj, cjsw)
JUNCTION_AREA_FF_UM2  = 0.3824
JUNCTION_SIDE_FF_UM   = 0.3743

# ps2nw at tt, zero bias, cj and cjsw each with its tt multiplier
NWELL_AREA_FF_UM2     = 0.0900
NWELL_SIDE_FF_UM      = 0.5761

# A well on a supply carries no signal, so it gets nothing
SUPPLIES = ("vdd", "vss")

# The datasheet's budgeted nodes
BUDGET_NETS = {"amplifier": ("d1p", "d1n", "fp", "fn", "vs2", "tail1", "vctl")}
MAGIC_TECH  = ("sky130A", "libs.tech", "magic", "sky130A.tech")

POCKET_TECH = r"defaultoverlap\s+pwell\s+well\s+dnwell\s+dwell"
NWELL_TECH  = r"defaultareacap\s+nwell\s+well\s+dnwell\s+dwell"


class WellError(Exception):
    """A well with no net, a missing tech value or an unreadable netlist."""


@dataclass
class Well:
    """One well junction: kind pocket or nwell, on one net."""
    kind:      str
    net:       str
    area:      float
    perimeter: float
    extracted: float = 0.0      # Magic's well capacitance, fF/um2

    @property
    def junction(self):
        if self.kind == "pocket":
            return self.area * JUNCTION_AREA_FF_UM2 + self.perimeter * JUNCTION_SIDE_FF_UM
        return self.area * NWELL_AREA_FF_UM2 + self.perimeter * NWELL_SIDE_FF_UM

    @property
    def magic(self):
        return self.area * self.extracted

    @property
    def added(self):
        return max(0.0, self.junction - self.magic)

    @property
    def to(self):
        # pocket against its deep n-well ring, n-well against the substrate
        return "vdd" if self.kind == "pocket" else "vss"


# ------------------------------------------------------------------------------
# Tech file
# ------------------------------------------------------------------------------

def tech_value(tech_path, keys, what):
    """First value of a line in Magic's tech file, aF to fF.

    The first occurrence is the nominal variant, which the kit's file lists
    before its minimum and maximum corners.
    """
    pattern = re.compile(r"^\s*" + keys + r"\s+([0-9.]+)\s*$")
    for line in Path(tech_path).read_text().splitlines():
        match = pattern.match(line)
        if match:
            return float(match.group(1)) / 1000.0
    raise WellError(f"no {what} in {tech_path}")


def extracted_area_capacitance(tech_path):
    """Magic's p-well to deep n-well overlap capacitance, fF/um2."""
    return tech_value(tech_path, POCKET_TECH, "p-well to deep n-well overlap")


def nwell_area_capacitance(tech_path):
    """Magic's n-well to substrate area capacitance, fF/um2."""
    return tech_value(tech_path, NWELL_TECH, "n-well area capacitance")


def default_tech():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise WellError("PDK_ROOT is not set")
    return Path(pdk_root, *MAGIC_TECH)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def read_layout(gds_path):
    if not Path(gds_path).is_file():
        raise WellError(f"no layout {gds_path}")
    layout = db.Layout()
    layout.read(str(gds_path))
    return layout, layout.top_cell()


def top_name(gds_path):
    layout, top = read_layout(gds_path)
    return top.name


def layer_region(layout, top, layer):
    index = layout.find_layer(*layer)
    region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    return region.merged()


def tagged_shapes(layout, top, layer, required):
    """Polygons of one layer by net property, in top cell units."""
    index = layout.find_layer(*layer)
    by_net = {}
    if index is None:
        return by_net
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        net = shape.property(NET_PROPERTY)
        if net is None and required:
            raise WellError(f"deep n-well at {shape.bbox()} has no net property")
        if net is not None:
            by_net.setdefault(str(net), db.Region()).insert(shape.polygon.transformed(iterator.trans()))
        iterator.next()
    return by_net


def measure_wells(gds_path, required=()):
    """Area (um2) and perimeter (um) of each isolated p-well, by net."""
    layout, top = read_layout(gds_path)
    dbu = layout.dbu
    rings = layer_region(layout, top, NWELL)
    wells = {}
    for net, pieces in tagged_shapes(layout, top, DNWELL, required=True).items():
        if net in SUPPLIES:
            continue
        # abutting pieces of one net merge before the perimeter is taken
        inner = (pieces.merged() - rings).merged()
        wells[net] = (inner.area() * dbu * dbu, inner.perimeter() * dbu)
    missing = [net for net in required if net not in wells]
    if missing:
        raise WellError(f"no isolated p-well for {', '.join(missing)}")
    return wells


def measure_nwells(gds_path):
    """Area (um2) and perimeter (um) of each n-well on a signal net."""
    layout, top = read_layout(gds_path)
    dbu = layout.dbu
    everything = layer_region(layout, top, NWELL)
    deep = layer_region(layout, top, DNWELL)
    by_net = {net: region.merged() for net, region in tagged_shapes(layout, top, NWELL, required=False).items()}
    wells = {}
    for net, region in by_net.items():
        if net in SUPPLIES:
            continue
        region.merge()
        if not region.interacting(deep).is_empty():
            raise WellError(f"n-well of {net} touches a deep n-well")
        others = (everything - region).merged()
        if not region.sized(1).interacting(others).is_empty():
            raise WellError(f"n-well of {net} touches an n-well of another net")
        wells[net] = (region.area() * dbu * dbu, region.perimeter() * dbu)
    return wells


def junctions(gds_path, tech_path):
    """Every well junction of one leaf, pockets first, by net."""
    overlap = extracted_area_capacitance(tech_path)
    area_cap = nwell_area_capacitance(tech_path)
    found = [Well("pocket", net, area, perimeter, overlap)
             for net, (area, perimeter) in sorted(measure_wells(gds_path).items())]
    found += [Well("nwell", net, area, perimeter, area_cap)
              for net, (area, perimeter) in sorted(measure_nwells(gds_path).items())]
    return found


def junction_fF(area, perimeter):
    return area * JUNCTION_AREA_FF_UM2 + perimeter * JUNCTION_SIDE_FF_UM


def node_capacitance(netlist_path, nets):
    """Total capacitance (fF) on each net of a flat extracted netlist."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    totals = {net: 0.0 for net in nets}
    seen = set()
    for line in Path(netlist_path).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise WellError(f"unreadable capacitor line: {line}")
        match = re.fullmatch(r"([0-9.eE+-]+)([afpn]?)[fF]?", fields[3])
        if not match:
            raise WellError(f"unreadable capacitor value: {line}")
        value = float(match.group(1)) * scale.get(match.group(2).lower(), 1.0) * 1e15
        for node in fields[1:3]:
            if node in totals:
                totals[node] += value
                seen.add(node)
    absent = [net for net in nets if net not in seen]
    if absent:
        raise WellError(f"{netlist_path} has no capacitance on {', '.join(absent)}")
    return totals


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def table_rows(found, nets, extracted):
    rows = ["net,well,to,well_area_um2,well_perimeter_um,junction_fF,extracted_well_fF,added_fF,extracted_total_fF"]
    by_net = {well.net: well for well in found}
    for net in nets:
        well = by_net.get(net)
        total = f"{extracted[net]:.2f}" if extracted else ""
        if well is None:
            rows.append(f"{net},none,,0.00,0.00,0.00,0.00,0.00,{total}")
            continue
        rows.append(f"{net},{well.kind},{well.to},{well.area:.2f},{well.perimeter:.2f},"
                    f"{well.junction:.2f},{well.magic:.2f},{well.added:.2f},{total}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/wells.py", description=__doc__.split("\n")[0])
    parser.add_argument("gds")
    parser.add_argument("--extracted")
    parser.add_argument("--table")
    args = parser.parse_args(argv)

    try:
        tech = default_tech()
        found = junctions(args.gds, tech)
        cell = top_name(args.gds)
        nets = list(BUDGET_NETS.get(cell, ()))
        nets += [well.net for well in found if well.net not in nets]
        extracted = node_capacitance(args.extracted, nets) if args.extracted else None
    except (WellError, OSError) as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1

    rows = table_rows(found, nets, extracted)
    print("\n".join(rows))
    if args.table:
        Path(args.table).parent.mkdir(parents=True, exist_ok=True)
        Path(args.table).write_text("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
