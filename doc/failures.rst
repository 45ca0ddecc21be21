.. ==============================================================================
.. failures.rst  Design failures met, with cause and fix
.. ==============================================================================

Design failures
===============

Each note gives the run that showed the failure, its cause and the fix. Runs
are ``signoff sim signoff/aloholdr.toml BENCH --corner CORNER`` unless named
otherwise.

1. Transient stopped by the well diode model
--------------------------------------------

The first whole-circuit transient stopped within 1 ps with "timestep too
small". Removing blocks one at a time isolated the kit's parasitic diode
sky130_fd_pr__model__parasitic__diode_pw2dn, used for the isolated p-wells.
Its model stops the transient although the operating point and AC analyses
converge. The well junctions are now capacitors to vdd sized from the
model's area and perimeter capacitance, and their reverse leakage is not
simulated.

2. Power-down current over the limit at fast
--------------------------------------------

powerdown at fast gave 2.13 uA against 2 uA. Splitting the supply by block
showed 1.63 uA in clkgen, whose static phase drivers at L = 0.15 um leak at
85 C. Every clkgen device is now 0.25 um long, which brought the bench to
0.80 uA.

3. Sampler switches nearly off near 1.05 V at slow
--------------------------------------------------

function at slow gave 318.8 mV. The held sample after a full-scale jump
missed the input by a third of the step, while levels that moved little
passed. ``make sampler-track`` showed the input transmission gate at 4 kohm
near 1.05 V and a track time constant of 1.4 ns at mid-rail, against 250 ps.
With bodies on the rails the lvt NMOS loses its overdrive to body effect and
the pfet_01v8 threshold is about 1.1 V at -40 C. The switch bodies now sit on
the plate side (NMOS in isolated p-wells, PMOS in their own n-wells), and the
input and summing-node switches are two and three times wider. The same bench
then gave 250 ps at slow and mid-rail.

4. First stage starved at slow
------------------------------

settle at slow gave 36.5 mV and ota_ac 45.4 dB. The stage-1 loads kept 35 mV
of drop at slow, so the servo held vs2 by starving the first stage, whose
gain fell below one. The device sweep (doc/device_sweep.rst) showed the
follower and stage-2 Vgs 0.1 V above the plan at slow. vt was lowered to
0.20 V and the followers and stage-2 pair were widened. ota_ac then gave
58.3 dB and loop 230 MHz at slow.

5. Sampling instant late after the hold edge
--------------------------------------------

function_tt gave 12.2 mV with the aperture fit at its 0.5 ns end. A phase
probe at tt showed p1e at 50% 1.0 ns and p1e_b 1.4 ns after the clk pin,
through an OR gate, a clock buffer, an inverter, a NOR gate and two driver
stages. thctl now gives the gated clock inverted from one nor2_4, and
clkgen's p1e is a single NOR gate driving the switches, with p1e_b one
inverter later. p1e then crossed 50% 0.37 ns after the clk pin.

6. Slow start of the level servo
--------------------------------

startup at tt gave 197.9 ns for the release just before a rising clk edge,
against a planned 147 ns. The servo output starts at vss after power-down
and slewed 0.7 V on 15 uA into its 1 pF compensation capacitor, which took
about 45 ns after the bias was up. The servo tail is now 45 uA with the pair
degenerated, so the level loop keeps a unity gain below 80 MHz.

7. Wide switch outside the model bins
-------------------------------------

A pfet_01v8 of w = 160 um has no bin in the kit's ngspice library
(libs.tech/ngspice), although the continuous models accept it. Such devices
are now two instances of half the width.

8. Negative Pclm for a split init switch
----------------------------------------

``make sampler-track`` stopped at every corner after the init NMOS switches
were widened to 8 um in two fingers of 4 um at l = 0.15 um. The kit's binned
ngspice library picks the bin for widths of 7 um and up and scales it to the
4 um finger, which gives a negative Pclm, a fatal model error. The
continuous models that sign-off uses accept the device. Each such switch is
now one 8 um finger.

9. Fault patch out of date
--------------------------

The first whole sign-off run reported the cascode_to_vss fault as an error,
because its patch no longer applied to cells/bias.spice after vt was
lowered. The patch was made again from the present netlist.

10. Phase margin eroded by wire loads
-------------------------------------

Adding estimated wire loads to the OTA's inner nodes (10 fF on each stage-1
output, 8 fF on each follower output and a few fF elsewhere) lowered the
loop phase margin at fast from 57.5 to 55.6 degrees, against the 55 degree
row. The follower pole, the stage-2 gate capacitance on the follower's
transconductance, took the most. The followers now carry 0.15 mA in place of
0.1 mA, which gave 58.7 degrees at fast and 59.2 at tt, for 0.2 mW more.

11. Phase margin under the pre-layout budget
--------------------------------------------

loop gave 59.1 degrees at fast and 59.5 at tt, and level_loop 58.2 at fast,
against the 60 degrees the plan keeps on the schematic before layout adds
wiring and the wells' junctions. Trials on the loop benches at each corner
showed the follower pole still first: 0.2 mA per follower gave 1.8 degrees
at fast, a stage-2 NMOS cascode of 0.35 um in place of 0.5 um gave 1.9
degrees for 0.4 dB of gain, and a 1.25 pF servo capacitor in place of 1 pF
gave the level loop 6 degrees. All three are now in ota. With the
sampler's wider switches (note 13), loop gives 64.8 degrees at fast and
level_loop 63.6, and the loop's unity gain at slow is 173 MHz against the
plan's 150 MHz floor.

12. Behavioral resistors silent with pre_set
--------------------------------------------

``make resistor-noise`` printed zero density for every width-specific
res_high_po of the kit's ngspice library with ``pre_set enable_noisy_r`` in
the deck's control section, and the right one with ``set enable_noisy_r``
in the run folder's .spiceinit. The flag must be set before the netlist is
read, which pre_set does not do for it on ngspice-45. The target now writes
the .spiceinit.

13. Gain error from a wider summing-node switch
-----------------------------------------------

``make sampler-track`` gave a track time constant of 249.6 ps at slow and
mid-rail, against 250 ps. Two p1e switches of each type in place of one
brought it to 206.4 ps, but function_tt then gave 3.96 mV against its
3.9 mV row, and function at tt 3.52 mV in place of 1.79 mV, all of it a
gain error of 0.7%. Trial runs of function at tt on edited copies of the
deck placed the cause. 30 fF of plain capacitance on each summing node
changed nothing, stronger p1e drivers changed nothing, and a doubled p1e
NMOS alone gave 2.92 mV. The p1e channel charge splits between the summing
node and vcm through the input switch, whose resistance follows the signal,
and the p1e pfet_01v8, opened one inverter later, adds to it. The p1e switch
is now one lvt NMOS of w=60 and one of w=30 with no PMOS, and the input NMOS
is doubled, whose charge lands on the bottom plate. ``make sampler-track``
then gave 190.6 ps at slow, and function gave 1.65 mV at tt and
function_tt 2.21 mV.

14. Follower outputs over budget in the first drawing
-----------------------------------------------------

The first layout of the amplifier passed DRC and LVS in ``signoff run
signoff/amplifier.toml``, but its extraction (read with ``make
wells-table``) carried 42.6 fF on fp and 41.4 fF on fn, and layout/wells.py added another
24.3 fF of junction for each 51.5 um2 follower pocket, near 67 fF against
the plan's 35 to 40 fF. The follower straps ran beside fp to a side trunk,
and each pocket had room for dummy fingers and a tap row. The followers now
sit in their own pockets beside the stage-2 pair gates, fp and fn share one
channel track split at the axis, the taps sit under the source strips, and
the follower dummies are gone, since the two followers are mirror images.
Each follower output then carried 36.7 fF with its junction. The same pass
cut the stage-1 and stage-2 pockets from 322 and 256 um2 to 133 and 134 um2
by giving each row its own pocket, which is still above the plan's 120 and
110 um2.

15. First samples after release off at slow on the extracted core
-----------------------------------------------------------------

startup at slow gave 197.9 ns on the extracted core against 147.9 ns on the
schematic, and ``make crossings`` gave the same at slow_rc_low, 2.1 ns inside
the 200 ns row. The release just before a rising clk edge held its first two
samples 14.8 and 2.5 mV off. A rerun of that release with the bias and CMFB
nodes saved showed the stage-2 loads turning on some 10 ns before vbcm had
charged the stage-2 tail gate, so the OTA pulled both outputs to 1.19 V
against the sampler's init switches. Cc left init holding vctl 0.42 V below
the outputs against a steady 0.15 V above, and the CMFB cleared that error
by a fifth each cycle, since the tail gate loads vctl beside Cc. Trials on
the same deck gave 4.1 mV for four times the init switch, 2.5 mV for eight
times, and 55 mV for a doubled Cr. Each init switch is now four of the
former.

16. Clock tree in front of the clock gate
-----------------------------------------

The first flow run of thctl, before commit 47e807d, built its clock tree on
clk, which put a clkbuf between the clk pin and the nor gate that drives
clk_g_b, so every sampling instant moved later. The tree is now built on the
synchroniser clock clk_s alone (CTS_ARGS -clk_nets clk_s), and
scripts/flow_thctl.py fails when any cell stands between clk and clk_g_b.

17. Output buffers removed by the flow
--------------------------------------

In the flow runs before commit 47e807d, the stock flow's repair removed the
buffers that synthesis placed on the loaded outputs, which left pd_a a plain
wire from the pd pin. Every cell of the gate netlist except the two flops is
now dont_touch. global_connect skips dont_touch cells, so the mark is lifted
while the power grid is built and set again after it, and the flow script
checks that every supply pin is connected.

18. Hold repair stopped at a kept gate
--------------------------------------

In a flow run before commit 47e807d, with HOLD_SLACK_MARGIN at 0.05 ns, the
repairer tried to place a buffer at a trim pin ahead of a dont_touch nand2
and stopped the flow (RSZ-3009). The trim to shunt paths have about 0.05 ns
of hold slack at the fast Liberty, so the margin is now 0.02 ns, and the
routed timing of the CI run on commit c2193b5 holds 0.046 ns.

19. False violation on the gated clock output
---------------------------------------------

In a flow run before commit 47e807d, an output delay on clk_g_b timed the
clock itself as data from the clk pin and gave -1.48 ns. clk_g_b now has no
output delay. Its delay from clk is reported on its own by the flow script.

20. Clock gate over its Liberty limits at the slow corner
---------------------------------------------------------

The routed timing at ss_n40C_1v60, in the flow run before commit 47e807d
that first wrote back a routed netlist, found the nor2_4 on clk_g_b at 1.647
ns of slew against its 1.496 ns limit and 0.121 pF of load against its 0.110
pF limit. Its slower edge took 1.47 ns from clk. The gate is now nor2_8,
which clears both limits, and the flow counts every max slew, capacitance
and fanout violator of either Liberty as a violation.

21. Model held values short of the transistors
----------------------------------------------

The first model bench, with no sampling gain, missed the transistors by 1.22
mV at tt, 1.33 mV at slow and 1.03 mV at fast in ``signoff sim
signoff/aloholdr.toml model`` runs on the extracted core with the nor2_4
thctl, made on the bench before commit c2193b5. Both steps held about 0.2%
short, with an offset near 0.15 mV at tt. The summing-node switches' channel
charge splits through the input switch as p1e opens, so the charge that Cs
keeps is not exactly Cs times the plate difference. The bench now measures
the held charge at six levels in a short transient of thctl, clkgen and the
core, and the model scales the plate difference by its linear part
(sample_gain), while the offset and the even and odd parts join the static
polynomial.

22. Second MIM row too close to the first
-----------------------------------------

The first drawing of the OTA's hold loads, a second MIM row above the CMFB
and servo capacitors before commit 288edae, failed DRC in ``signoff run
signoff/amplifier.toml --only drc,lvs``: KLayout's capm.2b_a (1.2 um from a
bottom plate to other met3) and Magic's capm.11 (1.34 um from capm to
unrelated met3) at the vias of the channel between the rows. The channel's
lowest met3 pad stood 0.3 um above the lower row's bottom plate, a spacing
meant for plain met3. A channel with a MIM row below it is now 1.2 um
taller, and the same run gave no DRC error.

23. Common-mode refresh at half strength at slow
------------------------------------------------

A start-up probe at slow on d5cbbe1, with a 0.49 V input and the nodes of
Cr saved (the schematic core, ``--schematic``), held an output common mode
that fell by only 20 to 25% a cycle. In the first hold, Cr's bottom plates
went from 1.14 V to 1.02 V in 25 ns against vcm at 0.9 V, so the refresh
took about half its step. A DC sweep of one Cr switch, a 0.5 um
nfet_01v8 beside a 1 um pfet_01v8, gave 0.2 to 0.9 Mohm between 0.85 and
1.0 V at slow and -40 C, where neither device conducts. The charge
division that cm_loop_track now prints read 0.47 at slow on the cells of
d5cbbe1, and vctl moved by less than 0.1% of the output common mode, so no
capacitance moving with vctl slowed the loop. Each plate-side switch is now a 2 um nfet_01v8 with
a 2 um pfet_01v8_lvt (12.8 kohm or less from 0.5 to 1.4 V at slow), and
each vctl-side switch a 2 um nfet_01v8 with a 1 um pfet_01v8_lvt sized to
cancel its channel charge. cm_step then gave a ratio of 0.50 a cycle at
every corner.

24. Bias and servo still starting when init fell
------------------------------------------------

The probe of note 23, on the extracted core, saved the bias lines and the
servo output. With pd falling at 104.1 ns and iref at 114.1 ns, vbp
settled at about 160 ns, because the PMOS master drew 20 uA through about
1 pF of load gates, and vcp likewise. The servo output then slewed at about
15 mV/ns, because vs2 sits only 0.12 V above vt while stage 1 is off, so
the degenerated servo pair steers some 20 uA into 1.5 pF. It was at 0.24 V
of its 0.74 V when init fell at 155.1 ns. The vbp and vcp masters now run
at four times iref, and while init is high an lvt follower pulls the servo
output to a clamp level, iref through 15.2 kohm below a matched diode,
about 0.1 V under its steady value at slow and 0.25 V at fast. In the same
probe the servo output was then within 3 mV of its steady value when init
fell.

25. Outputs held off vcm by the init switches
---------------------------------------------

In the probe of note 24 the outputs left init at 1.07 V, since the
sampler's init switches measured 3.3 to 5 kohm between 0.9 and 1.0 V at
slow and -40 C and the stage-2 loads pushed against them. With pfet_01v8_lvt
in place of the pfet_01v8, the switches measure 0.41 kohm or less from 0.5
to 1.4 V at slow, and the outputs left init within 4 mV of vcm.

26. CMFB replica read below the tail gate
-----------------------------------------

With bias and servo settled at init, the probe still held the first output
common mode 33 to 42 mV from vcm at tt and slow. The diode-connected replica
of the stage-2 tail ran with its drain at vbcm, near 0.75 V, while the tail
drain sits at vs2, 0.2 V, so vbcm read 11 to 13 mV below the tail gate
voltage the loop settles at. The tail gate, about 0.5 pF on vctl, carries
that difference onto Cc when init releases vctl, and the steady common mode
carries it too. The replica now holds its drain at the replica of vt
through an lvt cascode from vcn2, in the tail's finger width, and vbcm
reads 1.5 mV (slow) and 0.5 mV (tt) below the tail gate.

27. Model plate parasitic from the tail time constant
-----------------------------------------------------

The first model with a plate parasitic against input level took C_p(v) from
the tail time constant of a small track step at each level. On a 64-sample
near-Nyquist record at slow, starting at the 17th hold, the spectrum bench
on commit ea035d2 read 59.92 dB of SFDR on the model against 61.26 dB on the
transistors, 1.34 dB low. The sampler alone in track gave a third harmonic
of 60.4 dB and a lag of 214.7 ps on the same sine, where the model's track
equation gave 59.9 dB and 203.8 ps, because the tail fit leaves out the
network's faster poles. C_p(v) now comes from each step's mean delay, the
lag of a sine far below the track bandwidth, and the model's track equation
gives 60.4 dB and 214.7 ps. The same record then read 60.41 dB on the model,
0.85 dB low. A single-ended step for this table read 78 ps more at
mid-rail, because its current returns through vcm's 50 ohm, so both sides
now step from the same level in opposite directions.

28. Trim reads unsettled at the second hold after init
------------------------------------------------------

The trim bench shortened to nine reads from the second hold after init
(pd at 5 ns, first read at 157 ns, 560 ns in all) failed every sample at tt
on commit 3d08f44 as garbled: sample 1 read -5.252 mV at code 0 first and
-5.163 mV at its repeat at the end, 0.09 mV apart against the 0.05 mV
limit. Before the common-mode mend the refresh of Cr reached only part of
its step each cycle (note 23), so the first reads sat on a settling common
mode. That is the likely cause, and no probe isolated it. With the common-mode start-up mend of notes 23 to 26 merged, the same bench
passed all ten samples on commit ce97331 (residual at most 1.02 mV), and it
now runs 560 ns in place of 720 ns.

29. Plate capacitance over its budget on the drawn input switch
---------------------------------------------------------------

The first extraction of the drawn sampler and input switch, on commit
a985cc2, put about 170 fF a side on each bottom plate, wells and wiring
included, against the plan's 120 fF. The input switch's isolated p-well
(104.6 um2) and n-well (108.7 um2) both sit on the plate, because the
switch bodies follow the plate, and their junctions alone add 92.6 fF at
zero bias. The wells are already drawn tight round the four 80 um devices,
and the plan's 120 fF counted them as about 40 fF. No change
was made. ``make sampler-track`` on the extracted leaves gives 205.1 ps at
slow and mid-rail against the 250 ps budget, 14.5 ps more than the
schematic's estimate gave, and function_typical stays met. Tying the input
switch's deep n-well to the plate in place of vdd would remove the pocket's
57 fF junction, and was not tried.

30. Summing-node capacitance over its budget
--------------------------------------------

The same extraction gave 69.7 fF on each summing node against the plan's
15 fF of wiring. Of that, 43.1 fF lies between the two plates of Cs, the
met4 to met3 overlap that Magic extracts beside the MIM device
(doc/addbacks.rst), and 20.5 fF lies to vcm. A probe cell of the
summing-node switch alone extracted 19.8 fF to vcm from its own finger
strips, so the wiring beyond the switch and the capacitor is about 2 fF and
within its budget. The two sides are equal to 0.01 fF. Nothing was changed,
and the loop rows keep their margins on this extraction.

31. Servo n-wells without their net
-----------------------------------

While the leaves were being drawn, before commit a985cc2, the add-back
script's body check stopped on the extracted amplifier: the
level servo pair's pfets have their bodies on xota_ta and xota_tb, and no
n-well of the GDS carried either net. layout/amplifier.py merged those two
wells into the supply n-wells it writes with no net property, so the
well-junction script took them for vdd wells. It now writes every n-well
of a signal net apart, with its net as property 1, and a layer-by-layer XOR
against the former GDS is empty but for those two properties. Each well
gets 14.4 fF to vss.

32. Extraction through a configuration that names its own netlist
-----------------------------------------------------------------

``signoff extract`` on a configuration whose cell has an ``extracted`` key
writes that given netlist to the target, headed "extracted by the project",
in place of Magic's. An add-back built from it would carry every add-back
twice. Extraction for the add-backs therefore runs through
layout/extract.toml, which names no extracted netlist, and
layout/addback.py refuses a netlist that Magic did not write. One
extraction of the sampler read the wrong file while the leaf configuration
was being changed, before commit a985cc2, and the script stopped there.
