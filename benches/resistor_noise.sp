* ==============================================================================
* resistor_noise.sp  Thermal noise of each res_high_po model used
* ==============================================================================
* make resistor-noise writes @LIBRARY@, a kit model library under $PDK_ROOT,
* and runs the deck once for each library. Each resistor used in the cells
* sits alone between a node and ground, fed by a noiseless 1 uA source that
* sets its operating point. Its output noise density is compared with sqrt(4kTR) at the resistance
* read from the same run's operating point. Keep the default sparse solver,
* since KLU breaks .noise.

.lib "@LIBRARY@" tt
.temp 27

* ------------------------------------------------------------------------------
* One resistor a node
* ------------------------------------------------------------------------------
i1   0  n1  dc 1u ac 1
x1   n1 0   0  sky130_fd_pr__res_high_po_0p35 l=18.2   $ trim unit strip
i2   0  n2  dc 1u ac 1
x2   n2 0   0  sky130_fd_pr__res_high_po_1p41 l=8      $ servo degeneration
i3   0  n3  dc 1u ac 1
x3   n3 0   0  sky130_fd_pr__res_high_po_1p41 l=40     $ stage-1 cascode headroom
i4   0  n4  dc 1u ac 1
x4   n4 0   0  sky130_fd_pr__res_high_po_1p41 l=42     $ level reference vt
i5   0  n5  dc 1u ac 1
x5   n5 0   0  sky130_fd_pr__res_high_po_2p85 l=6.7    $ stage-1 load R_L
i6   0  n6  dc 1u ac 1
x6   n6 0   0  sky130_fd_pr__res_high_po_2p85 l=8.0    $ shared load R_c

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* enable_noisy_r comes from the run folder's .spiceinit, since it must be
* set before the netlist is read; pre_set here leaves behavioral resistors
* silent. Each noise run adds a spectrum plot (noise1, noise3, ...) and
* an integrated one. The densities, read at 1 kHz, are gathered in the
* operating point's plot beside the resistances.
.control
set num_threads=1
op
let kt4 = 4*boltz*(27 + 273.15)
let r1 = v(n1)/1u
let r2 = v(n2)/1u
let r3 = v(n3)/1u
let r4 = v(n4)/1u
let r5 = v(n5)/1u
let r6 = v(n6)/1u

noise v(n1) i1 dec 1 1k 10k
noise v(n2) i2 dec 1 1k 10k
noise v(n3) i3 dec 1 1k 10k
noise v(n4) i4 dec 1 1k 10k
noise v(n5) i5 dec 1 1k 10k
noise v(n6) i6 dec 1 1k 10k
setplot op1

let d1 = noise1.onoise_spectrum[0]*1e9
let d2 = noise3.onoise_spectrum[0]*1e9
let d3 = noise5.onoise_spectrum[0]*1e9
let d4 = noise7.onoise_spectrum[0]*1e9
let d5 = noise9.onoise_spectrum[0]*1e9
let d6 = noise11.onoise_spectrum[0]*1e9
let e1 = sqrt(kt4*r1)*1e9
let e2 = sqrt(kt4*r2)*1e9
let e3 = sqrt(kt4*r3)*1e9
let e4 = sqrt(kt4*r4)*1e9
let e5 = sqrt(kt4*r5)*1e9
let e6 = sqrt(kt4*r6)*1e9

* one line a resistor: model, l, ohm, density and sqrt(4kTR) in nV/rtHz
echo "resistor_noise: res_high_po_0p35 18.2 $&r1 $&d1 $&e1"
echo "resistor_noise: res_high_po_1p41 8 $&r2 $&d2 $&e2"
echo "resistor_noise: res_high_po_1p41 40 $&r3 $&d3 $&e3"
echo "resistor_noise: res_high_po_1p41 42 $&r4 $&d4 $&e4"
echo "resistor_noise: res_high_po_2p85 6.7 $&r5 $&d5 $&e5"
echo "resistor_noise: res_high_po_2p85 8.0 $&r6 $&d6 $&e6"
.endc
.end
