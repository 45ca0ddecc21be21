* ==============================================================================
* amplifier.spice  Drawn core: OTA, trim loads and CMFB
* ==============================================================================
* Every net that a loop bench breaks, a fault swaps or the parent loads is a
* port: the OTA outputs (otap, oton) apart from the CMFB sense inputs (outp,
* outn), the servo output apart from the stage-1 tail gate, the stage-2 PMOS
* cascode and load gates (vcp2, vbp2) apart from the bias lines, and the well
* nodes whose junctions layout/addback.py appends to the extracted netlist.

.subckt amplifier vdd vss sump sumn otap oton outp outn vcm vbcm vctl vt vcn1
+ vcn2 vcp2 vbp2 vbp vbn pd_a servo tailgate p1 p1_b p2 p2_b init init_b
+ shunt_p_b3 shunt_p_b2 shunt_p_b1 shunt_p_b0 shunt_n_b3 shunt_n_b2 shunt_n_b1
+ shunt_n_b0 d1p d1n tail1 fp fn vs2

xota     vdd vss sumn sump otap oton d1p d1n vctl vt vcn1 vcn2 vcp2 vbp2 vbp vbn
+        pd_a servo tailgate tail1 fp fn vs2 ota

xtrimres vdd vss d1p d1n shunt_p_b3 shunt_p_b2 shunt_p_b1 shunt_p_b0
+        shunt_n_b3 shunt_n_b2 shunt_n_b1 shunt_n_b0 trimres

xcmfb    vdd vss outp outn vcm vbcm vctl p1 p1_b p2 p2_b init init_b cmfb

.ends amplifier
