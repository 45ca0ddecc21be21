<!-- ======================================================================= -->
<!-- README.md  Aloholdr track-and-hold macro on SKY130                      -->
<!-- ======================================================================= -->

# Aloholdr

Aloholdr is a fully differential track-and-hold hard macro for the front end
of an 8-bit, 20 MS/s pipeline ADC, on SKY130 at 1.8 V. It samples on 1 pF per
side of cap_mim_m3_1 with flip-around bottom-plate sampling and drives the
next stage's 0.5 pF per side. The amplifier is a two-stage OTA with no Miller
capacitor: a low-gain NMOS cascode first stage on trimmable res_high_po loads,
nfet_01v8_lvt source followers, and a telescopic lvt second stage. A level
servo holds the second stage's common-source node at a resistor reference, a
switched-capacitor CMFB sets the output common mode, and a small control block
sequences power-down and decodes the 5-bit offset trim. A Python tester
procedure sets the trim code by a search on the output sign. Five leaves
are drawn by klayout.db scripts (the amplifier, the sampler, the input
switch of each side, the bias and the clock generator), and thctl is
routed by the kit's stock OpenROAD flow. They are not yet assembled into
one macro layout.

```
             clk   pd   trim[4:0]
              |    |      |
           +--v----v------v--+         +--------------------------------+
           |  thctl (logic)  |--pd_a-->| bias  (iref mirror, vt, vcn1,  |<-- iref
           +--+--------+-----+         |  vcn2, vcp, vbcm, PD switches) |
     clk_g_b  |   init | trim lines    +---------------+----------------+
           +--v-----+  |                               | bias lines
           | clkgen |  |     +-------------------------v-------------------+
           +--+-----+  |     |  amplifier, drawn: ota, trimres, cmfb        |
      p1 p1e p2 (+ bars)     |  stage 1 --> source followers --> stage 2    |
              |        |     |  (trimres loads)      level servo on vs2     |
  inp --50R-->+--------+---->|                                              |---> outp
  inn --50R-->|  inswitch x2 |                                              |---> outn
              |  sampler Cs, +-------------------------^--------------------+
      vcm --->| TGs, resets  |        cmfb (Cc, Cr, switches) --> vctl      |
              +--------------+----------------------------------------------+
```

## 1. Results

The figures below follow section 6 of the datasheet and come from one
`.ci/run` on a clean clone of commit d340832 (2026-12-25), with a copy of
the shared lock beside it, so that the lock check ran. Its `signoff run`
gave SIGNOFF PASS for each of the six configurations: aloholdr.toml,
amplifier.toml, sampler.toml, inswitch.toml, bias.toml and clkgen.toml.
The whole of `.ci/run` took 939 s of wall time and 44.5 CPU-minutes on 8
cores, against the budget of 150 CPU-minutes. An earlier clean-clone run of
d25b427, before the leaf scripts shared their netlist reader and the model
and trim benches gained the kit's settings for runs outside signoff, gave
the same value for every row of the six configurations, in 975 s and 47.1
CPU-minutes. The commits after d340832 change only documents.

Every transistor figure was simulated with the five drawn leaves
(amplifier, sampler, the two input switches, bias and clkgen) extracted
from their GDS, capacitance only, each with the well junctions that the
extraction leaves out and its share of the estimated wiring between leaves
appended (doc/addbacks.rst), and with thctl as the routed netlist of the
OpenROAD flow. signoff's own table says "met on the schematic" for the
transient rows because thctl's routed netlist is listed as a schematic
cell. The Source column says "extracted leaves" for this mix. Worst is the
worst value over the corners or mismatch samples that the row names, and
Corner is where it fell. The two rows startup_first_sample and
startup_common_mode are the project's own, in signoff/aloholdr.toml.
Before gives each row's worst figure in the clean-clone run of 23f88a7,
with the amplifier extracted and the other leaves schematic with estimated
loads.
The benches drive iref from an ideal 20 uA source, which at the slow
corner lifts the pin above vdd, so the slow-corner figures are taken with
more bias current than a source within the supply delivers (datasheet,
section 2).

| Row | Figure | Limit | Worst | Corner | Before | Source | Status |
|---|---|---|---|---|---|---|---|
| settling | settle.error_mv | at most 2 mV | 0.0085 mV | slow | 0.0106 mV | extracted leaves | met |
| gain | ota_ac.gain_db | at least 50 dB | 56.92 dB | slow | 56.73 dB | extracted leaves | met |
| stability | loop.phase_margin_deg | at least 55 deg | 71.64 deg | fast | 70.49 deg | extracted leaves | met |
| cm_stability | cm_loop.phase_margin_deg | at least 55 deg | 81.89 deg | fast | 81.13 deg | extracted leaves | met |
| level_stability | level_loop.phase_margin_deg | at least 55 deg | 61.40 deg | fast | 59.86 deg | extracted leaves | met |
| trim_residual | trim.offset_after_mv | at most 1.5 mV | 1.32 mV | tt, sample 4 of 10 | 1.02 mV | extracted leaves | met |
| trim_range_positive | trim.range_positive_mv | at least 15 mV | 17.98 mV | tt, sample 4 of 10 | 17.57 mV | extracted leaves | met |
| trim_range_negative | trim.range_negative_mv | at least 15 mV | 17.73 mV | tt, sample 10 of 10 | 17.82 mV | extracted leaves | met |
| startup | startup.time_ns | at most 200 ns | 145.9 ns | every corner | 145.9 ns | extracted leaves | met |
| startup_first_sample | startup.first_error_mv | at most 2 mV | 0.031 mV | fast | 0.022 mV | extracted leaves | met |
| startup_common_mode | startup.first_common_mv | at most 50 mV | 18.01 mV | slow | 16.66 mV | extracted leaves | met |
| power | power.track_mw | at most 7 mW | 2.61 mW | tt | 2.59 mW | extracted leaves | met |
| powerdown_current | powerdown.current_ua | at most 2 uA | 0.82 uA | fast | 0.83 uA | extracted leaves | met |
| function_typical | function_tt.error_mv | at most 3.9 mV | 2.45 mV | tt | 2.12 mV | extracted leaves | met |
| function | function.error_mv | at most 3.9 mV | 1.52 mV | fast | 1.70 mV | extracted leaves | met |
| model_agreement | model.held_error_mv | at most 2 mV | 0.50 mV | slow | 0.30 mV | model against extracted leaves | met |
| sfdr (stretch) | model.sfdr_db | at least 56 dB | 59.64 dB | slow | 60.13 dB | model | met, printed only |
| noise (stretch) | noise.output_uv | at most 250 uV | 211.43 uV | slow | 217.96 uV | extracted leaves, .noise estimate | met, printed only |
| logic_bench | logic.failures | at most 0 | 0 | one run | 0 | RTL in Icarus | met |
| logic_reset | logic.reset_unknowns | at most 0 | 0 | one run | 0 | RTL in Icarus | met |
| logic_setup | flow.setup_slack_ns | at least 0 ns | 21.92 ns | slow Liberty | 21.92 ns | routed logic, OpenSTA | met |
| logic_hold | flow.hold_slack_ns | at least 0 ns | 0.046 ns | fast Liberty | 0.046 ns | routed logic, OpenSTA | met |
| logic_route | flow.violations | at most 0 | 0 | one run | 0 | routed logic | met |

The least margins are the level loop at fast, 6.40 deg over its row
(4.86 before), the gain at slow, 6.92 dB (6.73), and the trim residual,
0.18 mV (0.48). Each stays above a tenth of its limit. The same ten seeds
now give other offsets before trim (-5.04 to 4.33 mV, against -3.64 to
3.97 mV before), likely because the extracted leaves name their devices
otherwise than the schematics did, which no probe isolated. A search on the sign
alone leaves up to one trim step, and sample 4 sits 1.32 mV from its code
next to a step of 1.36 mV. The loop's unity gain at slow fell from 103 to
96 MHz with the extracted plates, under the 100 MHz that the settling
budget plans for. Settling at slow still read 0.0085 mV, and the held step
enters the 2 mV band about 13 ns after its edge (doc/held_step.png).

Each drawn leaf has a configuration of its own, which judged DRC in Magic's
full rules and the kit's KLayout deck with no error, LVS matched, and one
row on the extracted leaf in the same run. The areas are those that LVS
printed.

| Configuration | Row | Worst | Corner | Area |
|---|---|---|---|---|
| amplifier.toml | stability, at least 55 deg | 71.64 deg | fast | 16575 um2 |
| sampler.toml | function_typical, at most 3.9 mV | 2.45 mV | tt | 3417 um2 |
| inswitch.toml | function_typical, at most 3.9 mV | 2.45 mV | tt | 604 um2 |
| bias.toml | powerdown_current, at most 2 uA | 0.82 uA | fast | 4812 um2 |
| clkgen.toml | settling, at most 2 mV | 0.0085 mV | slow | 1011 um2 |

Each leaf's layout is plotted in doc/CELL_layout.png (datasheet, section
8). The amplifier's loop row gave 71.68, 75.82 and 71.64 deg at tt, slow and
fast, with unity gains of 196, 96 and 227 MHz. In every configuration each
leaf simulates the same netlists, so each leaf's row equals the macro
configuration's row of the same bench.

Checks that this run did not apply: the Liberty checks liberty, arcs,
logic and reference (the macro has no Liberty view, and signoff's logic
check is one of them, not the logic bench), goals (none are set), the LEF
check of every drawn leaf (none is handed over with a LEF yet), the rebuilt
check of the five leaf configurations (they list no rebuilt file), and the
faults check of bias, clkgen and inswitch (they list no fault). The lock
check passed in every configuration.

The noise figure is a .noise estimate of the hold phase plus sampled kT/C,
since ngspice has no periodic noise analysis. The five planted faults were
caught in the same run: cascode_to_vss and pmos_gates_swapped on gain,
thctl_early_release on the logic bench, crossed_cascode_drains on the
amplifier's LVS, and flip_phases_swapped, the sampler's flip-around gates
crossed in its layout script, on the sampler's LVS. signoff/pending lists
two measured misses that stay open: the input switch's resistance spread,
8.1 to 147.3 ohm at slow (`make sampler-track` on the extracted leaves,
doc/sampler_track.rst), and the model's SFDR at fast, which read 80.66 dB
against the transistors' 83.74 dB on the near-Nyquist record of `make
spectrum` on commit 8aa364a (doc/spectrum.rst). `make spectrum` was not
rerun on the extracted leaves.

`make check` ends by printing the time that each bench took, from its run
folders. In this run the model bench took 31% of the bench time,
function_tt 25% (three runs, one in each of aloholdr.toml, sampler.toml and
inswitch.toml), function 12%, trim 11% and startup 7% (datasheet, section
6). Each transient bench runs at the largest maximum step at which a
typical run keeps its figure within a tenth of its row's margin, rechecked
at typical on the extracted leaves (doc/transient_steps.rst, section 3).
The clean-clone run of a38c01f, before the leaves were drawn, took 18.6
CPU-minutes and 259 s.

## 2. Commands

The whole macro at typical, printing its held samples of a near-Nyquist sine:

    make typical

The tests and the sign-off, as CI runs them:

    make check

Both install the Python packages of requirements.txt into a virtual
environment under build/venv and stop with a message when a tool is missing.
`make check` runs the unit tests, synthesises thctl from rtl/thctl.sv and
checks the gate netlist against cells/thctl_gates.v, takes it through the
OpenROAD flow to the routed netlist, draws the five leaves (amplifier,
sampler, inswitch, bias and clkgen) with their scripts under layout/,
extracts each and appends its well junctions and wire estimates with
layout/addback.py, runs `signoff run` on every configuration in signoff/
(aloholdr.toml, amplifier.toml, sampler.toml, inswitch.toml, bias.toml and
clkgen.toml), prints signoff/pending once and then the time each bench
took. The sign-off command `signoff` is a tool that the project needs and
does not contain. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending, which `make check`
accepts while the design is open. `make check` fails unless every
configuration ends PASS or OPEN.

Targets outside CI:

| Target | What it does | Record |
|---|---|---|
| `make thctl-gates` | synthesises thctl and copies its gate netlist to cells/thctl_gates.v | |
| `make thctl` | runs the flow and copies the routed netlist to cells/thctl.spice | |
| `make flow` | the OpenROAD flow alone, failing on negative slack or any violation | doc/datasheet.rst, section 7 |
| `make logic-routed` | the logic bench on the routed netlist | |
| `make model` | builds the real-number model in Verilator | |
| `make plots` | plots doc/held_step.png, doc/loop_gain.png and doc/trim_transfer.png from the run folders of the last `make check` | doc/datasheet.rst, section 6 |
| `make gds` | draws build/gds/amplifier.gds | |
| `make leaves` | draws build/gds/sampler.gds, inswitch.gds, bias.gds and clkgen.gds | |
| `make layout-plot` | plots each leaf's layout to doc/CELL_layout.png | |
| `make addback` | extracts each leaf and appends its well junctions and wire estimates, build/addback/CELL.spice | |
| `make addback-table` | tabulates the well and wire add-backs of every leaf | doc/addbacks.rst |
| `make crossings` | each block's shortest bench at the supply, temperature and passive crossings | doc/crossings.rst |
| `make resistor-noise` | each res_high_po model used against 4kT/R in .noise | doc/resistor_noise.rst |
| `make device-sweep` | body-tied lvt Vgs at the three corners | doc/device_sweep.rst |
| `make sampler-track` | the track time constant and switch resistance of the extracted sampler and input switches | doc/sampler_track.rst |
| `make offset-spread` | offset before trim on 60 mismatch samples, extracted and schematic | doc/datasheet.rst, section 6 |
| `make spectrum` | a coherent near-Nyquist sine on the macro and on the model at each corner | doc/spectrum.rst |

## 3. Layout of the project

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a leaf block, cells/amplifier.spice wrapping the drawn ota, trimres and cmfb, cells/inswitch.spice the input switch of one side, cells/aloholdr.spice wiring them, cells/thctl_gates.v synthesised from rtl/thctl.sv, cells/thctl.spice generated from the flow's routed netlist |
| layout | a klayout.db script for each drawn leaf (amplifier, sampler, inswitch, bias, clkgen), the plot script, the well junction and add-back scripts, the hand-written wire estimates and the extraction's own configuration |
| rtl | control logic in SystemVerilog |
| constraints | timing constraints of the control logic |
| model | real-number model of the macro and its Verilator bench, in SystemVerilog |
| benches | ngspice decks, one for each sign-off bench |
| aloholdr | measurement posts, tester procedure, trim bench, model runner, model bench, spectrum bench, SFDR and SNDR in Python |
| scripts | logic synthesis, OpenROAD flow and netlisting, logic bench, sweeps, crossings, spectra, SFDR terms, plots, typical run |
| signoff | sign-off configurations of the macro and of each drawn leaf, the locked limits and the pending list |
| crossings | the configuration of the passive crossings, outside CI |
| spectrum | the configuration of the spectrum bench, outside CI |
| tests | unit tests, test cases and planted faults |
| doc | datasheet, design review, failure notes, add-back, sweep, crossing, noise, spectrum and transient step records, plots |

The datasheet is doc/datasheet.rst.
