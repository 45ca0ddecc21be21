* ==============================================================================
* bias.spice  Bias distribution from iref, with power-down switches
* ==============================================================================
* iref is 20 uA sunk by the macro. Well junctions of the isolated replicas
* are capacitors to vdd, as in the OTA. Every branch below holds an off nfet_01v8
* or pfet_01v8 in power-down, and every bias line is pulled to its off rail.

.subckt bias vdd vss iref vcm pd_a pd_a_b vbn vbp vt vcn1 vcn2 vcp vbcm

* ------------------------------------------------------------------------------
* Reference diode and PMOS master
* ------------------------------------------------------------------------------
xs1   iref  pd_a_b vbn  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ series power-down switch
xm1   vbn   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.6 ps=8.6  $ iref diode, 5 uA/um unit
xm2   np    vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.6 ps=8.6  $ 20 uA into the PMOS master
xm3   vbp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=5.33 l=0.5 ad=1.55 as=1.55 pd=11.3 ps=11.3 $ 3.75 uA/um unit, as the loads
xs2   vbp   pd_a_b np   vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ series power-down switch

* ------------------------------------------------------------------------------
* Level reference vt and the stage-2 cascode gate
* ------------------------------------------------------------------------------
xm4   vt    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=5.33 l=0.5 ad=1.55 as=1.55 pd=11.3 ps=11.3 $ 20 uA
xr2   vt    vss   vss        sky130_fd_pr__res_high_po_1p41 l=42                                $ 10 kohm, vt 0.20 V
xm5   vcn2  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=5.33 l=0.5 ad=1.55 as=1.55 pd=11.3 ps=11.3 $ 20 uA
xm6   vcn2  vcn2  vtr   vtr  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ weak diode, Vgs above cascode
xr3   vtr   vss   vss        sky130_fd_pr__res_high_po_1p41 l=42                                $ replica of vt, references vcn2 to vt
cw1   vtr   vdd   9f                                                                   $ diode well

* ------------------------------------------------------------------------------
* Stage-1 cascode gate, referenced to vcm
* ------------------------------------------------------------------------------
* vcn1 = (vcm - Vgs of a pair replica) + 0.2 V + Vgs of a cascode replica
xm7   vdd   vcm   ta    ta   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5  ad=1.16 as=1.16 pd=8.6 ps=8.6  $ 1/4 of the pair at 20 uA
xm8   ta    vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=8   l=0.5  ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 40 uA, both branches
xr4   tb    ta    vss        sky130_fd_pr__res_high_po_1p41 l=40                                $ 10 kohm, pair drain headroom 0.2 V
xm9   vcn1  vcn1  tb    tb   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6  $ 1/4 of the cascode at 20 uA
xm10  vcn1  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=5.33 l=0.5 ad=1.55 as=1.55 pd=11.3 ps=11.3 $ 20 uA
cw2   ta    vdd   15f                                                                  $ replica wells
cw3   tb    vdd   15f                                                                  $ replica wells

* ------------------------------------------------------------------------------
* PMOS cascode gate
* ------------------------------------------------------------------------------
xm11  vcp   vcp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.5  ad=0.35 as=0.35 pd=3.0 ps=3.0  $ weak diode, load keeps its VDS
xm12  vcp   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.6 ps=8.6  $ 20 uA

* ------------------------------------------------------------------------------
* Stage-2 tail replica for the CMFB
* ------------------------------------------------------------------------------
* 1.2 times one load side, cascoded, into 0.6 of the tail, so that vbcm
* charges the tail gate, Cc and Cr, about 1 pF, in 5 ns after release
xm13  rp    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=48  l=0.5  nf=8 ad=6.7 as=7.6 pd=52 ps=60 $ 180 uA
xm14  vbcm  vcp   rp    vdd  sky130_fd_pr__pfet_01v8 w=48  l=0.5  nf=8 ad=6.7 as=7.6 pd=52 ps=60 $ as the stage-2 cascode
xm16  vbcm  vbcm  vss   vss  sky130_fd_pr__nfet_01v8 w=60  l=0.5  nf=8 ad=8.7 as=9.8 pd=64 ps=72 $ 0.6 of the tail

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------
xp1   vbp   pd_a_b vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ PMOS gates to vdd
xp2   vcp   pd_a_b vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ PMOS gates to vdd
xn1   vbn   pd_a  vss   vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ NMOS gates to vss
xn2   vbcm  pd_a  vss   vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ NMOS gates to vss
xn3   vcn1  pd_a  vss   vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ NMOS gates to vss
xn4   vcn2  pd_a  vss   vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ NMOS gates to vss

.ends bias
