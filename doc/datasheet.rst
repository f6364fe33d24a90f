ductlight-tia datasheet
=======================

ductlight-tia is the transimpedance amplifier of one 25 Gb/s NRZ burst-mode optical receiver lane on IHP SG13G2.
It converts the current of a 100 fF photodiode at ``in`` into a differential voltage at ``outp`` and ``outn``,
which drive the limiting amplifier's 100 fF per side. Between bursts the lane powers down. At every wake the
bias settles, a 6-step search trims the output offset with a 6-bit current DAC at the input, and ``ready``
rises about 102 ns after ``en``.

The input stage is a cascoded shunt-feedback common-emitter npn13G2 amplifier with an emitter follower and a
level shift in its loop, boosted by two coupled coils (A Broadband Transimpedance Amplifier for Optical
Receivers, section 2.3). A degenerated differential pair takes the input stage's collector node against a
filtered replica of it, and two emitter followers drive the outputs. A StrongARM comparator senses the output
during the search, and the logic (``offset_cal``) sets the DAC code.

.. code-block:: text

    photodiode --> in --> tia_input --col--> tia_gain --op, on--> tia_output --> outp, outn
                   ^        (coils)    ref -->   ^                                  |
                   |                             |                                  v
               offset_dac <-- code[5:0] <-- offset_cal <-- cmp <-- comparator <-----+
                   ^                            ^
    iref --> bias -+                            en, clk, rst_n, cal_req --> ready

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
     - Range
   * - in
     - input
     - avdd
     - photodiode current, positive into the pin gives positive outp − outn
     - DC −390 to +670 µA with the DAC's range and 200 µA of signal
   * - outp, outn
     - output
     - avdd
     - differential output into 100 fF per side
     - 1.2 to 1.6 V common mode
   * - iref
     - input
     - avdd
     - 100 µA reference current from the lane's bias, opened in power-down
     - 0 to avdd
   * - en
     - input
     - dvdd
     - 1 wakes the lane, 0 powers it down at once with no clock needed
     - 0 to dvdd
   * - clk
     - input
     - dvdd
     - 250 MHz lane clock, which may run while en is low
     - 0 to dvdd
   * - rst_n
     - input
     - dvdd
     - asynchronous reset of the logic
     - 0 to dvdd
   * - cal_req
     - input
     - dvdd
     - a pulse repeats the search once the wake search has ended
     - 0 to dvdd
   * - ready
     - output
     - dvdd
     - 1 while the output is trimmed, 0 during every search
     - 0 to dvdd
   * - code[5:0]
     - output
     - dvdd
     - the DAC code, for test
     - 0 to dvdd
   * - avdd
     - supply
     - 
     - analog supply
     - 2.375 to 2.625 V
   * - dvdd
     - supply
     - 
     - logic supply
     - 1.14 to 1.26 V
   * - vss
     - supply
     - 
     - ground
     - 0 V

Operating conditions
--------------------

================================  ============================================================
Condition                         Value
================================  ============================================================
avdd                              2.5 V ± 5 %
dvdd                              1.2 V ± 5 %
Junction temperature              0 to 85 °C
Photodiode                        100 fF with 15 Ω of contact resistance
Signal                            200 µA pp NRZ at 25 Gb/s
Load                              100 fF per output, the comparator's inputs and 10 fF of wire
Clock                             250 MHz on clk
Reference                         100 µA into iref, held within a few per cent
================================  ============================================================

The DAC's unit is a fifth of the reference, and a reference 10 % low takes the bias block's largest VCE above
1.5 V at ff, 0 °C, 2.625 V (1.56 V at code 0 with 90 µA, against 1.45 V with 100 µA, in hand runs of the headroom
bench). The figures were taken with the benches' pmos mirror, which delivers less than 100 µA at ss (84 µA at
0 °C and 87 µA at 85 °C, against 94 to 95 µA at tt and 98 µA at ff, in hand runs of the comparator bench's lane).

The sign-off runs the corners tt (2.5 V, 1.2 V), ss (2.375 V, 1.14 V, wcs passives) and ff (2.625 V, 1.26 V,
bcs passives), each at 0 and 85 °C where the row asks for both ends of the temperature range.

Wake and calibration
--------------------

``en`` low is an asynchronous reset of the logic. It opens the supply headers, pulls every base low, opens
``iref`` and stops the comparator clock, with no clock needed. ``clk`` reaches the logic through the kit's clock
gating cell, enabled by ``en``, so a running lane clock toggles no flop in power-down. The logic has no power-on
reset, so ``en`` or ``rst_n`` must be low until avdd and dvdd are up.

===========================================  =============  =========================================
Event                                        Clock edge     Time after en rises
===========================================  =============  =========================================
reset released through two flops             2              about 8 ns
fast-charge path held                        2 to 10        8 to 40 ns
bias lines within 1 % of their final value                  20.4 ns worst (ss, 85 °C)
first trial, code 32                         12             48 ns
six trials, two cycles each                  12 to 24       48 to 96 ns
final code applied, half step released,      about 26       about 102 ns
ready rises
===========================================  =============  =========================================

Each trial changes the code on its first edge and clocks the comparator on its second, so the DAC and the
amplifier have 4 ns to settle and the comparator 4 ns to decide.

The DAC's bits weigh 1, 2, 3, 6, 11 and 20 units of 20 µA, so its current into ``in`` is (W − 20) × 20 µA, where
W is the weighted sum of the code's bits (−400 µA at code 0, 0 at code 32 and +460 µA at code 63). During the
search a 10 µA half step is subtracted, and it is released when ``ready`` rises, so the search ends within half a
step of zero. The lower bits reach 3, 1 and 0 units beyond the weight of the bit above them, so a decision that
drops the trial bit of trials 1, 2 or 3 while the output is up to 4, 2 or 1 units below zero is made up by the
later trials. A decision that keeps a trial bit while the output is above zero is never made up.

``cal_req`` is sampled on the rising edges of ``clk`` through two flops, so it must be high across at least one
rising edge, which a pulse of one clock period (4 ns) guarantees and a shorter pulse between two edges does not.
``ready`` falls on the second edge after the edge that samples ``cal_req`` (8 to 12 ns after ``cal_req`` rises at
250 MHz) and rises again 48 ns later, once the six trials have run from code 32. A request before the wake
search has ended is lost, and one during a later search starts that search again from code 32.

Results
-------

Figures come from ``signoff run signoff/tia.toml`` in the CI run of revision 6bba1e6 (2026-12-24). The model's rows
come from the ``model`` and ``model_trim`` benches' own output (their command.log) in the same run, and their
eyes add the output noise from .noise, because ngspice's devices are silent in a transient. "Extracted" means that
the input, gain and output stages are their extracted layout (capacitance only) and the rest of the lane is on
schematics with estimated wire loads. Typical is tt at 0 and 85 °C. Minimum and maximum are over tt, ss and ff at
both temperatures and over the DAC codes and mismatch draws that the row runs. A maximum that the function sets
is taken over every row that runs the function: the wake over the wakes at every corner and with −30 and +30 µA of
a part's own offset, and the active power over the system benches at every corner.

=============================================  ========  ==============  ==========  ===========  ===================
Quantity                                       Min       Typ             Max         Unit         Source
=============================================  ========  ==============  ==========  ===========  ===================
Transimpedance, lowest from 1 kHz to 1 GHz     51.12     51.93 to 52.35  52.84       dBΩ          extracted
Transimpedance at DAC codes 0 and 63           50.63     51.44 to 52.06  52.66       dBΩ          extracted
−3 dB bandwidth                                20.01     25.69 to 28.63  39.44       GHz          extracted
−3 dB bandwidth at DAC codes 0 and 63          18.14     23.39 to 30.03  40.95       GHz          extracted
Input-referred noise, 1 MHz to 15 GHz,         2.24      2.36 to 2.85    3.10        µA rms       extracted, .noise
codes 0 and 63
Input stage peaking                            0.45      0.45 to 0.48    0.58        dB           extracted
Lowest Re{Zin}, 1 to 150 GHz                   6.33      7.02 to 7.88    8.86        Ω            extracted
Largest VCE of an active npn13G2 at 2.625 V    1.343     1.343 to 1.38   1.472       V            extracted
Enable to calibrated, settled output           101.46    101.46          103.09      ns           extracted
Residual output offset, 40 draws               0.19                      6.50        mV           extracted
Output offset before the search, 40 draws      −54.2                     15.9        mV           extracted
Comparator offset, sigma of 20 draws           1.66      2.05            2.70        mV           schematic
Active power                                   43.4      54.89           68.4        mW           extracted
Power-down current, both rails and iref,                                 9.03        µA           extracted, ff 85 °C
outp and outn discharged
Horizontal eye, PRBS-7, noiseless              0.975     0.98            0.99        UI           extracted
Bit errors, PRBS-7 at every corner             0         0               0                        extracted
Model −3 dB bandwidth                          21.92     27.95           34.93       GHz          model
PRBS-31 eye at 1e-12, model with noise         0.89      0.89            0.89        UI           model
Offset yield within 12 mV, 1,000 draws         99.0      99.9            100         %            model
=============================================  ========  ==============  ==========  ===========  ===================

The comparator's offset sigma over 20 draws is 2.05 mV at tt, 1.66 mV at ss and 2.70 mV at ff, with its inputs at
the lane's own output common mode at code 32 (1.39 to 1.42 V, 1.25 to 1.27 V and 1.59 to 1.61 V over the draws).

The longest wake, 103.09 ns, is at ss, 85 °C with +30 µA of offset, and the largest active power, 68.4 mW, is at
ff, 85 °C. An integrator should budget both.

Input overload
--------------

The horizontal eye of the transistor-level lane (extracted stages) falls below 0.65 UI at about 2.1 mA pp of
photocurrent at ss, 0 °C (0.70 UI at 2 mA pp) and at about 3.2 mA pp at ff, 85 °C (0.70 UI at 3 mA pp). At tt it
is 0.80 UI at 2.4 mA pp and 0.185 UI at 4 mA pp, and the run at 3 mA pp between them stopped. No run below 4 mA pp
had a bit error. The figures come from the recorded sweep ``make overload`` on revision 147c7ca
(doc/overload.rst), before the comparator's input resistors were enlarged, with noiseless transients. An
integrator should budget 2 mA pp as the largest burst.

Sensitivity
-----------

At a bit error ratio of 1e-12 the decision needs a signal of Q = 7.03 times the noise on each side of the
threshold, so the optical modulation amplitude that the noise alone allows is 2 × 7.03 × i\ :sub:`n`. With the
input-referred noise above this is 31.6 µA pp at the quietest corner, 33.2 to 40.1 µA pp at tt and 43.7 µA pp at ff,
85 °C, code 63. The noise comes from .noise at the operating point, because ngspice's devices are silent in a
transient and ngspice has no periodic noise analysis. The figure leaves out the limiting amplifier's noise,
its threshold and the eye's closure by intersymbol interference.

Power-down
----------

With ``en`` low and ``clk`` running, the lane draws 9.03 µA from avdd, dvdd and iref together at ff, 85 °C,
against 20 µA, with outp and outn discharged. The figure counts the logic as its routed netlist on the kit's
standard cells, about 1.1 µA of leakage, beside the clock input buffer and gating cell, which draw most of the rest
while the clock runs.

Nothing discharges outp and outn in power-down: the followers' bases are clamped and their sinks are off. While the
outputs hold the level that power-up or the last burst left, above the comparator's input threshold, the
comparator's tail bleed, sized for 2 to 5 µA, adds its current from avdd: 3.5 µA at ff, 85 °C (12.55 µA in all) in a
hand run of the powerdown bench on schematic stages with both outputs started at 1.27 V. The powerdown bench itself
starts from a dc operating point, where the outputs sit below that threshold, so the held state is not among its
figures.

Known limitations
-----------------

- The trim calibrates the dark output (the data's zero level) to zero, so the limiting amplifier must set its own
  threshold between the zero and one levels.
- The coupled coils are lumped models with Q of 10, outside the drawn core, and their layout is the lane's.
- Only the input, gain and output stages are drawn. The bias, headers, DAC, comparator and level shifters are
  schematics with estimated wire loads.
- Extraction is capacitance only, so the routes' resistance and inductance are not in any figure.
- Noise figures come from .noise at the operating point. The eyes of the transient benches are noiseless.

Open items
----------

``signoff/pending`` lists every figure that is not met. In the CI run of 6bba1e6 the lane's output is still 2.0 to
4.7 mV from its settled value 4 ns after a trim step (step_error, 1 mV) and up to 5.9 mV at the strobes of a search
(strobe_error, 1 mV at ss and ff), from the self-heating of the gain pair and of Q1. The model's search carries
that error, and 99.0 % of its 1,000 parts end within 12 mV at ff (model_offset_yield, 99.9 %, met at tt and ss).
The locked offset row over the lane's own 40 draws is met. The design targets for noise, Zt, VCE and the
comparator, the plan's half step, the DAC's bit weight error, the input and output stages' own bandwidth, and one
corner crossing (doc/crossings.rst) are listed there with their figures.

Curves
------

The curves are drawn by ``make plots`` (doc/plots.py) from the sign-off run named under Results.

.. figure:: ac_response.png

   Differential transimpedance at tt, ss and ff at their own temperatures, extracted stages.

.. figure:: noise_density.png

   Input-referred noise density from .noise at code 63 and 85 °C, extracted stages.

.. figure:: zin_tt.png

   Real part of the impedance into ``in`` at tt, codes 0, 32 and 63, extracted stages.

.. figure:: model_eye_tt.png

   PRBS-31 statistical eye of the model at tt with bit error ratio contours. Devices are silent in an ngspice
   transient, so the noise is the model's output noise from .noise, integrated to 100 GHz.

.. figure:: wake_tt.png

   Wake from power-down to data at tt, transistor-level lane with the logic in co-simulation.

.. figure:: model_offsets_tt.png

   Output offset before and after the trim over the model's 1,000 draws at tt.

.. figure:: layout.png

   The three drawn stages.
