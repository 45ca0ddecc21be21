* ==============================================================================
* function.sp  DC levels through the whole macro, one a cycle
* ==============================================================================

.include benches/macro_tran.inc
.include cells/aloholdr.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Hold edges fall at 30.1 ns + k 50 ns. pd falls at 20 ns with clk high, so
* init falls at 105 ns and the first hold edge is at 130.1 ns. The input
* moves at every rising clk edge, the start of track, with full-scale jumps
* both ways, so each sample must acquire a new level within one track phase.
.param trelease = 20n

vclk     clk_src  0        pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
vinp     inp_src  vcm_src  pwl(
+ 0n 0  105n 0  105.5n 0.25  155n 0.25
+ 155.5n -0.25  205n -0.25  205.5n 0.25  255n 0.25
+ 255.5n -0.25  305n -0.25  305.5n 0.15625  355n 0.15625
+ 355.5n -0.03125  405n -0.03125  405.5n 0.09375  455n 0.09375
+ 455.5n -0.21875  505n -0.21875  505.5n 0.21875  555n 0.21875
+ 555.5n -0.15625
+ )
vinn     inn_src  vcm_src  pwl(
+ 0n 0  105n 0  105.5n -0.25  155n -0.25
+ 155.5n 0.25  205n 0.25  205.5n -0.25  255n -0.25
+ 255.5n 0.25  305n 0.25  305.5n -0.15625  355n -0.15625
+ 355.5n 0.03125  405n 0.03125  405.5n -0.09375  455n -0.09375
+ 455.5n 0.21875  505n 0.21875  505.5n -0.21875  555n -0.21875
+ 555.5n 0.15625
+ )

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The maximum step, 70 ps, is the largest at which a typical run kept its
* figure within a tenth of the row's margin (doc/transient_steps.rst).
.control
set num_threads=1
save clk pd inp_src inn_src outp outn
tran 20p 605n 0 70p
let clkpin = v(clk)
let vin    = v(inp_src) - v(inn_src)
let vout   = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wave.txt clkpin pd vin vout
.endc
.end
