* ==============================================================================
* sampler.spice  Flip-around bottom-plate sampling network
* ==============================================================================
* Cs bottom plate (c1, met3) faces the driven side, top plate (c0) the
* summing node. The plates bpp and bpn are ports, driven by the input
* switches of cells/inswitch.spice.

.subckt sampler vdd vss bpp bpn vcm outp outn sump sumn p1 p1_b p1e p1e_b p2 p2_b
+ init init_b

* ------------------------------------------------------------------------------
* Sampling capacitors
* ------------------------------------------------------------------------------
xcsp  sump  bpp  sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36     $ 1 pF
xcsn  sumn  bpn  sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36     $ 1 pF

* ------------------------------------------------------------------------------
* Summing-node switches, open first
* ------------------------------------------------------------------------------
* lvt NMOS only, body at vcm. The channel charge splits between the summing
* node and vcm through the input switch's signal-dependent resistance, which
* shows as gain error, so keep these small. A pfet_01v8 beside each, opened
* by p1e_b one inverter later, added to that error, and p1e_b is unused.
xn2p  sump  p1e   vcm  vcm  sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7  as=10  pd=63 ps=74  $ mid-rail only, body at vcm
xn2pb sump  p1e   vcm  vcm  sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6  ad=4.35 as=5.8 pd=32 ps=42  $ R_p1e 49 ohm at slow
xn2n  sumn  p1e   vcm  vcm  sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7  as=10  pd=63 ps=74
xn2nb sumn  p1e   vcm  vcm  sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6  ad=4.35 as=5.8 pd=32 ps=42

* ------------------------------------------------------------------------------
* Flip-around switches, hold
* ------------------------------------------------------------------------------
* in the loop, pole of R with Cs in series with the summing node above 4 GHz,
* bodies on the plate side as for the input switches
xn3p  outp  p2    bpp  bpp  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4  ad=5.0 as=6.0 pd=22 ps=27  $ below 400 ohm over the range
xp3p  outp  p2_b  bpp  bpp  sky130_fd_pr__pfet_01v8     w=40 l=0.15 nf=8  ad=10 as=12 pd=45 ps=54
xn3n  outn  p2    bpn  bpn  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4  ad=5.0 as=6.0 pd=22 ps=27
xp3n  outn  p2_b  bpn  bpn  sky130_fd_pr__pfet_01v8     w=40 l=0.15 nf=8  ad=10 as=12 pd=45 ps=54

* ------------------------------------------------------------------------------
* Output short, track
* ------------------------------------------------------------------------------
xn4   outp  p1    outn vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2  ad=2.5 as=3.5 pd=12 ps=17  $ clears the last sample
xp4   outp  p1_b  outn vdd  sky130_fd_pr__pfet_01v8     w=20 l=0.15 nf=4  ad=5.0 as=6.0 pd=22 ps=27

* ------------------------------------------------------------------------------
* Init switches, outputs to vcm
* ------------------------------------------------------------------------------
* four of each, because a weaker switch lets the stage-2 loads pull both
* outputs high while bias starts at slow, and Cc then leaves init with that
* error. The PMOS are lvt: at slow and -40 C the four pairs gave 3.3 to 5
* kohm between 0.9 and 1.0 V with pfet_01v8, and 0.41 kohm or less from 0.5
* to 1.4 V with pfet_01v8_lvt.
xn5p  outp  init   vcm  vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.3 as=2.3 pd=17 ps=17        $ holds outputs near vcm as bias starts
xn5pb outp  init   vcm  vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.3 as=2.3 pd=17 ps=17
xn5pc outp  init   vcm  vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.3 as=2.3 pd=17 ps=17
xn5pd outp  init   vcm  vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.3 as=2.3 pd=17 ps=17
xp5p  outp  init_b vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.3 as=3.5 pd=18 ps=27
xp5pb outp  init_b vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.3 as=3.5 pd=18 ps=27
xp5pc outp  init_b vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.3 as=3.5 pd=18 ps=27
xp5pd outp  init_b vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.3 as=3.5 pd=18 ps=27
xn5n  outn  init   vcm  vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.3 as=2.3 pd=17 ps=17
xn5nb outn  init   vcm  vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.3 as=2.3 pd=17 ps=17
xn5nc outn  init   vcm  vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.3 as=2.3 pd=17 ps=17
xn5nd outn  init   vcm  vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.3 as=2.3 pd=17 ps=17
xp5n  outn  init_b vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.3 as=3.5 pd=18 ps=27
xp5nb outn  init_b vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.3 as=3.5 pd=18 ps=27
xp5nc outn  init_b vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.3 as=3.5 pd=18 ps=27
xp5nd outn  init_b vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.3 as=3.5 pd=18 ps=27

.ends sampler
