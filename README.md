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

Every figure below comes from `signoff run signoff/tia.toml` in a run of `.ci/run` on a fresh clone of revision
ba1b407 with an empty HOME, on 2026-12-22. Later commits changed only documents. Against the earlier run on
c10d8c8, the DAC's sink reference is at twice its first size. Of the figures in the tables below, the DAC's
error at the strobe fell from 1.13 to 0.30 LSB, the noise, the active power, the bandwidth at code 0, the wakes
with an offset and the output's strobe error moved in their last digits, and the model's offset yield rose; the
others read the same as in that run. The commit after ba1b407 corrected the source area (as) of the sink
reference's diode xmnref from 0.961 to 1.001 µm² and added comments and tests; the figures here and the CI time
below come from the run on ba1b407. The tool writes its table to `build/signoff/tia/spec/table.md`. Each
row simulates the extracted input, gain and output stages (capacitance only) with the rest of the lane on
schematics, and the tool's status reads "met on the schematic" because those other cells have no layout. Worst
is the worst value over the corners, temperatures, DAC codes and mismatch draws that the row runs.

### The specification's rows

| Quantity | Limit | Worst | Where |
|---|---|---|---|
| Transimpedance, differential, lowest from 1 kHz to 1 GHz | ≥ 48 dBΩ | 51.12 dBΩ | ff, 85 °C |
| −3 dB bandwidth | ≥ 15 GHz | 19.83 GHz | ss, 85 °C |
| −3 dB bandwidth, typical (stretch) | ≥ 20 GHz | 27.43 GHz | tt |
| Input-referred noise, 1 MHz to 15 GHz, codes 0 and 63 | ≤ 3.5 µA | 3.23 µA | ff, 85 °C, code 63 |
| Input stage peaking | ≤ 1.5 dB | 0.52 dB | ss, 85 °C |
| Replica peaking | ≤ 1.5 dB | 0.90 dB | ff, 85 °C |
| Largest VCE of an active npn13G2, avdd 2.625 V | ≤ 1.5 V | 1.473 V | ff, 0 °C |
| Enable to calibrated, settled output | ≤ 150 ns | 101.53 ns | ss |
| Bit errors, PRBS-7 at 25 Gb/s, 200 µA pp, every corner | 0 | 0 | every corner |
| Horizontal eye opening, noiseless (stretch) | ≥ 0.65 UI | 0.97 UI | ff |
| Residual output offset after the search, 20 draws at 0 and 85 °C | ≤ 12 mV | 9.54 mV | ss, 0 °C, draw 6 |
| Output offset before the search, 40 draws | reported | −54.2 to 15.9 mV | ss |
| Comparator offset, sigma of 20 draws | ≤ 3 mV | 2.66 mV | tt |
| Active power | ≤ 100 mW | 54.93 mW | tt |
| Power-down current, both rails and `iref`, logic on transistors | ≤ 20 µA | 9.03 µA | ff, 85 °C |
| Calibration logic bench and reset test, failures and unknown outputs | 0 | 0 | Icarus |
| Model bandwidth against the extracted transistors | ≤ 8 % | 0.43 % | tt |
| Logic flow: routing, antenna and unrouted-net violations | 0 | 0 | slow and fast Liberty |
| Logic flow: setup slack, 5 % derate, with the comparator loop in the constraints | ≥ 0 ns | +0.067 ns | slow and fast Liberty |
| Logic flow: hold slack, 5 % derate | ≥ 0 ns | +0.097 ns | slow and fast Liberty |

### The project's own rows

These limits are the project's, set by the design review, and are held in `signoff/tia.toml` beside the
specification's.

| Quantity | Limit | Worst | Where |
|---|---|---|---|
| Transimpedance at DAC codes 0 and 63 | ≥ 48 dBΩ | 49.83 dBΩ | ff, 85 °C, code 0 |
| −3 dB bandwidth at DAC codes 0 and 63 | ≥ 15 GHz | 16.46 GHz | ss, 85 °C, code 0 |
| Input stage peaking at DAC codes 0 and 63 | ≤ 1.5 dB | 1.07 dB | ff, 0 °C, code 63 |
| Lowest Re{Zin} from 1 to 150 GHz, codes 0, 32 and 63 | ≥ 2 Ω | 6.06 Ω | ff, 0 °C, code 63 |
| Late ringing after a 20 µA step through 0 to 0.5 nH of bond | ≤ 5 % | 0.72 % | tt, 85 °C, 0.5 nH |
| Bandwidth gained by the coils over no coils | ≥ 10 % | 10.38 % | ss, 85 °C |
| Input follower current over the DC range at `in` | ≥ 1 mA | 2.31 mA | ss, 0 °C |
| VBC of Q1 and its replica, 2.375 and 2.625 V | ≤ 0 V | −2.7 mV | ss, 0 °C, 2.375 V |
| VBC of every other conducting npn13G2 | ≤ 0.3 V | 0.295 V | ss, 0 °C, 2.375 V |
| Bias lines within 1 % after `en` | ≤ 53 ns | 20.41 ns | ss, 85 °C |
| Comparator clock to logic at 1 mV | ≤ 3 ns | 2.38 ns | ss, 85 °C |
| Comparator loop, cmp_clk to the code register | ≤ 3.33 ns | 3.10 ns | ss, 85 °C |
| Wake with −30 and +30 µA of offset | ≤ 150 ns | 102.56 ns | tt, +30 µA |
| Wake and bit errors at ss, 85 °C with −30 and +30 µA | ≤ 150 ns, 0 | 103.08 ns, 0 | ss, 85 °C, +30 µA |
| DAC error 4 ns after a code change | ≤ 0.14 LSB | 0.30 LSB, missed | ss, 85 °C |
| Output error at a strobe against a settled search | ≤ 1 mV | 7.37 mV, missed | ff, 0 °C |
| Largest DAC bit error around code 32, from the model's block runs | ≤ 0.5 LSB | 0.18 LSB | ff |

The two misses stand in `signoff/pending` with their figures. Three planted faults are applied to a copy of the
project by `signoff/tia.toml`, and two more, in the layout, by the stage configurations (table below).
`tests/faults/dac_unit_doubled.patch` (bit 2's source unit drawn at bit 3's size) is caught by the model's DAC
bit error (3.55 LSB at tt, 3.56 at ss and 3.57 at ff in the CI run). `tests/faults/reversed_coupling.patch` (the secondary coil connected the wrong way round)
is caught by the input stage peaking at the end codes, and `tests/faults/comparator_sense.patch` (the code
register reading the comparator the wrong way round) by the logic bench.

### The model

The `model` bench (model/) fits each stage's gain, poles and zeros to one ac run of the core with the extracted
stages, takes the output noise from .noise, weighs each DAC bit around code 32 and draws the DAC and the
comparator eight times with fixed seeds, all at the corner that it runs. The figures below come from
the model bench's own output (command.log) in the CI run of ba1b407.
The eyes add the output noise from .noise to the model's pulse response, because ngspice's devices are silent in
a transient.

| Figure | tt, 27 °C | ss, 0 °C | ff, 85 °C |
|---|---|---|---|
| Model −3 dB bandwidth (core) | 27.54 GHz (27.42) | 21.46 GHz (21.50) | 34.40 GHz (34.33) |
| Bandwidth error | 0.43 % | 0.16 % | 0.21 % |
| Input-referred noise, code 32 | 2.43 µA | 2.19 µA | 2.84 µA |
| PRBS-31 eye at 1e-12, 200 µA pp, with noise | 0.94 UI | 0.94 UI | 0.94 UI |
| Eye height at 1e-12 | 72.4 mV | 77.3 mV | 61.6 mV |
| Untrimmed offset, 8 draws, mean and sigma | 8.8 and 27.2 mV | −0.6 and 21.7 mV | 15.7 and 33.5 mV |
| Comparator offset sigma, 8 draws | 2.60 mV | 2.31 mV | 2.98 mV |
| Offset yield within 12 mV, 1,000 draws | 99.0 % | 99.6 % | 99.8 % |
| Residual, 99.9th percentile | 17.4 mV | 13.6 mV | 14.2 mV |

The offset and the six DAC steps are drawn together, with the correlation of the eight block draws. The misses
come from the gap at the carry from code 31 to 32, which bit 5's sink and its reference do not share with the
lower bits. With no spread of the DAC's units at all the same model still leaves a 99.9th percentile of 9.7 mV at
tt (a hand run of the yield on the tt block draws of this DAC), from the comparator's offset and the half step. The yield is listed in `signoff/pending`, and its
three attempts are in doc/failures.rst.

### The drawn stages

Each drawn stage has a configuration of its own with zero DRC errors, an LVS match and one row on the extracted
stage alone. All three end SIGNOFF PASS in the same CI run.

| Stage | Configuration | Rows on the extracted stage, worst | Area | Layout fault |
|---|---|---|---|---|
| tia_input | `signoff/tia_input.toml` | Zt from in to col 47.14 dBΩ (≥ 47.04), Re{Zin} 6.10 Ω (≥ 2), bandwidth 17.93 GHz at ss, 85 °C, code 0 (stretch, 25 GHz, missed) | 13931 µm² | none |
| tia_gain | `signoff/tia_gain.toml` | gain 1.50 (≥ 1.35), bandwidth 58.2 GHz (≥ 35) | 4410 µm² | pair_inputs_crossed, caught by LVS |
| tia_output | `signoff/tia_output.toml` | gain 1.00 (≥ 0.85), bandwidth 41.62 GHz at ss, 85 °C (stretch, 50 GHz, missed) | 6406 µm² | follower_emitter_open, caught by LVS |

The transimpedance at the three corners and the noiseless eye at tt come from the CI run on ba1b407, drawn by
`make plots` (doc/plots.py). The transimpedance row reads the lowest value from 1 kHz to 1 GHz, which takes
in the dip of about 0.7 dB near 500 MHz.

![transimpedance over frequency](doc/ac_response.png)
![eye at tt](doc/eye_tt.png)

The eye has no noise, because ngspice's devices are silent in a transient.

The wake from power-down to data at tt comes from the same CI run. The system bench records the output and ready,
and en rises at 4 ns. The datasheet has the input noise density, Re{Zin}, the model's eye and its offsets before
and after trim, drawn from the same run by the same script.

![wake at tt](doc/wake_tt.png)

### Recorded sweeps outside CI

`make crossings` runs each block's shortest bench at four crossings of process, passives and supply (ss with wcs
passives at 2.625 V, ff with bcs at 2.375 V, ss with bcs at 2.375 V and ff with wcs at 2.625 V). Its run, made before the DAC's
sink reference was doubled and not repeated since, is in doc/crossings.rst. Every row of the lane's benches is met there except vce at ff with wcs
passives, 0 °C (1.511 V against 1.5 V, the gain pair at code 63 with +200 µA at in), and the comparator bench
found no operating point for 2 of its 20 mismatch draws at ss with wcs passives, 2.625 V. Both are listed in `signoff/pending`.
`make wake-request` compares the code found at wake with the code found by `cal_req` over 15 mismatch draws at tt
and ss (doc/wake_request.rst), and every draw found the same code.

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
| `make test` | installs the Python packages, builds the logic for d_cosim, runs the logic bench on the RTL, its gate branch and the routed netlist, and the tests |
| `make signoff` | the same set-up and the layout, then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws tia_input, tia_gain and tia_output into `build/gds/` |
| `make plots` | redraws the curves above from the last sign-off run, or from the spec folder given by `--runs` |
| `make flow` | runs the calibration logic through the kit's stock OpenROAD flow into `build/flow/`, prints its violations, slack and slew, capacitance and fanout violations, and fails when the routed netlist no longer matches `flow/offset_cal_routed.v` and `cells/offset_cal_logic.spice` |
| `make crossings` | each block's shortest bench at the supply, temperature and passive crossings, outside CI |
| `make overload` | the system bench at 0.2 to 6 mA pp of photocurrent at tt, at ss, 0 °C and at ff, 85 °C, outside CI (doc/overload.rst) |
| `make wake-request` | the offset bench with five draws at tt and at ss, wake code against the code found by `cal_req`, outside CI |
| `bash .ci/run` | what CI runs: Debian packages, `make test`, `make layout`, every sign-off configuration, and the pending list |

The run of `.ci/run` that gave the figures above took 2349 s (39 min 9 s of wall time) on this 8-core machine,
of which the spec check of `signoff/tia.toml` took 1761 s and its three planted faults 529 s. That is longer than
the 30 minutes aimed at. The offset bench's runs (40 draws and four strobe checks of 790 ns each) span most of
the spec check (1996 s in an earlier run); how the time splits between benches in this run was not measured.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, `tia_core.spice`, which connects them, and `offset_cal_logic.spice`, the routed logic on the kit's cells (made by `flow/netlist_spice.py`) |
| `rtl/` | `offset_cal.sv`, the calibration logic, and its d_cosim wrapper |
| `layout/` | the drawing script of the three stages, the route widths for their currents, the picture |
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

`signoff/pending` holds what is not met. Every row, cell and fault of the specification is built. Not met are
the model's offset yield (99.0 % within 12 mV at tt in the CI run of ba1b407, from the gap at the DAC's carry from 31 to 32), the DAC's settling at the strobe (rows dac_strobe_error and strobe_error), the bias filters with their fast-charge
path, vcas tracking the input's level, a DAC unit that tracks the rppd spread, the design targets for noise (3.0
µA), bandwidth (18 GHz) and Zt (49 dBΩ), the vce design target (1.4 V), the comparator's design target (2 mV
sigma), the plan's offset targets (9 mV residual, 4 mV half step), the gain pair's VCE and the comparator's operating point at two crossings, and the block budgets of the
DAC and of the input and output stages' own bandwidth.
