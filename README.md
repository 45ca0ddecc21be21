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
procedure sets the trim code by a search on the output sign.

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
  inn --50R-->|  sampler     |                                              |---> outn
              | Cs, TGs,     +-------------------------^--------------------+
      vcm --->| resets       |        cmfb (Cc, Cr, switches) --> vctl      |
              +--------------+----------------------------------------------+
```

## 1. Results

The figures below follow section 6 of the datasheet and come from one
`.ci/run` on a clean clone of commit 23f88a7 (2026-12-25). Its `signoff
run` gave SIGNOFF PASS for signoff/aloholdr.toml and SIGNOFF PASS for
signoff/amplifier.toml. The whole of `.ci/run` took 356 s of wall time and
24.2 CPU-minutes on 8 cores. A second `.ci/run` on a clean clone of commit
f67b623, whose code differs only in the model bench's figure printer and
the datasheet's plot script, gave the same value for every row of both
configurations (values.csv compared) and SIGNOFF PASS for both, in 356 s
and 23.7 CPU-minutes. The commits after it change only this file and
the shared fixture of two test files, after which `make tests` passed
(504 tests) in the working checkout.

Every transistor figure was simulated with the amplifier (ota, trimres and
cmfb) extracted from its GDS, capacitance only, with the well junctions that
the extraction leaves out added back, and with thctl as the routed netlist
of the OpenROAD flow. bias, sampler and clkgen are schematic with estimated
wire loads, which is why signoff's own table calls these rows "met on the
schematic". The Source column says "extracted core" for this mix. Worst is
the worst value over the corners or mismatch samples that the row names,
and Corner is where it fell. The two rows startup_first_sample and
startup_common_mode are the project's own, in signoff/aloholdr.toml.

| Row | Figure | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|---|
| settling | settle.error_mv | at most 2 mV | 0.0106 mV | slow | extracted core | met |
| gain | ota_ac.gain_db | at least 50 dB | 56.73 dB | slow | extracted core | met |
| stability | loop.phase_margin_deg | at least 55 deg | 70.49 deg | fast | extracted core | met |
| cm_stability | cm_loop.phase_margin_deg | at least 55 deg | 81.13 deg | fast | extracted core | met |
| level_stability | level_loop.phase_margin_deg | at least 55 deg | 59.86 deg | fast | extracted core | met |
| trim_residual | trim.offset_after_mv | at most 1.5 mV | 1.02 mV | tt, sample 4 of 10 | extracted core | met |
| trim_range_positive | trim.range_positive_mv | at least 15 mV | 17.57 mV | tt, sample 5 of 10 | extracted core | met |
| trim_range_negative | trim.range_negative_mv | at least 15 mV | 17.82 mV | tt, sample 7 of 10 | extracted core | met |
| startup | startup.time_ns | at most 200 ns | 145.9 ns | every corner | extracted core | met |
| startup_first_sample | startup.first_error_mv | at most 2 mV | 0.022 mV | fast | extracted core | met |
| startup_common_mode | startup.first_common_mv | at most 50 mV | 16.66 mV | slow | extracted core | met |
| power | power.track_mw | at most 7 mW | 2.59 mW | tt | extracted core | met |
| powerdown_current | powerdown.current_ua | at most 2 uA | 0.83 uA | fast | extracted core | met |
| function_typical | function_tt.error_mv | at most 3.9 mV | 2.12 mV | tt | extracted core | met |
| function | function.error_mv | at most 3.9 mV | 1.70 mV | tt | extracted core | met |
| model_agreement | model.held_error_mv | at most 2 mV | 0.30 mV | tt | model against extracted core | met |
| sfdr (stretch) | model.sfdr_db | at least 56 dB | 60.13 dB | slow | model | met, printed only |
| noise (stretch) | noise.output_uv | at most 250 uV | 217.96 uV | slow | extracted core, .noise estimate | met, printed only |
| logic_bench | logic.failures | at most 0 | 0 | one run | RTL in Icarus | met |
| logic_reset | logic.reset_unknowns | at most 0 | 0 | one run | RTL in Icarus | met |
| logic_setup | flow.setup_slack_ns | at least 0 ns | 21.92 ns | slow Liberty | routed logic, OpenSTA | met |
| logic_hold | flow.hold_slack_ns | at least 0 ns | 0.046 ns | fast Liberty | routed logic, OpenSTA | met |
| logic_route | flow.violations | at most 0 | 0 | one run | routed logic | met |

signoff/amplifier.toml judges the drawn amplifier alone. In the same run
Magic's full rules and the kit's KLayout deck found no DRC error, LVS
matched, the area that LVS printed was 16575 um2, and the stability row on
the extracted core gave 70.67 deg at tt, 75.40 deg at slow and 70.49 deg
at fast, with unity gains of 214, 103 and 247 MHz. Each OTA output carries
a 0.65 pF MIM load in hold, which lowers the OTA's noise (datasheet,
section 6.1).

Checks that this run did not apply: the Liberty checks liberty, arcs,
logic and reference (the macro has no Liberty view, and signoff's logic
check is one of them, not the logic bench), goals (none are set), the
amplifier's LEF check (it is handed over with no LEF), the amplifier
configuration's rebuilt check (it lists no rebuilt file), and the lock
check, which compares the limits files with the locked copies kept beside
the project and reported N/A in the clone, which has nothing beside it. In
the working checkout on commit 23f88a7, `signoff run signoff/aloholdr.toml
--only lock` and `signoff run signoff/amplifier.toml --only lock` passed.
The lock's limits files for sampler, bias, clkgen and the macro are copied
into signoff/, and no configuration includes them yet, because those blocks
are not drawn.

The noise figure is a .noise estimate of the hold phase plus sampled kT/C,
since ngspice has no periodic noise analysis. The four planted faults
(cascode_to_vss and pmos_gates_swapped on gain, thctl_early_release on the
logic bench, and crossed_cascode_drains on the amplifier's LVS) were caught
in the same run. signoff/pending lists two measured misses that stay open:
the input switch's resistance spread, and the model's SFDR at fast, which
reads 80.66 dB against the transistors' 83.74 dB on the same near-Nyquist
record (`make spectrum` on commit 8aa364a, doc/spectrum.rst). At tt and
slow the model is within 1 dB of the transistors (75.16 against 75.46 dB,
60.38 against 60.00 dB).

`make check` ends by printing the time that each bench took, from its run
folders. In this run the model bench took 35% of the bench time, function
15%, function_tt 13%, trim 12% and startup 8% (datasheet, section 6). Each
transient bench runs at the largest maximum step at which a typical run
keeps its figure within a tenth of its row's margin, and the trim search
runs nine reads in 560 ns (doc/transient_steps.rst). The clean-clone run of
commit aa0a223, before these changes, took 115 CPU-minutes and 1025 s.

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
