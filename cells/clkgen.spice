* ==============================================================================
* clkgen.spice  Non-overlapping sampling phases and switch drivers
* ==============================================================================
* clk_g_b low tracks. At its rise p1e falls one gate later, which sets the
* sampling instant, p1 follows two gates after p1e, and p2 closes only once
* p1_b is high. At its fall p2 opens before p1e and p1 close. The gates take
* the driven phase lines back, so the non-overlap includes the drivers and
* their loads. Every device is 0.25 um long or more, because at 0.15 um the
* static drivers leak 1.6 uA in power-down at fast and 85 C.

.subckt clkgen vdd vss clk_g_b p1 p1_b p1e p1e_b p2 p2_b

* ------------------------------------------------------------------------------
* Summing-node phase, p1e = NOR(clk_g_b, p2)
* ------------------------------------------------------------------------------
* drives p1e directly, 300 fF, and the p1e_b driver
xa1n  p1e    clk_g_b vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=4 ad=2.3 as=3.5 pd=18 ps=27  $ sampling instant on this fall
xa2n  p1e    p2      vss  vss  sky130_fd_pr__nfet_01v8 w=8  l=0.25 nf=2 ad=1.2 as=2.3 pd=9  ps=18   $ p2 only keeps p1e low, untimed
xa1p  as     clk_g_b vdd  vdd  sky130_fd_pr__pfet_01v8 w=8  l=0.25 nf=2 ad=1.2 as=2.3 pd=9  ps=18   $ small, light load on clk_g_b, rise untimed
xa2p  p1e    p2      as   vdd  sky130_fd_pr__pfet_01v8 w=8  l=0.25 nf=2 ad=1.2 as=2.3 pd=9  ps=18

* p1e_b driver, wiring only since the sampler's p1e switches are NMOS
xe1n  p1e_b  p1e   vss  vss  sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=4 ad=1.8 as=2.7 pd=14 ps=21   $ p1e_b one gate after p1e
xe1p  p1e_b  p1e   vdd  vdd  sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=4 ad=3.5 as=5.2 pd=26 ps=39

* ------------------------------------------------------------------------------
* p1 from p1e
* ------------------------------------------------------------------------------
xd1n  d1     p1e   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.6 ps=4.6   $ small, sets the p1e to p1 gap
xd1p  d1     p1e   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.6 ps=8.6
xd2n  d2     d1    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.6 ps=4.6   $ small, p1_b one gate after p1
xd2p  d2     d1    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.6 ps=8.6

* p1 and p1_b drivers, 600 and 550 fF
xf1n  p1     d1    vss  vss  sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=4 ad=1.8 as=2.7 pd=14 ps=21   $ p1 driver, 600 fF, falls after p1e
xf1p  p1     d1    vdd  vdd  sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=4 ad=3.5 as=5.2 pd=26 ps=39
xf2n  p1_b   d2    vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=4 ad=2.3 as=3.5 pd=18 ps=27   $ p1_b driver, 550 fF
xf2p  p1_b   d2    vdd  vdd  sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=4 ad=4.6 as=7.0 pd=34 ps=51

* ------------------------------------------------------------------------------
* Hold phase, p2 = AND(clk_g_b, p1_b)
* ------------------------------------------------------------------------------
xg1p  bn     clk_g_b vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.6 ps=4.6   $ small NAND, light load on clk_g_b
xg2p  bn     p1_b    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.6 ps=4.6
xg1n  bn     clk_g_b bs   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ series pair, twice the width
xg2n  bs     p1_b    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.6 ps=4.6

xh1n  b1     bn    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.6 ps=4.6   $ small, p2_b one gate after p2
xh1p  b1     bn    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.6 ps=8.6

* p2 and p2_b drivers, 100 and 130 fF
xk1n  p2     bn    vss  vss  sky130_fd_pr__nfet_01v8 w=6  l=0.25 nf=2 ad=0.87 as=1.74 pd=6.6 ps=13.2   $ p2 driver, 100 fF
xk1p  p2     bn    vdd  vdd  sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=2 ad=1.74 as=3.5 pd=12.6 ps=25
xk2n  p2_b   b1    vss  vss  sky130_fd_pr__nfet_01v8 w=6  l=0.25 nf=2 ad=0.87 as=1.74 pd=6.6 ps=13.2   $ p2_b driver, 130 fF and the NOR input
xk2p  p2_b   b1    vdd  vdd  sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=2 ad=1.74 as=3.5 pd=12.6 ps=25

.ends clkgen
