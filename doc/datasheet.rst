.. ==============================================================================
.. datasheet.rst  Aloholdr track-and-hold macro datasheet
.. ==============================================================================

Aloholdr track-and-hold
=======================

1. Description
--------------

Aloholdr is a fully differential flip-around track-and-hold with
bottom-plate sampling on 1 pF per side of cap_mim_m3_1, for the first stage
of an 8-bit 20 MS/s pipeline ADC on SKY130 at 1.71 to 1.89 V and -40 to
85 C. It drives the next stage's 0.5 pF per side. The amplifier is a
two-stage OTA with no Miller capacitor. A low-gain NMOS cascode first stage
on res_high_po loads drives nfet_01v8_lvt source followers, which set the
level of a telescopic lvt second stage with NMOS cascodes and cascoded PMOS
loads. A 0.65 pF MIM capacitor at each OTA output lowers the hold noise.
The input pairs and followers sit in isolated p-wells with their bodies at
their own source nodes. A level servo holds the second stage's
common-source node vs2 at vt, 0.20 V from iref through res_high_po, by
setting the first-stage tail current. A switched-capacitor CMFB sets the
output common mode. The control block thctl sequences power-down and
decodes the 5-bit trim code into binary shunt branches across the
first-stage loads. Five leaves are drawn: the amplifier (the OTA, its trim
loads and the CMFB), the sampler, the input switch of each side, the bias
and the clock generator. thctl is placed and routed in sky130_fd_sc_hd
cells by the kit's stock OpenROAD flow. The wiring between the leaves is
drawn only with the macro, and until then it is an estimate. A real-number SystemVerilog model of the macro,
characterised from transistor simulations at each corner, gives the
records too long for transistor runs.

2. Ports
--------

The macro has the following pins. Digital pins swing between vss and vdd.

============  =========  ===================================================
Pin           Direction  Description
============  =========  ===================================================
vdd, vss      supply     1.71 to 1.89 V, one domain for analog and logic
inp, inn      input      1.0 V peak-to-peak differential full scale around
                         vcm, driven through 50 ohm
outp, outn    output     held sample around vcm, load 0.5 pF per side
vcm           input      0.9 V common-mode reference
iref          input      20 uA reference current sunk by the macro. At
                         the slow corner the pin takes less than 20 uA at
                         any voltage within the supply
clk           input      20 MHz, duty 45 to 55%, high tracks, the falling
                         edge is the hold edge
pd            input      power-down, active high, asynchronous, high while
                         vdd ramps and for two clk cycles after
trim[4:0]     input      offset trim, trim[4] sign and trim[3:0] magnitude
============  =========  ===================================================

iref may be stopped in power-down. It must be within 1% of 20 uA no later
than 10 ns after pd falls, and may take any value from 0 to 20 uA before
then. The start-up bench drives it at this limit. At the slow corner no
source whose output stays within the supply can meet this. The reference
current passes the bias's series power-down switch, whose source sits at
the reference diode's voltage, and at that corner the switch has too
little gate drive left to pass 20 uA. A source for the slow corner must
therefore tolerate its output at vdd. No bench of the project drives iref
from a source within the supply.

3. Operation
------------

While clk is high, each input charges the bottom plate of its sampling
capacitor through a transmission gate, the top plates are held at vcm, and
the OTA outputs are shorted together. At the falling clk edge the
summing-node switches open first (p1e), which sets the sampling instant,
then the input switches and the output short (p1), and the flip-around
switches close (p2). The OTA then drives each bottom plate to its output,
so the differential output equals the sampled input. At the rising edge p2
opens before p1e and p1 close. The phases are drawn below.

::

                 track                  hold                      track
    clk     ------------+                                  +---------------
                        +----------------------------------+
    p1e     -------------+                                  +--------------
                         +----------------------------------+
    p1      --------------+                                  +-------------
                          +----------------------------------+
    p2                      +-----------------------------+
            ----------------+                             +----------------
                        ^ hold edge            ^ output read, 22 ns later

The phase timing at typical is listed below, as the function_tt bench
prints it (p1e_delay_ns, p1_delay_ns, p2_delay_ns) in the sign-off run that
section 6 names. Times count from the 50% point of the falling clk edge at
the pin, through the routed thctl of section 7.

=========================  ========
Event                      Time
=========================  ========
p1e falls through 50%      0.27 ns
p1 falls through 50%       0.72 ns
p2 rises through 50%       1.28 ns
=========================  ========

The output is settled 22 ns after the hold edge, at the next stage's
sampling instant.

4. Power-down and start-up
--------------------------

pd high turns every bias branch off through series nfet_01v8 and pfet_01v8
switches, pulls the bias lines and the servo output to their off rails,
holds the gated clock at the track level, and asserts init, which ties the
outputs to vcm and the CMFB control node to vbcm. thctl clocks its two
release flops with clk OR pd, so no flop toggles in power-down and the
release makes no clock edge. init falls at the second rising clk edge after
pd falls, 50 to 100 ns after release, and the clock is enabled at that edge.
While init is high, the sampler's init switches hold both outputs near vcm
as the bias starts, and the CMFB's init switch ties vctl to vbcm, so that Cc
leaves init with its steady charge. The gated clock stays at the track
level through init, so Cr shares that charge and the first hold carries
whatever error Cc has. Everything must therefore settle before init falls,
which is 41 ns after iref at the worst release phase.

The PMOS master and the PMOS cascode gate run at four times iref, which
brings vbp and vcp within a few millivolts some 20 ns after iref at slow.
The level servo starts at vss and its pair sees only 0.12 V of error at slow
while stage 1 is off, so while init is high an lvt follower in the bias
block pulls the servo output up to a clamp level, iref through a resistor
below a matched diode. The level, about 0.55 V, lies 0.17 V (slow) to 0.3 V
(fast) under the servo's steady value, so the servo finishes on its own with
the follower nearly off, and the follower is off once init falls. The
replica that sets vbcm holds its tail drain at the replica of vt, where the
servo holds vs2, so vbcm is the tail gate voltage that balances the stage-2
loads. After init, each refresh of Cr halves what is left of a common-mode
error.

The start-up bench holds a 0.49 V differential input and releases pd at
three clock phases. Each run lasts about 300 ns after init falls, and the
mean of its last three held samples is the reference. The sign-off run of
section 6 gave the figures below, each the worst of the three release
phases, with every leaf extracted.

======  ================  =======================  =================
Corner  Release to first  First sample after init  Its common mode
        within 2 mV       from reference           from vcm
======  ================  =======================  =================
tt      145.9 ns          0.006 mV                 13.1 mV
slow    145.9 ns          0.028 mV                 18.0 mV
fast    145.9 ns          0.031 mV                 17.3 mV
======  ================  =======================  =================

After init the common-mode error halves each cycle. benches/cm_step.sp
steps vcm by 30 mV and reads the ratio of each cycle's common-mode move to
the one before, 0.500 to 0.502 at the three corners on commit 90a8b1a
(doc/crossings.rst). The held common
mode settles 11 mV (slow), 15 mV (tt) and 21 mV (fast) above vcm in the
start-up bench on commit ca05940, 9 to 13 mV above its value in track. The
cause, likely channel charge of the CMFB switches on vctl, is not isolated.

5. Offset trim and tester procedure
-----------------------------------

The trim code k runs from -15 to +15. A positive code switches binary shunt
branches across the p-side first-stage load, a negative code across the
n-side load, and +0 and -0 leave every branch off. Each branch is a pfet_01v8
switch at the supply end and a chain of 8, 4, 2 or 1 equal res_high_po unit
strips of about 19 kohm, so the weights are binary by construction. The
transfer of the ten mismatch samples at typical is plotted below. In the
sign-off run of section 6 the full code of 15 steps moved the output by
17.73 to 18.79 mV at typical, and the largest step was at most 1.11 times
the mean step. The step follows the first stage's gain, so the range moves with the
corner. The trim bench run at the other corners on the same ten fixed-seed mismatch
samples (``signoff sim signoff/aloholdr.toml trim --corner slow`` and
``--corner fast`` on commit ce97331, amplifier extracted) gave the figures
below. The trim rows are set at typical only, where the tester trims, and
judge neither of these corners.

======  ====================  ====================  ===================
Corner  Full positive code    Full negative code    Offset after trim
======  ====================  ====================  ===================
slow    11.48 to 12.89 mV     11.62 to 12.91 mV     0.10 to 0.89 mV
fast    23.76 to 25.09 mV     24.06 to 24.93 mV     0.13 to 1.49 mV
======  ====================  ====================  ===================

The offset before trim spread from -8.38 to 7.86 mV at slow and from
-4.05 to 3.86 mV at fast, so every sample found its code inside the range
at both corners.

.. image:: trim_transfer.png
   :width: 480

The tester procedure (aloholdr/tester.py) runs in the unity-gain hold
configuration with both inputs at vcm. It reads the sign of the output
22 ns after a hold edge and searches the 31 ordered codes by sign in five
steps. Each step takes the majority of repeated sign reads, so tester noise
of about 160 uV rms per read does not turn a good part into a reject. The
procedure repeats its first step at the end and rejects the part when a
clear first vote changes sign, which catches a part whose offset drifts
during the search. The ngspice form of the search (aloholdr/trim.py) reads
one code per clock cycle of one transient and fails a sample whose first
reading, repeated at the end, moved by more than 0.05 mV.

6. Electrical characteristics
-----------------------------

Every figure below comes from one sign-off run, the whole of ``make check``
in ``.ci/run`` on a clean clone of commit d340832, unless the row says
otherwise. The source column says what was simulated. On the extracted
leaves, the amplifier (ota, trimres and cmfb), the sampler, both input
switches, the bias and the clock generator are each the netlist that
Magic extracts from the leaf's GDS, capacitance only, with its well
junctions and its share of the estimated wiring between leaves appended
(section 8.1 and doc/addbacks.rst). thctl is the routed netlist of section
7 in every transistor run. Model figures come from the real-number
model of section 9 with the parameters that its bench took at the same
corner. Worst is the worst over the corners or mismatch samples that the
row names. The two start-up rows after init are the project's own. The
benches drive iref from an ideal 20 uA source, which at the slow corner
lifts the pin above vdd, so the slow-corner figures are taken with more
bias current than a source within the supply delivers (section 2).

========================  ================  ==========  ========  ======================
Figure                    Limit             Worst       Corner    Source
========================  ================  ==========  ========  ======================
Settling error, 22 ns     at most 2 mV      0.0085 mV   slow      extracted leaves
Open-loop gain            at least 50 dB    56.92 dB    slow      extracted leaves
Loop phase margin         at least 55 deg   71.64 deg   fast      extracted leaves
CM loop phase margin      at least 55 deg   81.89 deg   fast      extracted leaves
Level loop margin         at least 55 deg   61.40 deg   fast      extracted leaves
Offset after trim         at most 1.5 mV    1.32 mV     tt        extracted leaves
Trim range, positive      at least 15 mV    17.98 mV    tt        extracted leaves
Trim range, negative      at least 15 mV    17.73 mV    tt        extracted leaves
Start-up                  at most 200 ns    145.9 ns    all       extracted leaves
First sample after init   at most 2 mV      0.031 mV    fast      extracted leaves
Its common mode           at most 50 mV     18.01 mV    slow      extracted leaves
Power, tracking           at most 7 mW      2.61 mW     tt        extracted leaves
Power-down current        at most 2 uA      0.82 uA     fast      extracted leaves
Near-Nyquist sine         at most 3.9 mV    2.45 mV     tt        extracted leaves
DC levels                 at most 3.9 mV    1.52 mV     fast      extracted leaves
Model agreement, 22 ns    at most 2 mV      0.50 mV     slow      model, extr. leaves
SFDR near Nyquist         at least 56 dB    59.64 dB    slow      model
SFDR near Nyquist         not judged        60.00 dB    slow      extracted core
Output noise              at most 250 uV    211.43 uV   slow      extr. leaves, .noise
Logic bench failures      0                 0           none      RTL in Icarus
Unknowns after reset      0                 0           none      RTL in Icarus
Setup slack, 5% derate    at least 0 ns     21.92 ns    slow lib  routed logic, OpenSTA
Hold slack, 5% derate     at least 0 ns     0.046 ns    fast lib  routed logic, OpenSTA
Routing and DRC           0 violations      0           none      routed logic
========================  ================  ==========  ========  ======================

The trim figures are the worst of 10 fixed-seed mismatch samples, whose
offset before trim spread from -5.04 to 4.33 mV. Before the leaves were
drawn the same seeds gave -3.64 to 3.97 mV. The extracted leaves name
their devices otherwise than the schematics, which likely changed the
draws, and no probe isolated it. ``make offset-spread``
reads the offset before trim at the operating point of 60 samples at
typical. On commit d66f455, before the start-up mend and the OTA's hold
load, it gave a sigma of 4.02 mV on the extracted core and 3.96 mV on the
schematic, so 3 sigma is 12 mV, the plan's budget, and the extraction does
not widen it. ``make offset-spread`` was not rerun on the extracted leaves.
The near-Nyquist run fitted an aperture delay of 0.116 ns.
SFDR and output noise are stretch rows. The model's SFDR is model.sfdr_db,
a 1024-sample sine on the model alone, from the sign-off run. The
transistors' SFDR is not a sign-off figure. It comes from ``make
spectrum`` on commit 8aa364a (64 samples at 9.69 MHz, where the model reads
60.38 dB on the same record), section 9 and doc/spectrum.rst, with the
amplifier extracted and the other leaves schematic, and was not rerun on
the extracted leaves. Output noise
is a .noise estimate of the hold phase plus the sampled kT/C, because
ngspice has no periodic noise analysis. The model agreement row compares the
model with a whole-circuit transient at each corner.

The same run took 939 s of wall time and 44.5 CPU-minutes on 8 cores for
the whole of ``.ci/run``, against 259 s and 18.6 CPU-minutes on commit
a38c01f, before the leaves were drawn, and against the budget of 150
CPU-minutes. The transient benches run at the largest step that keeps
their typical figures within a tenth of their rows' margins, rechecked on
the extracted leaves (doc/transient_steps.rst), and the trim search runs
560 ns. ``make check`` prints each bench's time from its run folders, as
below for this run, over all six configurations. Each time spans the
oldest to the newest file of each run folder, which is close to the run's
CPU time, since each ngspice process runs on one thread and each run had a
core of its own.

===========  ====  =======  =====
Bench        Runs  Minutes  Share
===========  ====  =======  =====
model        3     12.8     30.6%
function_tt  3     10.3     24.8%
function     3     5.0      12.0%
trim         10    4.4      10.5%
startup      3     3.0      7.3%
settle       6     1.9      4.7%
flow         1     1.0      2.3%
the rest     34    3.3      7.8%
all          63    41.7     100%
===========  ====  =======  =====

function_tt runs once in each of aloholdr.toml, sampler.toml and
inswitch.toml, and settle in aloholdr.toml and clkgen.toml. The leaf
configurations run one after the other, so they add more wall time than
CPU time.

The drawn amplifier has its own configuration, signoff/amplifier.toml, in
which the stability row is judged on the extracted core at every corner with
the other leaves extracted too. It gave the phase margins below in the same
run.

======  =============  ==========
Corner  Phase margin   Unity gain
======  =============  ==========
tt      71.68 deg      196 MHz
slow    75.82 deg      96 MHz
fast    71.64 deg      227 MHz
======  =============  ==========

The plots below are made by ``make plots`` from the run folders of the
same sign-off run, with scripts/plot_curves.py: settle at slow and loop at
fast, the corners of their worst figures, and the trim reads of all ten
samples at typical. The lower panel of the step plot is the output less the
final value that the settle bench measured for each stretched hold, with
the 2 mV band shaded and the 22 ns read marked.

.. image:: held_step.png
   :width: 480

.. image:: loop_gain.png
   :width: 480

6.1 Output noise
~~~~~~~~~~~~~~~~

The OTA's hold noise sets the noise row. On commit d5cbbe1 the noise bench
gave 239 to 259 uV of OTA noise over the corners against 80 to 99 uV of
sampled kT/C, which the 1 pF sampling capacitors fix. The OTA's integrated
noise power falls as 1/C of its load in hold, so each OTA output carries a
0.65 pF cap_mim_m3_1 to vss inside the amplifier (xc2a and xc2b in
cells/ota.spice). The loop's unity gain at slow falls from 150 to 103 MHz,
so the load in hold is about 1.45 times what it was, and the settling time
that was spare pays for it. More first-stage transconductance would not
serve, because the first pair's own noise does not fall with it, and the
1.8 to 2.4 times gm1 that the row would need leaves 41 to 50 deg of phase
margin at fast by the plan's estimate, which was not simulated.

The sign-off run of section 6 gave the noise and loop figures below at each
corner.

======  =========  ============  ============  ==========  ============
Corner  OTA noise  Sampled kT/C  Output noise  Unity gain  Phase margin
======  =========  ============  ============  ==========  ============
tt      180.8 uV   91.0 uV       202.4 uV      196 MHz     71.68 deg
slow    195.6 uV   80.2 uV       211.4 uV      96 MHz      75.82 deg
fast    186.4 uV   99.4 uV       211.2 uV      227 MHz     71.64 deg
======  =========  ============  ============  ==========  ============

The worst output noise, 211.4 uV at slow, is 38.6 uV under the 250 uV row,
6.5 uV less than on the schematic leaves of commit 23f88a7, because the
extracted plates load the loop more in hold. The start-up mend's
four-times bias masters add about 2 uV at slow against the runs of the hold
load alone (215.3 uV on commit 288edae). The same sign-off run gave the
other loop, gain and settling rows below.

============================  ==========  ==========  ==========  ===============
Figure                        tt          slow        fast        Limit
============================  ==========  ==========  ==========  ===============
CM loop phase margin          84.37 deg   86.38 deg   81.89 deg   at least 55 deg
Level loop margin             63.75 deg   71.87 deg   61.40 deg   at least 55 deg
Open-loop gain                62.29 dB    56.92 dB    61.99 dB    at least 50 dB
Settling error, 22 ns         0.0032 mV   0.0085 mV   0.0034 mV   at most 2 mV
============================  ==========  ==========  ==========  ===============

The level loop at fast keeps the smallest margin of any row, 6.40 degrees.
At slow, on commit 288edae, the held output stayed within 2 mV of its final
value from 11.3 ns after the hold edge, against 7.1 ns on commit d5cbbe1
without the added load, in the settle bench's waveform. In track the output
short leaves up to 7.5 mV of the last held value at the next hold edge at
slow, against 1.0 mV on commit d5cbbe1, because its switch conducts weakly
at mid-rail there and now discharges 0.65 pF more on each side. The
flip-around hold does not depend on the output's starting value, and
neither function row moved.

7. Control logic
----------------

thctl is synthesised from rtl/thctl.sv by scripts/synth_thctl.tcl into
cells/thctl_gates.v, in which the gate on clk_g_b is sized to nor2_8 for
its 120 fF load into clkgen. scripts/flow_thctl.py takes that netlist,
with no second synthesis, through the kit's stock OpenROAD flow on
sky130hd with CORNERS = slow fast (ss_n40C_1v60 and ff_n40C_1v95), times
the routed design with OpenSTA one Liberty corner at a time with a 5%
derate, and counts the detailed router's violations, antenna nets, the
items of the platform's KLayout DRC deck (its back-end rules, the only ones
the deck runs) and the Liberty's max slew, capacitance and fanout
violators. constraints/thctl.sdc sets clk at 20 MHz, the input delays of pd
and trim, the loads of section 2's outputs and the derate. Its one
exception cuts the paths from pd, which is asynchronous and reaches the
flops only through the release synchroniser. Every cell of the gate netlist
but the two flops is dont_touch, and the clock tree is built on the
synchroniser clock alone, so nothing is added between clk and clk_g_b. The
routed netlist, less its tap and fill cells, is written back as
cells/thctl.spice and is the thctl that every transistor bench simulates.
Sign-off rebuilds both netlists and compares them with the committed ones.

The per-corner figures below come from the flow run that built the routed
netlist in the same CI job. The flow bench ran the flow again and printed
the same worst figures.

=====================================  ===============  ===============
Figure                                 slow Liberty     fast Liberty
=====================================  ===============  ===============
Setup slack, 5% derate                 21.92 ns         24.10 ns
Hold slack, 5% derate                  0.157 ns         0.046 ns
clk to clk_g_b, fastest to slowest     0.18 to 0.95 ns  0.08 to 0.34 ns
=====================================  ===============  ===============

The routed design holds the gate netlist's 19 cells, three clkbuf_2 of the
tree on the synchroniser clock, and tap and fill cells with no signal pin.
The wires of the routed design are not in the transistor netlist.

8. Layout
---------

The amplifier is drawn by layout/amplifier.py (``make gds``), which reads
every size from cells/ota.spice, cells/trimres.spice and cells/cmfb.spice,
so the GDS always follows the netlists. It is mirrored about one vertical
axis, p side left. The stage-1 and stage-2 pairs are in common centroid over
two rows with dummy fingers. Each pair and its cascodes sit in isolated
p-well pockets of their own over one deep n-well, and the followers sit in
pockets of their own beside the stage-2 gates. The stage-2 PMOS loads and
cascodes are interdigitated with dummies, the trim resistors are
interleaved unit strips with dummy strips at both ends, and the MIM
capacitors sit in a field of two rows symmetric about the axis, the OTA's
hold loads in the top row.
Magic's full rules and the kit's KLayout deck find no error, and LVS
matches, in the sign-off run of section 6. The area that LVS reports is
16575 um2 (72.6 x 228.3 um) in that run, against 15304 um2 before the hold
loads.

.. image:: amplifier_layout.png
   :width: 300

The plot is made by ``make layout-plot``.

Magic extracts each isolated p-well as a plain area capacitance of
0.12 fF/um2 to its ring, with no sidewall and no bias dependence.
layout/wells.py measures each pocket in the GDS and estimates its pw2dn
junction at zero bias from the kit's area and sidewall figures, and
layout/addback.py appends the difference as capacitors to vdd to the
amplifier's extracted netlist, which every configuration simulates through
its ``extracted`` key (doc/addbacks.rst). No ideal element stands in the
schematic, so the macro's LVS can compare all of it. The capacitance on
the budgeted nodes is listed below, from ``make wells-table`` on commit
3eaa7db, before the other leaves were drawn. The add-backs of the four
pockets are the same today. The schematic column is the estimate that the
schematic carried before the drawing, wells and wiring together. Device
junctions and gates are in the device models and are not listed.

======  ========  ===========  =========  ========  ==========  ===========
Node    Pocket    Schematic    Extracted  Added     Total       Plan budget
======  ========  ===========  =========  ========  ==========  ===========
d1p     none      10 fF        27.1 fF    0         27.1 fF     30 fF
d1n     none      10 fF        27.5 fF    0         27.5 fF     30 fF
fp      32.0 um2  33 fF        19.8 fF    17.0 fF   36.7 fF     35 to 40 fF
fn      32.0 um2  33 fF        19.7 fF    17.0 fF   36.7 fF     35 to 40 fF
vs2     134 um2   63 fF        100.2 fF   60.1 fF   160.3 fF    none
tail1   133 um2   63 fF        74.4 fF    65.3 fF   139.7 fF    none
vctl    none      10 fF        91.8 fF    0         91.8 fF     none
======  ========  ===========  =========  ========  ==========  ===========

The stage-1 and stage-2 pockets are 133 and 134 um2 against the plan's 120
and 110 um2. Their nodes are common-mode nodes of the differential loop, and
the level loop keeps its row with the added junctions.

8.1 Sampler, input switch, bias and clock generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The other four leaves are drawn by layout/sampler.py, layout/inswitch.py,
layout/bias.py and layout/clkgen.py (``make leaves``), each from its own
subcircuit, with the device, contact, well and tap helpers of
layout/amplifier.py. The sampler's halves are mirrored about one vertical
axis, with the capacitors above a row of summing-node and flip-around
switches and equal plate and summing-node wiring on both sides. The input
switch is one side's transmission gate, its NMOS in an isolated p-well and
its PMOS in an n-well, both on the plate, and the macro places one
instance a side between the input pin and the sampler's plate port. The
bias puts its four lvt replicas in isolated p-wells of their own beside
its PMOS row, and its res_high_po strips in one column. The clock
generator stacks each gate's PMOS over its NMOS. Every finger is its own
device. Each leaf has its own configuration, in which Magic's full rules
and the kit's KLayout deck found no error and LVS matched in the sign-off
run of section 6, with one row on the leaf extracted: function_typical for the sampler and the input switch,
the power-down current for the bias and settling for the clock generator.
The areas that LVS reported in the same run are listed below.

==========  ===========  ==============
Leaf        Area (um2)   Configuration
==========  ===========  ==============
amplifier   16575        amplifier.toml
sampler     3417         sampler.toml
inswitch    604          inswitch.toml
bias        4812         bias.toml
clkgen      1011         clkgen.toml
==========  ===========  ==============

.. image:: sampler_layout.png
   :width: 240

.. image:: inswitch_layout.png
   :width: 120

.. image:: bias_layout.png
   :width: 160

.. image:: clkgen_layout.png
   :width: 120

Each leaf's extracted netlist carries its well junctions and its share of
the estimated wiring between leaves, appended by layout/addback.py, which
doc/addbacks.rst tabulates with the basis of each estimate. The wiring
between leaves is drawn only with the macro, which will replace these
estimates with its extraction. The nodes that set the track and the loop
are listed below, summed over every leaf that carries them, from the
extractions of commit a985cc2. Extracted is Magic's capacitance on the
net, added is the appended junctions and wire estimate, and gate and
junction capacitance of the devices is in their models.

==============  ===========  =========  ========  ========  =============
Net             Schematic    Extracted  Added     Total     Plan budget
                estimate
==============  ===========  =========  ========  ========  =============
bpp, bpn        120 fF       196.9 fF   94.3 fF   291.1 fF  120 fF
sump, sumn      10 fF        89.3 fF    2.7 fF    92.0 fF   15 fF wiring
p1              20 fF        48.4 fF    21.0 fF   69.4 fF   none
p1_b            20 fF        52.9 fF    21.8 fF   74.7 fF   none
p1e             15 fF        35.7 fF    10.9 fF   46.6 fF   none
p2              15 fF        42.9 fF    14.5 fF   57.4 fF   none
p2_b            15 fF        27.6 fF    15.4 fF   42.9 fF   none
==============  ===========  =========  ========  ========  =============

The plate's figure holds 77.7 fF across the open input switch, from the
input to the plate, and 43.1 fF between the plates of Cs, neither of which
loads the plate to ground in track. The rest, about 170 fF a side against
the plan's 120 fF, is mostly the input switch's own p-well and n-well on
the plate (doc/failures.rst, note 29). The summing node's figure holds the
same 43.1 fF between the plates of Cs, and about 20 fF of the summing-node
switch's own strips to vcm (note 30). The phase lines count both input
switches. The track time constant at slow and mid-rail on these
extractions is 205.1 ps against its 250 ps budget (doc/sampler_track.rst).

The input switch became a leaf of its own, moved out of the sampler with
its sizes, and the vcn2 diode's source in the bias became a port tied at
the instance, before any of the four leaves was drawn. Each transient bench
ran at tt on two copies of commit a38c01f, one as it was and one with only
those two changes, the estimated loads kept, with ``signoff sim
signoff/aloholdr.toml BENCH --corner tt``. The figures below were printed.
Only the trim bench's figures moved, by up to 0.01 mV. The moved devices
carry new names, which likely changed their mismatch draws, and no probe
isolated it.

===========  =================  ==========  ==========  ==========
Bench        Figure             Before      After       Tolerance
===========  =================  ==========  ==========  ==========
settle       error_mv           0.0029505   0.0029505   0.200
function_tt  error_mv           2.1233      2.1233      0.178
function     error_mv           1.7009      1.7009      0.220
startup      time_ns            145.901     145.901     5.41
power        track_mw           2.5920      2.5920      0.441
powerdown    current_ua         0.12009     0.12009     0.188
trim         offset_after_mv    1.0154      1.0059      0.048
trim         range_positive_mv  17.5737     17.5749     0.257
model        held_error_mv      0.30446     0.30446     0.170
===========  =================  ==========  ==========  ==========

The tolerance is a tenth of the margin of the figure before, and every
figure stayed within it.

9. Model
--------

model/aloholdr.sv is a real-number SystemVerilog model of the macro with
the macro's pins, run in Verilator. Its parameters are read at time zero
from a file that the model bench writes. It follows the release
synchroniser of section 4, holds the outputs at vcm while init is high, and
then runs the phases of section 3. In track each bottom plate follows its
input with the time constant ::

    tau(v) = (R_source + R_TG(v) + R_p1e)(C_s + C_p(v))

where R_TG and the plate parasitic C_p are interpolated from tables against
the input voltage, and the output is reset toward zero differential. The sampling instant is the
hold edge plus the aperture, where ::

    v_held = g_s (v_plate,p - v_plate,n)

with g_s the sampling gain. In hold the differential output y moves toward ::

    target = v_held A0 beta/(1 + A0 beta) + V_os + V_trim k + a2 v_held^2 + a3 v_held^3

through an integrator of gain w_u, limited to the slew rate, and one
non-dominant pole w_2. With w_c the loop's unity-gain frequency and PM its
phase margin, w_2 = w_c tan(PM) and w_u = w_c sqrt(1 + (w_c/w_2)^2), so the
model's loop crosses unity at w_c with margin PM. The outputs are
vcm +/- y/2.

The model bench (aloholdr/model_bench.py, the command bench model) takes
each parameter at its own corner from block simulations of the signed-off
netlist, the five extracted leaves with the routed thctl. The table lists where
each comes from.

==================  ===========================================================
Parameter           Simulation
==================  ===========================================================
w_c, PM             loop gain of the hold configuration, as the loop bench
A0, a2, a3, V_os    DC transfer of the OTA in hold over the full scale, a cubic
                    fit of its input against its output, then the flip-around
                    relation vout = v_held - vid(vout)/beta
beta                summing-node swing over output swing at 1 MHz
slew rate           50 to 80% slope of a full-scale step in hold with its load
R_TG, R_p1e         DC sweep of each side from 0.55 to 1.25 V with 10 uA drawn
                    from the bottom plate and from the summing node
C_s, C_p(v)         C_s the sampling capacitor's own value, C_p(v) the mean
                    delay of a 10 mV differential track step at each of 13
                    levels from 0.60 to 1.20 V, over the series resistance at
                    that level, less C_s
V_trim              DC in hold at codes +15 and -15
g_s                 held charge at six input levels, from a short transient of
                    thctl, clkgen and the core, fitted as a cubic
aperture            the whole-circuit run below, clk pin to p1e
==================  ===========================================================

The even and odd parts of the held charge fit go into V_os, a2 and a3 with
the amplifier's own. The bench then runs the model and one whole-circuit
transient on the same two full-scale steps (up to +0.5 V, then down to
-0.5 V differential) and prints the worst difference of the held outputs
22 ns after the hold edges as model.held_error_mv. Last it runs the model
alone on a 1024-sample coherent sine at 9.98 MHz (bin 511) of 0.5 V
differential amplitude and prints model.sfdr_db. The figures below come
from the model bench of the sign-off run of section 6, at each corner. C_p
is given over the input range of 0.65 to 1.15 V, and the track delay at
mid-rail.

==================  ================  ================  ================
Figure              tt                slow              fast
==================  ================  ================  ================
Gain A0             62.33 dB          56.95 dB          62.04 dB
Unity gain          196.4 MHz         96.3 MHz          226.9 MHz
Phase margin        71.68 deg         75.82 deg         71.64 deg
beta                0.860             0.874             0.846
Slew rate           0.108 V/ns        0.049 V/ns        0.124 V/ns
Offset V_os         0.182 mV          0.170 mV          0.198 mV
Trim step           1.241 mV          0.837 mV          1.725 mV
a2                  8.3e-6 /V         6.1e-5 /V         1.3e-5 /V
a3                  -1.06e-3 /V2      1.79e-3 /V2       -1.29e-3 /V2
Sampling gain       0.99851           0.99857           0.99868
Aperture            0.308 ns          0.411 ns          0.258 ns
R_TG                7.5 to 33.2 ohm   8.4 to 124.3 ohm  6.7 to 15.1 ohm
R_p1e               24.3 ohm          50.1 ohm          18.2 ohm
C_s                 1.013 pF          1.140 pF          0.894 pF
C_p                 0.475 to 0.500    0.362 to 0.440    0.531 to 0.543
                    pF                pF                pF
Track delay         131.4 ps          196.6 ps          110.8 ps
Held error          0.074 mV          0.505 mV          0.087 mV
SFDR                74.63 dB          59.64 dB          81.23 dB
==================  ================  ================  ================

The agreement holds because the terms that set the held value at 22 ns,
A0 beta, the sampling gain and the offset, come from the same corner. The
sampling gain is 0.13 to 0.15% below 1, because the summing-node switches'
channel charge splits through the input switch as p1e opens
(doc/failures.rst, note 21). The residual is largest at slow.

The plate parasitic changes with the input voltage. At slow it rises from
0.36 pF at 0.65 V to 0.44 pF near 1.05 V, where R_TG peaks. On the
extracted sampler and input switches it reads 0.07 to 0.09 pF above the
schematic's estimate of commit 23f88a7, mostly the input switch's wells on
the plate (doc/failures.rst, note 29). It is taken
from each track step's mean delay, the lag of a sine far below the track
bandwidth, because the tail's time constant leaves out the network's faster
poles and gave a sine lag 11 ps short of the sampler's at slow
(doc/failures.rst, note 27). With it the
model's track equation gives the same third harmonic and lag on a
near-Nyquist sine as the sampler alone in track, at every corner
(doc/spectrum.rst, section 4).

scripts/sfdr_terms.py reruns the model's sine with each term removed. On
the model_params.txt of the same runs it gave the figures below.

===========================  ===========  ===========  ===========
Case                         tt           slow         fast
===========================  ===========  ===========  ===========
As characterised             74.63 dB     59.64 dB     81.23 dB
R_TG held at its mean        83.27 dB     79.02 dB     81.83 dB
C_p held at its mean         73.96 dB     60.00 dB     80.80 dB
Static polynomial removed    75.27 dB     59.69 dB     89.90 dB
All three                    254.57 dB    157.39 dB    260.24 dB
===========================  ===========  ===========  ===========

SFDR near Nyquist is set by the input switch's resistance against the
input voltage at slow, the worst corner, and at tt. The plate parasitic's
change moves it by under 1 dB. At fast, where R_TG changes least, the
static polynomial sets it, mostly the cube of the held charge, which the
summing-node switches' channel charge gives as it splits through the input
switch. The resistance spread of the input switch is listed in
signoff/pending against the plan's 30%, and a constant-overdrive switch
would remove it.

``make spectrum`` runs a coherent near-Nyquist sine of 64 held samples on
the macro, with every leaf extracted, and the model on the same record at
each corner (doc/spectrum.rst). On commit 8aa364a, with the amplifier
extracted and the other leaves schematic, it gave the figures below, the
transistors beside the model. It was not rerun on the extracted leaves.

======  ===========  ===========  ===========  ===========
Corner  SFDR         SFDR         SNDR         SNDR
        transistors  model        transistors  model
======  ===========  ===========  ===========  ===========
tt      75.46 dB     75.16 dB     75.42 dB     75.16 dB
slow    60.00 dB     60.38 dB     56.92 dB     57.72 dB
fast    83.74 dB     80.66 dB     83.71 dB     80.64 dB
======  ===========  ===========  ===========  ===========

The model is within 1 dB of the transistors' SFDR at tt and slow, and
3.08 dB low at fast, which signoff/pending lists. Its held gain near
Nyquist is 0.13 to 0.26% above the transistors', because in hold the moving
input drives current into the bottom plates through the open input
switches, and the flip-around switches carry it to the outputs. The model
has no such term. At fast the transistors' held charge and the model agree
on the cube term, the transistors' output then gains about 1 dB in hold,
and the model's hold loses about 2 dB (doc/spectrum.rst, section 5).

The circuit fault pmos_gates_swapped (tests/faults/pmos_gates_swapped.patch)
swaps the stage-2 PMOS cascode and load gates at the amplifier's instance
in cells/aloholdr.spice, outside the drawn cell, so it acts on the extracted
core. It fails the gain row at slow in the sign-off run. One ``signoff sim
signoff/aloholdr.toml model --corner tt`` of the tree of commit
c2193b5 with and one without the patch gave the model's gain below.

===============  ============  ================
Run              gain_db       held_error_mv
===============  ============  ================
without patch    61.21         0.039
with patch       53.01         0.040
===============  ============  ================

10. Simulation notes
--------------------

The kit's standard-cell netlists carry no junction areas, so the drains and
sources of thctl simulate with no junction capacitance. thctl drives only
clkgen's gated clock input, the init lines and the trim and power-down
lines, whose gate and wire loads are in the simulation.

The width-specific res_high_po models that the schematic names are the
ones Magic writes. The combined library that sign-off includes wraps the
generic model in these names, so the schematic and the extraction simulate
the same resistor. The kit's ngspice library writes them as behavioral
resistors, 9.7% higher at w = 0.35 um and silent in .noise unless noisy
resistors are enabled. Every configuration enables them, and ``make
resistor-noise`` holds each model used, in both libraries, to 4kT/R
(doc/resistor_noise.rst).

Every finger of the five drawn leaves is its own device in the extraction,
with its own mismatch draw. The extracted devices carry other names than
the schematic's, and the same seeds gave other offsets before trim once the
leaves were extracted (section 6).

11. Open items
--------------

signoff/pending lists two open items. The input switch's resistance spread
over the input range misses the plan's 30%, 8.1 to 147.3 ohm at slow on
the extracted sampler and input switches (section 9 and
doc/sampler_track.rst). The model's SFDR on a near-Nyquist record is 3.08 dB
below the transistors' at fast (80.66 against 83.74 dB), outside the 1 dB
that the plan asks, and within 1 dB at tt and slow. The model lacks the
current that the moving input drives into the bottom plates in hold, which
the flip-around switches carry to the outputs (section 9 and
doc/spectrum.rst).

The trim range at slow is 11.5 to 12.9 mV (section 5), which no row judges,
since the trim rows are set at typical. The wires inside thctl's routed
block and the junctions of its cells are not in the transistor netlist.
Its outputs clk_g_b, init, init_b and pd_a carry the wire estimates
between leaves of doc/addbacks.rst, as every net between leaves does until
the macro is drawn.
