* ==============================================================================
* cmfb.spice  Switched-capacitor common-mode feedback
* ==============================================================================
* Cc senses the output common mode onto vctl, the stage-2 tail gate. Cr
* shares charge with Cc while tracking and is refreshed to (vcm, vbcm) while
* holding, so hold settling sees only Cc. init ties vctl to vbcm, so Cc
* leaves power-down with its steady-state charge.

.subckt cmfb vdd vss outp outn vcm vbcm vctl p1 p1_b p2 p2_b init init_b

* ------------------------------------------------------------------------------
* Sense capacitors
* ------------------------------------------------------------------------------
* top plate at vctl, bottom plate at the low-impedance output
xccp  vctl  outp  sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66   $ 150 fF, divides against the tail gate on vctl
xccn  vctl  outn  sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66   $ 150 fF

* ------------------------------------------------------------------------------
* Refresh capacitors
* ------------------------------------------------------------------------------
xcrp  rtp   rbp   sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66   $ 150 fF, halves the error each cycle
xcrn  rtn   rbn   sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66   $ 150 fF

* ------------------------------------------------------------------------------
* Track phase, Cr across Cc
* ------------------------------------------------------------------------------
* Cr settles in each phase, so the common-mode error halves each cycle. A
* pfet_01v8 beside a 0.5 um NMOS reached 0.2 to 0.9 Mohm near vcm at slow
* and -40 C, where the refresh then took half its step. Plate switches near
* vcm have an lvt PMOS, 12 kohm or less from 0.5 to 1.4 V. On the vctl
* side the NMOS conducts, and the PMOS is sized to cancel its channel
* charge, because a larger one moved the held common mode by 9 mV.
xn1p  outp  p1    rbp  vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ 0.7 V and below
xp1p  outp  p1_b  rbp  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ near vcm and above
xn1n  outn  p1    rbn  vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xp1n  outn  p1_b  rbn  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn2p  vctl  p1    rtp  vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ vctl side, NMOS conducts
xp2p  vctl  p1_b  rtp  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6
xn2n  vctl  p1    rtn  vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xp2n  vctl  p1_b  rtn  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ------------------------------------------------------------------------------
* Hold phase, Cr refreshed
* ------------------------------------------------------------------------------
xn3p  vcm   p2    rbp  vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6   $ as the track switches
xp3p  vcm   p2_b  rbp  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn3n  vcm   p2    rbn  vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xp3n  vcm   p2_b  rbn  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn4p  vbcm  p2    rtp  vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6   $ as the track switches
xp4p  vbcm  p2_b  rtp  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6
xn4n  vbcm  p2    rtn  vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xp4n  vbcm  p2_b  rtn  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ------------------------------------------------------------------------------
* Init switch
* ------------------------------------------------------------------------------
xn5   vctl  init   vbcm vss  sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.3 as=2.3 pd=17 ps=17        $ vctl follows vbcm within 1 ns as bias starts
xp5   vctl  init_b vbcm vdd  sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.3 as=3.5 pd=18 ps=27

.ends cmfb
