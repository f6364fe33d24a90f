Design failures
===============

Each failure met while the first cut was designed, with its cause and its fix. Figures are from ngspice runs at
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
