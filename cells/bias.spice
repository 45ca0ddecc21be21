* ==============================================================================
* bias.spice  Bias distribution from iref, with power-down switches
* ==============================================================================
* iref is 20 uA sunk by the macro. The PMOS master and the PMOS cascode gate
* run at four times iref, so that vbp and vcp settle some 20 ns after iref.
* Every branch below holds an off nfet_01v8 or pfet_01v8 in power-down, and
* every bias line is pulled to its off rail. The vcn2 diode's source and
* body (vcn2_source) and the vt replica (vtr) are separate ports, tied at
* the instance, so that a fault on the drawn bias acts outside it.

.subckt bias vdd vss iref vcm pd_a pd_a_b init_b vbn vbp vt vcn1 vcn2 vcp vbcm servo
+ vtr vcn2_source

* ------------------------------------------------------------------------------
* Reference diode and PMOS master
* ------------------------------------------------------------------------------
xs1   iref  pd_a_b vbn  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ series power-down switch
xm1   vbn   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.6 ps=8.6  $ iref diode, 5 uA/um unit
xm2   np    vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=16  l=0.5  nf=4 ad=2.3 as=3.5 pd=18 ps=27  $ 80 uA into the PMOS master
xm3   vbp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=21.33 l=0.5 nf=4 ad=3.1 as=4.6 pd=24 ps=36 $ 3.75 uA/um unit, as the loads; 80 uA drives 1 pF of gates
xs2   vbp   pd_a_b np   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6  $ series power-down switch

* ------------------------------------------------------------------------------
* Level reference vt and the stage-2 cascode gate
* ------------------------------------------------------------------------------
xm4   vt    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=5.33 l=0.5 ad=1.55 as=1.55 pd=11.3 ps=11.3 $ 20 uA
xr2   vt    vss   vss        sky130_fd_pr__res_high_po_1p41 l=42                                $ 10 kohm, vt 0.20 V
xm5   vcn2  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=5.33 l=0.5 ad=1.55 as=1.55 pd=11.3 ps=11.3 $ 20 uA
xm6   vcn2  vcn2  vcn2_source vcn2_source sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ weak diode, Vgs above cascode
xr3   vtr   vss   vss        sky130_fd_pr__res_high_po_1p41 l=42                                $ replica of vt, references vcn2 to vt

* ------------------------------------------------------------------------------
* Stage-1 cascode gate, referenced to vcm
* ------------------------------------------------------------------------------
* vcn1 = (vcm - Vgs of a pair replica) + 0.2 V + Vgs of a cascode replica
xm7   vdd   vcm   ta    ta   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5  ad=1.16 as=1.16 pd=8.6 ps=8.6  $ 1/4 of the pair at 20 uA
xm8   ta    vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=8   l=0.5  ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 40 uA, both branches
xr4   tb    ta    vss        sky130_fd_pr__res_high_po_1p41 l=40                                $ 10 kohm, pair drain headroom 0.2 V
xm9   vcn1  vcn1  tb    tb   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6  $ 1/4 of the cascode at 20 uA
xm10  vcn1  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=5.33 l=0.5 ad=1.55 as=1.55 pd=11.3 ps=11.3 $ 20 uA

* ------------------------------------------------------------------------------
* PMOS cascode gate
* ------------------------------------------------------------------------------
xm11  vcp   vcp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4.8 l=0.5  ad=1.39 as=1.39 pd=10.4 ps=10.4 $ weak diode, load keeps its VDS
xm12  vcp   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=16  l=0.5  nf=4 ad=2.3 as=3.5 pd=18 ps=27  $ 80 uA drives 0.7 pF of cascode gates

* ------------------------------------------------------------------------------
* Stage-2 tail replica for the CMFB
* ------------------------------------------------------------------------------
* One load side, cascoded, into half the tail, in the same finger widths.
* An lvt cascode from vcn2 holds the replica tail's drain at the replica of
* vt, where the servo holds vs2, so vbcm is the tail gate voltage that
* balances the loads. A plain diode, 0.5 V higher, read 11 to 13 mV low
* and moved the output common mode by 15 to 25 mV.
xm13  rp    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=40  l=0.5  nf=8 ad=5.8 as=7.0 pd=46 ps=55 $ 150 uA, as one load
xm14  vbcm  vcp   rp    vdd  sky130_fd_pr__pfet_01v8 w=40  l=0.5  nf=8 ad=5.8 as=7.0 pd=46 ps=55 $ as the stage-2 cascode
xm17  vbcm  vcn2  rc    rc   sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.3 ad=1.1 as=1.1 pd=8.1 ps=8.1 $ as the vcn2 diode at 150 uA, body at source
xm16  rc    vbcm  vss   vss  sky130_fd_pr__nfet_01v8 w=50  l=0.5  nf=10 ad=7.0 as=8.2 pd=56 ps=66 $ half the tail, drain at vt

* ------------------------------------------------------------------------------
* Servo slew boost while init is high
* ------------------------------------------------------------------------------
* The servo output starts at vss and slews on about 20 uA at slow, because
* vs2 sits only 0.12 V above vt while stage 1 is off. A follower pulls it
* fast to the clamp level, about 0.55 V across a resistor, 0.17 V (slow) to
* 0.3 V (fast) under its steady value, and the servo takes it from there.
* The follower matches the diode above the resistor, so it leaves the servo
* at the clamp level and is off above it. It stops when init falls, with
* its gate at vss.
xb1   bs    vbp    vdd  vdd  sky130_fd_pr__pfet_01v8 w=10.67 l=0.5 nf=2 ad=1.55 as=3.1 pd=11.3 ps=22.6 $ 40 uA, charges the gates in 3 ns
xb2   bg    init_b bs   vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6  $ on while init is high
xb3   bg    bg     br   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.2 as=2.3 pd=9 ps=18   $ diode, as the follower; lvt for headroom at slow
xr5   br    vss    vss       sky130_fd_pr__res_high_po_1p41 l=64                                 $ 15.2 kohm, clamp level about 0.55 V
xb4   bd    bg     servo vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.2 as=2.3 pd=9 ps=18   $ follower, hard from vss, the diode's current at the level
xb7   bd    pd_a   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8   l=0.15 nf=2 ad=1.2 as=2.3 pd=9 ps=18   $ series power-down switch, the follower is lvt
xb5   bg    init_b vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ follower off after init
xb6   bg    pd_a   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ follower off in power-down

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
