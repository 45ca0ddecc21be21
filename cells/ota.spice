* ==============================================================================
* ota.spice  Two-stage OTA with no Miller capacitor, level servo
* ==============================================================================
* vop - von = A (vip - vin). Isolated p-wells sit over deep n-well tied to
* vdd. The well nodes tail1, fp, fn and vs2 are ports, because their junction
* capacitance is appended to the amplifier's extracted netlist. The
* servo output vsrv reaches the stage-1 tail gate vtail1 through the parent's
* wiring, where the level loop bench opens it. vcp2 and vbp2 gate only the
* stage-2 PMOS cascodes and loads.

.subckt ota vdd vss vip vin vop von d1p d1n vctl vt vcn1 vcn2 vcp2 vbp2 vbp vbn
+ pd_a vsrv vtail1 tail1 fp fn vs2

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------
* lvt pair in its own p-well, body at the tail node
xm1a  x1n  vip  tail1  tail1  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 nf=8 ad=8.0 as=9.6 pd=32 ps=40   $ 8 um2 gate area for offset
xm1b  x1p  vin  tail1  tail1  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 nf=8 ad=8.0 as=9.6 pd=32 ps=40   $ 8 um2 gate area for offset
* lvt cascodes, same well
xm2a  d1n  vcn1 x1n    tail1  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=8.0 as=9.6 pd=32 ps=40   $ shortest, least d1 node load
xm2b  d1p  vcn1 x1p    tail1  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=8.0 as=9.6 pd=32 ps=40   $ shortest, least d1 node load
* tail, regular Vt so that power-down cuts it
xm3   tail1 vtail1 vss  vss   sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8      ad=10 as=12 pd=40 ps=50     $ servo sets 0.1 to 0.6 mA

* ------------------------------------------------------------------------------
* Source followers
* ------------------------------------------------------------------------------
* each lvt follower in its own p-well, body at its source
xm4a  vdd  d1p  fp  fp  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8      ad=10 as=12 pd=40 ps=50      $ 0.2 mA, 5 uA/um, Vgs for slow
xm4b  vdd  d1n  fn  fn  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8      ad=10 as=12 pd=40 ps=50      $ 0.2 mA, 5 uA/um, Vgs for slow
xm5a  fp   vbn  vss vss sky130_fd_pr__nfet_01v8     w=40 l=0.5 nf=8        ad=10 as=12 pd=40 ps=50         $ 10 x bias diode, 0.2 mA, follower pole for margin
xm5b  fn   vbn  vss vss sky130_fd_pr__nfet_01v8     w=40 l=0.5 nf=8        ad=10 as=12 pd=40 ps=50         $ 10 x bias diode, 0.2 mA, follower pole for margin

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------
* telescopic, lvt pair and cascodes in one p-well with body at vs2
xm6a  x2n  fp   vs2  vs2  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8     ad=10 as=12 pd=40 ps=50      $ 3.75 uA/um, Vgs for the slow stack
xm6b  x2p  fn   vs2  vs2  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8     ad=10 as=12 pd=40 ps=50      $ 3.75 uA/um, Vgs for the slow stack
xm7a  von  vcn2 x2n  vs2  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=4     ad=6.0 as=7.2 pd=24 ps=36    $ gain, shorter for the x2 pole
xm7b  vop  vcn2 x2p  vs2  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=4     ad=6.0 as=7.2 pd=24 ps=36    $ gain, shorter for the x2 pole
xm8a  von  vcp2 y2n  vdd  sky130_fd_pr__pfet_01v8     w=40 l=0.5 nf=8      ad=10 as=12 pd=40 ps=50      $ PMOS cascode
xm8b  vop  vcp2 y2p  vdd  sky130_fd_pr__pfet_01v8     w=40 l=0.5 nf=8      ad=10 as=12 pd=40 ps=50      $ PMOS cascode
xm9a  y2n  vbp2 vdd  vdd  sky130_fd_pr__pfet_01v8     w=40 l=0.5 nf=8      ad=10 as=12 pd=40 ps=50      $ 7.5 x bias diode, 0.15 mA
xm9b  y2p  vbp2 vdd  vdd  sky130_fd_pr__pfet_01v8     w=40 l=0.5 nf=8      ad=10 as=12 pd=40 ps=50      $ 7.5 x bias diode, 0.15 mA
xm10  vs2  vctl vss  vss  sky130_fd_pr__nfet_01v8     w=100 l=0.5 nf=20    ad=25 as=28 pd=100 ps=110    $ 0.3 mA sets slew, saturated at vs2 0.2 V

* ------------------------------------------------------------------------------
* Hold load
* ------------------------------------------------------------------------------
* The OTA's hold noise power falls as 1/C of its load, paid for with the
* spare settling time: loop unity gain about 105 MHz at slow. Top plate
* (met4) on the output, bottom plate (met3) on vss as its shield.
xc2a  vop  vss  sky130_fd_pr__cap_mim_m3_1 w=27 l=12                                                    $ 0.65 pF, 1.4 x the hold load
xc2b  von  vss  sky130_fd_pr__cap_mim_m3_1 w=27 l=12                                                    $ 0.65 pF, 1.4 x the hold load

* ------------------------------------------------------------------------------
* Level servo
* ------------------------------------------------------------------------------
* PMOS pair, since vs2 and vt sit near 0.2 V; output rises with vs2. The
* tail is six times what the loop needs and the pair is degenerated, so vsrv
* slews up from power-down before init falls while the level loop keeps its
* unity gain below the main loop. Keep the degeneration drop small: at
* slow and -40 C a larger one leaves the tail in triode while slewing.
xm11  ts   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=24 l=0.5 nf=4      ad=3.5 as=5.2 pd=26 ps=39    $ 90 uA tail, slew on release
xr11a ts   ta   vss       sky130_fd_pr__res_high_po_1p41 l=8                                     $ 2 kohm, gm R about 2.5
xr11b ts   tb   vss       sky130_fd_pr__res_high_po_1p41 l=8                                     $ 2 kohm
xm12a sa   vs2  ta   ta   sky130_fd_pr__pfet_01v8     w=24 l=0.5 nf=4      ad=3.5 as=5.2 pd=26 ps=39    $ weak inversion, body at source for headroom
xm12b vsrv vt   tb   tb   sky130_fd_pr__pfet_01v8     w=24 l=0.5 nf=4      ad=3.5 as=5.2 pd=26 ps=39    $ weak inversion, body at source for headroom
xm13a sa   sa   vss  vss  sky130_fd_pr__nfet_01v8     w=6  l=1   nf=2      ad=0.87 as=1.74 pd=6.6 ps=13.2 $ mirror load
xm13b vsrv sa   vss  vss  sky130_fd_pr__nfet_01v8     w=6  l=1   nf=2      ad=0.87 as=1.74 pd=6.6 ps=13.2 $ mirror load
xc1   vsrv  vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25                                                     $ 1.25 pF, level loop margin at fast
xm14  vsrv  pd_a vss vss sky130_fd_pr__nfet_01v8     w=1  l=0.15          ad=0.29 as=0.29 pd=2.6 ps=2.6 $ power-down pull-down

.ends ota
