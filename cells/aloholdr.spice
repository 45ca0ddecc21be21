* ==============================================================================
* aloholdr.spice  Track-and-hold top level, wiring only
* ==============================================================================
* aloholdr_core holds every analog block. The OTA outputs (otap, oton) and the
* level servo output (servo) are ports so that the loop benches can open them,
* and the summing nodes and CMFB nodes so that AC benches can anchor them. The
* macro ties otap and oton to outp and outn, and servo to tailgate. The
* amplifier's stage-2 PMOS cascode and load gates are tied here to vcp and vbp,
* and the bias's vcn2 diode source to its vt replica vtr. The input switches
* sit between the input pins and the sampler's plates bpp and bpn.

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------

.subckt aloholdr_core vdd vss inp inn outp outn otap oton sump sumn vctl vbcm servo
+ tailgate vcm iref clk_g_b init init_b pd_a pd_a_b
+ shunt_p_b3 shunt_p_b2 shunt_p_b1 shunt_p_b0 shunt_n_b3 shunt_n_b2 shunt_n_b1 shunt_n_b0

xbias    vdd vss iref vcm pd_a pd_a_b init_b vbn vbp vt vcn1 vcn2 vcp vbcm servo
+        vtr vtr bias

xamp     vdd vss sump sumn otap oton outp outn vcm vbcm vctl vt vcn1 vcn2
+        vcp vbp vbp vbn pd_a servo tailgate p1 p1_b p2 p2_b init init_b
+        shunt_p_b3 shunt_p_b2 shunt_p_b1 shunt_p_b0
+        shunt_n_b3 shunt_n_b2 shunt_n_b1 shunt_n_b0 d1p d1n tail1 fp fn vs2
+        amplifier

xinp     vdd vss inp bpp p1 p1_b init init_b inswitch
xinn     vdd vss inn bpn p1 p1_b init init_b inswitch

xsampler vdd vss bpp bpn vcm outp outn sump sumn p1 p1_b p1e p1e_b p2 p2_b
+        init init_b sampler

xclkgen  vdd vss clk_g_b p1 p1_b p1e p1e_b p2 p2_b clkgen

.ends aloholdr_core

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

.subckt aloholdr vdd vss inp inn outp outn vcm iref clk pd trim4 trim3 trim2
+ trim1 trim0

xthctl   vdd vss clk pd trim4 trim3 trim2 trim1 trim0 clk_g_b init init_b
+        pd_a pd_a_b shunt_p_b3 shunt_p_b2 shunt_p_b1 shunt_p_b0
+        shunt_n_b3 shunt_n_b2 shunt_n_b1 shunt_n_b0 thctl

xcore    vdd vss inp inn outp outn outp outn sump sumn vctl vbcm tailgate tailgate
+        vcm iref clk_g_b init init_b pd_a pd_a_b
+        shunt_p_b3 shunt_p_b2 shunt_p_b1 shunt_p_b0
+        shunt_n_b3 shunt_n_b2 shunt_n_b1 shunt_n_b0 aloholdr_core

.ends aloholdr
