* ==============================================================================
* cm_step.sp  Output common mode after a vcm step, cycle by cycle
* ==============================================================================

.include benches/macro_tran.inc
.include cells/aloholdr.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* pd falls at 4.1 ns and init at 55.1 ns. Once the common mode has settled,
* vcm steps up by 30 mV at 357 ns, in track, so the hold at 380.1 ns still
* holds the old common mode and refreshes Cr to the new vcm. Each later
* track phase should leave half the error of the one before. The input is
* a constant 0.49 V differential.
.param trelease = 4.1n

vclk     clk_src  0        pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
vinp     inp_src  vcm_src  0.245
vinn     inn_src  vcm_src  -0.245

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Held samples 22 ns after the hold edges from 380.1 ns. Each ratio is the
* common-mode move of one cycle over that of the cycle before, so it needs
* no final value.
.control
set num_threads=1
save clk outp outn vcm_src
stop when time > 357n
tran 20p 675n 0 20p
alter vvcm dc = 0.93
delete all
resume
let vocm = (v(outp) + v(outn))/2 - v(vcm_src)
meas tran common_0 find vocm at=402.1n
meas tran common_1 find vocm at=452.1n
meas tran common_2 find vocm at=502.1n
meas tran common_3 find vocm at=552.1n
meas tran common_4 find vocm at=602.1n
meas tran common_5 find vocm at=652.1n
meas tran vcm_before find v(vcm_src) at=350n
meas tran vcm_after find v(vcm_src) at=402.1n
let step_mv     = (vcm_after - vcm_before)*1000
let common_0_mv = common_0*1000
let common_1_mv = common_1*1000
let common_2_mv = common_2*1000
let common_3_mv = common_3*1000
let common_4_mv = common_4*1000
let common_5_mv = common_5*1000
let ratio_1 = (common_2 - common_1)/(common_1 - common_0)
let ratio_2 = (common_3 - common_2)/(common_2 - common_1)
let ratio_3 = (common_4 - common_3)/(common_3 - common_2)
let ratio_4 = (common_5 - common_4)/(common_4 - common_3)
let halving_ratio = ((common_5 - common_4)/(common_1 - common_0))^0.25
print step_mv common_0_mv common_1_mv common_2_mv common_3_mv common_4_mv common_5_mv
print ratio_1 ratio_2 ratio_3 ratio_4 halving_ratio
.endc
.end
