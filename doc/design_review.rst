.. ==============================================================================
.. design_review.rst  Review findings on the plan, their fixes and cover
.. ==============================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below gives its failing case, its
severity, the fix taken into the plan or the design, and the bench, test or
run that covers it. Benches are named as in signoff/aloholdr.toml.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Pairs on the substrate lose 60 to 70 mV of Vgs to body effect and vt
       reads 0.28 V at slow, so the slow stage-1 load drop falls to 0.12 V
       and the slow unity gain to under 100 MHz.
     - serious
     - Pairs and followers in isolated p-wells with bodies at their own
       source nodes. After the device sweep, vt lowered to 0.20 V and the
       followers and stage-2 pair widened.
     - ``make device-sweep`` (doc/device_sweep.rst), the operating point
       printed by ota_ac at every corner, gain and stability rows.
   * - R2
     - Three non-dominant poles at three times the unity gain take 55
       degrees, and the stage-2 cascode and flip-around poles were not
       counted.
     - serious
     - All non-dominant poles together within 30 degrees, unity gain 150
       MHz to 0.9 GHz over the corners.
     - stability row at every corner; loop also prints unity_gain_mhz.
   * - R3
     - The held value lags the input by the track time constant, 2.75 mV
       per 100 ps at 8.75 MHz.
     - serious
     - Track time constant at most 250 ps at slow and mid-rail. One aperture
       delay of 0 to 0.5 ns is fitted per run. The 30% limit on the switch
       resistance change over the input range is not met: it
       is 60 to 1184% (doc/sampler_track.rst) and stands in signoff/pending.
     - function_typical and function rows; function_tt prints
       aperture_delay_ns; ``make sampler-track`` (doc/sampler_track.rst).
   * - R4
     - Anchoring the CMFB control node alone opens the common-mode loop at
       DC, so AC benches would measure a saturated stage 2.
     - serious
     - 1 Gohm across each Cs and 1 Gohm with a vcm - vbcm source across
       each Cc, in AC benches only.
     - Each AC bench prints cm_error_mv and withholds its figures when the
       output common mode is more than 50 mV from vcm.
   * - R5
     - Series trim segments of 14 to 27 ohm are smaller than a switch and a
       contact, so steps are far from binary.
     - serious
     - Binary res_high_po shunt branches of 18.8 to 150 kohm with pfet
       switches at the supply end, step window 1.1 to 1.4 mV.
     - trim rows on 10 mismatch samples; trim prints step_ratio.
   * - R6
     - A synchroniser behind the clock gate never releases, and one on the
       raw clock toggles through power-down.
     - serious
     - Synchroniser clock is clk OR pd, so no flop toggles while pd is high
       and release never makes an edge.
     - powerdown row with clk running; logic bench.
   * - R7
     - pd falling just after a rising edge lands the first sample at 197 ns.
     - serious
     - init held through power-down and released with the clock enable,
       worst first sample at 147 ns.
     - startup row at every corner, three release phases.
   * - R8
     - A re-read deck could draw new mismatch within one search.
     - serious as raised
     - One ngspice process per sample, codes changed by alter, first read
       repeated at the end.
     - tester tests (drift); trim bench repeat check.
   * - R9
     - Power-up with pd low leaves the logic unknown.
     - minor
     - pd high while vdd ramps; init from the synchroniser with no counter.
     - logic_reset row; the unknown-start case, printed by the logic bench
       as unknown_start_unknowns.
   * - R10
     - The CI time budget did not close.
     - serious
     - Measured cost per simulated ns, one trim process per sample, faults on
       short benches.
     - CI wall time recorded in the README.
   * - R11
     - Settling at 55 to 60 degrees needs 8 time constants, not 5.5.
     - minor
     - 8 time constants at 150 MHz, slow-corner capacitance.
     - settling row at slow.

2. Second review
----------------

A second reading of the plan and the specification gave the cases below.
Each was simulated with the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No row checks that the sampler acquires a full-scale step at slow.
       A staircase of small steps hides a slow switch. The first-cut sampler
       held a full-scale jump 318.8 mV wrong in function at slow
       (doc/failures.rst, note 3).
     - serious, held
     - function moves its level every cycle with full-scale jumps both ways
       and compares each held sample with its input. The switch bodies were
       moved to the plate side and the switches widened.
     - function row at every corner; ``make sampler-track``.
   * - S2
     - A synchroniser clock of clk AND NOT pd makes a rising edge when pd
       falls with clk high, so init ends one edge early.
     - serious, held
     - clk OR pd, which makes no edge on release.
     - logic bench release 1 ns before a falling clk edge; startup release
       at the same phase.
   * - S3
     - Settling and stability are never simulated on the whole core
       extracted, while the wiring between ota, trimres and cmfb loads the
       stage-1 outputs.
     - serious, held by analysis
     - One drawn core cell placing and wiring ota, trimres and cmfb,
       simulated extracted at every corner.
     - every row of signoff/aloholdr.toml runs on the extracted amplifier;
       signoff/amplifier.toml judges its DRC, LVS and loop.
   * - S4
     - The 0.05 mV repeat check rejects most good parts on a real tester,
       whose readings carry about 160 uV rms of noise.
     - serious, held
     - The tester procedure takes a majority of repeated signs and detects
       drift from those. The 0.05 mV check stays in the ngspice reader.
     - tester tests with 160 uV rms synthetic noise and drift.
   * - S5
     - The port table does not say when iref must be back after power-down,
       while init is released by clock count.
     - serious, held
     - The datasheet states iref settled within 10 ns of pd falling, and
       anywhere from 0 to 20 uA before then.
     - startup bench drives iref off until 8 ns after release and settled
       at 10 ns.

3. Review of the drawn core
---------------------------

The plan for the drawn amplifier, the model and the logic flow was reviewed
once more against the first-cut circuit and its results. D1 and D2 were
confirmed by probe simulations and a probe layout, the others by reading.
Each finding, its fix and its cover are listed below. A failing case gives
the figures of the review itself, and a fix names the run of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Magic writes drawn res_high_po as the width-specific models, which
       in the kit's ngspice library are behavioral resistors 9 to 14%
       above the generic model at w = 0.35 um and silent in .noise. The
       trim range would shrink on extraction and the noise estimate read
       low.
     - serious
     - Every res_high_po of the schematic names its width-specific model,
       and the trim shunts are chains of equal unit strips drawn one for
       one. Every configuration sets enable_noisy_r. The combined library
       that sign-off loads wraps the generic model in these names, so the
       schematic and the extraction simulate the same resistor there.
     - trim rows on the extracted core at typical; ``make
       resistor-noise`` (doc/resistor_noise.rst), which holds each model
       used, in both libraries, to 4kT/R; the noise row.
   * - D2
     - Magic extracts an isolated p-well as a plain 0.12 fF/um2 area
       capacitance, well under the junction the schematic estimates, so the
       extracted core would show more phase margin than silicon.
     - serious
     - layout/wells.py measures each pocket's area and perimeter in the GDS
       and writes the missing junction into cells/amplifier_wells.spice,
       which aloholdr_core adds outside the drawn cell. Sign-off rebuilds
       that file from the GDS and compares.
     - stability, level_stability and cm_stability rows on the extracted
       core with the added junctions; the capacitance table of the
       datasheet; the rebuilt check.
   * - D3
     - The first cut kept 58.7 and 58.2 degrees at fast on the schematic,
       3 to 4 degrees above the row, before layout parasitics.
     - serious
     - 0.2 mA per follower, stage-2 NMOS cascodes of 0.35 um and a 1.25 pF
       servo capacitor (doc/failures.rst, note 11). The schematic then
       held at least 63.6 degrees at every corner in ``signoff sim
       signoff/aloholdr.toml`` loop and level_loop runs on commit cb9de43.
     - stability and level_stability rows at every corner, on the
       schematic before drawing and on the extracted core.
   * - D4
     - A fault patch inside cells/ota.spice cannot act on the extracted
       amplifier.
     - serious
     - The stage-2 PMOS cascode and load gates (vcp2, vbp2) are amplifier
       ports, tied to vcp and vbp at the instance in cells/aloholdr.spice.
     - the pmos_gates_swapped fault on the gain row, and the gain that the
       model bench prints with and without it (datasheet, section 9).
   * - D5
     - A stock flow that synthesises thctl again loses the nor2_4 on
       clk_g_b and adds over 1 ns of aperture delay.
     - serious
     - The flow starts from the committed gate netlist
       (cells/thctl_gates.v), every cell but the flops is dont_touch, the
       clock tree is built on clk_s alone, and the routed netlist is
       written back as cells/thctl.spice. The routed timing then found the
       nor2_4 over its Liberty limits at slow, and the gate became nor2_8
       (doc/failures.rst, note 20).
     - the flow bench and its three logic rows, and function_tt's aperture
       on the routed netlist (datasheet, sections 3 and 7).
   * - D6
     - Extraction multiplies CI's cost, and fingers merged with m= would
       share one mismatch draw.
     - serious for mismatch, minor for cost
     - layout/amplifier.py draws every finger as its own device and no
       netlist merges fingers with m=. CI records its CPU-minutes.
     - trim rows on the extracted core; CPU-minutes of the CI run in the
       README.
   * - D7
     - The kit's standard-cell SPICE carries no junction areas, so thctl's
       junctions simulate as zero.
     - minor
     - None in the netlist. The datasheet states it. thctl drives only
       clkgen's input and the trim and power-down lines, whose own
       capacitance dominates.
     - datasheet, section 8.
   * - D8
     - The model's track equation left out R_p1e and the plate's parasitic.
     - minor
     - The plan's model equation includes both.
     - the model bench takes R_p1e and C_p at its corner, and the
       model_agreement row at every corner.
   * - D9
     - The CMFB loop was measured in hold only.
     - minor
     - benches/cm_loop_track.sp measures it in track.
     - ``make crossings`` at the three corners and every crossing
       (doc/crossings.rst).

4. Review of the whole macro
----------------------------

The plan for the whole macro, the common-mode start-up and the noise row
was reviewed against the landed design, with two probe runs of the start-up
bench at slow and the rest by reading. W4, W6 and W7 concern the drawing of
sampler, bias, clkgen and the macro, which has not started, and are not
listed yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At slow, with pd falling at 104.1 ns and iref at 114.1 ns, the servo
       output was at 0.35 V of 0.74 V when init fell at 155.1 ns, the
       outputs left init at 1.09 V, and the first hold held a common mode of
       1.18 V (outp 1.43 V against 1.36 V) and missed its final value by
       4.70 mV. The CMFB cannot refresh Cr before the first hold.
     - serious
     - vbp and vcp masters at four times iref. An lvt follower pulls the
       servo output to a clamp level below its steady value while init is
       high. Sampler init switches with lvt PMOS. A CMFB replica with its
       drain held at the replica of vt. Notes 24 to 26 of doc/failures.rst.
     - startup bench at 0.49 V and every release phase, with the rows
       startup_first_sample (2 mV) and startup_common_mode (50 mV) at
       every corner; startup.time_ns.
   * - W2
     - The output common mode fell by 7 to 17% a cycle, so a settled
       reference would take microseconds of transient.
     - serious
     - Cr switches that conduct near vcm at slow and -40 C, with lvt PMOS
       on the plate side (note 23 of doc/failures.rst). The start-up
       reference is the end of a run of about 300 ns after init, and fails
       while the common mode moves by more than 1 mV a cycle.
     - cm_loop_track (halving_ratio, the charge division) and cm_step (the
       ratio a cycle after a vcm step), outside CI (doc/crossings.rst);
       the startup bench's common-mode table and drift_mv.
   * - W3
     - Extracting sampler, clkgen and bias finger by finger makes each
       transient about 1.5 times dearer, and with the new configurations
       the plan reaches about 185 CPU-minutes against 150.
     - serious
     - Each transient bench takes the largest maximum step at which a
       typical run keeps its figure within a tenth of the row's margin
       (doc/transient_steps.rst). The trim search runs nine reads from the
       second hold after init, 560 ns in place of 720 ns. No row, corner
       or mismatch sample was cut.
     - CPU-minutes and each bench's share of the CI run in the README,
       printed by ``make check`` after the sign-off runs.
   * - W5
     - Meeting the noise row with more first-stage transconductance needs
       1.8 to 2.4 times gm1, which leaves 41 to 50 degrees of phase margin
       at fast by the plan's estimate.
     - serious
     - A 0.65 pF cap_mim_m3_1 at each OTA output inside the amplifier,
       about 1.45 times the load in hold, paid for with spare settling
       time. The loop's unity gain at slow is 103 MHz in the clean-clone
       CI run of 23f88a7.
     - noise row at every corner with at least 15 uV of margin, and every
       stability and settling row (datasheet, section 6).
   * - W4
     - amplifier_wells, four ideal capacitors in aloholdr_core, and the
       leaves' estimated wire loads would make the macro's LVS against
       cells/aloholdr.spice fail, and a flat extraction would keep only
       Magic's area capacitance of the isolated wells.
     - serious
     - No ideal element in cells/aloholdr.spice or anything it
       instantiates: amplifier_wells and every estimated load are gone.
       The well junctions that Magic leaves out (layout/wells.py) and the
       wire estimates between leaves (layout/wires.toml) are appended to
       each leaf's extracted netlist by layout/addback.py, which the
       configurations simulate through ``extracted``.
     - lvs of every leaf configuration, which compares each schematic
       whole; tests/test_wells.py; doc/addbacks.rst.
   * - W6
     - The plates were no sampler ports, so no well or wire capacitor could
       reach them from outside, and thctl's clk_g_b, init, init_b and pd_a
       were left off the wire list.
     - minor
     - bpp and bpn are sampler ports, driven by one inswitch instance a
       side. Each inter-leaf net, thctl's four included, carries one wire
       estimate on one leaf port, the plates' on the sampler's plate port.
     - layout/wires.toml and its test that every net lies on a leaf port;
       the tables of doc/addbacks.rst.
   * - W7
     - A DC staircase tracks for over 50 time constants, so the
       extracted plate and the switch resistance move no figure of it.
     - minor
     - signoff/sampler.toml and signoff/inswitch.toml each judge the
       near-Nyquist function_typical row with their leaf extracted.
     - function_typical in both leaf configurations.
   * - V4
     - tests/faults/cascode_to_vss.patch moved the vcn2 diode's source and
       body inside cells/bias.spice, which no row simulates once bias is
       drawn, so the fault would pass.
     - serious
     - The diode's source and body are the bias port vcn2_source, tied to
       the port vtr at the bias instance in aloholdr_core, and the patch
       reties it to vss there.
     - the cascode_to_vss fault of signoff/aloholdr.toml on spec:gain
       with bias extracted.
   * - W8
     - At slow the bias's series switch xs1 passes less than 20 uA with
       iref within the supply, and the benches' ideal source lifts the pin
       above vdd.
     - minor
     - Datasheet sections 2 and 6 state it.
     - no bench
