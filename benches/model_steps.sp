* ==============================================================================
* model_steps.sp  Model bench body, macro on the model's step stimulus
* ==============================================================================
* Body for python3 -m aloholdr.model_bench, which writes the clock, the
* input sources, trelease and steps_stop above it from the stimulus that it
* also gives the model. Everything else is the platform of macro_tran.inc.

.include $ROOT/benches/macro_tran.inc
.include $ROOT/cells/aloholdr.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save clk pd outp outn xdut.xcore.p1e
tran 20p $&steps_stop 0 100p
let clkpin = v(clk)
let vout   = v(outp) - v(outn)
let p1e    = v(xdut.xcore.p1e)
wrdata model_steps.txt clkpin pd vout p1e
.endc
