* ==============================================================================
* trim.sp  Trim search bench body, unity-gain hold at common mode
* ==============================================================================
* Body for python3 -m aloholdr.trim, which puts the header and cells above it
* and drives the transient. pd falls at 5 ns and init at the second rising
* clk edge, 60 ns. Reads fall 22 ns after the hold edges from 135.1 ns, the
* second hold after init, one code per clock cycle, nine reads in all, so
* the run ends at 560 ns. The first read waits one cycle past the first
* held sample, so that its repeat at the end compares settled values.

.include $ROOT/cells/aloholdr.spice

.param period=50n edge=0.2n clk_delay=10n pd_release=5n

* ------------------------------------------------------------------------------
* Read timing
* ------------------------------------------------------------------------------
.csparam trim_first_edge={clk_delay + period/2 + edge/2 + 2*period}
.csparam trim_period={period}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vvdd     vdd      0        {vdd}
vvss     vss      0        0
iiref    vdd      iref     pwl(0 0 {pd_release + 8n} 0 {pd_release + 10n} 20u)
vvcm     vcm_src  0        0.9
rvcm     vcm_src  vcm      50

* ------------------------------------------------------------------------------
* Clock, power-down and trim pins
* ------------------------------------------------------------------------------
vclk     clk_src  0        pulse(0 {vdd} {clk_delay} {edge} {edge} {period/2 - edge} {period})
rclk     clk_src  clk      50
vpd      pd       0        pwl(0 {vdd} {pd_release} {vdd} {pd_release + edge} 0)
vtrim4   trim4    0        dc 0
vtrim3   trim3    0        dc 0
vtrim2   trim2    0        dc 0
vtrim1   trim1    0        dc 0
vtrim0   trim0    0        dc 0

* ------------------------------------------------------------------------------
* Inputs at common mode, load and macro
* ------------------------------------------------------------------------------
rinp     vcm_src  inp      50
rinn     vcm_src  inn      50
xloadp   vcm_src  outp     sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81   $ next stage, 0.5 pF
xloadn   vcm_src  outn     sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81   $ next stage, 0.5 pF

xdut     vdd vss inp inn outp outn vcm iref clk pd trim4 trim3 trim2 trim1 trim0 aloholdr

.save v(outp) v(outn) v(clk) v(pd)
* Max step 500 ps, the largest that kept the typical figures within a
* tenth of their margins (doc/transient_steps.rst)
.tran 10p 560n 0 500p
.end
