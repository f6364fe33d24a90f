Design notes
============

Input stage and coils
---------------------

Q1 drives the cascode's emitter directly. Lp is in series with the load resistor RC, as shunt peaking at col,
and Ls is in series between Q2's collector and col, as series peaking that splits Q2's collector capacitance
from col. The two coils are coupled with k = 0.8, with Lp = 200 pH and Ls = 150 pH, and both currents enter
their dotted ends, so the cascode's signal current adds M di/dt to the drop across Lp. This is the
transformer-coupled positive feedback of A Broadband Transimpedance Amplifier for Optical Receivers, section 2.3,
moved off Q1's collector. With Lp between Q1's collector and Q2's emitter, the inductive load on Q1 turned Q1's
Cμ into a negative input resistance (−29 Ω at 58 GHz at tt), and a bonded photodiode made the lane oscillate.

The table compares the chosen coils with the same stage at k = 0 and with no coils (each coil 1 fH), at code 32.
The figures are from hand runs of one deck that repeats the ac, zin and noise benches' analyses (ac from 1 kHz to
100 GHz, Re{Zin} from 1 to 150 GHz with the photodiode removed, noise from 1 MHz to 15 GHz), on schematics, at tt
(27 °C) and ss (0 °C).

.. list-table::
   :header-rows: 1

   * - Corner
     - Coils
     - Lowest Zt (dBΩ)
     - Bandwidth (GHz)
     - Peaking at col (dB)
     - Lowest Re{Zin} (Ω)
     - Noise (µA)
   * - tt
     - k = 0.8
     - 52.25
     - 32.35
     - 0.12
     - 8.19
     - 2.315
   * - tt
     - k = 0
     - 52.25
     - 29.20
     - 0.28
     - 2.55
     - 2.336
   * - tt
     - none
     - 52.23
     - 25.10
     - 0.63
     - 8.95
     - 2.364
   * - ss
     - k = 0.8
     - 52.89
     - 24.38
     - 0.15
     - 8.77
     - 2.059
   * - ss
     - k = 0
     - 52.89
     - 23.28
     - 0.38
     - 4.95
     - 2.082
   * - ss
     - none
     - 52.87
     - 20.99
     - 0.65
     - 9.27
     - 2.106

The coils give 29 % more bandwidth at tt and 16 % at ss than no coils, and about 2 % less noise. The coupling
itself adds 11 % of bandwidth over k = 0 at tt, and it raises Re{Zin}: without it the load coil's own reactance
pulls Re{Zin} down to 2.55 Ω at tt. The noise saving is too small to carry the row coil_benefit, which holds
the bandwidth gain (ac.coil_gain_pct) to 10 % or more at every corner, 0 and 85 °C.

The noise is dominated by the bias lines before their filters. The stage's own largest contributors are the
level-shift sink at G (its emitter resistor and its shot noise), Q1, Rf and Rls. Moving the level shift to a
smaller Rls with a larger sink (Rls 100 Ω, Rf 200 Ω, the sink at G 1.5 times larger) changed the noise at ff,
85 °C, code 63 from 3.212 to 3.206 µA and raised the peaking at col from 1.08 to 1.75 dB, so it was not kept.

Transimpedance and the DAC
--------------------------

Rf + Rls is 300 Ω, up from 265 Ω, so the lowest Zt from 1 kHz to 1 GHz keeps 1 dB over the specification after
the slow thermal tail. Self-heating of the npn13G2 devices (the gain pair above all) lowers the transimpedance
below about 30 MHz by 0.5 to 0.7 dB against its 100 MHz value, so the lowest value sits at 1 kHz. The DAC's
current flows through Rf and Rls, so code 0 raises col by about 0.19 V and code 63 lowers it by as much. Q1's
current, and with it the loop gain, follows, which makes code 0 at ss, 85 °C the slowest case (18.4 GHz) and
code 63 at ff, 0 °C the most peaked (1.21 dB at col), figures from hand runs on schematics with Cf = 8 fF. The
coil values are chosen between these two ends, and Cf was raised to 9 fF for the extracted stage's peaking at
ff, 0 °C, code 63. In the CI run of the drawn stages, code 0 at ss, 85 °C gives 16.47 GHz and code 63 at ff,
0 °C peaks by 1.07 dB.

Reference for the gain pair
---------------------------

The gain pair's second input, ref, is driven by a PMOS source follower (1 mA) whose gate is the filtered
replica level. A diode-connected PMOS at the replica's collector takes the level down by the same gate-source
voltage that the follower adds back, so the 2.2 kΩ and 1 pF filter carries no current, and qn's base current
flows in the follower instead. A 1.2 kΩ resistor in the follower's drain gives it the diode's drain-source
voltage, and the diode's width (11 µm against the follower's 100 µm at a tenth of its current) sets ref within
4 mV of col at every corner, 0 and 85 °C, at code 32 (hand runs of the operating point). A 2 pF capacitor at ref
filters the follower's own noise.

Noise contributors
------------------

The ten largest contributors to the output noise power at ff, 85 °C, code 63, from a hand run of the noise
bench's deck (schematics, 1 MHz to 15 GHz) with a per-device summary. The input-referred noise is 3.17 µA on
schematics (3.24 µA with the drawn stages). The last column is from the same deck with a 100 Ω, 10 pF filter on
vbn behind the reference's loop, which gave 2.89 µA but was not kept (see the design failures); the bias
filters with a fast-charge path are still open.

.. list-table::
   :header-rows: 1

   * - Device
     - What it is
     - Share, as built
     - Share, vbn filtered
   * - xbias.xrr
     - the vbn reference's 2 kΩ emitter resistor
     - 18.9 %
     - 9.3 %
   * - xin.xreg
     - the level-shift sink's emitter resistor at G
     - 8.5 %
     - 10.5 %
   * - xin.xq1
     - Q1
     - 7.3 %
     - 9.0 %
   * - xiref.xmout
     - the bench's iref source, output device
     - 7.2 %
     - 3.6 %
   * - xin.xrf
     - Rf
     - 4.7 %
     - 5.8 %
   * - xin.xrls
     - Rls
     - 4.3 %
     - 5.4 %
   * - xin.xqg
     - the level-shift sink at G
     - 3.4 %
     - 4.2 %
   * - xbias.xqr
     - the vbn reference's unit
     - 3.3 %
     - below 2.3 %
   * - xiref.xmref
     - the bench's iref source, reference device
     - 3.1 %
     - 2.4 %
   * - xbias.xr0e
     - the level-shift generator's emitter resistor
     - 2.9 %
     - 3.5 %

Split at 200 MHz, the filtered deck's remaining xrr noise lies below 200 MHz (31 % of the power from 1 to
200 MHz), where a 160 MHz pole does not reach it.
