* ==============================================================================
* cm_loop_track.sp  Common-mode loop gain in track, Middlebrook probe
* ==============================================================================

.include benches/hold_ac.inc
.include cells/aloholdr.spice

* ------------------------------------------------------------------------------
* Track configuration
* ------------------------------------------------------------------------------
* Move clk_g_b low before the operating point, so that clkgen holds p1 and
* p1e high and p2 low. The input switches and the output short then close,
* the summing nodes sit at vcm, and Cr shares charge with Cc on each side.
* vctl is still held by capacitors alone, so the Cc fixtures of hold_ac.inc
* keep its DC point. The Cs fixtures now load each output with 1 Gohm to a
* summing node at vcm, which is negligible.

* ------------------------------------------------------------------------------
* Charge division
* ------------------------------------------------------------------------------
* A charge put on vctl moves the output common mode by 1/(2 Cc) in hold and
* by 1/(2 Cc + 2 Cr) in track, while the loop holds vctl. Their ratio is
* what one refresh leaves of a common-mode error, 0.5 for Cr equal to Cc,
* and any capacitance on vctl that moved with the outputs would raise it.
* It is read at 100 kHz, where the Cc fixtures carry 1% of the current and
* the loop gain is high.
iinject  0        vctl     dc 0 ac 0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Run 1 injects a common-mode voltage, run 2 a common-mode current, both
* at the OTA outputs. T = (Tv Ti - 1)/(Tv + Ti + 2) is exact for a loop
* broken at a node with loading on both sides.
.control
set num_threads=1
save vdd outp outn otap oton vcm vctl vprobep#branch vproben#branch xcore.p1 xcore.p1e xcore.p2
alter vclk_g_b dc = 0
op
let supply_v = v(vdd)
set supply = "$&supply_v"
let cm_error = (v(outp) + v(outn))/2 - v(vcm)
let cm_error_mv = cm_error*1000
print cm_error_mv

* track phases, checked before any figure
let half_vdd = v(vdd)/2
if v(xcore.p1) < half_vdd or v(xcore.p1e) < half_vdd or v(xcore.p2) > half_vdd
  set not_track
end
if abs(cm_error) > 0.05
  set cm_off
end

alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
ac dec 40 10k 10g
let tv = -(v(otap) + v(oton))/(v(outp) + v(outn))

alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec 40 10k 10g
let forward = -(i(vprobep) + i(vproben))/2
let ti = -forward/(1 + forward)

let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_db = db(t)
let t_phase = 180/pi*cph(t)
if $?not_track
  echo "cm_loop_track: clkgen is not in track, figures withheld"
else
  if $?cm_off
    echo "cm_loop_track: output common mode is more than 50 mV off vcm, figures withheld"
  else
    meas ac dc_loop_gain_db find t_db at=10k
    meas ac unity_gain_hz when t_db=0 fall=1
    meas ac phase_at_unity find t_phase when t_db=0 fall=1
    let phase_margin_deg = 180 + phase_at_unity
    let unity_gain_mhz = unity_gain_hz/1e6
    print phase_margin_deg unity_gain_mhz
  end
end

* charge on vctl, track then hold
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @iinject[acmag] = 1
ac lin 1 100k 100k
let moved_track = mag((v(outp) + v(outn))/2)
let held_track  = mag(v(vctl))/moved_track

alter vclk_g_b dc = $supply
op
let cm_error_hold = (v(outp) + v(outn))/2 - v(vcm)
let half_hold = v(vdd)/2
if v(xcore.p2) < half_hold or v(xcore.p1) > half_hold or v(xcore.p1e) > half_hold
  set not_hold
end
if abs(cm_error_hold) > 0.05
  set cm_off
end
ac lin 1 100k 100k
let moved_hold = mag((v(outp) + v(outn))/2)
let held_hold  = mag(v(vctl))/moved_hold
if $?not_track or $?not_hold
  echo "cm_loop_track: clkgen is not in track and then in hold, halving withheld"
else
  if $?cm_off
    echo "cm_loop_track: output common mode is more than 50 mV off vcm, halving withheld"
  else
    let halving_ratio = ac3.moved_track/moved_hold
    let vctl_share_track = ac3.held_track
    let vctl_share_hold = held_hold
    print halving_ratio vctl_share_track vctl_share_hold
  end
end
.endc
.end
