* ==============================================================================
* settle.sp  Hold settling of full-scale steps, both directions
* ==============================================================================

.include benches/macro_tran.inc
.include cells/aloholdr.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* pd falls at 20 ns, init at the 105 ns rising edge. The hold edges at 230.1
* and 405.1 ns are stretched to 150 ns, so the end of each gives the final
* value of the same sample. The differential input steps by 1.0 V at the
* start of each of their track phases: up to +0.5 V, then down to -0.5 V.
.param trelease = 20n

vclk     clk_src  0        pwl(
+ 0n 0          5n 0          5.2n {vdd}    30n {vdd}     30.2n 0       55n 0
+ 55.2n {vdd}   80n {vdd}     80.2n 0       105n 0        105.2n {vdd}  130n {vdd}
+ 130.2n 0      155n 0        155.2n {vdd}  180n {vdd}    180.2n 0      205n 0
+ 205.2n {vdd}  230n {vdd}    230.2n 0      380n 0        380.2n {vdd}  405n {vdd}
+ 405.2n 0      555n 0        555.2n {vdd}
+ )
vinp     inp_src  vcm_src  pwl(0n -0.25  205n -0.25  205.5n  0.25  380n  0.25  380.5n -0.25)
vinn     inn_src  vcm_src  pwl(0n  0.25  205n  0.25  205.5n -0.25  380n -0.25  380.5n  0.25)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The maximum step, 500 ps, is the largest at which a typical run kept its
* figure within a tenth of the row's margin (doc/transient_steps.rst).
.control
set num_threads=1
save clk pd inp_src inn_src outp outn
tran 20p 560n 0 500p
let clkpin = v(clk)
let vin    = v(inp_src) - v(inn_src)
let vout   = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wave.txt clkpin pd vin vout
.endc
.end
