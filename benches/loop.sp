* ==============================================================================
* loop.sp  Differential loop gain in hold, Middlebrook probe
* ==============================================================================

.include benches/hold_ac.inc
.include cells/aloholdr.spice

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Run 1 injects a differential voltage, run 2 a differential current, both
* at the OTA outputs. T = (Tv Ti - 1)/(Tv + Ti + 2) is exact for a loop
* broken at a node with loading on both sides.
.control
set num_threads=1
save outp outn otap oton vcm vprobep#branch vproben#branch
op
let cm_error = (v(outp) + v(outn))/2 - v(vcm)
let cm_error_mv = cm_error*1000
print cm_error_mv
if abs(cm_error) > 0.05
  set cm_off
end

alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 180
ac dec 40 10k 10g
let tv = -(v(otap) - v(oton))/(v(outp) - v(outn))

alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 40 10k 10g
let forward = -(i(vprobep) - i(vproben))/2
let ti = -forward/(1 + forward)

let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_db = db(t)
let t_phase = 180/pi*cph(t)
set wr_singlescale
set wr_vecnames
wrdata loop.txt t_db t_phase
if $?cm_off
  echo "loop: output common mode is more than 50 mV off vcm, figures withheld"
else
  meas ac dc_loop_gain_db find t_db at=10k
  meas ac unity_gain_hz when t_db=0 fall=1
  meas ac phase_at_unity find t_phase when t_db=0 fall=1
  let phase_margin_deg = 180 + phase_at_unity
  let unity_gain_mhz = unity_gain_hz/1e6
  print phase_margin_deg unity_gain_mhz
end
.endc
.end
