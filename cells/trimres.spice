* ==============================================================================
* trimres.spice  Stage-1 loads with binary offset-trim shunts
* ==============================================================================
* R_L per side and a shared R_c, R_L/(R_L + 2 R_c) about 0.3. Each shunt
* branch runs from vdd to a stage-1 output through a pfet_01v8 at the supply
* end and a chain of equal res_high_po_0p35 unit strips (8, 4, 2 and 1 for
* bits 0 to 3), drawn one for one, so the weights are binary by construction.
* The branch sees the whole load drop, which keeps its conductance small and
* the code steps nearly equal. Switch widths scale with the branch
* conductance. The shunt_*_b lines are active low.

.subckt trimres vdd vss d1p d1n shunt_p_b3 shunt_p_b2 shunt_p_b1 shunt_p_b0
+ shunt_n_b3 shunt_n_b2 shunt_n_b1 shunt_n_b0

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
xrc   vdd  nc   vss  sky130_fd_pr__res_high_po_2p85 l=8.0    $ 1.05 kohm, carries the common-mode drop
xrlp  nc   d1p  vss  sky130_fd_pr__res_high_po_2p85 l=6.7    $ 0.9 kohm, wide for matching
xrln  nc   d1n  vss  sky130_fd_pr__res_high_po_2p85 l=6.7    $ 0.9 kohm, wide for matching

* ------------------------------------------------------------------------------
* Positive-code shunts on d1p
* ------------------------------------------------------------------------------
xsp0  sp0  shunt_p_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ about 3 kohm, 2% of the branch
xsp1  sp1  shunt_p_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6   $ scaled with the branch
xsp2  sp2  shunt_p_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6   $ scaled with the branch
xsp3  sp3  shunt_p_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.0 as=2.8 pd=8 ps=12 $ scaled with the branch
xrp0_0   sp0     sp0_1   vss  sky130_fd_pr__res_high_po_0p35 l=18.2    $ unit strip, 18.8 kohm
xrp0_1   sp0_1   sp0_2   vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrp0_2   sp0_2   sp0_3   vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrp0_3   sp0_3   sp0_4   vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrp0_4   sp0_4   sp0_5   vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrp0_5   sp0_5   sp0_6   vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrp0_6   sp0_6   sp0_7   vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrp0_7   sp0_7   d1p     vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrp1_0   sp1     sp1_1   vss  sky130_fd_pr__res_high_po_0p35 l=18.2    $ unit strip, 18.8 kohm
xrp1_1   sp1_1   sp1_2   vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrp1_2   sp1_2   sp1_3   vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrp1_3   sp1_3   d1p     vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrp2_0   sp2     sp2_1   vss  sky130_fd_pr__res_high_po_0p35 l=18.2    $ unit strip, 18.8 kohm
xrp2_1   sp2_1   d1p     vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrp3_0   sp3     d1p     vss  sky130_fd_pr__res_high_po_0p35 l=18.2    $ unit strip, 18.8 kohm

* ------------------------------------------------------------------------------
* Negative-code shunts on d1n
* ------------------------------------------------------------------------------
xsn0  sn0  shunt_n_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ about 3 kohm, 2% of the branch
xsn1  sn1  shunt_n_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6   $ scaled with the branch
xsn2  sn2  shunt_n_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6   $ scaled with the branch
xsn3  sn3  shunt_n_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.0 as=2.8 pd=8 ps=12 $ scaled with the branch
xrn0_0   sn0     sn0_1   vss  sky130_fd_pr__res_high_po_0p35 l=18.2    $ unit strip, 18.8 kohm
xrn0_1   sn0_1   sn0_2   vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrn0_2   sn0_2   sn0_3   vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrn0_3   sn0_3   sn0_4   vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrn0_4   sn0_4   sn0_5   vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrn0_5   sn0_5   sn0_6   vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrn0_6   sn0_6   sn0_7   vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrn0_7   sn0_7   d1n     vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrn1_0   sn1     sn1_1   vss  sky130_fd_pr__res_high_po_0p35 l=18.2    $ unit strip, 18.8 kohm
xrn1_1   sn1_1   sn1_2   vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrn1_2   sn1_2   sn1_3   vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrn1_3   sn1_3   d1n     vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrn2_0   sn2     sn2_1   vss  sky130_fd_pr__res_high_po_0p35 l=18.2    $ unit strip, 18.8 kohm
xrn2_1   sn2_1   d1n     vss  sky130_fd_pr__res_high_po_0p35 l=18.2
xrn3_0   sn3     d1n     vss  sky130_fd_pr__res_high_po_0p35 l=18.2    $ unit strip, 18.8 kohm

.ends trimres
