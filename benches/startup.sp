* ==============================================================================
* startup.sp  Power-down release at the worst clock phases
* ==============================================================================

.include benches/macro_tran.inc
.include cells/aloholdr.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Rising clk edges cross 50% at 5.1 ns + k 50 ns. pd falls 1 ns before a
* rising edge, 1 ns after one, and 1 ns before a falling edge, which is the
* phase where a clock gated by AND NOT pd would make an extra edge. iref is
* off until tiref after each release. The input is a constant 0.49 V
* differential, near full scale, so the outputs swing their widest and every
* held sample after start-up has the same steady value. Each run lasts some
* 300 ns after init falls, and its last three samples give the reference.
.param trelease = 104.1n

vclk     clk_src  0        pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
vinp     inp_src  vcm_src  0.245
vinn     inn_src  vcm_src  -0.245

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The maximum step, 500 ps, is the largest at which a typical run kept its
* figures within a tenth of the rows' margins (doc/transient_steps.rst).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save clk pd inp_src inn_src outp outn vcm_src xdut.init

tran 20p 505n 0 500p
let clkpin = v(clk)
let vin    = v(inp_src) - v(inn_src)
let vout   = v(outp) - v(outn)
let vocm   = (v(outp) + v(outn))/2 - v(vcm_src)
let init   = v(xdut.init)
wrdata wave_1.txt clkpin pd vin vout vocm init

alterparam trelease = 106.1n
reset
tran 20p 505n 0 500p
let clkpin = v(clk)
let vin    = v(inp_src) - v(inn_src)
let vout   = v(outp) - v(outn)
let vocm   = (v(outp) + v(outn))/2 - v(vcm_src)
let init   = v(xdut.init)
wrdata wave_2.txt clkpin pd vin vout vocm init

alterparam trelease = 129.1n
reset
tran 20p 505n 0 500p
let clkpin = v(clk)
let vin    = v(inp_src) - v(inn_src)
let vout   = v(outp) - v(outn)
let vocm   = (v(outp) + v(outn))/2 - v(vcm_src)
let init   = v(xdut.init)
wrdata wave_3.txt clkpin pd vin vout vocm init
.endc
.end
