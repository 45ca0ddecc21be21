* ==============================================================================
* ota_ac.sp  OTA open-loop gain in the hold configuration
* ==============================================================================

.include benches/hold_ac.inc
.include cells/aloholdr.spice

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
save outp outn otap oton sump sumn vcm vbcm vctl xcore.vs2 xcore.vt xcore.d1p xcore.d1n xcore.fp xcore.tail1 tailgate
op
let out_cm     = (v(outp) + v(outn))/2
let cm_error   = out_cm - v(vcm)
let cm_error_mv = cm_error*1000
if abs(cm_error) > 0.05
  set cm_off
end
print cm_error_mv v(vbcm) v(vctl) v(xcore.vs2) v(xcore.vt) v(xcore.d1p) v(xcore.fp) v(xcore.tail1) v(tailgate)
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 180
ac dec 10 1k 10g
let gain_curve = db(mag(v(otap) - v(oton))/mag(v(sumn) - v(sump)))

* read above the fixtures' corner, below the OTA's pole
if $?cm_off
  echo "ota_ac: output common mode is more than 50 mV off vcm, figures withheld"
else
  meas ac gain_db find gain_curve at=3k
end
.endc
.end
