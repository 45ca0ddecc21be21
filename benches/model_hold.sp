* ==============================================================================
* model_hold.sp  Model bench body, hold loop, DC transfer, trim
* ==============================================================================
* Body for python3 -m aloholdr.model_bench, which puts the header and cells
* above it and reads the files that it writes. The core holds with the AC
* fixtures of hold_ac.inc, so every figure here is of the loop as it holds.

.include $ROOT/benches/hold_ac.inc
.include $ROOT/cells/aloholdr.spice

* ------------------------------------------------------------------------------
* DC transfer sweep
* ------------------------------------------------------------------------------
* Each source pulls 0.5 nA per volt of vsweep through its 1 Gohm Cs fixture,
* so the summing nodes sit vsweep/2 either side of the outputs and the OTA
* input is vsweep - vout. At zero they carry nothing, in DC or AC.
vsweep   sweep    0     dc 0
gsweepp  sump     0     sweep 0 0.5n
gsweepn  0        sumn  sweep 0 0.5n

.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save outp outn otap oton sump sumn vcm vprobep#branch vproben#branch

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let hold_cm_error_mv = ((v(outp) + v(outn))/2 - v(vcm))*1000
print hold_cm_error_mv

* ------------------------------------------------------------------------------
* Loop gain, Middlebrook probe as loop.sp
* ------------------------------------------------------------------------------
* beta is the summing-node swing over the output swing in the voltage run,
* which is the loop gain over the amplifier gain at the same frequency
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 180
ac dec 40 10k 10g
let tv         = -(v(otap) - v(oton))/(v(outp) - v(outn))
let beta_curve = (v(sump) - v(sumn))/(v(outp) - v(outn))

alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 40 10k 10g
let forward    = -(i(vprobep) - i(vproben))/2
let ti         = -forward/(1 + forward)
let t          = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db    = db(t)
let loop_phase = 180/pi*cph(t)
let beta_mag   = mag(ac1.beta_curve)
wrdata model_loop.txt loop_db loop_phase beta_mag
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0

* ------------------------------------------------------------------------------
* Open-loop DC transfer
* ------------------------------------------------------------------------------
dc vsweep -0.6 0.6 0.05
let vout = v(outp) - v(outn)
let vid  = v(sumn) - v(sump)
wrdata model_dc.txt vout vid

* ------------------------------------------------------------------------------
* Trim step, codes +15 and -15
* ------------------------------------------------------------------------------
* A positive code pulls the p-side shunt lines low, a negative one the
* n-side lines
alter vshp3 dc = 0
alter vshp2 dc = 0
alter vshp1 dc = 0
alter vshp0 dc = 0
op
let trim_up_vout = v(outp) - v(outn)
let trim_up_vid  = v(sumn) - v(sump)
print trim_up_vout trim_up_vid

alter vshp3 dc = $&supply
alter vshp2 dc = $&supply
alter vshp1 dc = $&supply
alter vshp0 dc = $&supply
alter vshn3 dc = 0
alter vshn2 dc = 0
alter vshn1 dc = 0
alter vshn0 dc = 0
op
let trim_down_vout = v(outp) - v(outn)
let trim_down_vid  = v(sumn) - v(sump)
print trim_down_vout trim_down_vid
.endc
