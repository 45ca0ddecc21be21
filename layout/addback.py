# ==============================================================================
# addback.py  Extracted leaf netlist with well and wire add-backs
# ==============================================================================
"""$PYTHON_EXE layout/addback.py CELL [--gds GDS] [--extracted NETLIST] [--wires TOML] [--out SPICE]
$PYTHON_EXE layout/addback.py --table RST CELL ...

Reads Magic's flat extraction of one leaf, as `signoff extract` writes it,
and writes the same .subckt with the well junctions of layout/wells.py and
the leaf's rows of layout/wires.toml appended inside it as capacitors. It
also writes a record of every add-back beside the netlist (CELL.csv).

Every nfet body other than vss must be a tagged isolated p-well of the GDS,
and every pfet body other than vdd a signal n-well, and the reverse. A well
or wire net that the netlist lacks, a missing file, an unreadable line or a
name already in use is an error.

With --table it rewrites the generated section of the record (doc/
addbacks.rst) from the built records of the cells given. A cell with no
layout script under layout/ is listed as not drawn.
"""

import argparse
import csv
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wells  # noqa: E402


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

GDS        = "build/gds/{cell}.gds"
EXTRACTED  = "build/extracted/{cell}.spice"
OUT        = "build/addback/{cell}.spice"
WIRES      = "layout/wires.toml"
SCRIPT     = "layout/{cell}.py"

# Magic's layer and plane names for a metal of the tech file
METALS = {"li":   ("allli", "locali"), "met1": ("allm1", "metal1"), "met2": ("allm2", "metal2"),
          "met3": ("allm3", "metal3"), "met4": ("allm4", "metal4"), "met5": ("allm5", "metal5")}

RECORD_FIELDS = ("cell", "kind", "net", "to", "area_um2", "perimeter_um", "junction_fF", "magic_well_fF",
                 "magic_net_fF", "added_fF", "metal", "width_um", "length_um", "aF_per_um", "basis")

TABLE_BEGIN = ".. begin generated tables"
TABLE_END   = ".. end generated tables"

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[afpnumkg])?[a-z]*", re.IGNORECASE)


class AddbackError(Exception):
    """A missing file or net, or a netlist line that cannot be read."""


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

@dataclass
class Netlist:
    """One flat .subckt, its lines kept as written."""
    cell:        str
    ports:       list
    body:        list                               # from .subckt up to .ends
    names:       set  = field(default_factory=set)  # lower case
    nodes:       set  = field(default_factory=set)
    capacitance: dict = field(default_factory=dict)  # fF by node
    nfet_bodies: set  = field(default_factory=set)
    pfet_bodies: set  = field(default_factory=set)


def spice_value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise AddbackError(f"{where}: unreadable value '{text}'")
    return float(match.group(1)) * UNITS.get((match.group(2) or "").lower(), 1.0)


def read_netlist(path, cell, from_magic=True):
    """The flat .subckt CELL of an extraction, every line accounted for."""
    path = Path(path)
    if not path.is_file():
        raise AddbackError(f"no extracted netlist {path}")
    raw = path.read_text().splitlines()
    # signoff extract writes a cell's given netlist, an add-back included,
    # under the same name when its configuration has an extracted key
    if from_magic and (not raw or raw[0].strip() != f"* {cell}, extracted by Magic"):
        raise AddbackError(f"{path} is not Magic's extraction of {cell} (first line "
                           f"'{raw[0] if raw else ''}'); extract with layout/extract.toml")
    # statements with their continuation lines, by first line number
    statements = []
    for number, line in enumerate(raw, start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise AddbackError(f"{path}:{number}: continuation with no line")
            statements[-1][1].extend(text[1:].split())
            continue
        statements.append((number, text.split()))

    netlist, ended = None, False
    for number, tokens in statements:
        where = f"{path}:{number}"
        head = tokens[0].lower()
        if ended:
            raise AddbackError(f"{where}: line after .ends")
        if head == ".subckt":
            if netlist is not None:
                raise AddbackError(f"{where}: a second .subckt")
            if len(tokens) < 2 or tokens[1] != cell:
                raise AddbackError(f"{where}: .subckt is not {cell}")
            netlist = Netlist(cell, tokens[2:], [])
            netlist.nodes.update(tokens[2:])
            continue
        if netlist is None:
            raise AddbackError(f"{where}: '{tokens[0]}' before .subckt")
        if head == ".ends":
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != cell):
                raise AddbackError(f"{where}: .ends is not {cell}")
            ended = True
            continue
        read_element(netlist, tokens, where)
    if netlist is None or not ended:
        raise AddbackError(f"{path}: no complete .subckt {cell}")
    start = next(index for index, line in enumerate(raw) if line.strip().lower().startswith(".subckt"))
    end = max(index for index, line in enumerate(raw) if line.strip().lower().startswith(".ends"))
    netlist.body = raw[start:end]
    return netlist


def read_element(netlist, tokens, where):
    name = tokens[0]
    kind = name[0].lower()
    if name.lower() in netlist.names:
        raise AddbackError(f"{where}: {name} appears twice")
    netlist.names.add(name.lower())
    if kind == "c":
        if len(tokens) != 4:
            raise AddbackError(f"{where}: unreadable capacitor line")
        value = spice_value(tokens[3], where) * 1e15
        for node in tokens[1:3]:
            netlist.nodes.add(node)
            netlist.capacitance[node] = netlist.capacitance.get(node, 0.0) + value
    elif kind == "r":
        if len(tokens) < 4:
            raise AddbackError(f"{where}: unreadable resistor line")
        spice_value(tokens[3], where)
        netlist.nodes.update(tokens[1:3])
    elif kind == "x":
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) < 2:
            raise AddbackError(f"{where}: unreadable instance line")
        nodes, model = positional[:-1], positional[-1].lower()
        netlist.nodes.update(nodes)
        if "fet" in model:
            if len(nodes) != 4:
                raise AddbackError(f"{where}: MOS with {len(nodes)} nodes")
            if "nfet" in model and nodes[3] != "vss":
                netlist.nfet_bodies.add(nodes[3])
            if "pfet" in model and nodes[3] != "vdd":
                netlist.pfet_bodies.add(nodes[3])
    else:
        raise AddbackError(f"{where}: unreadable line '{' '.join(tokens)}'")


# ------------------------------------------------------------------------------
# Add-backs
# ------------------------------------------------------------------------------

def wire_capacitance(tech_path, metal):
    """Area (aF/um2) and fringe (aF/um) to substrate of one metal."""
    if metal not in METALS:
        raise AddbackError(f"no metal {metal}")
    layer, plane = METALS[metal]
    area = wells.tech_value(tech_path, rf"defaultareacap\s+{layer}\s+{plane}", f"{metal} area capacitance")
    fringe = wells.tech_value(tech_path, rf"defaultperimeter\s+{layer}\s+{plane}", f"{metal} fringe capacitance")
    return area * 1000.0, fringe * 1000.0


def read_wires(path):
    """Rows of the wire table; each net once."""
    path = Path(path)
    if not path.is_file():
        raise AddbackError(f"no wire table {path}")
    try:
        rows = tomllib.loads(path.read_text()).get("wire")
    except tomllib.TOMLDecodeError as error:
        raise AddbackError(f"{path}: {error}") from None
    if not rows:
        raise AddbackError(f"{path}: no wire rows")
    seen = set()
    keys = {"net", "cell", "metal", "width_um", "length_um", "route"}
    for row in rows:
        if set(row) != keys:
            raise AddbackError(f"{path}: row {row.get('net', '?')} needs exactly {', '.join(sorted(keys))}")
        if row["net"] in seen:
            raise AddbackError(f"{path}: {row['net']} appears twice")
        if row["width_um"] <= 0 or row["length_um"] <= 0:
            raise AddbackError(f"{path}: {row['net']} needs a positive width and length")
        seen.add(row["net"])
    return rows


def records(cell, netlist, found, wires, tech_path):
    """One record a well and a wire of this cell."""
    rows = []
    for well in found:
        rows.append({"cell": cell, "kind": well.kind, "net": well.net, "to": well.to,
                     "area_um2": well.area, "perimeter_um": well.perimeter,
                     "junction_fF": well.junction, "magic_well_fF": well.magic,
                     "magic_net_fF": netlist.capacitance.get(well.net, 0.0), "added_fF": well.added,
                     "metal": "", "width_um": "", "length_um": "", "aF_per_um": "",
                     "basis": "pw2dn at zero bias" if well.kind == "pocket" else "ps2nw at zero bias"})
    for wire in wires:
        area, fringe = wire_capacitance(tech_path, wire["metal"])
        per_um = wire["width_um"] * area + 2 * fringe
        rows.append({"cell": cell, "kind": "wire", "net": wire["net"], "to": "vss",
                     "area_um2": "", "perimeter_um": "", "junction_fF": "", "magic_well_fF": "",
                     "magic_net_fF": netlist.capacitance.get(wire["net"], 0.0),
                     "added_fF": per_um * wire["length_um"] / 1000.0,
                     "metal": wire["metal"], "width_um": wire["width_um"], "length_um": wire["length_um"],
                     "aF_per_um": per_um, "basis": wire["route"]})
    return rows


def check_nets(cell, netlist, found, wires):
    pockets = {well.net for well in found if well.kind == "pocket"}
    nwells = {well.net for well in found if well.kind == "nwell"}
    problems = []
    for net in sorted(netlist.nfet_bodies - pockets):
        problems.append(f"nfet body {net} has no tagged isolated p-well")
    for net in sorted(netlist.pfet_bodies - nwells):
        problems.append(f"pfet body {net} has no tagged n-well")
    for net in sorted((pockets | nwells) - netlist.nodes):
        problems.append(f"well net {net} is not in the netlist")
    for net in sorted((pockets - netlist.nfet_bodies) | (nwells - netlist.pfet_bodies)):
        if net in netlist.nodes:
            problems.append(f"well net {net} is no MOS body in the netlist")
    for wire in wires:
        if wire["net"] not in netlist.ports:
            problems.append(f"wire net {wire['net']} is not a port of {cell}")
    if problems:
        raise AddbackError(f"{cell}: " + "; ".join(problems))


def element_name(netlist, kind, net):
    """C plus pwell, nwell or wire and the net, unused so far."""
    name = f"C{'pwell' if kind == 'pocket' else kind}_{net}"
    if name.lower() in netlist.names:
        raise AddbackError(f"{netlist.cell}: {name} is already in use")
    netlist.names.add(name.lower())
    return name


def write_netlist(netlist, rows, sources):
    width = max([len(row["net"]) for row in rows] + [4])
    lines = [
        "* " + "=" * 78,
        f"* {netlist.cell}.spice  Extracted {netlist.cell} with well and wire add-backs",
        "* " + "=" * 78,
        f"* Generated by layout/addback.py from {', '.join(sources[:-1])}",
        f"* and {sources[-1]}; do not edit.",
        "* Magic's extraction as written, then the pw2dn junction of each isolated",
        "* p-well to vdd, the ps2nw junction of each signal n-well to vss, each less",
        "* the area capacitance that Magic extracts, and the estimated inter-leaf",
        "* wiring on this leaf's ports to vss (doc/addbacks.rst).",
        "",
    ]
    lines += netlist.body
    wells_rows = [row for row in rows if row["kind"] != "wire"]
    wire_rows = [row for row in rows if row["kind"] == "wire"]
    lines += ["", "* " + "-" * 78, "* Well junctions", "* " + "-" * 78]
    if not wells_rows:
        lines.append("* none: no isolated p-well and no signal n-well")
    for row in wells_rows:
        lines.append(f"* {row['kind']} {row['net']}, {row['area_um2']:.2f} um2, {row['perimeter_um']:.2f} um: "
                     f"{row['junction_fF']:.2f} fF less Magic's {row['magic_well_fF']:.2f} fF")
        if row["added_fF"] <= 0:
            lines.append("* nothing added, Magic extracts more than the junction")
            continue
        name = element_name(netlist, row["kind"], row["net"])
        lines.append(f"{name:<{width + 6}} {row['net']:<{width}} {row['to']:<4} {row['added_fF']:.2f}e-15")
    lines += ["", "* " + "-" * 78, "* Inter-leaf wiring", "* " + "-" * 78]
    if not wire_rows:
        lines.append("* none: no wire estimate on this leaf")
    for row in wire_rows:
        lines.append(f"* {row['metal']} {row['width_um']:.2f} um x {row['length_um']} um at "
                     f"{row['aF_per_um']:.2f} aF/um: {row['basis']}")
        name = element_name(netlist, "wire", row["net"])
        lines.append(f"{name:<{width + 6}} {row['net']:<{width}} {row['to']:<4} {row['added_fF']:.2f}e-15")
    lines += ["", f".ends {netlist.cell}", ""]
    return "\n".join(lines)


def build(cell, gds, extracted, wires_path, out, tech_path):
    """Write out and its record; return the records."""
    netlist = read_netlist(extracted, cell)
    try:
        found = wells.junctions(gds, tech_path)
    except (wells.WellError, OSError) as error:
        raise AddbackError(f"{cell}: {error}") from None
    wires = [row for row in read_wires(wires_path) if row["cell"] == cell]
    check_nets(cell, netlist, found, wires)
    rows = records(cell, netlist, found, wires, tech_path)
    text = write_netlist(netlist, rows, [str(extracted), str(gds), str(wires_path)])
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    with open(out.with_suffix(".csv"), "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=RECORD_FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.2f}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    return rows


# ------------------------------------------------------------------------------
# Record tables
# ------------------------------------------------------------------------------

def rst_table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    def line(items):
        return "  ".join(f"{str(item):<{width}}" for item, width in zip(items, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise AddbackError(f"no add-back record {path}; build the add-back first")
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def generated_tables(cells, root="."):
    """The generated section: wells, wires and leaves not drawn."""
    drawn = [cell for cell in cells if Path(root, SCRIPT.format(cell=cell)).is_file()]
    undrawn = [cell for cell in cells if cell not in drawn]
    rows = []
    for cell in drawn:
        rows += read_record(Path(root, OUT.format(cell=cell)).with_suffix(".csv"))
    well_rows, wire_rows = [], []
    for record in rows:
        if record["kind"] == "wire":
            wire_rows.append([record["cell"], record["net"], record["metal"], f"{float(record['width_um']):.2f}",
                              record["length_um"], f"{float(record['aF_per_um']):.2f}", record["magic_net_fF"],
                              record["added_fF"]])
        else:
            well_rows.append([record["cell"], record["net"], "p-well" if record["kind"] == "pocket" else "n-well",
                              record["area_um2"], record["perimeter_um"], record["junction_fF"],
                              record["magic_well_fF"], record["magic_net_fF"], record["added_fF"], record["to"]])
    lines = [TABLE_BEGIN, "",
             ".. Generated by layout/addback.py (make addback-table) from build/addback/CELL.csv; do not edit.",
             ""]
    lines += ["The well junctions of the drawn leaves are listed below. Areas are in um2,",
              "perimeters in um and capacitances in fF.", ""]
    if well_rows:
        lines += rst_table(["Leaf", "Net", "Well", "Area", "Perimeter", "Junction", "Magic's well",
                            "Magic's net", "Added", "To"], well_rows)
    else:
        lines.append("No drawn leaf has a well to add back.")
    lines += ["", "The wire estimates on the drawn leaves are listed below. Width and length",
              "are in um, and capacitances in fF.", ""]
    if wire_rows:
        lines += rst_table(["Leaf", "Port", "Metal", "Width", "Length", "aF/um", "Magic's net", "Added"],
                           wire_rows)
    else:
        lines.append("No drawn leaf carries a wire estimate.")
    lines.append("")
    if undrawn:
        lines.append(f"Not yet drawn, so not listed: {', '.join(undrawn)}.")
    else:
        lines.append("Every leaf is drawn.")
    lines += ["", TABLE_END]
    return lines


def write_table(rst_path, cells):
    path = Path(rst_path)
    if not path.is_file():
        raise AddbackError(f"no record {path}")
    text = path.read_text().splitlines()
    try:
        begin, end = text.index(TABLE_BEGIN), text.index(TABLE_END)
    except ValueError:
        raise AddbackError(f"{path} has no generated section") from None
    path.write_text("\n".join(text[:begin] + generated_tables(cells) + text[end + 1:]) + "\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/addback.py", description=__doc__.split("\n")[0])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds")
    parser.add_argument("--extracted")
    parser.add_argument("--wires", default=WIRES)
    parser.add_argument("--out")
    parser.add_argument("--table")
    args = parser.parse_args(argv)
    try:
        if args.table:
            write_table(args.table, args.cells)
            print(f"addback: wrote the tables of {args.table}")
            return 0
        if len(args.cells) != 1:
            raise AddbackError("one cell at a time, or --table")
        cell = args.cells[0]
        out = args.out or OUT.format(cell=cell)
        rows = build(cell, args.gds or GDS.format(cell=cell), args.extracted or EXTRACTED.format(cell=cell),
                     args.wires, out, wells.default_tech())
    except (AddbackError, wells.WellError, OSError) as error:
        print(f"addback: {error}", file=sys.stderr)
        return 1
    added = [row["added_fF"] for row in rows if row["added_fF"] > 0]
    print(f"addback: wrote {out}, {len(added)} capacitors, {sum(added):.2f} fF added")
    return 0


if __name__ == "__main__":
    sys.exit(main())
