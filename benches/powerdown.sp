* ==============================================================================
* powerdown.sp  Supply current in power-down with clk running
* ==============================================================================

.include benches/macro_tran.inc
.include cells/aloholdr.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The macro runs from 20 ns, pd rises again at 250 ns with the platform
* stopping iref, and the supply current is averaged over two clk cycles from
* 300 ns. The input keeps a sine on, so nothing stays still but the macro.
.param trelease = 20n
.param tsleep   = 250n

vclk     clk_src  0        pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
vsinp    inp_src  vcm_src  sin(0  0.25 8.75meg)
vsinn    inn_src  vcm_src  sin(0 -0.25 8.75meg)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The maximum step, 500 ps, is the largest at which a typical run kept its
* figure within a tenth of the row's margin (doc/transient_steps.rst).
.control
set num_threads=1
save vdd#branch
tran 20p 400n 0 500p
meas tran supply_a avg i(vdd) from=300n to=400n
let current_ua = -supply_a*1e6
print current_ua
.endc
.end
