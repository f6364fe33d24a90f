Design failures
===============

Each failure met while the lane was designed and drawn, with its cause and its fix. Figures are from ngspice runs at
the typical corner unless a corner is named.

Input stage and bias
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Input loop peaked by 3 to 4 dB without coils, the replica too.
     - Loop gain near 20 against the pole at col.
     - 11 fF cap_cmim across Rf + Rls (2.75 fF in the replica) and a bleed of only 0.4 mA.
   * - Sharp resonance at 90 to 120 GHz, up to +11 dB at ss, 0 °C.
     - The coupled coils with the device capacitances.
     - 500 Ω rppd across Ls, from q2c to col.
   * - VCE up to 1.75 V in the bias reference and sinks, 1.62 V in the bleed reference.
     - Collectors near avdd or at 2 VBE.
     - Series collector rppd of 3 to 6 kΩ.
   * - A fast-charge switch on vcas kicked it by 85 to 360 mV at release.
     - On-resistance error, then charge injection from a 100 µm switch.
     - Removed. Every bias settles within 13.5 ns at every corner without it, so fc_hv serves only the ref filter.
   * - Transimpedance to col of 212 Ω at ff.
     - rppd at −10 %.
     - Rf raised to 115 Ω, Rf + Rls = 265 Ω.

Gain, output and DAC
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Gain pair stuck near a gain of 1.
     - About 36 Ω of internal emitter resistance in an npn13G2 with Nx = 1.
     - Nx = 2 pair with 42 Ω of degeneration.
   * - Sinks short of their current.
     - 10 mA of sinks pull about 12 µA of base current from the 100 µA reference.
     - Emitter resistors scaled in width from the 2 kΩ unit, and a follower that buffers vbn in bias.
   * - Output followers at 35 GHz.
     - Base resistance of Nx = 2 followers and 40 fF of sink collector on each output.
     - Nx = 4 followers and 100 Ω between each output and its sink.
   * - Output sink VCE of 1.62 V at ff, 85 °C with the pair fully switched.
     - The sink collector sat one VBE below a high output.
     - The same 100 Ω drops 0.3 V.
   * - Output common mode outside 1.2 to 1.6 V at both ends.
     - A fixed load drop while avdd and VBE move.
     - RL of 120 Ω with the spread centred.
   * - Gain-stage header dropped too much at ss, 0 °C.
     - sg13_hv_pmos conducts about 1/(8 kΩ·µm) there.
     - 1800 µm wide, L = 0.4 µm.
   * - Series switches in the DAC put about 0.65 fF/µm on in.
     - A 320 µA NMOS switch at 1.05 V needs about 20 µm.
     - Gate-switched units with their drains on in, gates driven to the rails or the reference line.
   * - DAC sink 5 % low.
     - The reference diode ran at a higher VDS than the sink.
     - 5.7 kΩ between the diode's gate and drain.
   * - DAC noise at code 0 of 0.98 µA.
     - Thermal noise of a 1 µm gate switch on the sink's gate.
     - 10 µm switch.
   * - idac at 0.36 V at ss, 0 °C, saturating the bias block's sink.
     - 0.3 V of PMOS degeneration in the DAC reference.
     - 0.15 V of degeneration, so idac sits at 0.59 V at ss.

Comparator, level shifter and logic
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - level_up falling edges of 340 ps.
     - A slow internal node drove the output inverter.
     - Two-stage output buffers.
   * - level_up state undefined with dvdd absent.
     - Nothing pulled the latch either way.
     - A weak always-on pull-up and a small keeper.
   * - Comparator offset sigma of 3.7 mV.
     - The latch passes a quarter of its mismatch to the input, and the kit's length mismatch does not shrink with
       width.
     - Input pair 48 µm / 2 µm and latch NMOS 6 µm / 1 µm, giving 2.57 mV over 20 draws.
   * - A larger latch pushed the delay at ss, 85 °C to 3.38 ns.
     - Latch capacitance.
     - Partly reverted, with a stronger clock buffer, down shift and latch pull-down: 2.88 ns.
   * - The never-clocked output latch drew 150 µA at ff.
     - ngspice's DC solution left it balanced between states, and a .nodeset inside a subcircuit is ignored.
     - A small circuit clears q to 0 after about 100 ns of clock low.
   * - Icarus never reset the flops in the logic bench.
     - Variable initialisers make no edge.
     - The bench asserts reset with an edge.
   * - ngspice vlnggen with only .sv files wrote a library named .so.
     - vlnggen names the library after a .v file only.
     - The d_cosim wrapper is a .v file.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - One system run took 18 minutes at tt.
     - reltol = 1e-4 for every run multiplied the time points by more than 20.
     - method = gear with the default reltol and a 10 ps step limit: 40 s, with power, wake, data delay and eye
       within 0.2 % of the slower run.
   * - Without a step limit a transient stopped with 'timestep too small' at 9.4 ns on the iref branch.
     - Gear's step grew across the wake.
     - A step limit of 10 ps in the system bench and 20 ps in the offset bench.

Input stage, bias and trim after the review of the first cut
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Re{Zin} of −29 Ω near 55 GHz at tt, and a bonded photodiode made the lane ring.
     - Lp between Q1's collector and Q2's emitter made Q1's load inductive, and Q1's Cμ turned it into a negative
       input conductance.
     - Q1's collector drives Q2's emitter directly; Lp sits in the load and Ls at Q2's collector, with k = 0.8
       kept.
   * - Zt at ff, 85 °C, code 0 fell about 0.7 dB with the kit's minimum lengths.
     - Longer headers, bleed and degeneration devices at the same widths.
     - Rf + Rls raised from 265 to 300 Ω, headers widened for their drop.
   * - Zt at 1 kHz 0.6 dB below its 100 MHz value, ref 8.2 mV below the replica at ss.
     - The gain pair's base current flowed through the ref filter resistor.
     - A PMOS source follower drives ref from the filtered level, behind a matching PMOS diode.
   * - Peaking at col above the limit on the extracted input stage at ff, 0 °C, code 63.
     - Drawn capacitance on col and q2e.
     - Cf raised to 9 fF.
   * - The ac operating point did not converge at some corners; self-heating npn13G2 devices reported NaN.
     - ngspice's gmin and source stepping on floating internal nodes of the self-heated devices.
     - The small-signal benches shunt every node with 1 TΩ (option rshunt) for the operating point.
   * - Filtered bias lines: the system bench at tt with −30 µA ended its trim at −16.4 mV.
     - A 5 ns thermal tail on the self-heated diode stack that set the tracking vcas corrupted the first trials.
     - Filters and tracking stack taken out again; listed as open in signoff/pending.
   * - Source-switched DAC: the ac operating point did not converge at tt, 27 °C, and with the gate-switched DAC
       and the filtered bias the system bench stopped at tt with 'timestep too small' at Q1.
     - Not found within three attempts.
     - The first-cut gate-switched DAC kept; its strobe error stays open in signoff/pending.
   * - A trial of three cycles, so that the comparator strobes 8 ns after each code change, took the DAC's own
       error at the strobe from 1.13 to 0.0026 LSB at ss, 85 °C, but the lane's strobe error there only from
       3.78 to 3.23 mV, and the wake from 101.5 to 125.5 ns at tt (hand runs of dac_step, offset and system).
     - The lane's error is largest at the second trial, 2.5 % of its 128 mV step 8 ns on, so most of it settles
       far slower than the DAC.
     - Not kept, because it misses the plan's 115 ns wake budget for little gain. The strobe rows stay open.
   * - A 1/rppd DAC unit current widened the step's spread over corners from 6.29–7.44 mV to 6.10–8.14 mV.
     - The unit's own VBE and the reference's temperature behaviour outweighed the rppd tracking.
     - Not kept; listed as open.
   * - The offset bench's draw 10 at ss, 0 °C stopped with 'timestep too small' at Q1 13 ns into the run.
     - en_hvb from level_up drove 2200 µm of header gate and took about 15 ns to fall, so the input rail opened
       about 10 ns before the bias lines; Q1 sat in hard saturation with its base at 1.0 V.
     - The bias header and the gain rail are driven from en_hv by their own inverters: every bias line is
       within 1 % by 20.4 ns after en at ss, 85 °C (hand run of the bias bench at every corner).
   * - A 100 Ω and 10 pF filter on vbn, behind the reference's loop, lowered the noise at ff, 85 °C, code 63 from
       3.17 to 2.89 µA, but the bias lines then settled in 38.3 ns at ss, 0 °C (20.4 ns without), and the bias
       bench at ss, 85 °C stopped with 'timestep too small' at the reference's qr.
     - Not found in the one attempt made: vbn itself came up at 31.6 ns, so the 10 pF slowed the reference's
       start.
     - Not kept; the filters with their fast-charge path stay open in signoff/pending (dr17_bias_filters).
   * - The decision reached the flop 4.29 ns after the clock edge at ss, 85 °C.
     - level_up's slow rising edge and a clock buffer inside the comparator.
     - level_up's outputs are inverters on the falling core nodes, no clock buffer in the comparator, cmp
       through one gate: 3.17 ns against 3.33 ns.
   * - The logic's flow missed setup by 0.28 ns on the path from cmp to the code register at the slow corner.
     - Synthesis put cmp through and4, a21oi and nor2 (0.58 ns) where the comparator loop's budget allows one gate.
     - Each code bit's gate is an sg13g2_a21oi_1 instantiated in the logic: +0.046 ns of setup slack.
   * - measure/headroom.py gave a VCE figure while skipping an instance of an undefined subcircuit.
     - Unknown subcircuits were passed over.
     - It fails on them (tests/test_headroom.py).
   * - The reversed-coupling fault stopped applying to the core.
     - Its patch still named the coils' old nodes and values.
     - Patch rewritten against the core; it is caught by input_stability_end_codes (1.81 dB at tt, 85 °C,
       code 63, hand run).

Drawn stages
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A coil value written with spaces inside braces was read as several tokens.
     - Netlist readers that split an instance line on spaces.
     - Coil values written without spaces.
   * - Signal routes that carry bias current above the kit's current density.
     - Routes drawn at signal widths.
     - Widths from layout/rails.py's current-density table, towers and TopMetal1 straps on the heavy nets,
       checked by tests/test_rails.py.
   * - tia_gain's emn drop 0.215 µm from the inner emitter's Metal2, both wider than 0.39 µm along 1.56 µm,
       against 0.24 µm (Mn.e), with signoff's DRC clean.
     - The drop was spaced for the plain Metal2 space of 0.21 µm. The kit's KLayout deck checks Mn.e with
       shielding on, so a wide line's own edge hides a wide neighbour.
     - The drop is 2.4 µm wide, as emp's is, and 0.275 µm clear. layout/wide_space.py checks the spaces beside
       wide Metal1 to Metal5 with shielding off, in make test.

Model's DAC units weighed from code 0
-------------------------------------

The model first weighed each DAC bit as the output's rise from code 0 to the code of that bit alone. The lane's
gain is not the same across the DAC's full scale (7.5 mV per step near code 0, about 8.6 mV near code 32), so
bit 5 read 2.7 LSB heavy. With the half unit's sign also wrong (below), the model's trim missed 12 mV in 30 % of
its draws at tt. The bits are now weighed around
code 32, where the search runs (codes 31, 32 and 32 plus each lower bit), and the nominal bit error is 0.10 to
0.18 LSB. The half unit's sign had been passed the wrong way round to the search's model, which centred the trim half a
step low (23 % of draws missed 12 mV with the new weighing). It is now passed as the drop that the half unit
makes, and 2.6 % miss.

Model's values split by ngspice's notes
---------------------------------------

A mismatch draw at tt needed gmin stepping at code 40, and ngspice wrote its note to stderr in the middle of the
printed value, which the bench shared with stdout in one log. The bench could not read the value and stopped.
It now writes stderr to a file of its own and looks for failures in both.

Model's offset yield short of 99.9 % within 12 mV
-------------------------------------------------

The model's 1,000-draw trim left 97.4 % of draws within 12 mV at tt, with a residual 99.9th percentile of 29.6
mV. Every miss ended at code 31: in those draws bit 5's step was about 4 LSB larger than the lower bits' sum, so
the output could not reach the gap between codes 31 and 32. Cause: the model drew each bit on its own, and bit
5's sink and its reference, which the lower bits do not share, were small for their mismatch. Fix: the first and
third attempts below; the yield stays in signoff/pending. Three attempts, each a hand run of the model bench at
tt, 27 °C (the DAC block and the offset bench as named):

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Figures
     - Kept or not
   * - The model drew each DAC bit on its own, from its own sigma. Over the bench's eight mismatch draws the
       steps of bits 0 to 4 move together (correlation 0.84 to 0.97, one shared reference), and bit 5 less so
       (0.32 to 0.71 with the others). The offset and the six steps are now drawn together, with the
       correlation of those eight draws.
     - 98.9 % within 12 mV, 99.9th percentile 18.5 mV. The gap at the carry over the eight draws has a sigma of
       about 8.6 mV (one LSB).
     - Kept: the model now draws what the block runs show.
   * - The sink's reference (the PMOS copy and the NMOS diode that bit 5 alone uses) at four times its area and
       current, 320 µA.
     - 99.6 % and 14.4 mV at tt (99.9 % and 10.2 mV at ss, 99.8 % and 13.0 mV at ff). The DAC's own error at
       the strobe fell from 1.13 to 0.24 LSB at ss, 85 °C. The lane's strobe error stayed at 7.41 mV at ff,
       0 °C, 4.28 mV at ss, 0 °C and 3.96 mV at ss, 85 °C, and the offset bench with its strobe check stopped at
       ff, 85 °C with 'timestep too small' at the bias reference's qr 11.2 ns into the wake.
     - Not kept, for the stopped run, whose cause was not looked into. Eight times the area (640 µA) gave the same yield and 0.38 LSB at the
       strobe at ss, 85 °C, from the copy's gate load on idac.
   * - The sink's reference at twice its area and current, 160 µA.
     - 99.0 % and 17.4 mV at tt. The DAC's own error at the strobe is 0.30 LSB at ss, 85 °C (from 1.13), and
       the offset bench with its strobe check runs at ff, 85 °C (0.34 mV).
     - Kept. The yield stays listed in signoff/pending.

With no spread of the DAC's units at all, the same model leaves 100 % of 1,000 draws within 12 mV and a 99.9th
percentile of 9.7 mV at tt (10.9 mV over 20,000 draws): the comparator's 2.6 mV sigma and the half step of 4.3
mV take most of the 12 mV, so the rest of the DAC's spread, in the sink device and in each source, has about
1 mV left. A smaller step or a quieter comparator would be needed as well as a larger sink.

Logic with the sub-binary DAC
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A trial bit kept while the output is above zero is never made up. In the logic bench an offset of +0.9
       units, read 1 unit low at trial 1, ends at code 32 with +0.9 units left.
     - Every later trial only sets a lower bit, which adds current, so the redundancy of 4, 2 and 1 units after
       trials 1 to 3 covers a trial bit dropped while the output was below zero, and no error of the other
       sense.
     - Not fixed. The logic bench keeps the case as an expected miss beside the recovered cases. Comparing the
       first trials against a threshold lowered by about half their redundancy (lower bits set during those
       trials, or a shifted comparator reference) would share it between both senses. That was not tried.
   * - With the comparator given its whole budget in the flow's constraints (cmp at the row's 3.33 ns less the
       0.31 ns of kit cells in the loop), the flow's setup slack was −0.123 ns.
     - The flow times the kit cells with the slow Liberty at 1.08 V, 125 °C and a 5 % derate, which is slower
       than the comparator bench's cells at ss, 85 °C.
     - The input delay on cmp keeps the measured 2.79 ns of level_up and the comparator, and the budget sets
       the output delay on cmp_clk (0.067 ns of setup slack).

DAC with sub-binary weights
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With bits of 1, 2, 3, 6, 11 and 20 units and the sink's reference kept at eight units (160 µA), the DAC
       drew 0.706 mA at ff, 85 °C, code 63, against its 0.7 mA budget (dac bench, hand run).
     - The sources at code 63 draw 23 units (460 µA) beside the two references, 100 µA for the sources and
       160 µA for the sink.
     - The sink's reference at seven units (140 µA): 0.687 mA at ff, 85 °C, and the DAC's error 4 ns after a
       code change 0.051 LSB at ss, 85 °C (0.043 LSB at eight units), both hand runs of the dac and dac_step
       benches.

Model's input stage fit outside its tolerance
---------------------------------------------

The model fitted each stage as a ratio of polynomials by Sanathanan-Koerner iteration, trying ten orders in turn.
The input stage's response from 10 MHz to 100 GHz holds a slow doublet (its gain rises 3.6 % from 10 MHz to
1 GHz) beside its main poles near 26 GHz, and the polynomial basis over four decades was too ill-conditioned to
place both. The best order missed the 1 % tolerance (3.57 % at tt on the fit from the whole core, 2.8 % on the
stage's own bench), and the bench went on without a word. Fix: each stage is fitted by vector fitting (partial
fractions whose poles are relocated at each pass). The fewest poles that come within half the tolerance are
kept, 9 at tt and ss (0.21 and 0.44 %) and 10 at ff (0.02 %), and a fit outside its tolerance now stops the
bench with its error.

Model's offset yield with the lane's settling
---------------------------------------------

With the sub-binary weights, 20 mismatch draws of the DAC and the comparator's noise, the model's 1,000-draw
yield within 12 mV was 100 % at every corner while the lane's settling was left out (99.9th percentile 10.6, 9.5
and 10.6 mV at tt, ss and ff). With the step bench's error at each strobe added by the direction of the step into
it (up to 4.60, 3.42 and 5.29 mV at the second and third strobes), the yield is 99.7 % at tt, 100 % at ss and
98.7 % at ff (13.1, 10.4 and 14.7 mV). Cause: the output after a step still lags by 2 to 5 mV at the next strobe,
in the direction of the step, so a search that stepped down sees the output high and tends to step down again.
Over 20,000 draws the settling costs 1.5 to 2.2 mV of the percentile and the comparator's offset 3.5 to 4.5 mV,
while the comparator's noise and the DAC's spread each move it by less than 0.6 mV, within the percentile's own
scatter. Not fixed in the model: the lane's settling after a step
(the strobe error row) is what must change, and the yield stays listed in signoff/pending.

Offset bench's time step
------------------------

The offset bench was run with a largest time step of 50 ps in place of 20 ps, which read the same residual to
0.001 mV on a tt draw in two thirds of the time. In the CI run of c56109c, draw 19 at ss, 85 °C stopped with
'timestep too small' on the bias reference's qr 12.6 ns into the wake, as the reference starts, and the same draw
ran through at 20 ps and at 40 ps (hand runs). Cause: the self-heated npn13G2 at the reference's start, which
the larger step reaches with too little margin. Fix: the bench keeps its 20 ps step, and saves its time by
sending cal_req 7 ns after the wake search's ready and ending about 20 ns after the search that cal_req starts.

Lane settling after a trim step
-------------------------------

The step bench reads the lane's output 4 ns after a step from code 32 to 16 against the settled output at code 16
(its operating point, self-heating included). The tries below were hand runs of that bench's deck on schematic
variants of the cells at ff, 0 °C unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Try
     - Result
     - Kept
   * - Binary DAC, the first cut of the step bench at 1 ps steps.
     - 8.54 mV at 4 ns, 5.35 mV at 8 ns and 2.40 mV at 16 ns. With self-heating in the gain pair alone the error
       at 4 ns was 5.26 mV, in Q1 alone 2.72 mV.
     - The baseline. A 1 ps run took 16 minutes of CPU, and 20 ps steps read every strobe within 0.02 mV of it in
       85 s, so the bench steps at 20 ps.
   * - Sub-binary DAC, whose step from code 32 to 16 is 9 units in place of 16.
     - 4.75 mV at 4 ns, 6.11 mV at the worst strobe of the step bench's twelve trials (CI run).
     - Kept.
   * - A collector load of 200 Ω on the gain pair, nearer VCE = IC·RC, with the binary DAC.
     - 2.08 mV at 4 ns, 1.35 mV at 8 ns, against 8.54 mV and 5.35 mV with the same DAC.
     - Not kept in this revision. Its cost in bandwidth and in outp's common-mode range was not read here.
   * - The gain pair at half its current density (1 mA a side over two devices) behind a series collector
       resistor on each side, with vcas set by two VBEs and a drop from a PMOS mirror.
     - 2.13 mV at 4 ns and 2.90 mV at the worst strobe, 0.57 mV at 4 ns at ss, 0 °C, and 19.7 GHz at ss,
       85 °C, code 0 on schematics.
     - Not kept in this revision: the gain stage is not yet redrawn for it, so the drawn stage and its LVS would
       no longer match.

Comparator offset at the lane's common mode
-------------------------------------------

The comparator bench sets its inputs to the lane's own output common mode at code 32, 1.58 to 1.62 V over the
draws at ff, 85 °C. The earlier bench held them at 1.25 V, and with it the earlier comparator read a sigma of
2.66 mV at tt in the CI run of 92b3953. At the lane's common mode the same comparator read 4.09 mV at ff, 85 °C
over seeds 1 to 20 (3.06 mV at 1.25 V), and at ss draw 4 stopped with no operating point (signoff sim of the
comparator bench).

Each mismatch reaches the input 1.4 to 1.7 times as strongly at 1.60 V as at 1.25 V. A length 1 % longer moves the
trip point by 2.4 mV against 1.4 mV in one nmos latch device, by 1.4 against 1.0 mV in one pmos latch device and
in one input resistor, and 0.5 % longer in one input device by 3.6 against 2.4 mV (nominal runs at ff, 85 °C).
The input pair runs at a larger overdrive, which carries its length mismatch and lowers its gain against the
latch, and its larger kickback current through the input resistors carries their mismatch. With one group of
devices drawn at a time over ten draws at 1.60 V, the input resistors gave 2.17 mV, the input pair 1.85 mV, the
nmos latch 1.53 mV, the pmos latch 1.03 mV, the resets 0.57 mV and the rest 0.38 mV.

The tries below were hand runs of the comparator deck on schematic variants with the inputs at 1.6015 V at ff,
85 °C and seeds 1 to 20, unless named. The loop is comparator.path_ns at ss, 85 °C at 1.314 V, where the flow's
constraints allow 3.10 ns (3.02 ns before the change, 3.01 ns after it in the CI run of 0723604).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Try
     - Result
     - Kept
   * - Input resistors of 1 kΩ drawn at 2 × 7.2, 3 × 10.8 and 4 × 14.4 µm in place of 1 × 3.6 µm.
     - 3.18, 2.89 and 2.80 mV, with the loop unchanged.
     - 4 × 14.4 µm.
   * - A 0.3 × 10 µm bleed of 2 to 5 µA on the tail node, which floats at dc with the clock low.
     - Every draw at ss has an operating point. 3.90 mV alone, 2.71 mV with the large resistors, and 3.13 mV over
       seeds 21 to 40. Placed after the tail device in place of last, it shifts every later device's draw and the
       same design read 2.39 mV, which shows the spread of a 20-draw sigma.
     - Kept, placed last. In the CI run of 0723604 the bench read 2.70, 2.05 and 1.66 mV at ff, tt and ss.
   * - The input resistors at 500 Ω and at 2 kΩ.
     - 3.03 mV (3.41 over seeds 21 to 40) and 2.60 mV (2.96), but at 2 kΩ the gates recover too slowly after the
       reset and the nominal trip point at ss, 85 °C moved to 2.1 mV.
     - Neither.
   * - A larger input pair: 52, 56, 64, 72 and 96 µm at 2 µm, 60 µm at 2.5 µm, 48 and 72 µm at 3 µm.
     - 2.0 to 2.8 mV (4.3 mV at 72 × 3 µm), but the tail node, charged through the pair, holds the x nodes below
       avdd when the next clock comes 3.3 ns after the reset starts. The comparator keeps a memory of its last
       decision: nominal trip points of 0.5 to 4.3 mV at ss, 85 °C, and with some a decision that toggles every
       cycle, so that the loop could not be read.
     - No.
   * - The 60 × 2.5 µm pair with 500 Ω input resistors and pmos equalisers across x1, x2 and o1, o2.
     - No memory left, but a loop of 3.24 ns.
     - No.
   * - A tail of 8 or 6 µm in place of 10 µm.
     - 2.78 and 2.86 mV, with the loop 0.11 and 0.20 ns longer.
     - No.
   * - Larger latch devices: nmos 9 × 1, 7.8 × 1.3 and 12 × 2 µm, pmos 6 × 0.6 and 6 × 0.9 µm.
     - 2.86 to 4.55 mV, with the loop 0.16 to 1.9 ns longer.
     - No.
   * - A pmos that precharges the tail to avdd during the reset.
     - 3.63 mV, with the loop 0.25 ns longer, from the larger kickback.
     - No.
