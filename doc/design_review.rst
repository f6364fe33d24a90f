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
       with en falling while clk is stopped in tests/logic. The synthesised logic on transistors comes with the
       logic's flow, and until then the powerdown row is listed in signoff/pending.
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
     - not run yet: a recorded system run with a few mismatch draws, comparing the code found at wake with the
       code found by cal_req, comes with the corner work. The row wake_offsets (R2) covers the same error at tt.
   * - DR12
     - Kind models runs no DRC or LVS on the drawn stages.
     - no fault
     - each drawn stage gets a configuration of kind analog with one row and its layout key in signoff/tia.toml.
     - not built yet: comes with the layout of the three signal stages, listed in signoff/pending.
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
