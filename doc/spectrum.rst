.. ==============================================================================
.. spectrum.rst  Near-Nyquist spectrum on transistors and on the model
.. ==============================================================================

Spectrum near Nyquist
=====================

1. Bench
--------

``make spectrum`` runs the spectrum bench (aloholdr/spectrum_bench.py) at
tt, slow and fast through ``signoff sim`` with spectrum/aloholdr_spectrum.toml,
two corners at a time, and prints one line a corner. The configuration lies
outside signoff/, because CI runs every configuration there. It includes the
locked limits file for its corners and simulates the amplifier extracted
from its GDS, capacitance only, with the well junctions added back, as
signoff/aloholdr.toml does. bias, sampler and clkgen are schematic and thctl
is the routed netlist.

At each corner the bench first runs the model bench of the datasheet's
section 9, which takes the model's parameters at that corner and prints
model.held_error_mv and the 1024-sample model.sfdr_db. It then runs the
macro as the transient sign-off benches do (benches/macro_tran.inc: thctl
and clkgen from a clk source with 0.2 ns edges, inputs and vcm through
50 ohm, 0.5 pF loads) on a coherent sine of 0.5 V differential amplitude at
9.6875 MHz, bin 31 of 64 at 20 MS/s. pd falls at 20 ns, init at the rising
clk edge at 110 ns, and the first hold edge after it is at 135.1 ns. The
judged record is 64 held values, read 22 ns after the hold edges, from that
first hold edge plus a wait of whole clock cycles. The model runs on the
same stimulus with the parameters just taken and is read at the same
times. Both records go to spectrum_held.txt in the run folder.

SFDR is the fundamental's power over the largest other bin, and SNDR its
power over the sum of every other bin, DC excluded (aloholdr/spectrum.py).
The held gain is the fundamental's amplitude over the 0.5 V input. The
transistor run is noiseless, so its SNDR holds distortion and whatever the
record does not settle.

2. Wait after release
---------------------

The Makefile names the wait of each corner (SPECTRUM_WAIT_TT, _SLOW and
_FAST), six cycles at every corner. On the circuits before the common-mode
start-up mend (commit 264c420), a first run at slow of 128 samples from
the first hold after init showed the output common mode starting 178 mV
above vcm and still 42 to 60 mV above it after the 35th hold, and that
corner waited 32 cycles. With the mend (datasheet, section 4) the first
judged hold of the runs below held its common mode 15.6, 11.6 and 20.6 mV
above vcm at tt, slow and fast, and the last 5.9, 3.0 and 9.6 mV, a pattern
that moves with the signal.

3. Results
----------

The figures below come from the three commands below, run at once on
commit 8aa364a, with ``python3 scripts/spectrum.py --read --wait tt=6 --wait
slow=6 --wait fast=6`` collecting their lines, as ``make spectrum`` does::

    signoff sim spectrum/aloholdr_spectrum.toml spectrum --corner tt -D samples=64 -D wait=6 -j 1 --out build/spectrum/tt
    signoff sim spectrum/aloholdr_spectrum.toml spectrum --corner slow -D samples=64 -D wait=6 -j 1 --out build/spectrum/slow
    signoff sim spectrum/aloholdr_spectrum.toml spectrum --corner fast -D samples=64 -D wait=6 -j 1 --out build/spectrum/fast

The transistor and model figures of the same record are listed below.

======  ===========  ===========  ===========  ===========  ===========  ===========  ==========
Corner  SFDR         SFDR         Model less   SNDR         SNDR         Held gain    Held gain
        transistors  model        transistors  transistors  model        transistors  model
======  ===========  ===========  ===========  ===========  ===========  ===========  ==========
tt      75.46 dB     75.16 dB     -0.29 dB     75.42 dB     75.16 dB     0.99595      0.99728
slow    60.00 dB     60.38 dB     +0.38 dB     56.92 dB     57.72 dB     0.99484      0.99747
fast    83.74 dB     80.66 dB     -3.08 dB     83.71 dB     80.64 dB     0.99612      0.99739
======  ===========  ===========  ===========  ===========  ===========  ===========  ==========

The largest spur is the third harmonic (bin 29) on both at every corner.
The model agrees within 1 dB at tt and slow, and misses by 3.08 dB at
fast, where it reads low (section 5). signoff/pending lists that
difference.

The model bench inside each run printed the figures below, the same as
``signoff sim signoff/aloholdr.toml model --corner X`` on the same commit.
Its SFDR is that of a 1024-sample sine at 9.98 MHz (bin 511), so it differs
from the 64-sample record's.

======  ===============  =================  ==========================
Corner  model.sfdr_db    model.held_error   CPU-minutes of the corner
======  ===============  =================  ==========================
tt      74.95 dB         0.304 mV           23.5
slow    60.13 dB         0.280 mV           26.0
fast    80.63 dB         0.030 mV           24.6
======  ===============  =================  ==========================

The CPU-minutes are the bench's own count of its process and its children.
Each corner took 24 to 26 minutes of wall time, the three at once on an
8-core machine with other runs beside them.

On commit 264c420, before the start-up mend and the OTA's hold load, the
same bench gave 75.47, 61.02 and 83.72 dB on transistors and 75.22, 60.41
and 80.59 dB on the model, with the slow record starting 32 cycles after
the first hold.

4. Where the distortion arises
------------------------------

The bench also reads two records of the macro that the model does not
print. The track record is the bottom plate less the summing node 0.5 ns
before each p1e fall, while both switches conduct. The held charge is the
bottom plate less the summing node over beta at the read, which stays
within 10 uV through each hold. Their SFDR in the runs of section 3, with
that of the output, follows.

======  =============  ===========  ===========
Corner  Track record   Held charge  Output
======  =============  ===========  ===========
tt      76.07 dB       75.20 dB     75.46 dB
slow    60.35 dB       59.91 dB     60.00 dB
fast    90.65 dB       82.84 dB     83.74 dB
======  =============  ===========  ===========

The probes in the rest of this section were made on commit 264c420, before
the start-up mend and the OTA's hold load, whose track records read the
same within 0.01 dB. The sampler alone in track, with its phases as DC levels and the same sine,
gave 76.1, 60.4 and 90.7 dB for the third harmonic of the plate less the
summing node, so the track record is the sampler's own. The model's track
equation, with the plate parasitic C_p(v) of the datasheet's section 9 and
the parameters of these runs, gives the same 76.1, 60.4 and 90.7 dB and the
same lag within 0.1 ps (126.7, 214.7 and 104.9 ps) on that sine, integrated
in Python by a probe that is not committed.

The held gain of the model is within 0.01% of the held charge's times the
loop's closed gain at every corner (0.99721 against 0.99715 at tt), and
that of the output is 0.14 to 0.30% below it. The difference arises in
hold, after the charge is held, while the input keeps moving. The model
bench's steps, whose input stands still through each hold, agree within
0.35 mV. In hold the input switches are open, but the input still drives
current into the bottom plate through their junctions and off channels,
and that current crosses the flip-around switch to the output. The voltage
from the output to the bottom plate at the reads reaches 0.39 mV at tt,
0.92 mV at slow and 0.23 mV at fast. At slow it follows the input's slope,
with 0.86 mV at the fundamental and 0.20 mV at the third harmonic. At fast,
at 85 C, it stays nearly constant through each hold with the sign of the
held value, which points at a leakage more than at the junctions'
capacitance. The model has no such term.

5. Open
-------

At fast the model reads 80.66 dB against 83.74 dB in the runs of section 3
(80.59 against 83.72 dB on commit 264c420). Its SFDR there is set by
its static polynomial, mostly the cube of the held charge (the p1e switch's
channel charge splitting through the input switch), and the model reads
90.41 dB without it (datasheet, section 9). That cube and the track
predict about 82.5 dB for the held charge, and the transistors' held charge
read 82.64 dB on commit 264c420 (82.84 dB in section 3). From there the
transistors' output gains about 1 dB in hold,
where the voltage across the flip-around switches acts, while the model's
hold adds the amplifier's own cube in phase with the charge's and loses
about 2 dB. Modelling that voltage needs the current into the bottom plate
in hold against both the input and the held level, and the flip-around
switch's resistance, from a block bench of the sampler in hold. That is not
done.

Two attempts on the track equation came first, and both left fast where it
was, because its track distortion is near 90 dB. A plate parasitic against
input level, taken from each track step's tail time constant, read 59.92 dB
at slow against 61.26 dB on a record starting at the 17th hold on commit
ea035d2, 1.34 dB low. The tail fit leaves out the network's faster poles.
The plate parasitic now comes from each step's mean delay, which is the lag
of a sine far below the track bandwidth.
