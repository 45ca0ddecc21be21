* ==============================================================================
* inswitch.spice  Input transmission gate, one side
* ==============================================================================
* One instance a side, between the input pin and its sampling capacitor's
* bottom plate. The constant-overdrive view has the same ports. The
* transmission gate leaves init and init_b unconnected, because only the
* bootstrapped view must hold its boosted gate at vss in power-down and init.

.subckt inswitch vdd vss input plate p1 p1_b init init_b

* ------------------------------------------------------------------------------
* Track switch
* ------------------------------------------------------------------------------
* lvt NMOS in an isolated p-well and pfet_01v8 in its own n-well, both
* bodies on the plate side, because with bodies on the rails both devices
* are nearly off near 1.05 V at slow and -40 C
xn1   input p1    plate plate sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=12 as=13 pd=85 ps=95   $ track tau under 220 ps at slow
xn2   input p1    plate plate sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=12 as=13 pd=85 ps=95   $ halves R_TG at mid-rail
xp1   input p1_b  plate plate sky130_fd_pr__pfet_01v8     w=80 l=0.15 nf=16 ad=12 as=13 pd=85 ps=95   $ top of the input range
xp2   input p1_b  plate plate sky130_fd_pr__pfet_01v8     w=80 l=0.15 nf=16 ad=12 as=13 pd=85 ps=95   $ second half, within model bins

.ends inswitch
