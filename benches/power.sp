* ==============================================================================
* power.sp  Supply power while tracking and holding
* ==============================================================================

.include benches/macro_tran.inc
.include cells/aloholdr.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Hold edges fall at 30.1 ns + k 50 ns. pd falls at 20 ns with clk high, so
* init falls at 105 ns and the first hold edge is at 130.1 ns. The input
* moves at every rising clk edge, the start of track, with full-scale jumps
* both ways. Power is averaged over four cycles after init, and includes
* the 20 uA reference current.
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
* The maximum step, 500 ps, is the largest at which a typical run kept its
* figure within a tenth of the row's margin (doc/transient_steps.rst).
.control
set num_threads=1
save vdd vdd#branch
tran 20p 385n 0 500p
let supply = -v(vdd)*i(vdd)
meas tran supply_w avg supply from=180.1n to=380.1n
let track_mw = supply_w*1000
print track_mw
.endc
.end
