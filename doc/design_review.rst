Design review
=============

The plan was reviewed before any design work by working concrete cases through it by
calculation. A second reading of the plan and the specification added R1 to R3. Each finding is kept below with its
failing case, its severity, the fix and the test or run that covers it. A finding whose test does not exist yet says
so and names the part of the work that will bring it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - ff, 85 °C, en low: base clamps on col, the replica's collector and the gain pair's collectors short RC,
       4 RC and RL to vss, about 60 mA against 20 µA.
     - blocks powerdown
     - sg13_hv PMOS headers open avdd_sw, the rail of every load resistor and of the level-shift generator.
     - powerdown.current_ua at ff, 85 °C, and the power-down operating point of the powerdown bench, which prints
       each header and clamp current.
   * - DR2
     - ff, 85 °C, clk running while en is low: about 20 flops draw 100 to 130 µA from dvdd, which d_cosim hides.
     - blocks powerdown
     - en low is an asynchronous reset that asserts power-down with no clock, and clk passes a kit clock-gating
       cell enabled by en.
     - powerdown bench with clk at 250 MHz and the clock input and gating cells on transistors; the logic case
       with en falling while clk is stopped in tests/logic. The powerdown bench runs the routed logic on the
       kit's cells, so its own leakage is counted.
   * - DR3
     - iref sunk to vss in power-down costs the lane's 100 µA reference.
     - blocks powerdown
     - a series switch opens iref, and the benches feed iref from an avdd-referenced sg13_hv PMOS source.
     - powerdown.current_ua, which counts the current into iref.
   * - DR4
     - The loop pins col at VBE1 + VBE3, so the drop on RC runs from 0.4 to 1.2 V over corners and codes, and the
       gain pair runs at 1.6 to 1.87 V of VCE.
     - breaks a requirement
     - Rls between Q3 and Rf with a sink that tracks avdd − 2 VBE puts col at avdd − 0.45 V.
     - headroom.vce_max_v (row vce) at every process, 2.625 V, 0 and 85 °C, DAC codes 0, 32 and 63 with 0 and
       +200 µA at in; ac.bw_ghz at ss, code 0 (row bandwidth_end_codes).
   * - DR5
     - ss, 7.0 mV step: an offset of −2.8 mV is left at −6.3 mV, and with comparator offset and DNL the residual
       reaches 12.1 mV.
     - blocks offset at 3σ
     - the trials run with a 10 µA half-step sink that is released when ready rises, so the search ends within half
       a step.
     - the logic case with an offset of −0.4 step in tests/logic; offset.residual_mv at ss over 20 draws.
   * - DR6
     - A zero bit lies at the residual offset, between −7 and 0 mV, so a 0 V slicer reads about a fifth of trims'
       isolated zeros as ones.
     - blocks function and eye
     - bits and the eye are sliced halfway between the settled zero and one levels.
     - system.bit_errors; the one-sided signal test of the eye measurement in tests/test_eye.py.
   * - DR7
     - ss, 0 °C: buffer, level shifter, StrongARM at 2 mV, latch, down shift, input cell and setup fill the 2 ns of
       half a cycle.
     - loses offset margin
     - each trial takes two cycles, so 4 ns run from the comparator clock to the flop.
     - row comparator_delay (comparator.delay_ns at ss, 0 and 85 °C, at most 3 ns); system.wake_ns.
   * - DR8
     - cal_req at cycle 3 runs the trials on a charging bias, and a repeated search steps the output by ± 57 mV
       with ready high.
     - weakness
     - cal_req is synchronised, ignored until the wake search ends, and restarts a running search; ready is low
       during every search.
     - logic cases in tests/logic with cal_req at cycles 3, 16 and 19 and en pulses of 1, 5 and 9 ns.
   * - DR9
     - 630 µA of saturated sg13_hv units put about 44 fF on in at every code, taking the slow bandwidth from 17.2 to
       16.2 GHz; the sink side at code 0 is the noisier.
     - loses bandwidth margin
     - unit switches are driven to the rails, so only the units in use load in.
     - ac.bw_ghz printed at codes 0, 32 and 63 (bw_code0_ghz, bw_code63_ghz) and the rows at the end codes;
       noise.in_rms_ua at dac_code 0 and 63.
   * - DR10
     - The replica peaks by about 4 dB near 45 GHz, and a bleed of half of Q1's current doubles RC and peaks the
       input stage by about 6 dB.
     - blocks stability rows
     - the replica has a 25 fF MIM in place of the photodiode and its filter outside its loop; the bleed's share
       and RC are chosen together for damping.
     - ac.replica_peaking_db and ac.input_peaking_db at every corner, 0 and 85 °C.
   * - DR11
     - With the ref pole at 20 MHz, ref is 3 to 17 mV short at the first two trials after a wake.
     - loses offset margin
     - the ref pole lies between 50 and 100 MHz and the fast-charge path covers ref.
     - make wake-request, recorded in doc/wake_request.rst: 15 draws of the offset bench at tt and at ss, 0 and
       85 °C, all with the same code at wake and after cal_req. The row wake_offsets (R2) covers the same error
       at tt, and wake_slow_hot at ss, 85 °C.
   * - DR12
     - Kind models runs no DRC or LVS on the drawn stages.
     - no fault
     - each drawn stage gets a configuration of kind analog with one row and its layout key in signoff/tia.toml.
     - signoff/tia_input.toml, signoff/tia_gain.toml and signoff/tia_output.toml: DRC, LVS and one row each on
       the extracted stage, with the layout faults pair_inputs_crossed and follower_emitter_open caught by LVS.
   * - R1
     - ss, 2.375 V, 0 °C: the tracking sink at G carries only about 0.6 mA, and code 63 with signal puts 0.83 mA
       into in, so Q3 cuts off and the loop opens.
     - breaks the DC range
     - a constant sink at F, Q3's emitter, larger than 0.83 mA plus Q3's least bias at every corner, scaled in the
       replica; the tracking sink at G keeps the level shift only.
     - row follower_current (headroom.follower_ma at every corner, 0 and 85 °C, codes 0, 32 and 63 with 0 and
       +200 µA at in).
   * - R2
     - The ref level may still be 10 mV high at the first strobe, so a part with 12 mV of opposite offset takes the
       wrong first bit and ends 15 mV off, while every row passes.
     - weakness
     - wake_ns ends only when the dark output stays within 12 mV of zero after ready, and fails otherwise.
     - system.wake_ns with that rule, and row wake_offsets with input offsets of −30 and +30 µA at tt.
   * - R3
     - At code 63, col falls by 0.16 V, RC's current rises by 35 % and the DAC's load at in grows to 35 fF, while
       every ac row runs at code 32.
     - loses bandwidth margin
     - project rows for transimpedance, bandwidth and input peaking at dac_code 0 and 63.
     - rows transimpedance_end_codes, bandwidth_end_codes and input_stability_end_codes at every corner, 0 and
       85 °C.

Review of the first cut
-----------------------

The first cut was read as a second design review with short simulations of its own benches and of added decks.
DR21 to DR24 came from a reading of the revisions. Figures named CI come from the sign-off run of
`.ci/run` on a fresh clone of this revision, recorded in the README; figures named hand runs come from
`signoff sim` runs of one bench while the fix was made.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR13
     - tt, code 32: Re{Zin} falls to −29 Ω near 55 GHz, so a photodiode bonded through a few hundred pH
       makes the lane oscillate near 52 GHz.
     - blocks every row in use
     - Fixed: Q1's collector drives the cascode's emitter directly; Lp moves into the load (shunt peaking) and
       Ls to Q2's collector (series peaking), still coupled with k = 0.8.
     - benches/zin.sp with row input_resistance (rin_min_ohm ≥ 2 Ω, 1 to 150 GHz, every corner, 0 and 85 °C,
       codes 0, 32 and 63); benches/stability.sp with row bonded_stability (ring_late_pct ≤ 5 % with 0, 0.25
       and 0.5 nH of bond and 15 fF of pad, 0.2 ps step); the reversed coupling fault, caught by
       input_stability_end_codes. CI: 6.06 Ω at ff, 0 °C, code 63 and 0.72 % at tt, 85 °C, 0.5 nH.
   * - DR14
     - Ten sg13_hv_pmos at L = 0.3 µm and two rppd at L = 0.37 µm, below the kit's minimums.
     - blocks layout, loses Zt margin
     - Fixed: every device at or above the kit's minimum sizes, headers widened to keep their drop.
     - tests/test_device_sizes.py, which reads the minimums from the kit's PCell technology file and fails
       without it; DRC on the three drawn stages.
   * - DR15
     - The gain pair's base current flows through the ref filter, so Zt at 1 kHz is 0.6 dB below its
       100 MHz value and ref sits 8.2 mV below the replica at ss.
     - loses Zt margin, slow tail
     - Fixed: ref is driven by a PMOS source follower whose gate is the filtered replica level, taken down
       first by a matching PMOS diode, so no signal current flows in the 2.2 kΩ filter.
     - ac.zt_dbohm is the lowest Zt from 1 kHz to 1 GHz, read by the locked transimpedance rows at every
       corner, temperature and end code. CI: 51.12 dBΩ at code 32 and 49.83 dBΩ at code 0, ff, 85 °C.
   * - DR16
     - ss, 85 °C: the decision reaches the flop 4.29 ns after the edge that raised cmp_clk, so a trial near
       zero takes the previous trial's bit.
     - blocks offset at ss, 85 °C
     - Fixed: level_up's outputs are inverters on the core node that its pull-down drives, so both rise as fast
       as a pull-down acts; the comparator has no clock buffer of its own, and cmp reaches the code register
       through one gate.
     - row comparator_loop (comparator.path_ns at ss, 0 and 85 °C, at most 3.33 ns); the locked offset row at
       ss, 0 and 85 °C; rows function_slow_hot and wake_slow_hot with −30 and +30 µA. CI: 3.17 ns, 9.54 mV
       over 40 draws, no bit errors and 103.09 ns.
   * - DR17
     - The bias mirror has no fast-charge path, and the vbn reference and the sink at G carry a third of the
       output noise at ff, 85 °C, code 63.
     - breaks a requirement, loses noise margin
     - Open: RC filters with a fast-charge bypass were built and taken out again (a 5 ns thermal tail on the
       self-heated cascode stack corrupted the first trial). The bias header now has its own driver, so the
       lines come up with the signal rails.
     - row bias_settling (bias.settle_ns, every line within 1 % by the cycle 12 edge, 0 and 85 °C); the noise
       rows; dr17_bias_filters and noise_design_target in signoff/pending.
   * - DR18
     - ss, 2.375 V, 0 °C: Q1's collector sits 32 mV above in, and 500 µA pp forward-biases Q1's and the
       cascode's base-collector junctions.
     - loses bandwidth and overload
     - Partly fixed: col is 35 mV higher and the rows below are met; vcas still comes from a divider of the
       switched rail and does not track the input's level.
     - rows q1_junction and junction_forward (see DR21); dr18_vcas_tracking in signoff/pending.
   * - DR19
     - tt, +30 µA: the step from code 32 to 16 is still 0.5 LSB off at its strobe.
     - loses offset margin
     - Open after three attempts: a source-switched DAC met its block figure but left the lane's operating point
       unconverged; with the filtered bias it stopped the system bench; a three-cycle trial settled the DAC
       (0.0026 LSB) but left the lane's strobe error at 3.23 mV at ss, 85 °C and broke the 115 ns wake budget.
       None was kept. Later, the sink's reference at twice its first size (for the model's offset yield, DR22)
       took the DAC's own error to 0.30 LSB at ss, 85 °C and met it at the other corners (CI run of ba1b407);
       the lane's strobe error did not move.
     - row dac_strobe_error (dac_step bench), met since the sub-binary DAC of DR27 (0.051 LSB at ss, 85 °C,
       hand run); row strobe_error, now on the step bench's twelve trials (DR26) and in signoff/pending.
   * - DR20
     - The offset bench passes whether or not cal_req ran a search.
     - a row that cannot fail
     - Fixed: the bench stops with an error unless ready is high before cal_req, falls after it and rises again,
       and prints wake_code and search_code.
     - the locked offset row itself, over its 20 draws at ss, 0 and 85 °C.
   * - DR21
     - ss, 2.375 V, 0 °C, code 63: no vcas keeps both Q1's and the cascode's base-collector junctions off.
     - blocks a row as first written
     - Fixed as a bound: Q1 and its replica at VBC ≤ 0, every other npn13G2 in use at VBC ≤ 0.3 V.
     - rows q1_junction and junction_forward on the headroom bench (every corner, 0 and 85 °C, 2.375 and
       2.625 V, the bench's codes and input currents); measure/headroom.py now fails on an instance whose
       subcircuit it cannot find (tests/test_headroom.py). CI: −2.7 mV and 0.295 V at ss, 0 °C, 2.375 V.
   * - DR22
     - A Zt margin of 1.5 dB makes the half step 4.0 mV, and the offset budget sums to 13.5 mV.
     - loses the offset limit on paper
     - Partly fixed: the Zt target is 49 dBΩ. A 1/rppd unit current widened the step's spread in block runs and
       was not kept. The sink's reference is at twice its first size, which narrows the gap at the carry from
       31 to 32; the model draws the DAC's steps with the correlation of its block runs.
     - the locked offset row; row model_offset_yield (DR27), in signoff/pending with its attempts in the design
       failures; dr22_dac_unit_tracking in signoff/pending.
   * - DR23
     - Lp at Q1's collector must stay below about 14 pH to keep Re{Zin} positive, so the coils do nothing.
     - the technique becomes token
     - Fixed with DR13: the coils sit in the load and at the cascode's collector.
     - row coil_benefit (ac.coil_gain_pct ≥ 10 % at every corner, 0 and 85 °C); the table of chosen coils,
       k = 0 and no coils in the design notes. CI: 10.38 % at ss, 85 °C.
   * - DR24
     - The comparator's budget started at the logic's output, leaving out the launching flop's clock-to-output
       and the gates before the code register.
     - loses offset margin at ss, 85 °C
     - Fixed: the path runs from cmp_clk at the kit buffer's input to the flop's cmp input, with the gates
       between, against 4 ns less the slow library's clock-to-output and setup (3.33 ns).
     - row comparator_loop; row flow_setup_slack, whose constraints carry level_up and the comparator
       (2.79 ns at ss, 85 °C) as the output delay of cmp_clk and the input delay of cmp, so the flow times the
       rest of the loop with its own cells. Each code bit's gate on cmp is a kit cell in the logic, because
       synthesis had put cmp through three gates (−0.28 ns of setup slack).
   * - Also seen: overload
     - The lane limits from about 2 mA pp of photocurrent.
     - minor, for the datasheet
     - Recorded: the eye falls below 0.65 UI at about 2.5 mA pp at tt, and the datasheet gives it.
     - make overload (doc/overload.rst).
   * - Also seen: dark threshold
     - Calibrated at dark, the output's zero level sits at 0 V, so a fixed zero threshold reads zeros as ones.
     - minor, for the datasheet
     - The datasheet's known limitations say that the limiting amplifier sets its own threshold.
     - none, a statement of use.

Review of the drawn core
------------------------

DR25 to DR34 came from a review of the drawn core with short simulations of its benches, and DR35 to DR39 from a
reading of the revisions that followed it. Figures named CI come from the sign-off run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR25
     - tia_input is placed from its schematic and routed by a maze router: about 62 Ω of 0.3 µm track and
       single cuts between Q1's base and Rf, single cuts rated at 0.4 mA carrying the DC range at in, ports
       that a top level cannot reach.
     - loses bandwidth after extraction
     - Open. The input stage is drawn by hand, like the gain and output stages, in the work that follows this
       one.
     - a test of in's wire and via resistance (at most 5 Ω) and of the current per cut from the drawn GDS, and
       signoff/tia_input.toml; both come with the drawing.
   * - DR26
     - ff, 0 °C: a step from code 32 to 16 leaves the output 7.94 mV from its settled value 4 ns later,
       from the self-heating of the gain pair and of Q1.
     - loses offset margin
     - Open. The sub-binary DAC (DR27) takes the step from code 32 to 16 from 16 to 9 units, which left 4.75 mV
       at 4 ns at ff, 0 °C (hand run). A gain pair at half its current density behind series collector
       resistors, with vcas set by two VBEs and a drop, gave 2.13 mV on a schematic variant and is not drawn
       yet, so strobe_error and step_error stay in signoff/pending.
     - bench step (row step_error, every corner, 0 and 85 °C) and row strobe_error on the step bench's twelve
       trials (ss and ff, 0 and 85 °C). CI: 4.75 mV at 4 ns and 6.11 mV at a strobe, both at ff, 0 °C.
   * - DR27
     - The DAC's carry from code 31 to 32 leaves 1 % of the model's draws above 12 mV.
     - loses offset yield
     - Fixed in the DAC: the bits weigh 1, 2, 3, 6, 11 and 20 units, so the lower bits reach 4, 2 and 1 units
       beyond the top three bits and the carry has no gap. The search is unchanged.
     - row model_offset_yield (at least 99.9 % of 1,000 draws within 12 mV, every corner), with the step
       bench's settling error at each trial, the comparator's noise from .noise and 20 DAC draws; the logic
       bench's cases with wrong early decisions; the locked offset row. CI: 99.7, 99.8 and 98.8 % at tt, ss and
       ff with the lane's settling, in signoff/pending.
   * - DR28
     - The model's stages were fitted to one ac run of the whole core, so model_bandwidth compared a fit with
       the curve it came from.
     - a row that cannot fail
     - Fixed: each stage is fitted from its own stage bench with its next stage as load, the fits are
       cascaded and compared with the lane's ac bandwidth, and each fit's own error is printed and held to
       its tolerance.
     - row model_bandwidth; the planted fault wire_load_tenfold (col's wire load at ten times its estimate in
       tia_core), caught by it. CI: 0.90 to 0.97 % over the corners, each stage's fit within 0.45 %.
   * - DR29
     - The routed logic never ran a calibration, and a slip in the gate branch passed the logic bench.
     - a fault that nothing catches
     - Fixed: the logic bench runs on the RTL, on its SYNTHESIS branch with the kit's Verilog cell models and on
       the routed netlist, which make flow keeps current.
     - rows logic_bench_synthesis, logic_reset_synthesis, logic_bench_routed and logic_reset_routed; the
       planted fault gate_branch_keep, caught by logic_bench_synthesis.
   * - DR30
     - A comparator clock left running after the search passed the logic bench.
     - a fault that nothing catches
     - Fixed: the bench counts cmp_clk's rising edges, six in each search, two cycles apart, and none while
       ready is high or en is low.
     - the locked logic_bench row; the planted fault clock_running, caught by it.
   * - DR31
     - The model's eye took its noise to 15 GHz while its pulse passed the whole bandwidth, and no model test
       caught a factor of 2 in a printed figure.
     - overstates the eye
     - Fixed: the eye integrates the lane's .noise to 100 GHz, and the pulse's tail past its window is summed.
     - tests/test_model_eye.py (white noise through one pole against S·π·fp/2) and a test for each printed
       figure; the model bench fails when a part or a figure is missing.
   * - DR32
     - 10 mV on avdd reads as 6 to 16 µA at the input at tt, up to 23.7 µA at ff, 0 °C, 100 MHz.
     - loses sensitivity
     - Open. avdd's decoupling and ref returned to the rail that col follows come with the drawing of the input
       stage.
     - a supply bench with rows at every corner, which comes with that work.
   * - DR33
     - The overload is 2.1 mA pp at ss, 0 °C, and the datasheet gave tt only.
     - for the datasheet
     - Recorded at tt, ss, 0 °C and ff, 85 °C, and the datasheet gives all three. The lane's range grows with the
       burst-mode gain control, which follows the input stage's drawing.
     - make overload (doc/overload.rst): below 0.65 UI at about 2.1 mA pp at ss, 0 °C and 3.2 mA pp at ff, 85 °C,
       between 2.4 and 4 mA pp at tt, with two runs that stopped.
   * - DR34
     - The datasheet's longest wake and its power left out rows that run the function, cal_req's width was not
       stated, and the README said that later commits changed only documents.
     - misleads an integrator
     - Fixed: the datasheet's maxima come from every row that runs the function (the wakes with an offset, the
       power at every corner), it states cal_req's width and latency, and the README names the run of its
       revision.
     - reading the datasheet against the sign-off table of the run it names.
   * - DR35
     - In low gain the photocurrent still leaves through the sinks at F and G, so Q3 turns off above about
       3.1 mA at ss, 0 °C.
     - blocks the low-gain mode
     - Open, for the burst-mode gain control: the sinks grow with the gain switch.
     - the follower, junction and current-per-cut figures in low gain at 5.6 mA, and the burst rows, with that
       work.
   * - DR36
     - A trim made in high gain leaves about 37 mV in low gain for the −54 mV draw.
     - blocks the low-gain mode
     - Open, for the burst-mode gain control: the DAC's unit scales with the gain by a matched resistor ratio.
     - the offset bench read after the switch to low gain, with that work.
   * - DR37
     - The self-heating null of a device fed through a load is at VCE = IC·RC, which the gain pair cannot reach
       within outp's range.
     - shapes DR26's fix
     - Open with DR26. A 200 Ω collector load, nearer the null, gave 2.08 mV at 4 ns at ff, 0 °C, and the
       pair at half its current density behind series collector resistors 2.13 mV, both on schematic variants
       (hand runs).
     - the step bench at ff and ss, 0 °C; row strobe_error.
   * - DR38
     - A seventh trial and an extra bit would leave the specification's six-step search.
     - breaks a requirement
     - Followed: sub-binary weights within six bits and six trials (DR27). The redundancy undoes a trial bit
       dropped while the output was below zero, and not one kept while it was above.
     - the logic bench, whose wrongly kept case is an expected miss; row model_offset_yield; the offset row.
   * - DR39
     - Crosstalk up to the rms noise closes a quiet lane's eye at 50 µA pp.
     - for the second lane
     - Open, for the second lane: the quiet lane runs at 70 µA pp, and the model's eye takes the measured
       crosstalk with the noise to 100 GHz.
     - the two-lane bench, with that work.
   * - Also seen
     - The replica's resistors are quarter-width strips far from their mains and no array has dummies; Cf's
       bottom plate is on in.
     - loses offset margin after layout
     - Open, with the input stage's drawing.
     - the drawing's LVS and the offset row on its extraction.
   * - Also seen
     - The headroom bench wrote operating points without checking that they converged.
     - a figure that can be stale
     - Fixed: measure/headroom.py fails unless the deck's log shows every point solved and no failed one.
     - tests/test_headroom.py.
   * - Also seen
     - Comparator at the lane's 1.60 V common mode, ff: sigma 4.09 mV.
     - misses a limit
     - Bench at that common mode, input resistors at 16 times the area, tail bleed: 2.70 mV.
     - comparator_offset at tt, ss, ff.
   * - Also seen
     - iref 10 % low: VCE 1.56 V at ff, 0 °C. No power-on reset.
     - undocumented condition
     - Datasheet states the reference's tolerance, and en or rst_n low until the supplies are up.
     - headroom bench by hand at 90 µA.
   * - Also seen
     - Power-down at ff, 85 °C with outp and outn held at 1.27 V: the tail bleed adds 3.5 µA.
     - undocumented condition
     - Datasheet and README give 9.03 µA as the discharged case and add the bleed's 2 to 5 µA.
     - powerdown bench by hand, outputs started at 1.27 V: 12.55 µA.
   * - Also seen
     - tia_gain: emn's Metal2 drop 0.215 µm from the wide emitter strip along 1.56 µm, against 0.24 µm
       (Mn.e); signoff's DRC passes it.
     - breaks a kit rule
     - Drop 0.275 µm clear; layout/wide_space.py checks wide-metal spaces unshielded.
     - tests/test_wide_metal_space.py.
