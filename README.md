# ductlight-tia

ductlight-tia is the transimpedance amplifier of one 25 Gb/s NRZ burst-mode optical receiver lane on IHP SG13G2.
It takes the current of a 100 fF photodiode at `in` and drives a differential voltage into the limiting amplifier's
100 fF per side. Between bursts the lane powers down. At every wake its bias lines settle within about 20 ns,
and it runs a 6-step search that trims its output offset with a 6-bit current DAC at the input, so the output is
calibrated and settled about 102 ns after `en` rises. The DAC's bits weigh 1, 2, 3, 6, 11 and 20 units of 20 µA,
so the lower bits overlap the upper ones and a trial bit dropped by mistake in the first trials is made up later. The analog circuit runs from avdd (2.5 V ± 5 %) and the
calibration logic from dvdd (1.2 V ± 5 %), over 0 to 85 °C.

The input stage is a cascoded shunt-feedback common-emitter npn13G2 amplifier with an emitter follower and a
level shift in its loop. Q1 drives the cascode Q2 directly. Two coupled coils outside the drawn core add
transformer-coupled positive feedback (A Broadband Transimpedance Amplifier for Optical Receivers, section 2.3).
Lp is in series with the load resistor RC, as shunt peaking at the collector node col, and Ls is in series
between Q2's collector and col, as series peaking. A scaled replica of the input stage gives the DC level of col,
filtered and buffered to `ref`, and a degenerated differential pair and two emitter followers give the
differential output.

```
                     avdd_sw (headers, open in power-down)
                                        |            |
                                     RC, Lp         Rc3
                                        |            |
 photodiode --> in --+-- Q1 -- Q2 -Ls--col -------- Q3 -- F
   100 fF, 15 Ohm    |                  |                 |
                     +--- Rf <-- G <----|----- Rls <------+
                     |   level-shift sink at G, sink at F
      offset_dac ----+                  |
   (W - 20) x 20 uA, -10 uA half step   +--> degenerated pair <-- ref <-- PMOS follower <-- filtered replica
   while searching                             | op, on
            ^                                  +--> output followers --> outp, outn (100 fF each)
            |                                                              |
            +--- code[5:0] <-- offset_cal (6-step search, 250 MHz) <-- comparator (StrongARM, 1 kOhm inputs)
   iref --> bias --> vbn, vbls, vcas, idac          en, clk, cal_req --> offset_cal --> ready
```

The input stage (tia_input), the gain pair (tia_gain) and the output followers (tia_output) are drawn from the
kit's PCells by `make layout` (layout/draw_stages.py) and extracted for every row of the sign-off. The bias, the
supply headers, the DAC, the comparator, the level shifters and the coils stay schematics, with estimated wire
loads on the nodes that leave the drawn core.

![the three drawn stages](doc/layout.png)

## Results

Every figure below comes from `signoff run signoff/tia.toml` in the run of `.ci/run` on a fresh clone of revision
6bba1e6 with an empty HOME, on 2026-12-24, beside the project's shared folder. The commits after 6bba1e6 change only
documents, the curves drawn from that run and the reasons in `signoff/pending`. Against the earlier run of 0723604,
whose layout had emn's Metal2 drop in tia_gain 0.06 µm closer to the emitter strip, the bandwidths of the lane, of
the model and of tia_gain read up to 0.04 GHz lower, and every other figure in the tables below is the same. The
tool writes its table to `build/signoff/tia/spec/table.md`. Each row simulates the extracted input, gain and output
stages (capacitance only) with the rest of the lane on schematics, and the tool's status reads "met on the
schematic" because those other cells have no layout. Worst is the worst value over the corners, temperatures, DAC
codes and mismatch draws that the row runs.

Against the last recorded run (92b3953), the comparator bench takes its inputs at the lane's own output common
mode at code 32 (1.25 to 1.61 V over the corners and draws) in place of 1.25 V, and its offset row runs at tt, ss
and ff. The comparator's input resistors are drawn at 16 times the area and its tail node has a bleed, which took
its sigma at ff, 85 °C from 4.09 mV (the earlier comparator at the lane's common mode, hand run) to 2.70 mV. The
larger resistors load the outputs a little more: the bandwidth at ss, 85 °C fell from 20.09 to 20.01 GHz and
tia_output's own bandwidth from 41.62 to 40.53 GHz.

### The specification's rows

| Quantity | Limit | Worst | Where |
|---|---|---|---|
| Transimpedance, differential, lowest from 1 kHz to 1 GHz | ≥ 48 dBΩ | 51.12 dBΩ | ff, 85 °C |
| −3 dB bandwidth | ≥ 15 GHz | 20.01 GHz | ss, 85 °C |
| −3 dB bandwidth, typical (stretch) | ≥ 20 GHz | 27.68 GHz | tt |
| Input-referred noise, 1 MHz to 15 GHz, codes 0 and 63 | ≤ 3.5 µA | 3.10 µA | ff, 85 °C, code 63 |
| Input stage peaking | ≤ 1.5 dB | 0.58 dB | ss, 85 °C |
| Replica peaking | ≤ 1.5 dB | 0.90 dB | ff, 85 °C |
| Largest VCE of an active npn13G2, avdd 2.625 V | ≤ 1.5 V | 1.472 V | ff, 0 °C |
| Enable to calibrated, settled output | ≤ 150 ns | 102.42 ns | ff |
| Bit errors, PRBS-7 at 25 Gb/s, 200 µA pp, every corner | 0 | 0 | every corner |
| Horizontal eye opening, noiseless (stretch) | ≥ 0.65 UI | 0.975 UI | ff |
| Residual output offset after the search, 20 draws at 0 and 85 °C | ≤ 12 mV | 6.50 mV | ss, 85 °C, draw 18 |
| Output offset before the search, 40 draws | reported | −54.2 to 15.9 mV | ss |
| Comparator offset, sigma of 20 draws at the lane's common mode | ≤ 3 mV | 2.70 mV | ff (2.05 mV at tt, 1.66 mV at ss) |
| Active power | ≤ 100 mW | 54.89 mW | tt |
| Power-down current, both rails and `iref`, logic on transistors | ≤ 20 µA | 9.03 µA with `outp` and `outn` discharged; while they hold the level that power-up or the last burst left, the comparator's tail bleed, sized for 2 to 5 µA, adds to it (3.5 µA in a hand run, datasheet's Power-down section) | ff, 85 °C |
| Calibration logic bench and reset test, failures and unknown outputs | 0 | 0 | Icarus |
| Model bandwidth, cascaded stage fits against the lane | ≤ 8 % | 0.97 % | ss |
| Logic flow: routing, antenna and unrouted-net violations | 0 | 0 | slow and fast Liberty |
| Logic flow: setup slack, 5 % derate, with the comparator loop in the constraints | ≥ 0 ns | +0.067 ns | slow and fast Liberty |
| Logic flow: hold slack, 5 % derate | ≥ 0 ns | +0.097 ns | slow and fast Liberty |

The active power row is at tt. The same run's system benches draw 43.4 mW at ss, 0 °C and 68.4 mW at ff, 85 °C,
and the wakes with −30 and +30 µA of a part's own offset take up to 102.55 ns at tt and 103.09 ns at ss, 85 °C.

### The project's own rows

These limits are the project's, set by the design review, and are held in `signoff/tia.toml` beside the
specification's.

| Quantity | Limit | Worst | Where |
|---|---|---|---|
| Transimpedance at DAC codes 0 and 63 | ≥ 48 dBΩ | 50.63 dBΩ | ff, 85 °C, code 0 |
| −3 dB bandwidth at DAC codes 0 and 63 | ≥ 15 GHz | 18.14 GHz | ss, 85 °C, code 0 |
| Input stage peaking at DAC codes 0 and 63 | ≤ 1.5 dB | 1.03 dB | ff, 0 °C, code 63 |
| Lowest Re{Zin} from 1 to 150 GHz, codes 0, 32 and 63 | ≥ 2 Ω | 6.33 Ω | ff, 0 °C, code 63 |
| Late ringing after a 20 µA step through 0 to 0.5 nH of bond | ≤ 5 % | 0.72 % | tt, 85 °C, 0.5 nH |
| Bandwidth gained by the coils over no coils | ≥ 10 % | 10.49 % | ss, 85 °C |
| Input follower current over the DC range at `in` | ≥ 1 mA | 2.45 mA | ss, 0 °C |
| VBC of Q1 and its replica, 2.375 and 2.625 V | ≤ 0 V | −16.7 mV | ss, 0 °C, 2.375 V |
| VBC of every other conducting npn13G2 | ≤ 0.3 V | 0.295 V | ss, 0 °C, 2.375 V |
| Bias lines within 1 % after `en` | ≤ 53 ns | 20.41 ns | ss, 85 °C |
| Comparator clock to logic at 1 mV | ≤ 3 ns | 2.36 ns | ss, 85 °C |
| Comparator loop, cmp_clk to the code register | ≤ 3.33 ns | 3.01 ns | ss, 85 °C |
| Wake with −30 and +30 µA of offset | ≤ 150 ns | 102.55 ns | tt, −30 µA |
| Wake and bit errors at ss, 85 °C with −30 and +30 µA | ≤ 150 ns, 0 | 103.09 ns, 0 | ss, 85 °C, +30 µA |
| DAC error 4 ns after a code change | ≤ 0.14 LSB | 0.051 LSB | ss, 85 °C |
| Output error at the strobes of a search, step bench | ≤ 1 mV | 5.94 mV, missed | ff, 0 °C |
| Output error 4 ns after a step from code 32 to 16 | ≤ 1 mV | 4.67 mV, missed | ff, 0 °C |
| Largest DAC bit error against its weight, from the model's block runs | ≤ 0.5 LSB | 0.12 LSB | ff |
| Model's offset yield within 12 mV, 1,000 draws | ≥ 99.9 % | 99.0 %, missed | ff |
| Logic bench on the SYNTHESIS branch and on the routed netlist, failures and unknown outputs | 0 | 0 | Icarus, kit cell models |
| Logic flow: max slew, capacitance and fanout violations | 0 | 0 | slow and fast Liberty |

The three misses stand in `signoff/pending` with their figures. They come from self-heating: 4 ns after a trim
step the gain pair and Q1 are still moving in temperature, so the output is 2.0 to 4.7 mV from its settled value
over the corners (step bench), and the model's search, which takes that error at each strobe by the direction of
the step, leaves 1.0 % of parts above 12 mV at ff (99.9 % and 100 % are within it at tt and ss). The logic
bench keeps one listed miss: a trial bit kept while the output is above zero is never made up by the sub-binary
weights, which undo only a bit dropped by mistake.

Six planted faults are applied to a copy of the project by `signoff/tia.toml`, and two more, in the layout, by the
stage configurations, and every one was caught in the run above:

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/reversed_coupling.patch` | the secondary coil connected the wrong way round | input_stability_end_codes |
| `tests/faults/dac_unit_doubled.patch` | bit 2's source drawn at bit 3's size | model_dac_step |
| `tests/faults/wire_load_tenfold.patch` | col's wire load entered at ten times its estimate in tia_core | model_bandwidth |
| `tests/faults/comparator_sense.patch` | the code register reading the comparator the wrong way round | logic_bench |
| `tests/faults/clock_running.patch` | the comparator clock left running after the search | logic_bench |
| `tests/faults/gate_branch_keep.patch` | a kept code bit read without its inversion in the gate branch | logic_bench_synthesis |
| `tests/faults/pair_inputs_crossed.patch` | the gain pair's inputs crossed in the layout | LVS of tia_gain |
| `tests/faults/follower_emitter_open.patch` | an output follower's emitter left open in the layout | LVS of tia_output |

### The model

The `model` bench (model/) fits each stage from its own stage bench with its next stage as load, cascades the
fits and compares the cascade's bandwidth with the lane's ac bench, which it runs on the same netlist. It takes the
output noise from .noise to 100 GHz for the eye and weighs each DAC bit around code 32. The `model_trim` bench
draws the DAC twenty times and the comparator eight times with fixed seeds, estimates the comparator's noise from
.noise, runs the step bench's deck for the lane's settling at each strobe, and searches 1,000 drawn parts. The
figures below come from the two benches' own output (command.log) in the run above.

| Figure | tt, 27 °C | ss, 0 °C | ff, 85 °C |
|---|---|---|---|
| Model −3 dB bandwidth (lane) | 27.95 GHz (27.68) | 21.92 GHz (21.71) | 34.93 GHz (34.61) |
| Bandwidth error | 0.97 % | 0.97 % | 0.92 % |
| Input-referred noise, code 32, to 15 GHz | 2.44 µA | 2.21 µA | 2.86 µA |
| Output noise to 100 GHz, for the eye | 1.89 mV | 1.63 mV | 2.12 mV |
| PRBS-31 eye at 1e-12, 200 µA pp, with noise | 0.89 UI | 0.89 UI | 0.89 UI |
| Eye height at 1e-12 | 60.3 mV | 68.3 mV | 47.8 mV |
| DAC step at the output, half step | 8.68 mV, 0.486 LSB | 8.06 mV, 0.512 LSB | 8.30 mV, 0.466 LSB |
| Untrimmed offset, 20 draws, mean and sigma | 5.4 and 28.0 mV | −3.8 and 24.6 mV | 11.8 and 32.0 mV |
| Comparator offset sigma, 8 draws at the lane's common mode | 2.16 mV | 1.85 mV | 2.72 mV |
| Largest settling error at a strobe | 4.51 mV | 3.39 mV | 5.18 mV |
| Offset yield within 12 mV, 1,000 draws | 99.9 % | 100 % | 99.0 % |
| Residual, 99.9th percentile | 11.9 mV | 9.9 mV | 14.0 mV |

The eyes integrate the noise to 100 GHz, where the earlier model stopped at 15 GHz, so they read 0.89 UI rather
than 0.94 UI. With the settling left out, the draws of the run on 92b3953 gave 100 % at every corner (hand runs,
not repeated on this revision).

### The drawn stages

Each drawn stage has a configuration of its own with zero DRC errors, an LVS match and one row on the extracted
stage alone. All three end SIGNOFF PASS in the same CI run. Their DRC is the kit's KLayout deck, which does not
compare two lines that are both wide under the rules for the space beside wide metal (M1.e, M1.f, Mn.e, Mn.f), so
`make test` checks those rules on the three stages with layout/wide_space.py, with no error in the same run, and
the gap stays listed in `signoff/pending` (drc_wide_metal_space).

| Stage | Configuration | Rows on the extracted stage, worst | Area | Layout fault |
|---|---|---|---|---|
| tia_input | `signoff/tia_input.toml` | Zt from in to col 47.33 dBΩ (≥ 47.04), Re{Zin} 6.37 Ω (≥ 2), bandwidth 20.25 GHz at ss, 85 °C, code 0 (stretch, 25 GHz, missed) | 13931 µm² | none |
| tia_gain | `signoff/tia_gain.toml` | gain 1.50 (≥ 1.35), bandwidth 57.8 GHz (≥ 35) | 4410 µm² | pair_inputs_crossed, caught by LVS |
| tia_output | `signoff/tia_output.toml` | gain 1.00 (≥ 0.85), bandwidth 40.53 GHz at ss, 85 °C (stretch, 50 GHz, missed) | 6406 µm² | follower_emitter_open, caught by LVS |

The transimpedance at the three corners and the noiseless eye at tt come from the same run, drawn by
`make plots` (doc/plots.py). The transimpedance row reads the lowest value from 1 kHz to 1 GHz, which takes
in the dip of about 0.7 dB near 500 MHz.

![transimpedance over frequency](doc/ac_response.png)
![eye at tt](doc/eye_tt.png)

The eye has no noise, because ngspice's devices are silent in a transient.

The wake from power-down to data at tt comes from the same run. The system bench records the output and ready,
and en rises at 4 ns. The datasheet has the input noise density, Re{Zin}, the model's eye and its offsets before
and after trim, drawn from the same run by the same script.

![wake at tt](doc/wake_tt.png)

### Recorded sweeps outside CI

`make overload` sweeps the system bench's photocurrent at tt, at ss, 0 °C and at ff, 85 °C (doc/overload.rst, on
revision 147c7ca, whose comparator had the smaller input resistors and no tail bleed, and was not repeated). The
eye falls below 0.65 UI at about 2.1 mA pp at ss, 0 °C and 3.2 mA pp at ff, 85 °C, and between 2.4 and 4 mA pp at
tt. Two runs of the sweep stopped with 'timestep too small' on the cascode, at tt with 3 mA pp and at ss with
2.4 mA pp, and are kept as failures of the sweep.

`make crossings` runs each block's shortest bench at four crossings of process, passives and supply (ss with wcs
passives at 2.625 V, ff with bcs at 2.375 V, ss with bcs at 2.375 V and ff with wcs at 2.625 V). Its run was made
before the DAC's sink reference was doubled and before the sub-binary weights, and was not repeated; it is in
doc/crossings.rst. Every row of the lane's benches was met there except vce at ff with wcs passives, 0 °C (1.511 V
against 1.5 V, the gain pair at code 63 with +200 µA at in), which is listed in `signoff/pending`. There the
comparator bench found no operating point for 2 of its 20 mismatch draws at ss with wcs passives, 2.625 V. A hand
run of the comparator bench at that crossing after its tail bleed was added ran every draw, with a sigma of
1.97 mV.
`make wake-request` compares the code found at wake with the code found by `cal_req` over 15 mismatch draws at tt
and ss (doc/wake_request.rst). Every draw found the same code in its run, which predates the sub-binary weights and
was not repeated.

The datasheet, written for a designer who integrates the lane, is doc/datasheet.rst. The design review and its
tests are in doc/design_review.rst, the design failures in doc/failures.rst, and the
coils, the noise contributors and the ref buffer in doc/design_notes.rst.

## Using it

The project needs ngspice 45 with Verilator (`ngspice vlnggen`), Icarus Verilog, KLayout's Python module, the
IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with numpy, matplotlib and pytest, and `signoff`, the
sign-off command. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off.
Today's verdict on `signoff/tia.toml` is SIGNOFF OPEN, because every miss is on the list in `signoff/pending`.
The three stage configurations end SIGNOFF PASS.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, builds the logic for d_cosim, runs the logic bench on the RTL, its gate branch and the routed netlist, draws the layout, and runs the tests |
| `make signoff` | the same set-up and the layout, then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws tia_input, tia_gain and tia_output into `build/gds/` |
| `make plots` | redraws the curves above from the last sign-off run, or from the spec folder given by `--runs` |
| `make flow` | runs the calibration logic through the kit's stock OpenROAD flow into `build/flow/`, prints its violations, slack and slew, capacitance and fanout violations, and fails when the routed netlist no longer matches `flow/offset_cal_routed.v` and `cells/offset_cal_logic.spice` |
| `make crossings` | each block's shortest bench at the supply, temperature and passive crossings, outside CI |
| `make overload` | the system bench at 0.2 to 6 mA pp of photocurrent at tt, at ss, 0 °C and at ff, 85 °C, outside CI (doc/overload.rst) |
| `make wake-request` | the offset bench with five draws at tt and at ss, wake code against the code found by `cal_req`, outside CI |
| `bash .ci/run` | what CI runs: Debian packages, `make test`, `make layout`, every sign-off configuration, and the pending list |

The run of `.ci/run` that gave the figures above took 1978 s (33 min) of wall time and 11,409 s of CPU time (user
and system of every process it started, as `.ci/run` prints at its end) on this 8-core machine, under the 12,000 s
budget, as did the run on 410be1a (1831 s, 10,926 s). The runs on 0723604, ac9e9e7 and c047b1c took 2469, 2346 and
2167 s of wall time and 14,460, 14,442 and 13,444 s of CPU, over it, and so did a run on d7e3054, which adds one
test and gave the same least and greatest figure in every row, in 2163 s and 12,665 s: on 2 cores 14,460 s would
take about 120 minutes, at the limit where CI is cut, so the overrun stays listed in `signoff/pending`
(ci_cpu_time). The run on 92b3953 took 11,174 s. Of its difference to the run of 0723604, about 550 s is the
comparator bench, whose 62 runs (20 draws at each of three corners, each solving the lane's operating point first)
took about 880 s, where a hand run of the earlier bench took 346 s for its 22 runs at ff. The rest was not traced to
the change. One offset-bench run with the new and the earlier comparator, side by side, took 108 and 109 s, 118 and
110 s, and 151 and 144 s in three hand pairs, so the lane's benches are not measurably slower, and the same run
takes between 108 and 151 s by hand as the machine's load changes, against about 140 s a run in CI. Summed over each
run's folder times in the run of 0723604, the offset bench took about 5,450 s, stability 2,140 s, model_trim 1,390
s, system 1,300 s, the comparator 880 s, step 810 s and every other bench under 410 s.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, `tia_core.spice`, which connects them, and `offset_cal_logic.spice`, the routed logic on the kit's cells (made by `flow/netlist_spice.py`) |
| `rtl/` | `offset_cal.sv`, the calibration logic, and its d_cosim wrapper |
| `layout/` | the drawing script of the three stages, the route widths for their currents, the check of the space beside wide metal, the picture |
| `benches/` | ngspice decks of the lane (ac, zin, stability, noise, headroom, system, offset, step, powerdown, bias), of blocks (comparator, dac, dac_step) and of the drawn stages |
| `benches/include/` | the lane with its logic in d_cosim (`lane.spice`) or on the kit's cells (`lane_cells.spice`, powerdown bench), the reference source, static logic levels, the PRBS-7 photocurrent (made by `benches/make_prbs.py`) |
| `measure/` | the eye, bit-error and wake measurement, and the junction measurement over every npn13G2 |
| `signoff/` | `tia.toml`, the locked limits `tia.limits.toml`, the three stage configurations, and `pending` |
| `flow/` | the logic's OpenROAD flow: its settings, constraints, script and figures, the routed netlist that it keeps (`offset_cal_routed.v`, written by the flow), and the generator of the logic's SPICE netlist |
| `model/` | the behavioural model of gain, poles, noise and DAC steps, its PRBS-31 eye and offset yield, and the command of the `model` and `model_trim` benches |
| `overload/` | the configuration and script of `make overload`, outside `signoff/` |
| `crossings/` | the configuration and script of `make crossings`, kept outside `signoff/` so that CI does not run it |
| `tests/` | the tests and their cases, the logic bench and the script that runs it on each view, and the planted faults |
| `doc/` | the design review, the design failures, the design notes, the recorded sweeps, the plots |

## Open items

`signoff/pending` holds what is not met and what is not built. Every row of the specification's lane is built and
met. Not met are the lane's settling after a trim step (rows strobe_error and step_error) and with it the model's
offset yield (row model_offset_yield), the one-sided redundancy of the sub-binary search, the bias filters with
their fast-charge path, vcas tracking the input's level, a DAC unit that tracks the rppd spread, the design targets
for noise (3.0 µA), Zt (49 dBΩ), vce (1.4 V) and the comparator (2 mV sigma), the plan's half
step of 4 mV, the gain pair's VCE at one crossing, the DAC's bit weight error against its 0.25 LSB budget, the
input and output stages' own bandwidth, and CI's CPU time against its 12,000 s budget. Not built yet are the input
stage's hand drawing and a quiet supply (DR25 and DR32), the burst-mode gain control and the second lane.
