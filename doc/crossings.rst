.. ==============================================================================
.. crossings.rst  Benches at the supply, temperature and passive crossings
.. ==============================================================================

Supply, temperature and passive crossings
=========================================

1. Crossings
------------

The sign-off corners pair each process corner with the supply, temperature
and resistor and capacitor corner of the same side, as slow (ss, 1.71 V,
-40 C, res/cap high) and fast (ff, 1.89 V, 85 C, res/cap low) do. The crossings
below take one of these to the other end of the specification's range of
1.71 to 1.89 V and -40 to 85 C, or cross the passives against the
transistors. Each block's shortest bench runs once at each crossing, outside
CI, and every figure is held to the limit of its sign-off row.

The crossings are listed below.

================  =======  ======  =====  =======  ==========================
Crossing          Process  Supply  Temp   Res/cap  Run as
================  =======  ======  =====  =======  ==========================
slow_high_supply  ss       1.89 V  -40 C  high     slow, ``--at vdd=1.89``
fast_low_supply   ff       1.71 V  85 C   low      fast, ``--at vdd=1.71``
slow_rc_low       ss       1.71 V  -40 C  low      corner slow_rc_low
fast_rc_high      ff       1.89 V  85 C   high     corner fast_rc_high
typical_cold      tt       1.80 V  -40 C  typical  tt, ``--at temp=-40``
typical_hot       tt       1.80 V  85 C   typical  tt, ``--at temp=85``
================  =======  ======  =====  =======  ==========================

The supply and temperature crossings move a corner of
signoff/aloholdr.toml with ``signoff sim --at``. The passive crossings need
corners of their own, which crossings/aloholdr_rc.toml defines. That
configuration lies outside signoff/, because CI runs every configuration
there. It includes the locked limits file, so its figures are held to the
same rows, and gives its two corners names of their own (slow_rc_low,
fast_rc_high), because an included corner cannot be redefined. It copies
the [library], [spice] and [[bench]] entries that it needs from
signoff/aloholdr.toml, and adds one row, cm_track_stability, for the CMFB
loop in track (section 3).

2. Benches
----------

Each block of aloholdr_core and the macro is covered by its shortest bench,
as listed below.

=====================  ===============  ===========================================
Block                  Bench            Reason
=====================  ===============  ===========================================
ota                    ota_ac, loop,    gain, main loop and level servo loop, AC
                       level_loop       benches of about one second each
trimres                ota_ac           the trim loads set the first stage's gain,
                                        which ota_ac reads at code zero
cmfb                   cm_loop,         the CMFB loop in hold (its row) and in
                       cm_loop_track    track (section 3)
bias, thctl and        startup          the only bench that releases power-down,
power-down switches                     three releases of 480 ns each, about
                                        3.5 minutes
sampler and clkgen     settle           560 ns of whole-circuit transient against
                                        955 ns for function_tt, about 45 s, both
                                        step directions through thctl, clkgen
                                        and sampler
=====================  ===============  ===========================================

The trim bench did not run at the crossings. ``signoff sim --samples``
takes 0 or at least 2 samples, so one sample is not available, and the bench
takes over 2 CPU-minutes a sample. Its rows stand at typical alone. The
power and powerdown benches did not run either, because their rows are set
at one corner each (typical, and fast at 85 C) and neither is a block's
shortest bench. The function benches and noise did not run, because settle
is the shorter whole-circuit bench and noise is a stretch row.

3. CMFB loop in track
---------------------

The cm_loop row is taken in hold. In track, Cr shares charge with Cc (p1
high, p2 low) and the sampler is in its track configuration, with the input
switches and the output short closed and the summing nodes at vcm. The
bench benches/cm_loop_track.sp includes benches/hold_ac.inc and
cells/aloholdr.spice as cm_loop does, moves clk_g_b low before the
operating point so that clkgen holds p1 and p1e high and p2 low, and
withholds its figures unless those three levels are met. The control node
vctl is still held by capacitors alone, so the 1 Gohm fixture in series
with vcm - vbcm across each Cc keeps its DC point, as in the hold benches.
The fixtures across Cs then load each output with 1 Gohm to a summing node
that the p1e switch holds at vcm, which is negligible. The loop gain is
read with the same Middlebrook probe at the OTA outputs, and the bench
prints phase_margin_deg and unity_gain_mhz. The crossings configuration
holds the phase margin to 55 degrees, the limit of the hold row
(cm_track_stability).

The two configurations at the sign-off corners are compared below.

======  ===========  ===============  ============  ================
Corner  Hold margin  Hold unity gain  Track margin  Track unity gain
======  ===========  ===============  ============  ================
tt      82.7 deg     95 MHz           74.9 deg      164 MHz
slow    86.1 deg     103 MHz          81.6 deg      181 MHz
fast    79.4 deg     85 MHz           66.5 deg      172 MHz
======  ===========  ===============  ============  ================

Each figure came from ``signoff sim crossings/aloholdr_rc.toml BENCH
--corner CORNER -j 1 --out build/crossings/CORNER/BENCH`` in the run of
section 4, with BENCH cm_loop for hold and cm_loop_track for track. In track the outputs carry
no sampling capacitor and Cr adds to the sense capacitance, so the unity
gain is higher and the margin lower than in hold. The track loop keeps at
least 66.5 degrees (fast) at every corner and crossing.

The same bench prints halving_ratio, the part of a common-mode error that
one refresh leaves. A current into vctl at 100 kHz moves the output common
mode by 1/(2 Cc) in hold and by 1/(2 Cc + 2 Cr) in track while the loop
holds vctl, and the ratio of the two is the charge division, 0.5 for Cr
equal to Cc. It also prints how far vctl moves with the output common mode
in each configuration (vctl_share_track, vctl_share_hold). The bench
benches/cm_step.sp shows the same in a transient of the macro: vcm steps up
by 30 mV in a track phase, and each ratio is the common-mode move of one
cycle over that of the cycle before, read 22 ns after the hold edges. The
figures below come from ``signoff sim crossings/aloholdr_rc.toml BENCH
--corner CORNER`` on commit ca05940, one run each, with the amplifier
extracted. Its track margins differ from the table above, which ran with
the Cr switches of commit 722760f.

======  ============  ========  ==========  ==============  ==========
Corner  Track margin  Charge    vctl share  cm_step ratios  cm_step
                      division  in track    1 to 4          mean ratio
======  ============  ========  ==========  ==============  ==========
tt      69.3 deg      0.466     0.00068     0.500 to 0.500  0.500
slow    75.5 deg      0.470     0.00065     0.502 to 0.502  0.502
fast    70.5 deg      0.461     0.00073     0.500 to 0.500  0.500
======  ============  ========  ==========  ==============  ==========

With the OTA's hold load added, the same benches on commit 90a8b1a gave
the figures below. The load sits on the outputs in track too, so the track
loop's unity gain falls and its margin rises.

======  ============  ========  ==========  ==============  ==========
Corner  Track margin  Charge    vctl share  cm_step ratios  cm_step
                      division  in track    1 to 4          mean ratio
======  ============  ========  ==========  ==============  ==========
tt      76.3 deg      0.466     0.00082     0.500 to 0.500  0.500
slow    75.8 deg      0.470     0.00079     0.502 to 0.502  0.502
fast    77.8 deg      0.461     0.00086     0.500 to 0.501  0.501
======  ============  ========  ==========  ==============  ==========

The charge division read 0.473 at slow on the cells of d5cbbe1 too, whose
refresh reached about half its step in a phase at slow (doc/failures.rst,
note 23), so the division alone does not show the loop's rate. cm_step
does, because it runs the switches in their own phases.

4. Results
----------

The figures below come from one run of ``make crossings`` on commit 722760f,
with the amplifier extracted from the GDS that layout/amplifier.py draws and
its well junctions added back (cells/amplifier_wells.spice). bias, sampler,
clkgen and thctl are schematic with estimated wire loads. The run took
734 s of wall time and 36.8 CPU-minutes, three simulations at once, with
nothing else running. The tables are copied from build/crossings/tables.rst,
which the run writes, and each is introduced by the exact commands that
made it.

4.1 slow_high_supply, ss at 1.89 V and -40 C, res/cap high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each bench below ran once at slow_high_supply, by ``signoff sim
signoff/aloholdr.toml BENCH --corner slow --at vdd=1.89 -j 1 --out
build/crossings/slow_high_supply/BENCH`` and ``signoff sim
crossings/aloholdr_rc.toml BENCH --corner slow --at vdd=1.89 -j 1 --out
build/crossings/slow_high_supply/BENCH`` (cm_loop_track), with BENCH the
bench's name.

=============  ==================  ===========  ===========  ======  ==============  ==========
Bench          Row                 Figure       Limit        Status  Netlist         Unity gain
=============  ==================  ===========  ===========  ======  ==============  ==========
ota_ac         gain                63.8 dB      at least 50  met     extracted core
loop           stability           63.63 deg    at least 55  met     extracted core  320 MHz
level_loop     level_stability     65.66 deg    at least 55  met     extracted core  72 MHz
cm_loop        cm_stability        83.54 deg    at least 55  met     extracted core  107 MHz
cm_loop_track  cm_track_stability  78.8 deg     at least 55  met     extracted core  183 MHz
settle         settling            0.001423 mV  at most 2    met     extracted core
startup        startup             145.9 ns     at most 200  met     extracted core
=============  ==================  ===========  ===========  ======  ==============  ==========

4.2 fast_low_supply, ff at 1.71 V and 85 C, res/cap low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each bench below ran once at fast_low_supply, by ``signoff sim
signoff/aloholdr.toml BENCH --corner fast --at vdd=1.71 -j 1 --out
build/crossings/fast_low_supply/BENCH`` and ``signoff sim
crossings/aloholdr_rc.toml BENCH --corner fast --at vdd=1.71 -j 1 --out
build/crossings/fast_low_supply/BENCH`` (cm_loop_track), with BENCH the
bench's name.

=============  ==================  ===========  ===========  ======  ==============  ==========
Bench          Row                 Figure       Limit        Status  Netlist         Unity gain
=============  ==================  ===========  ===========  ======  ==============  ==========
ota_ac         gain                57.64 dB     at least 50  met     extracted core
loop           stability           67.63 deg    at least 55  met     extracted core  266 MHz
level_loop     level_stability     64.06 deg    at least 55  met     extracted core  75 MHz
cm_loop        cm_stability        80.87 deg    at least 55  met     extracted core  83 MHz
cm_loop_track  cm_track_stability  69.07 deg    at least 55  met     extracted core  153 MHz
settle         settling            0.001833 mV  at most 2    met     extracted core
startup        startup             145.9 ns     at most 200  met     extracted core
=============  ==================  ===========  ===========  ======  ==============  ==========

4.3 slow_rc_low, ss at 1.71 V and -40 C, res/cap low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each bench below ran once at slow_rc_low, by ``signoff sim
crossings/aloholdr_rc.toml BENCH --corner slow_rc_low -j 1 --out
build/crossings/slow_rc_low/BENCH``, with BENCH the bench's name.

=============  ==================  ============  ===========  ======  ==============  ==========
Bench          Row                 Figure        Limit        Status  Netlist         Unity gain
=============  ==================  ============  ===========  ======  ==============  ==========
ota_ac         gain                58.5 dB       at least 50  met     extracted core
loop           stability           67.73 deg     at least 55  met     extracted core  209 MHz
level_loop     level_stability     68.03 deg     at least 55  met     extracted core  66 MHz
cm_loop        cm_stability        84.47 deg     at least 55  met     extracted core  96 MHz
cm_loop_track  cm_track_stability  79.72 deg     at least 55  met     extracted core  180 MHz
settle         settling            0.0008369 mV  at most 2    met     extracted core
startup        startup             147.9 ns      at most 200  met     extracted core
=============  ==================  ============  ===========  ======  ==============  ==========

4.4 fast_rc_high, ff at 1.89 V and 85 C, res/cap high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each bench below ran once at fast_rc_high, by ``signoff sim
crossings/aloholdr_rc.toml BENCH --corner fast_rc_high -j 1 --out
build/crossings/fast_rc_high/BENCH``, with BENCH the bench's name.

=============  ==================  ===========  ===========  ======  ==============  ==========
Bench          Row                 Figure       Limit        Status  Netlist         Unity gain
=============  ==================  ===========  ===========  ======  ==============  ==========
ota_ac         gain                60.84 dB     at least 50  met     extracted core
loop           stability           62.46 deg    at least 55  met     extracted core  331 MHz
level_loop     level_stability     64.91 deg    at least 55  met     extracted core  70 MHz
cm_loop        cm_stability        82.22 deg    at least 55  met     extracted core  93 MHz
cm_loop_track  cm_track_stability  70.12 deg    at least 55  met     extracted core  167 MHz
settle         settling            0.001809 mV  at most 2    met     extracted core
startup        startup             145.9 ns     at most 200  met     extracted core
=============  ==================  ===========  ===========  ======  ==============  ==========

4.5 typical_cold, tt at 1.80 V and -40 C, res/cap typical
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each bench below ran once at typical_cold, by ``signoff sim
signoff/aloholdr.toml BENCH --corner tt --at temp=-40 -j 1 --out
build/crossings/typical_cold/BENCH`` and ``signoff sim
crossings/aloholdr_rc.toml BENCH --corner tt --at temp=-40 -j 1 --out
build/crossings/typical_cold/BENCH`` (cm_loop_track), with BENCH the bench's
name.

=============  ==================  =========  ===========  ======  ==============  ==========
Bench          Row                 Figure     Limit        Status  Netlist         Unity gain
=============  ==================  =========  ===========  ======  ==============  ==========
ota_ac         gain                62.03 dB   at least 50  met     extracted core
loop           stability           63.81 deg  at least 55  met     extracted core  334 MHz
level_loop     level_stability     64.28 deg  at least 55  met     extracted core  83 MHz
cm_loop        cm_stability        83.06 deg  at least 55  met     extracted core  106 MHz
cm_loop_track  cm_track_stability  78.48 deg  at least 55  met     extracted core  184 MHz
settle         settling            0.0015 mV  at most 2    met     extracted core
startup        startup             145.9 ns   at most 200  met     extracted core
=============  ==================  =========  ===========  ======  ==============  ==========

4.6 typical_hot, tt at 1.80 V and 85 C, res/cap typical
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each bench below ran once at typical_hot, by ``signoff sim
signoff/aloholdr.toml BENCH --corner tt --at temp=85 -j 1 --out
build/crossings/typical_hot/BENCH`` and ``signoff sim
crossings/aloholdr_rc.toml BENCH --corner tt --at temp=85 -j 1 --out
build/crossings/typical_hot/BENCH`` (cm_loop_track), with BENCH the bench's
name.

=============  ==================  ==========  ===========  ======  ==============  ==========
Bench          Row                 Figure      Limit        Status  Netlist         Unity gain
=============  ==================  ==========  ===========  ======  ==============  ==========
ota_ac         gain                59.9 dB     at least 50  met     extracted core
loop           stability           66.08 deg   at least 55  met     extracted core  266 MHz
level_loop     level_stability     65.6 deg    at least 55  met     extracted core  67 MHz
cm_loop        cm_stability        82.2 deg    at least 55  met     extracted core  87 MHz
cm_loop_track  cm_track_stability  71.91 deg   at least 55  met     extracted core  153 MHz
settle         settling            0.00174 mV  at most 2    met     extracted core
startup        startup             145.9 ns    at most 200  met     extracted core
=============  ==================  ==========  ===========  ======  ==============  ==========

4.7 tt, tt at 1.80 V and 27 C, res/cap typical
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each bench below ran once at tt, by ``signoff sim crossings/aloholdr_rc.toml
BENCH --corner tt -j 1 --out build/crossings/tt/BENCH``, with BENCH the
bench's name.

=============  ==================  =========  ===========  ======  ==============  ==========
Bench          Row                 Figure     Limit        Status  Netlist         Unity gain
=============  ==================  =========  ===========  ======  ==============  ==========
ota_ac         gain                61.18 dB   at least 50  met     extracted core
loop           stability           64.88 deg  at least 55  met     extracted core  299 MHz
level_loop     level_stability     65.07 deg  at least 55  met     extracted core  74 MHz
cm_loop        cm_stability        82.67 deg  at least 55  met     extracted core  95 MHz
cm_loop_track  cm_track_stability  74.89 deg  at least 55  met     extracted core  164 MHz
=============  ==================  =========  ===========  ======  ==============  ==========

4.8 slow, ss at 1.71 V and -40 C, res/cap high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each bench below ran once at slow, by ``signoff sim crossings/aloholdr_rc.toml
BENCH --corner slow -j 1 --out build/crossings/slow/BENCH``, with BENCH the
bench's name.

=============  ==================  =========  ===========  ======  ==============  ==========
Bench          Row                 Figure     Limit        Status  Netlist         Unity gain
=============  ==================  =========  ===========  ======  ==============  ==========
ota_ac         gain                55.97 dB   at least 50  met     extracted core
loop           stability           70.1 deg   at least 55  met     extracted core  150 MHz
level_loop     level_stability     73.15 deg  at least 55  met     extracted core  40 MHz
cm_loop        cm_stability        86.08 deg  at least 55  met     extracted core  103 MHz
cm_loop_track  cm_track_stability  81.55 deg  at least 55  met     extracted core  181 MHz
=============  ==================  =========  ===========  ======  ==============  ==========

4.9 fast, ff at 1.89 V and 85 C, res/cap low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each bench below ran once at fast, by ``signoff sim crossings/aloholdr_rc.toml
BENCH --corner fast -j 1 --out build/crossings/fast/BENCH``, with BENCH the
bench's name.

=============  ==================  =========  ===========  ======  ==============  ==========
Bench          Row                 Figure     Limit        Status  Netlist         Unity gain
=============  ==================  =========  ===========  ======  ==============  ==========
ota_ac         gain                60.8 dB    at least 50  met     extracted core
loop           stability           64.58 deg  at least 55  met     extracted core  341 MHz
level_loop     level_stability     61.17 deg  at least 55  met     extracted core  87 MHz
cm_loop        cm_stability        79.42 deg  at least 55  met     extracted core  85 MHz
cm_loop_track  cm_track_stability  66.54 deg  at least 55  met     extracted core  172 MHz
=============  ==================  =========  ===========  ======  ==============  ==========

5. Findings
-----------

Every block works and every row is met at every crossing, so no case is
added as a row or listed as pending. The worst figure of each row over the
six crossings is listed below beside the worst over the sign-off corners,
which the same run takes for the AC benches alone (sections 4.7 to 4.9).
Settle and startup run at the corners in CI.

==================  ============  ===============  ============  ======  ===========
Row                 Worst at the  Crossing         Worst at the  Corner  Limit
                    crossings                      corners
==================  ============  ===============  ============  ======  ===========
gain                57.64 dB      fast_low_supply  55.97 dB      slow    at least 50
stability           62.46 deg     fast_rc_high     64.58 deg     fast    at least 55
level_stability     64.06 deg     fast_low_supply  61.18 deg     fast    at least 55
cm_stability        80.87 deg     fast_low_supply  79.42 deg     fast    at least 55
cm_track_stability  69.07 deg     fast_low_supply  66.54 deg     fast    at least 55
settling            0.00183 mV    fast_low_supply  not run               at most 2
startup             147.9 ns      slow_rc_low      not run               at most 200
==================  ============  ===============  ============  ======  ===========

The main loop's margin is least at fast_rc_high, 2.1 degrees below the fast
corner, with its unity gain close to that at fast (331 against 341 MHz). The
high resistor corner moves a non-dominant pole down, most likely that of the
stage-1 outputs, which res_high_po loads. No separate run has confirmed the
node. It keeps 7.5 degrees over the row.

An earlier run of the same target on commit 3eaa7db gave 197.9 ns for
start-up at slow_rc_low, 2.1 ns inside the row and two clock periods later
than at the other crossings. A rerun of that release with the core's bias
and CMFB nodes saved placed the cause in the sampler's init switches, which
let the outputs rise 0.3 V while the bias started (doc/failures.rst, note
15). With each init switch four times as strong, the run above gives
147.9 ns there.

6. Running
----------

``make crossings`` runs every bench at every crossing once, with three
simulations at once, each in its own folder build/crossings/CROSSING/BENCH.
It prints one line for each bench and crossing with the figures and the
row limits they are held to, and the same lines go to
build/crossings/crossings.txt. build/crossings/crossings.csv holds one line
per figure with the command that made it, and build/crossings/tables.rst
holds the tables of section 4. The target exits non-zero when a run fails
to run or a row is not measured. A missed row is printed as MISSED, listed
again at the end of the run, and does not change the exit code. Neither CI
nor ``make check`` calls the target.

``python3 scripts/crossings.py --list`` prints the commands without
running them, and ``--read`` rebuilds the record from the logs of the last
run. ``--crossings`` and ``--benches`` run a part of the set.
