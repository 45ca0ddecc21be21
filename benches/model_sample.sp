* ==============================================================================
* model_sample.sp  Model bench body, hold steps and held charge
* ==============================================================================
* Body for python3 -m aloholdr.model_bench. thctl drives the core's clock
* and init from a clk pin with real edges, so that p1e falls at its own rate,
* while the bias lines stay on from the operating point, which needs no
* fixture because init holds the outputs and the CMFB there. Two short clk
* pulses release the synchroniser, and the core then tracks for 6 ns and
* holds for 16 ns each of six differential levels: -0.5 V, which lets the
* loops settle after init, then +0.5, -0.5, +0.25, -0.25 and 0 V. The
* outputs carry the next stage's load.

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd      vdd      0        {vdd}
vss      vss      0        0
iiref    vdd      iref     dc 20u
vvcm     vcm_src  0        0.9
rvcm     vcm_src  vcm      50

* ------------------------------------------------------------------------------
* Clock, control logic and trim
* ------------------------------------------------------------------------------
* pd falls at 0.5 ns and the clk rises at 2 and 4 ns release init. Hold
* edges follow at 12 ns + k 22 ns.
vclk     clk_src  0        pwl(0 {vdd} 1n {vdd} 1.2n 0 2n 0 2.2n {vdd} 3n {vdd} 3.2n 0 4n 0
+                          4.2n {vdd} 12n {vdd} 12.2n 0 28n 0 28.2n {vdd} 34n {vdd} 34.2n 0
+                          50n 0 50.2n {vdd} 56n {vdd} 56.2n 0 72n 0 72.2n {vdd} 78n {vdd}
+                          78.2n 0 94n 0 94.2n {vdd} 100n {vdd} 100.2n 0 116n 0 116.2n {vdd}
+                          122n {vdd} 122.2n 0)
rclk     clk_src  clk      50
vpd      pd       0        pwl(0 {vdd} 0.5n {vdd} 0.7n 0)
vtrim4   trim4    0        0
vtrim3   trim3    0        0
vtrim2   trim2    0        0
vtrim1   trim1    0        0
vtrim0   trim0    0        0

* thctl's own power-down lines are left open, and the core's stay on
xthctl   vdd vss clk pd trim4 trim3 trim2 trim1 trim0 clk_g_b init init_b
+        thctl_pd_a thctl_pd_a_b shunt_p_b3 shunt_p_b2 shunt_p_b1 shunt_p_b0
+        shunt_n_b3 shunt_n_b2 shunt_n_b1 shunt_n_b0 thctl
vpd_a    pd_a     0        0
vpd_a_b  pd_a_b   0        {vdd}

* ------------------------------------------------------------------------------
* Inputs, load and core
* ------------------------------------------------------------------------------
* Each level starts with its track phase, as clk rises
vinp     inp_src  vcm_src  pwl(0 -0.25 28n -0.25 28.5n 0.25 50n 0.25 50.5n -0.25 72n -0.25
+                          72.5n 0.125 94n 0.125 94.5n -0.125 116n -0.125 116.5n 0)
vinn     inn_src  vcm_src  pwl(0 0.25 28n 0.25 28.5n -0.25 50n -0.25 50.5n 0.25 72n 0.25
+                          72.5n -0.125 94n -0.125 94.5n 0.125 116n 0.125 116.5n 0)
rinp     inp_src  inp      50
rinn     inn_src  inn      50
xloadp   vcm_src  outp     sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81   $ next stage, 0.5 pF
xloadn   vcm_src  outn     sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81   $ next stage, 0.5 pF

xcore    vdd vss inp inn outp outn outp outn sump sumn vctl vbcm tailgate tailgate
+        vcm iref clk_g_b init init_b pd_a pd_a_b
+        shunt_p_b3 shunt_p_b2 shunt_p_b1 shunt_p_b0
+        shunt_n_b3 shunt_n_b2 shunt_n_b1 shunt_n_b0 aloholdr_core

.include $ROOT/cells/aloholdr.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save clk inp_src inn_src outp outn sump sumn xcore.p1e xcore.p2
tran 10p 138n 0 10p
let clkpin  = v(clk)
let source  = v(inp_src) - v(inn_src)
let opening = v(xcore.p1e)
let phase   = v(xcore.p2)
let vout    = v(outp) - v(outn)
let vsum    = v(sump) - v(sumn)
wrdata model_sample.txt clkpin source opening phase vout vsum
.endc
