* ==============================================================================
* function_tt.sp  Near-Nyquist sine through the whole macro
* ==============================================================================

.include benches/macro_tran.inc
.include cells/aloholdr.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Hold edges fall at 30.1 ns + k 50 ns. pd falls at 20 ns with clk high, so
* init falls at 105 ns and the first hold edge is at 130.1 ns.
* fin = 7/16 fs, so 16 samples cover seven periods at distinct phases.
.param trelease = 20n
.param fin      = 8.75meg

vclk     clk_src  0        pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
vsinp    inp_src  vcm_src  sin(0  0.25 {fin})
vsinn    inn_src  vcm_src  sin(0 -0.25 {fin})

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The maximum step, 40 ps, is the largest at which a typical run kept its
* figure within a tenth of the row's margin (doc/transient_steps.rst).
.control
set num_threads=1
save clk pd inp_src inn_src outp outn xdut.xcore.p1e xdut.xcore.p1 xdut.xcore.p2
tran 20p 955n 0 40p
let clkpin = v(clk)
let vin    = v(inp_src) - v(inn_src)
let vout   = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wave.txt clkpin pd vin vout

* phases at the hold edge of 380.1 ns, 50% points after the clk pin's
meas tran hold_edge  when v(clk)=0.9 fall=1 td=379n
meas tran p1e_fall   when v(xdut.xcore.p1e)=0.9 fall=1 td=379n
meas tran p1_fall    when v(xdut.xcore.p1)=0.9 fall=1 td=379n
meas tran p2_rise    when v(xdut.xcore.p2)=0.9 rise=1 td=379n
let p1e_delay_ns = (p1e_fall - hold_edge)*1e9
let p1_delay_ns  = (p1_fall - hold_edge)*1e9
let p2_delay_ns  = (p2_rise - hold_edge)*1e9
print p1e_delay_ns p1_delay_ns p2_delay_ns
.endc
.end
