.. ==============================================================================
.. addbacks.rst  Well and wire add-backs on the extracted leaves
.. ==============================================================================

Well and wire add-backs
=======================

1. Description
--------------

Magic's sky130A extraction of a leaf leaves out part of two loads: the
junction of each isolated p-well to its deep n-well and of each n-well on a
signal net to the substrate, and the wiring between leaves, which lies in
no leaf's layout. No ideal element may stand in the macro's schematic,
because the macro's LVS compares all of it. The add-backs are therefore
appended to the extracted netlists that are simulated.

layout/addback.py reads a leaf's flat extraction, as ``signoff extract``
writes it to build/extracted/CELL.spice, and writes
build/addback/CELL.spice. That is the same .subckt with one capacitor for
each well junction and each wire estimate of the leaf appended inside it.
A configuration simulates it through the cell's ``extracted`` key, which
signoff accepts when the netlist matches the schematic and holds at least
half of Magic's capacitance. Ideal capacitors are allowed there.

The script fails on a missing file, a missing net or a line it cannot
read. Every nfet body other than vss in the extraction must have a tagged
isolated p-well in the GDS, every pfet body other than vdd a signal
n-well, and each well a MOS body of its net.

2. Well junctions
-----------------

layout/wells.py measures each well in the leaf's GDS. An isolated p-well
is a deep n-well shape minus its n-well ring, and its net is GDS property
attribute 1 of the deep n-well shape. A signal n-well is an n-well shape
with property attribute 1 set to its net. An n-well with no property is a
supply well and gets nothing, as does a well on vdd or vss. Each junction
is taken at tt and zero bias from the kit's diode models, and Magic's own
well capacitance on that area is subtracted. The values per unit are
listed below.

============================  ======  =========  ==========================
Quantity                      Area    Perimeter  Source
============================  ======  =========  ==========================
pw2dn junction                0.3824  0.3743     kit model, cj and cjsw
ps2nw junction                0.0900  0.5761     kit model, cj and cjsw
Magic, p-well to deep n-well  0.120   none       tech file, defaultoverlap
Magic, n-well to substrate    0.120   none       tech file, defaultareacap
============================  ======  =========  ==========================

Area values are in fF/um2 and perimeter values in fF/um. Each model value
is cj or cjsw with its tt multiplier, except the pw2dn sidewall, which
was first derived without its multiplier of 0.963 and is kept so. It reads
3.8% above the model, on the side of less phase margin.

A pocket's capacitor goes to vdd, because the kit's pw2dn diode model
stops the ngspice transient with a timestep too small. A signal n-well's
capacitor goes to vss, the substrate. Magic's n-well value is an area term
alone. Probe n-wells of 10 x 20, 20 x 20 and 40 x 40 um extracted as 24.04,
48.04 and 192.04 fF to the substrate. The added n-well capacitance is
therefore the ps2nw sidewall less 0.030 fF/um2 of area. It is positive for
a square well under about 77 um a side, and nothing is added for a wider
well.

The level servo's two n-wells in the amplifier sit at the servo pair's
sources, xota_ta and xota_tb. They were first drawn with no net property,
which the body check of layout/addback.py caught, and layout/amplifier.py
now tags them as every leaf script tags its signal wells.

3. Wire estimates
-----------------

layout/wires.toml holds one hand-written row for each net between leaves,
on exactly one leaf port, with a metal, a width, a route length and the
route taken. Each becomes a capacitor to vss of length times (width times
area capacitance plus twice the fringe), both to substrate, from the
nominal variant of Magic's sky130A tech file. The values of the metals
used are listed below.

=======  ==========  ============  ========  =========
Metal    Area        Fringe        Width     Per um
=======  ==========  ============  ========  =========
met2     17.50       37.76         0.30      80.77
met3     12.37       40.99         0.30      85.69
met3     12.37       40.99         1.00      94.35
met3     12.37       40.99         2.00      106.72
met4     8.42        36.68         0.50      77.57
=======  ==========  ============  ========  =========

Area values are in aF/um2, fringe and per-um values in aF/um, widths in um.
Coupling to neighbouring wires is left out.

Each net sits on the leaf whose own configuration is most sensitive to
it. The summing nodes, the outputs and servo sit on the amplifier,
whose configuration judges the loop. The plates sit on the sampler, so they
stay whichever input switch view runs. The phase lines and clk_g_b sit on
clkgen, the bias lines and pd_a on bias, and init and init_b on the
sampler.

The schematic estimates that the drawn leaves dropped are listed below
for comparison.

============================  ===========  ================================
Net                           Estimate     Held then
============================  ===========  ================================
bpp, bpn                      120 fF       plate, wiring and the wells of
                                           the two input NMOS, which are now
                                           the input switch's own
sump, sumn                    10 fF        top plate wiring
p1, p1_b                      20 fF        phase wiring
p1e, p1e_b, p2, p2_b          15 fF        phase wiring
vtr, ta, tb, rc in bias       9, 15, 15    well junctions of the isolated
                              and 12 fF    replicas, to vdd
============================  ===========  ================================

Magic extracts a MIM's bottom plate to the substrate over its whole met3
area and edge, so the plates need no estimate of their own. It also
extracts a met4 to met3 overlap of about 84 aF/um2 between the two plates
of every MIM, in parallel with the kit's device model, which already
carries the plate area. On each 1 pF sampling capacitor that is 43 fF, so
the extracted Cs reads about 4% high, and the CMFB and servo capacitors
likewise. Nothing is subtracted for it, and no bench probed its effect.

4. Floorplan assumed
--------------------

The routes follow the floorplan of the architecture's section 11, placed
as below. Positions are in um from the amplifier's axis and its bottom
edge. Each route is the Manhattan length between the ports it joins, with
every branch.

==========  ========================  ========================================
Leaf        Place                     Ports assumed
==========  ========================  ========================================
amplifier   x -36 to 36, y 0 to 228   its drawn pins
sampler     halves at x 36 to 76,     phases and init on the bottom edge at x
            mirrored                  56, top plates facing the summing pins
inswitch    x 76 to 116, mirrored     plate on the inner edge against the
                                      sampler's plate port, phases at x 96
clkgen      centred at x 0, y -20     outputs on its top edge
bias        x 20 to 80, y -40 to -5   outputs on its top edge near x 30
thctl       x -70 to -24, y -60       outputs on its right and top edges
            to -14
==========  ========================  ========================================

5. Record
---------

The tables below are written by ``make addback-table`` from the records
that layout/addback.py builds beside each add-back netlist, here on commit
6a757cf, whose layouts and add-backs the clean-clone sign-off runs of
d25b427 and d340832 rebuilt unchanged. Magic's well
is the well capacitance subtracted, and Magic's net is the whole
capacitance that the leaf's extraction carries on that net, wiring and
wells together.

.. begin generated tables

.. Generated by layout/addback.py (make addback-table) from build/addback/CELL.csv; do not edit.

The well junctions of the drawn leaves are listed below. Areas are in um2,
perimeters in um and capacitances in fF.

=========  ===========  ======  ======  =========  ========  ============  ===========  =====  ===
Leaf       Net          Well    Area    Perimeter  Junction  Magic's well  Magic's net  Added  To
=========  ===========  ======  ======  =========  ========  ============  ===========  =====  ===
amplifier  fn           p-well  31.98   22.96      20.82     3.84          19.71        16.98  vdd
amplifier  fp           p-well  31.98   22.96      20.82     3.84          19.76        16.98  vdd
amplifier  tail1        p-well  132.75  81.39      81.23     15.93         74.45        65.30  vdd
amplifier  vs2          p-well  134.41  66.32      76.22     16.13         101.24       60.09  vdd
amplifier  xota_ta      n-well  44.01   27.36      19.72     5.28          42.85        14.44  vss
amplifier  xota_tb      n-well  44.01   27.36      19.72     5.28          41.53        14.44  vss
sampler    bpn          p-well  20.14   19.44      14.98     2.42          81.11        12.56  vdd
sampler    bpp          p-well  20.14   19.44      14.98     2.42          81.11        12.56  vdd
sampler    vcm          p-well  126.43  64.50      72.49     15.17         136.22       57.32  vdd
sampler    bpn          n-well  34.08   23.68      16.71     4.09          81.11        12.62  vss
sampler    bpp          n-well  34.08   23.68      16.71     4.09          81.11        12.62  vss
inswitch   plate        p-well  104.64  44.57      56.70     12.56         115.75       44.14  vdd
inswitch   plate        n-well  108.68  45.29      35.87     13.04         115.75       22.83  vss
bias       rc           p-well  9.99    14.60      9.29      1.20          21.37        8.09   vdd
bias       ta           p-well  11.59   15.50      10.23     1.39          25.94        8.84   vdd
bias       tb           p-well  9.59    14.80      9.21      1.15          7.89         8.06   vdd
bias       vcn2_source  p-well  4.06    8.10       4.58      0.49          1.70         4.10   vdd
=========  ===========  ======  ======  =========  ========  ============  ===========  =====  ===

The wire estimates on the drawn leaves are listed below. Width and length
are in um, and capacitances in fF.

=========  =======  =====  =====  ======  ======  ===========  =====
Leaf       Port     Metal  Width  Length  aF/um   Magic's net  Added
=========  =======  =====  =====  ======  ======  ===========  =====
amplifier  sump     met4   0.50   35      77.57   19.62        2.71
amplifier  sumn     met4   0.50   35      77.57   20.05        2.71
amplifier  outp     met3   1.00   120     94.35   46.86        11.32
amplifier  outn     met3   1.00   120     94.35   40.72        11.32
amplifier  servo    met3   0.30   215     85.69   107.73       18.42
sampler    bpp      met3   2.00   20      106.72  81.11        2.13
sampler    bpn      met3   2.00   20      106.72  81.11        2.13
sampler    init     met2   0.30   315     80.77   9.90         25.44
sampler    init_b   met2   0.30   355     80.77   17.70        28.67
bias       vt       met3   0.30   45      85.69   5.21         3.86
bias       vbcm     met3   0.30   85      85.69   37.28        7.28
bias       vbp      met3   0.30   100     85.69   35.20        8.57
bias       vcp      met3   0.30   115     85.69   27.04        9.85
bias       vcn2     met3   0.30   130     85.69   16.00        11.14
bias       vbn      met3   0.30   125     85.69   14.23        10.71
bias       vcn1     met3   0.30   165     85.69   15.53        14.14
bias       pd_a     met2   0.30   170     80.77   20.41        13.73
clkgen     p1       met2   0.30   260     80.77   11.51        21.00
clkgen     p1_b     met2   0.30   270     80.77   18.16        21.81
clkgen     p1e      met2   0.30   135     80.77   20.62        10.90
clkgen     p1e_b    met2   0.30   135     80.77   11.61        10.90
clkgen     p2       met2   0.30   180     80.77   22.05        14.54
clkgen     p2_b     met2   0.30   190     80.77   6.23         15.35
clkgen     clk_g_b  met2   0.30   30      80.77   10.69        2.42
=========  =======  =====  =====  ======  ======  ===========  =====

Every leaf is drawn.

.. end generated tables

6. Use
------

layout/extract.toml is the extraction's own configuration. It lists every
leaf with its layout and carries no ``extracted`` key, because signoff
extracts only a cell with none. It stays outside signoff/, because CI runs
every configuration there. The build rules are in mk/addback.mk.

=========================================  =====================================
Command                                    Writes
=========================================  =====================================
``make build/extracted/CELL.spice``        Magic's extraction of one leaf
``make build/addback/CELL.spice``          its add-back netlist and record
``make addback``                           both, for every drawn leaf
``make addback-table``                     the tables of section 5
``$PYTHON_EXE layout/wells.py GDS``        the well table of one GDS
=========================================  =====================================

``signoff extract layout/extract.toml amplifier`` took 2.5 s of wall time
and 2.9 s of user CPU on commit e11ebf9.
