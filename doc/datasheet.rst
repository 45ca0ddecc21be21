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
loads. The input pairs and followers sit in isolated p-wells with their
bodies at their own source nodes. A level servo holds the second stage's
common-source node vs2 at vt, 0.20 V from iref through res_high_po, by
setting the first-stage tail current. A switched-capacitor CMFB sets the
output common mode. The control block thctl sequences power-down and
decodes the 5-bit trim code into binary shunt branches across the
first-stage loads. The OTA, its trim loads and the CMFB are drawn as one
cell, the amplifier. The sampler, the clock generator, the bias and thctl
stay schematic.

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
iref          input      20 uA reference current sunk by the macro
clk           input      20 MHz, duty 45 to 55%, high tracks, the falling
                         edge is the hold edge
pd            input      power-down, active high, asynchronous, high while
                         vdd ramps and for two clk cycles after
trim[4:0]     input      offset trim, trim[4] sign and trim[3:0] magnitude
============  =========  ===================================================

iref may be stopped in power-down. It must be within 1% of 20 uA no later
than 10 ns after pd falls, and may take any value from 0 to 20 uA before
then. The start-up bench drives it at this limit.

3. Operation
------------

While clk is high, each input charges the bottom plate of its sampling
capacitor through a transmission gate, the top plates are held at vcm, and
the OTA outputs are shorted together. At the falling clk edge the
summing-node switches open first (p1e), which sets the sampling instant,
then the input switches and the output short (p1), and the flip-around
switches close (p2). The OTA then drives each bottom plate to its output,
so the differential output equals the sampled input. At the rising edge p2
opens before p1e and p1 close.

The phase timing at typical is listed below, as the function_tt bench
prints it (p1e_delay_ns, p1_delay_ns, p2_delay_ns) in the sign-off run that
the README names. Times count from the 50% point of the falling clk edge at
the pin.

=========================  ========
Event                      Time
=========================  ========
p1e falls through 50%      0.39 ns
p1 falls through 50%       0.85 ns
p2 rises through 50%       1.39 ns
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
In the sign-off run the first held sample after release was within 2 mV of
steady state at most 147.9 ns after pd fell, at slow, against the 200 ns row.
While init is high, the sampler's init switches hold both outputs near vcm
as the bias starts, so that Cc leaves init with close to its steady charge.

5. Offset trim
--------------

The trim code k runs from -15 to +15. A positive code switches binary shunt
branches across the p-side first-stage load, a negative code across the
n-side load, and +0 and -0 leave every branch off. Each branch is a pfet_01v8
switch at the supply end and a chain of 8, 4, 2 or 1 equal res_high_po unit
strips of about 19 kohm, so the weights are binary by construction. In the
sign-off run's trim bench the full code of 15 steps moved the output by
17.46 to 18.64 mV, about 1.2 mV a step at typical, and the largest step
was at most 1.12 times the mean step.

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

6. Performance
--------------

Every figure below comes from the sign-off run that the README names, the
whole of ``make check`` on a clean clone of commit f713921. The source
column says what was simulated. On the extracted core, the amplifier (ota,
trimres and cmfb) is the netlist that signoff extracts from the GDS of
layout/amplifier.py, capacitance only, with the well junctions of section 7
added back. bias, sampler, clkgen and thctl are schematic with estimated
wire loads in every run. No figure comes from the model yet.

======================  ================  ===========  ======  =================
Figure                  Limit             Worst        Corner  Source
======================  ================  ===========  ======  =================
Settling error, 22 ns   at most 2 mV      0.0021 mV    fast    extracted core
Open-loop gain          at least 50 dB    55.97 dB     slow    extracted core
Loop phase margin       at least 55 deg   64.58 deg    fast    extracted core
CM loop phase margin    at least 55 deg   79.42 deg    fast    extracted core
Level loop margin       at least 55 deg   61.17 deg    fast    extracted core
Offset after trim       at most 1.5 mV    1.24 mV      tt      extracted core
Trim range, positive    at least 15 mV    17.46 mV     tt      extracted core
Trim range, negative    at least 15 mV    17.56 mV     tt      extracted core
Start-up                at most 200 ns    147.9 ns     slow    extracted core
Power, tracking         at most 7 mW      2.40 mW      tt      extracted core
Power-down current      at most 2 uA      0.83 uA      fast    extracted core
Near-Nyquist sine       at most 3.9 mV    2.34 mV      tt      extracted core
DC levels               at most 3.9 mV    2.18 mV      slow    extracted core
Output noise            at most 250 uV    271.1 uV     slow    extracted, est.
======================  ================  ===========  ======  =================

The trim figures are the worst of 10 fixed-seed mismatch samples, whose
offset before trim spread from -12.42 to 5.79 mV. ``make offset-spread``
reads the offset before trim at the operating point of 60 samples at
typical. On commit d66f455 it gave a sigma of 4.02 mV on the extracted core
and 3.96 mV on the schematic, so 3 sigma is 12 mV, the plan's budget, and
the extraction does not widen it. The near-Nyquist run fitted an aperture
delay of 0.18 ns. Output noise is a stretch row and is missed. It is a
.noise estimate of the hold phase plus the sampled kT/C, because ngspice
has no periodic noise analysis.

The drawn amplifier has its own configuration, signoff/amplifier.toml, in
which the stability row is judged on the extracted core at every corner with
the rest of the core as schematic. It gave the phase margins below in the
same run.

======  =============  ==========
Corner  Phase margin   Unity gain
======  =============  ==========
tt      64.88 deg      299 MHz
slow    70.10 deg      150 MHz
fast    64.58 deg      341 MHz
======  =============  ==========

7. Layout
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
capacitors sit in one field symmetric about the axis.
Magic's full rules and the kit's KLayout deck find no error, and LVS
matches, in the run that the README names. The area that LVS reports is
15304 um2.

.. image:: amplifier_layout.png
   :width: 300

The plot is made by ``make layout-plot``.

Magic extracts each isolated p-well as a plain area capacitance of
0.12 fF/um2 to its ring, with no sidewall and no bias dependence.
layout/wells.py measures each pocket in the GDS, estimates its pw2dn
junction at zero bias from the kit's area and sidewall figures, and writes
the difference as capacitors to vdd in cells/amplifier_wells.spice, which
aloholdr_core places outside the drawn cell. Sign-off rebuilds that file
from the GDS and compares it with the committed one. The capacitance on the
budgeted nodes is listed below, from ``make wells-table`` on commit
3eaa7db, whose layout script and amplifier netlists are those of the
sign-off run. The schematic
column is the estimate that the schematic carried before the drawing, wells
and wiring together. Device junctions and gates are in the device models
and are not listed.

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

8. Simulation notes
-------------------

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

Every finger of the drawn amplifier is its own device in the extraction,
with its own mismatch draw.

9. Open items
-------------

The real-number model with its bench and circuit fault, and the logic flow,
are not built yet. The input switch's resistance spread over the input range
misses the plan's 30%. signoff/pending lists every open item with its
reason.
