.. ==============================================================================
.. device_sweep.rst  Body-tied lvt device sweep against the level budget
.. ==============================================================================

Device sweep of body-tied nfet_01v8_lvt
=======================================

1. Method
---------

The level chain of the OTA rests on the gate-source voltage of body-tied
nfet_01v8_lvt devices at their design current densities. The architecture's
level budget estimates it at 0.62 V at slow and 0.40 V at fast for every such
device. This sweep measures it on single devices with the geometries of the
OTA netlist, bulk tied to source, drain held at 0.3 V and 0.6 V, and the gate
swept from 0 V in 1 mV steps. Vgs is read where the drain current reaches the
design current, and gm/Id is the slope of ln(Id) at that point.

The figures below come from ``make device-sweep`` (``python3 scripts/sweep_lvt.py
--out build/sweep``) on commit cf158c3, which ran the kit's ngspice library
sections tt (27 C), ss (-40 C) and ff (85 C) with the kit's own ngspice
settings (ngbehavior=hsa and ng_nomodcheck) in the run folder's .spiceinit.
The record before that commit was made without them, and read each Vgs 0 to
14 mV lower. Only MOS models matter here, so the typical res/cap
files of those sections do not affect the result. Supply voltage does not enter
a single-device sweep. The isolated p-well diode is left out, since its
reverse current is negligible at DC.

The design currents follow the OTA sizes as shown in the following table.

=============  ===========  ==========================  ==========================
Device         Geometry     Current                     Density
=============  ===========  ==========================  ==========================
stage-1 pair   w=32 l=0.25  half the stage-1 tail:      1.09, 3.91, 6.25 uA/um
               nf=8         35, 125, 200 uA (slow,
                            tt, fast)
follower       w=20 l=0.15  100 uA                      5.0 uA/um
               nf=4
stage-2 pair   w=24 l=0.25  150 uA                      6.25 uA/um
               nf=4
=============  ===========  ==========================  ==========================

2. Results
----------

The measured Vgs and gm/Id at each corner are listed below against the
level budget's estimate.

======  ============  =====  ===========  ===========  ==========  ========
Corner  Device        VDS    Vgs          gm/Id        Estimate    Excess
                      (V)    (V)          (1/V)        (V)         (mV)
======  ============  =====  ===========  ===========  ==========  ========
tt      stage-1 pair  0.3    0.633        17.3         none        n/a
tt      stage-1 pair  0.6    0.626        17.4         none        n/a
tt      follower      0.3    0.651        18.4         none        n/a
tt      follower      0.6    0.632        18.6         none        n/a
tt      stage-2 pair  0.3    0.659        15.3         none        n/a
tt      stage-2 pair  0.6    0.652        15.6         none        n/a
slow    stage-1 pair  0.3    0.639        24.0         0.62        +19
slow    stage-1 pair  0.6    0.632        23.8         0.62        +12
slow    follower      0.3    0.731        20.8         0.62        +111
slow    follower      0.6    0.717        21.1         0.62        +97
slow    stage-2 pair  0.3    0.719        16.4         0.62        +99
slow    stage-2 pair  0.6    0.712        16.7         0.62        +92
fast    stage-1 pair  0.3    0.600        14.5         0.40        +200
fast    stage-1 pair  0.6    0.592        14.7         0.40        +192
fast    follower      0.3    0.576        16.5         0.40        +176
fast    follower      0.6    0.548        16.8         0.40        +148
fast    stage-2 pair  0.3    0.602        14.5         0.40        +202
fast    stage-2 pair  0.6    0.594        14.8         0.40        +194
======  ============  =====  ===========  ===========  ==========  ========

The estimate holds for the stage-1 pair at slow only. The follower and the
stage-2 pair exceed it by about 0.1 V at slow, and every device exceeds the
fast estimate by 0.15 to 0.2 V. The same run scales the width that would carry
the design current at the estimated Vgs at slow: about 150 to 170 um for the
stage-2 pair and 220 to 340 um for each follower, six to seventeen times the
present sizes.

3. Level chain
--------------

The level budget's chain rebuilt with the measured Vgs (pairs at VDS 0.3 V,
followers at 0.6 V, vs2 at the corner's vt, inputs at 0.9 V) gives the
following nodes.

======  =====  ============  ==============  =========  ===========
Corner  vs2    Stage-2       Stage-1         Load drop  Stage-1
               gates         outputs                    tail node
        (V)    (V)           (V)             (V)        (V)
======  =====  ============  ==============  =========  ===========
tt      0.250  0.909         1.542           0.258      0.267
slow    0.280  0.999         1.716           -0.006     0.261
fast    0.220  0.822         1.370           0.520      0.300
======  =====  ============  ==============  =========  ===========

At slow and 1.71 V the stage-1 outputs must sit at 1.716 V, above the
supply, so the stage-1 loads keep none of the 0.19 V drop the budget plans
for. The servo can then
hold vs2 at vt only by starving the first stage, which leaves it with no
gain, so the slow column of the level budget does not close with the present
follower and stage-2 sizes. The chain needs about 0.19 V back at slow, from a
lower vt at slow, lower-density (much wider) followers and stage-2 pair, or a
shorter chain. At fast the higher Vgs lowers the load drop the servo must
reach from 0.87 V to 0.52 V, so the planned 6:1 span of the stage-1 tail
current shrinks and fast keeps its headroom.

4. Sizes after the sweep
------------------------

The OTA was resized on these results. vt was lowered from 0.25 V to 0.20 V
(10 kohm of res_high_po), each follower was widened to w=40 and the stage-2
pair to w=40 (both 3.75 uA/um, the followers at 0.15 mA), and the stage-2
tail to w=100 so that it stays saturated at the lower vs2. For phase margin
the followers were then given 0.2 mA (w=40 nf=8, 5.0 uA/um, the swept
follower's density and finger width) and the stage-2 NMOS cascodes l=0.35.
The operating point that the ota_ac bench prints with these sizes
(``signoff sim signoff/aloholdr.toml ota_ac --corner CORNER`` on commit
cb9de43, on the schematic before the amplifier was drawn) is listed below.

======  =====  =====  ===========  ==============  =========  =========
Corner  vt     vs2    Stage-2      Stage-1         Load drop  Gain
                      gates        outputs
        (V)    (V)    (V)          (V)             (V)        (dB)
======  =====  =====  ===========  ==============  =========  =========
tt      0.200  0.199  0.822        1.435           0.365      61.2
slow    0.210  0.207  0.888        1.593           0.117      56.1
fast    0.185  0.186  0.758        1.284           0.606      60.8
======  =====  =====  ===========  ==============  =========  =========

The slow drop of 0.12 V is still below the plan's 0.19 V, so the first stage
gives less than its planned +3 dB at slow, but the gain row holds with 6 dB
to spare at every corner. The stronger followers cost 13 mV of that drop at
slow, since the servo raises the stage-1 outputs by the followers' larger
Vgs.
