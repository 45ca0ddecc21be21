# ==============================================================================
# wells.py  Well junctions that the extraction leaves out
# ==============================================================================
"""$PYTHON_EXE layout/wells.py GDS [--extracted NETLIST] [--out SPICE] [--table CSV]

Measures the area and perimeter of each isolated p-well of the drawn
amplifier, estimates its junction to deep n-well from the kit's pw2dn area
and sidewall capacitance at zero bias, subtracts the plain area capacitance
that Magic's sky130A rules extract, and writes the difference as the
subcircuit amplifier_wells. With --extracted it also tabulates the total
capacitance that the extracted netlist carries on each budgeted node.

An isolated p-well is a deep n-well shape minus its n-well ring. Its net is
GDS property attribute 1 that layout/amplifier.py sets on the deep n-well
shape. A well with no such property, a missing tech file value or a net the
extracted netlist lacks is an error.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

DNWELL = (64, 18)
# GDS keeps only numbered properties, so the net name is attribute 1
NET_PROPERTY = 1
NWELL  = (64, 20)

# pw2dn at tt, zero bias, from the kit's diode model (cj, cjsw)
JUNCTION_AREA_FF_UM2  = 0.3824
JUNCTION_SIDE_FF_UM   = 0.3743

WELL_NETS   = ("tail1", "fp", "fn", "vs2")
BUDGET_NETS = ("d1p", "d1n", "fp", "fn", "vs2", "tail1", "vctl")
MAGIC_TECH  = ("sky130A", "libs.tech", "magic", "sky130A.tech")


class WellError(Exception):
    """A well with no net, a missing tech value or an unreadable netlist."""


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def extracted_area_capacitance(tech_path):
    """Magic's p-well to deep n-well overlap capacitance, fF/um2."""
    pattern = re.compile(r"^\s*defaultoverlap\s+pwell\s+well\s+dnwell\s+dwell\s+([0-9.]+)\s*$")
    for line in Path(tech_path).read_text().splitlines():
        match = pattern.match(line)
        if match:
            return float(match.group(1)) / 1000.0
    raise WellError(f"no p-well to deep n-well overlap in {tech_path}")


def measure_wells(gds_path):
    """Area (um2) and perimeter (um) of each isolated p-well, by net."""
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.top_cell()
    dbu = layout.dbu
    dnwell_layer = layout.find_layer(*DNWELL)
    nwell_layer = layout.find_layer(*NWELL)
    if dnwell_layer is None:
        raise WellError(f"{gds_path} has no deep n-well")
    rings = db.Region(top.begin_shapes_rec(nwell_layer)) if nwell_layer is not None else db.Region()
    rings.merge()

    wells = {}
    iterator = top.begin_shapes_rec(dnwell_layer)
    while not iterator.at_end():
        shape = iterator.shape()
        net = shape.property(NET_PROPERTY)
        if net is None:
            raise WellError(f"deep n-well at {shape.bbox()} has no net property")
        polygon = shape.polygon.transformed(iterator.trans())
        inner = db.Region(polygon) - rings
        inner.merge()
        area, perimeter = wells.get(str(net), (0.0, 0.0))
        wells[str(net)] = (area + inner.area() * dbu * dbu, perimeter + inner.perimeter() * dbu)
        iterator.next()
    missing = [net for net in WELL_NETS if net not in wells]
    if missing:
        raise WellError(f"no isolated p-well for {', '.join(missing)}")
    return wells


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

def subcircuit(wells, overlap):
    lines = [
        "* " + "=" * 78,
        "* amplifier_wells.spice  Well junctions the amplifier extraction leaves out",
        "* " + "=" * 78,
        "* Generated by layout/wells.py from build/gds/amplifier.gds; do not edit.",
        "* Each capacitor is the pw2dn junction at zero bias (area and sidewall)",
        f"* less the {overlap:.3f} fF/um2 area capacitance that Magic extracts. They are",
        "* capacitors to vdd because the kit's pw2dn diode model stops the ngspice",
        "* transient with a timestep too small.",
        "",
        ".subckt amplifier_wells vdd vss d1p d1n tail1 fp fn vs2 vctl",
        "",
    ]
    for index, net in enumerate(WELL_NETS, start=1):
        area, perimeter = wells[net]
        added = junction_fF(area, perimeter) - overlap * area
        if added <= 0:
            raise WellError(f"well {net}: extraction already carries more than the junction")
        lines.append(f"cw{index}   {net:<6} vdd  {added:.2f}f    $ {area:.1f} um2, {perimeter:.1f} um")
    lines += ["", ".ends amplifier_wells", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/wells.py", description=__doc__.split("\n")[0])
    parser.add_argument("gds")
    parser.add_argument("--extracted")
    parser.add_argument("--out")
    parser.add_argument("--table")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("wells: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        overlap = extracted_area_capacitance(Path(pdk_root, *MAGIC_TECH))
        wells = measure_wells(args.gds)
        text = subcircuit(wells, overlap)
        extracted = node_capacitance(args.extracted, BUDGET_NETS) if args.extracted else None
    except (WellError, OSError) as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1

    rows = ["net,well_area_um2,well_perimeter_um,junction_fF,extracted_well_fF,added_fF,extracted_total_fF"]
    for net in BUDGET_NETS:
        area, perimeter = wells.get(net, (0.0, 0.0))
        junction = junction_fF(area, perimeter)
        added = junction - overlap * area if net in wells else 0.0
        total = f"{extracted[net]:.2f}" if extracted else ""
        rows.append(f"{net},{area:.2f},{perimeter:.2f},{junction:.2f},{overlap * area:.2f},{added:.2f},{total}")
    print("\n".join(rows))
    if args.table:
        Path(args.table).parent.mkdir(parents=True, exist_ok=True)
        Path(args.table).write_text("\n".join(rows) + "\n")
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
