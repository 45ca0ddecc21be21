* ==============================================================================
* model_sampler.sp  Model bench body, sampler track resistance and time
* ==============================================================================
* Body for python3 -m aloholdr.model_bench. The sampler alone tracks with
* its phases as DC levels, which is fine for this block bench and never done
* inside the macro. The resistance sweep and the small step follow
* benches/sampler_track.sp, with the step repeated at each input level.

.param vcm_level = 0.9
.param level     = 0.9

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd      vdd      0   {vdd}
vss      vss      0   0
vvcm     vcm_src  0   {vcm_level}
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
* A 5 mV step per side at 1 ns with a 20 ps edge, differential, both sides
* from the same level, so that the currents into vcm cancel
vinp     inp_src  0   dc {level} pwl(0 {level} 1n {level} 1.02n {level + 0.005})
vinn     inn_src  0   dc {level} pwl(0 {level} 1n {level} 1.02n {level - 0.005})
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
* switch and the p1e switch each carry it alone. Zeroed before the step.
ibpp     bpp  0  dc 10u
ibpn     bpn  0  dc 10u
isump    sump          0  dc 10u
isumn    sumn          0  dc 10u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* ------------------------------------------------------------------------------
* Switch resistance against input level
* ------------------------------------------------------------------------------
dc vinp 0.55 1.25 0.02
let pin      = v(inp)
let plate    = v(bpp)
let reference = v(vcm)
let summing  = v(sump)
wrdata model_switch_p.txt pin plate reference summing
dc vinn 0.55 1.25 0.02
let pin      = v(inn)
let plate    = v(bpn)
let reference = v(vcm)
let summing  = v(sumn)
wrdata model_switch_n.txt pin plate reference summing

* ------------------------------------------------------------------------------
* Sampling capacitor
* ------------------------------------------------------------------------------
* The bench fills in each sampling capacitor's instance, as the netlist names it
let sampling_cap_p = @c.$SAMPLING_CAP_P.c1[capacitance]
let sampling_cap_n = @c.$SAMPLING_CAP_N.c1[capacitance]
print sampling_cap_p sampling_cap_n

* ------------------------------------------------------------------------------
* Step at each input level
* ------------------------------------------------------------------------------
* The levels are aloholdr.characterise's TRACK_LEVELS. reset reads the
* circuit again, so the probe currents are zeroed after it.
foreach input 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20
  alterparam level = $input
  reset
  alter ibpp dc = 0
  alter ibpn dc = 0
  alter isump dc = 0
  alter isumn dc = 0
  save v(inp_src) v(inn_src) v(bpp) v(bpn) v(sump) v(sumn)
  tran 1p 6n 0 2p
  let source = v(inp_src) - v(inn_src)
  let held   = v(bpp) - v(sump) - v(bpn) + v(sumn)
  wrdata model_step_{$input}.txt source held
end
.endc
