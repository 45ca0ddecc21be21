.. ==============================================================================
.. resistor_noise.rst  Poly resistor thermal noise against 4kTR
.. ==============================================================================

Resistor noise check
====================

1. Bench
--------

Each res_high_po model and size used in the cells sits alone between a node
and ground, fed by a 1 uA DC source that sets its operating point and makes
no noise (benches/resistor_noise.sp). The resistance is the node voltage over
1 uA, and the output noise density is read at 1 kHz from a .noise run of the
same deck, at typical and 27 C. Each density is compared with sqrt(4kTR) at
that resistance. The check fails when a density is zero, when it differs
from sqrt(4kTR) by more than 3%, or when a resistor prints no line.

The deck runs on both of the kit's model libraries under $PDK_ROOT. The
combined library is the one the sign-off decks include. In it the
width-specific names (res_high_po_0p35, _1p41, _2p85) wrap the generic
res_high_po at a fixed width, whose resistors are plain R elements. The
ngspice library takes them from the kit's per-device model files, where they
are behavioral resistors with a voltage coefficient.

2. Noisy resistors
------------------

ngspice gives a behavioral resistor no thermal noise unless enable_noisy_r
is set before the netlist is read. The target writes it into the run
folder's .spiceinit, as [spice] init does for every sign-off run. Set with
pre_set inside the deck's control section, it left every behavioral density
at zero on ngspice-45, so the deck does not rely on it.

3. Results
----------

The figures below come from one run of ``make resistor-noise`` (17 s of wall
time) on commit cb9de43. The target now writes the kit's own ngspice
settings (ngbehavior=hsa and ng_nomodcheck) into each run folder's
.spiceinit beside enable_noisy_r, and its rerun on commit cf158c3 gave
every figure below unchanged. Resistances are in ohm, densities in
nV/rtHz.

========  ================  =====  =======  =======  ==========  ======
Library   Model             l, um  R        Density  sqrt(4kTR)  Ratio
========  ================  =====  =======  =======  ==========  ======
combined  res_high_po_0p35  18.2   19071.3  17.780   17.780      1.0000
combined  res_high_po_1p41  8      2120.3   5.928    5.928       1.0000
combined  res_high_po_1p41  40     9490.2   12.542   12.542      1.0000
combined  res_high_po_1p41  42     9950.8   12.843   12.843      1.0000
combined  res_high_po_2p85  6.7    906.4    3.876    3.876       1.0000
combined  res_high_po_2p85  8.0    1054.4   4.181    4.181       1.0000
ngspice   res_high_po_0p35  18.2   20929.6  18.620   18.626      0.9997
ngspice   res_high_po_1p41  8      2111.9   5.916    5.917       1.0000
ngspice   res_high_po_1p41  40     9460.1   12.522   12.522      1.0000
ngspice   res_high_po_1p41  42     9920.0   12.823   12.823      1.0000
ngspice   res_high_po_2p85  6.7    906.6    3.877    3.877       1.0000
ngspice   res_high_po_2p85  8.0    1051.7   4.175    4.175       1.0000
========  ================  =====  =======  =======  ==========  ======

Every density meets sqrt(4kTR) within 0.03%. The two libraries agree within
0.5% at widths 1.41 and 2.85. At width 0.35 the ngspice library's
behavioral model reads 9.7% above the combined one at the same size (20.9
against 19.1 kohm for a trim unit strip), so trim figures from the sign-off
decks, which include the combined library, carry the generic model's
resistance for the 0.35 um strips.

Without enable_noisy_r the ngspice library's densities are zero and the
combined library's are unchanged (a copy of the deck run without  it, outside
the target).
