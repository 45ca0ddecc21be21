* ==============================================================================
* spectrum.sp  Spectrum bench body, macro on a coherent sine
* ==============================================================================
* Body for python3 -m aloholdr.spectrum_bench, which writes the clock, the
* sine sources, trelease and spectrum_stop above it from the stimulus that
* it also gives the model. Everything else is the platform of
* macro_tran.inc. The run goes from pd release to the last judged read.

.include $ROOT/benches/macro_tran.inc
.include $ROOT/cells/aloholdr.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save clk pd inp_src inn_src outp outn xdut.xcore.p1e
save xdut.sump xdut.sumn xdut.xcore.bpp xdut.xcore.bpn
tran 20p $&spectrum_stop 0 20p
let clkpin = v(clk)
let vin    = v(inp_src) - v(inn_src)
let vout   = v(outp) - v(outn)
let vocm   = (v(outp) + v(outn))/2
let p1e    = v(xdut.xcore.p1e)
let vsum   = v(xdut.sump) - v(xdut.sumn)
let vplate = v(xdut.xcore.bpp) - v(xdut.xcore.bpn)
wrdata spectrum.txt clkpin pd vin vout vocm p1e vsum vplate
.endc
