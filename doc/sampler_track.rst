.. ==============================================================================
.. sampler_track.rst  Sampler track bandwidth against its budget
.. ==============================================================================

Sampler track bench
===================

1. Bench
--------

The sampler is simulated alone in track (p1 and p1e high, p2 and init low,
bars inverted, all from DC sources), with each input driven through 50 ohm,
vcm through 50 ohm, and each output tied to vcm through 1 kohm beside its
0.5 pF load. Five 100 ns slots move the inputs across the range (inp 0.65,
0.775, 0.9, 1.025 and 1.15 V, inn mirrored) and then step each side by 10 mV
with a 20 ps edge. The held voltage is the bottom plate minus the summing
node, which is the charge on Cs once p1e opens. Its time constant is the
slope of the logarithm of the remaining error between 30% and 3%, and its
delay is the time from the edge midpoint to 63% of the step. The larger of
the two is judged. The capacitance charged is the input current integrated
over the step, divided by the source step.

Before the transient, DC sweeps of each input from 0.55 to 1.25 V pull 10 uA
out of the bottom plate and out of the summing node. The input switch then
carries the probe current alone (Cs blocks DC), and so does the p1e switch,
so their resistances are read directly.

The input switches of each side are two nfet_01v8_lvt of w=80 and two
pfet_01v8 of w=80, the p1e switch one nfet_01v8_lvt of w=60 and one of w=30,
all l=0.15. The input switch bodies sit on the bottom plate, the p1e switch
bodies on vcm.

The bench runs at the four corners below. They pair the MOS files of the
kit's tt, ss and ff library sections with the res/cap files of the same
side, because the library's own tt, ss and ff sections carry typical res/cap
only.

=================  =======  ======  =====  =========
Corner             Process  Supply  Temp   Res/cap
=================  =======  ======  =====  =========
tt                 tt       1.80 V  27 C   typical
slow               ss       1.71 V  -40 C  high
fast               ff       1.89 V  85 C   low
fast_low_supply    ff       1.71 V  85 C   low
=================  =======  ======  =====  =========

The slow corner is the specification's slow and cold crossing, and
fast_low_supply is its fast and hot crossing at the lowest supply.

2. Budgets
----------

The track budget is a time constant (50 ohm + R_TG + R_p1e)(Cs + Cp) of at
most 250 ps at slow at mid-rail, and an input switch resistance R_TG that
changes by at most 30% over the input range. The change is taken here as
(largest - least) / least over inp 0.65 to 1.15 V, on the worse side.

3. Results
----------

The figures below come from ``make sampler-track`` on commit a985cc2, which
runs the bench on the extracted sampler and input switches with the well
and wire add-backs of doc/addbacks.rst (``scripts/sampler_track.py
--extracted``), and with the kit's ngspice settings (ngbehavior=hsa and
ng_nomodcheck) in each run folder's .spiceinit. The record before it was
made on the schematic sampler with its estimated loads and without the
kit's settings, on commit ee9fa50. Without them the kit's models read the
switch differently: R_TG at slow peaked at 161 ohm there against 147 ohm
here, on the same devices. An earlier form of the cell had each init NMOS
as two 4 um fingers at l=0.15, which selects the kit's nfet_01v8 bin for
widths of 7 um and up and gives a negative Pclm, a fatal error in the
binned library. The init NMOS is now one 8 um finger.

The switch resistances from the DC sweeps are listed below. Both sides give
the same change, and the p side is listed. The DC readings depend on the
devices alone, so the schematic gives the same figures.

=================  ======  ======  ======  ==============  =======  ======
Corner             R_TG    R_TG    R_TG    R_TG largest    Change   R_p1e
                   0.65 V  0.90 V  1.15 V  (at level)               0.9 V
=================  ======  ======  ======  ==============  =======  ======
tt                 6.7     11.9    31.9    31.9 (1.15 V)   376%     22.9
slow               8.1     28.7    105.1   147.3 (1.07 V)  1724%    51.0
fast               5.7     7.9     13.6    13.6 (1.15 V)   138%     15.9
fast_low_supply    7.5     12.9    26.3    26.3 (1.15 V)   251%     28.4
=================  ======  ======  ======  ==============  =======  ======

All resistances are in ohm. The time figures from the step responses follow.
The mid-rail figure is the worse side's larger of time constant and delay.

=================  ========  ============  =====================  ===========
Corner             Mid-rail  Over range    Charged capacitance    Budget
                   (ps)      (ps)          (pF)
=================  ========  ============  =====================  ===========
tt                 129.7     126 to 169    1.69 to 1.73           not judged
slow               205.1     182 to 415    1.82 to 1.87           met
fast               104.8     103 to 111    1.55 to 1.57           not judged
fast_low_supply    123.3     119 to 142    1.55 to 1.56           not judged
=================  ========  ============  =====================  ===========

The time constant over the charged capacitance is within 30% below and 1%
above 50 ohm plus the two DC resistances at every corner and level, so the
DC and transient readings are consistent.

The time constant budget is met at slow with 44.9 ps to spare. The slow
mid-rail figure is the p side's delay, and its time constant is 194.6 ps.
Away from mid-rail the slow figure reaches 415 ps near the 147 ohm peak of
R_TG at 1.07 V, where both halves of the input switch are weak. The
extracted plate charges about 0.1 pF more than the schematic's estimate
did (1.86 against 1.75 pF at slow), because the input switch's isolated
p-well and n-well on the plate add 67 fF of junction a side on top of its
devices' own, so the slow mid-rail figure rose from 190.6 ps.

The 30% limit on the input switch resistance change is not met at any
corner. R_TG changes by 1724% at slow (8.1 to 147.3 ohm), 376% at tt (6.7
to 31.9 ohm), 251% at fast_low_supply (7.5 to 26.3 ohm) and 138% at fast
(5.7 to 13.6 ohm). The second NMOS halves R_TG at the low end of the range
and leaves the high end, where the PMOS halves carry it, so the change
grows although every resistance falls.

4. Sizes
--------

No transmission gate of these devices meets the 30% change budget at 1.71 V,
slow and cold, bodies on the plate side included, since each half turns off
over part of the 0.5 V range. A switch with a constant gate overdrive (a
bootstrapped input switch) meets it by construction. Otherwise the budget
can be restated on the change of the whole time figure over the range, which
is 128% at slow (182 to 415 ps on the extracted leaves), 34% at tt, 19% at
fast_low_supply and 8% at fast.

The cell as first drawn (one input NMOS and one p1e switch of each type of
w=60 a side) gave 249.6 ps at slow and mid-rail, 0.4 ps inside the budget,
with R_TG 54 ohm and R_p1e 72 ohm there. The p1e switch is the cheaper place
for resistance but not for accuracy. Its channel charge splits between the
summing node and vcm through the input switch, whose resistance follows the
signal, and shows as gain error in the function bench. Two p1e switches of
each type gave 206.4 ps here, but raised function at tt from 1.79 to 3.52 mV
and function_typical to 3.96 mV, over its 3.9 mV row, while 30 fF of plain
capacitance on each summing node changed function by nothing. The p1e
pfet_01v8, which opens one inverter after the NMOS, added to the error
rather than cancelling it. The cell therefore doubles the input NMOS, whose
charge lands on the bottom plate, makes the p1e switch NMOS only and widens
that NMOS by half. The bottom-plate estimate rises from 80 to 120 fF for the
second NMOS's well. In the loop benches the larger plate lowers the unity
gain at slow from 190 to 173 MHz, above the plan's 150 MHz, and p1 now
carries about 600 fF from the unchanged clkgen driver.
