* ==============================================================================
* offset.sp  Output offset in the unity-gain hold configuration
* ==============================================================================
* The DC fixtures close the differential loop at unity gain, so the
* differential output at the operating point is the offset before trim,
* referred to the input, with every trim branch off.

.include benches/hold_ac.inc
.include cells/aloholdr.spice

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
save outp outn vcm
op
let cm_error_mv = ((v(outp) + v(outn))/2 - v(vcm))*1000
let offset_mv   = (v(outp) - v(outn))*1000
print cm_error_mv offset_mv
.endc
.end
