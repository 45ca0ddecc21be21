* ==============================================================================
* sampler_track.sp  Sampler track time constant and switch resistance
* ==============================================================================
* scripts/sampler_track.py fills the fields between at signs for each corner and runs
* the deck in its own folder. The phases are ideal DC levels, which is fine
* for this block bench and never done inside the macro.

@MODELS@
.temp @TEMP@
.param vdd = @VDD@
.param vcm = 0.9
@CELLS@

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd      vdd      0   {vdd}
vss      vss      0   0
vvcm     vcm_src  0   {vcm}
rvcm     vcm_src  vcm 50

* ------------------------------------------------------------------------------
* Phases, track
* ------------------------------------------------------------------------------
vp1      p1       0   {vdd}
vp1_b    p1_b     0   0
vp1e     p1e      0   {vdd}
vp1e_b   p1e_b    0   0
vp2      p2       0   0
vp2_b    p2_b     0   {vdd}
vinit    init     0   0
vinit_b  init_b   0   {vdd}

* ------------------------------------------------------------------------------
* Inputs through 50 ohm
* ------------------------------------------------------------------------------
* Five 100 ns slots step the input levels across the range (inp 0.65 to
* 1.15 V, inn mirrored). Each slot moves to its level at 0 ns and takes a
* 10 mV step per side at 50 ns with a 20 ps edge. The long slots let the
* slow corner's weak switches settle before and after each step.
vinp     inp_src  0   dc {vcm} pwl(
+        0n  0.650        50n  0.650     50.02n  0.660
+      100n  0.660     100.2n  0.775       150n  0.775    150.02n  0.785
+      200n  0.785     200.2n  0.900       250n  0.900    250.02n  0.910
+      300n  0.910     300.2n  1.025       350n  1.025    350.02n  1.035
+      400n  1.035     400.2n  1.150       450n  1.150    450.02n  1.160 )
vinn     inn_src  0   dc {vcm} pwl(
+        0n  1.150        50n  1.150     50.02n  1.140
+      100n  1.140     100.2n  1.025       150n  1.025    150.02n  1.015
+      200n  1.015     200.2n  0.900       250n  0.900    250.02n  0.890
+      300n  0.890     300.2n  0.775       350n  0.775    350.02n  0.765
+      400n  0.765     400.2n  0.650       450n  0.650    450.02n  0.640 )
rinp     inp_src  inp 50
rinn     inn_src  inn 50

* ------------------------------------------------------------------------------
* Outputs and sampler
* ------------------------------------------------------------------------------
* 1 kohm to vcm stands in for the OTA output in track, so the off
* flip-around switches and the output short see a quiet node
routp    outp     vcm_src 1k
routn    outn     vcm_src 1k
xloadp   vcm_src  outp sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81   $ next stage, 0.5 pF
xloadn   vcm_src  outn sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81   $ next stage, 0.5 pF

xinp     vdd vss inp bpp p1 p1_b init init_b inswitch
xinn     vdd vss inn bpn p1 p1_b init init_b inswitch
xsampler vdd vss bpp bpn vcm outp outn sump sumn p1 p1_b p1e p1e_b p2 p2_b
+        init init_b sampler

* ------------------------------------------------------------------------------
* Resistance probes
* ------------------------------------------------------------------------------
* Pull a DC current out of each bottom plate and summing node, so the input
* switch and the p1e switch each carry it alone. Zeroed before the
* transient.
ibpp     bpp  0  dc 10u
ibpn     bpn  0  dc 10u
isump    sump          0  dc 10u
isumn    sumn          0  dc 10u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* switch resistance against input level
dc vinp 0.55 1.25 0.005
wrdata track_dc_p.txt v(inp) v(bpp) v(vcm) v(sump)
dc vinn 0.55 1.25 0.005
wrdata track_dc_n.txt v(inn) v(bpn) v(vcm) v(sumn)

* step response
alter ibpp dc = 0
alter ibpn dc = 0
alter isump dc = 0
alter isumn dc = 0
save v(inp_src) v(inp) v(bpp) v(sump) v(inn_src) v(inn) v(bpn) v(sumn) v(vcm)
tran 1p 500n 0 5p
wrdata track_tran.txt v(inp_src) v(inp) v(bpp) v(sump) v(inn_src) v(inn) v(bpn) v(sumn) v(vcm)
quit 0
.endc

.end
