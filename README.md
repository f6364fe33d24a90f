# ductlight-tia

ductlight-tia is the transimpedance amplifier of one 25 Gb/s NRZ burst-mode optical receiver lane on IHP SG13G2.
It takes the current of a 100 fF photodiode at `in` and drives a differential voltage into the limiting amplifier's
100 fF per side. Between bursts the lane powers down. At every wake it powers up within the first 8 ns, lets its
bias settle, and runs a 6-step search that trims its output offset with a 6-bit current DAC at the input, so the
output is calibrated and settled about 102 ns after `en` rises. The analog circuit runs from avdd (2.5 V ± 5 %)
and the calibration logic from dvdd (1.2 V ± 5 %), over 0 to 85 °C.

The input stage is a cascoded shunt-feedback common-emitter npn13G2 amplifier with an emitter follower and a
level shift in its loop. Two coupled coils on the cascode, Lp between Q1 and Q2 and Ls between Q2 and the
collector node col, add transformer-coupled positive feedback (A Broadband Transimpedance Amplifier for Optical
Receivers, section 2.3). A scaled replica of the input stage gives the DC level of col, filtered to `ref`, and a
degenerated differential pair and two emitter followers give the differential output.

```
                     avdd_sw (headers, open in power-down)
                          | RC  bleed       | Rc3                | RL   RL
 photodiode --> in --+-- Q1 -Lp- Q2 -Ls-- col -- Q3 -- F         |    |
   100 fF, 15 Ohm    |   ^                 |          |     col -+ pair +- ref ---- replica, 72 MHz filter
                     |   +-- Rf <-- G <-- Rls <-------+          |    |
                     |        level-shift sink at G,  sink at F  op   on
      offset_dac ----+                                            |    |
   (D - 32) x 20 uA, -10 uA half step while searching       output followers --> outp, outn (100 fF each)
            ^                                                              |
            +----- code[5:0] <-- offset_cal (6-step search, 250 MHz) <-- comparator (StrongARM, 1 kOhm inputs)
   iref --> bias --> vbn, vbls, vcas, idac          en, clk, cal_req --> offset_cal --> ready
```

## Results

Every figure below comes from the sign-off run `signoff run signoff/tia.toml` of this revision on 2026-12-21,
whose table the tool writes to `build/signoff/tia/spec/table.md`. All of them are simulated on schematics with
junction areas and estimated wire loads; no block is drawn or extracted yet. Worst is the worst value over the
corners, temperatures, DAC codes and mismatch draws that the row runs.

| Quantity | Specification | Worst | Where |
|---|---|---|---|
| Transimpedance, differential, 100 MHz | ≥ 48 dBΩ | 50.74 dBΩ | ff, 85 °C |
| Transimpedance at DAC codes 0 and 63 | ≥ 48 dBΩ | 49.68 dBΩ | ff, 85 °C, code 0 |
| −3 dB bandwidth | ≥ 15 GHz | 22.85 GHz | ss, 85 °C |
| −3 dB bandwidth at DAC codes 0 and 63 | ≥ 15 GHz | 20.16 GHz | ss, 85 °C, code 0 |
| −3 dB bandwidth, typical (stretch) | ≥ 20 GHz | 30.16 GHz | tt |
| Input-referred noise, 1 MHz to 15 GHz, codes 0 and 63 | ≤ 3.5 µA | 3.20 µA | ff, 85 °C, code 63 |
| Input stage peaking | ≤ 1.5 dB | 0.55 dB | ss, 85 °C |
| Input stage peaking at DAC codes 0 and 63 | ≤ 1.5 dB | 0.86 dB | ss, 85 °C, code 63 |
| Replica peaking | ≤ 1.5 dB | 0.51 dB | ff, 0 °C |
| Largest VCE of an active npn13G2, avdd 2.625 V | ≤ 1.5 V | 1.476 V | ff, 0 °C |
| Input follower current over the DC range at `in` | ≥ 1 mA | 2.11 mA | ss, 0 °C |
| Enable to calibrated, settled output | ≤ 150 ns | 102.4 ns | ss |
| Bit errors, PRBS-7 at 25 Gb/s, 200 µA pp | 0 | 0 | every corner |
| Horizontal eye opening, noiseless (stretch) | ≥ 0.65 UI | 0.985 UI | tt |
| Residual output offset after the search, 20 draws | ≤ 12 mV | 6.96 mV | ss |
| Output offset before the search, 20 draws | reported | −51.8 to 51.7 mV | ss |
| Comparator offset, sigma of 20 draws | ≤ 3 mV | 2.57 mV | tt |
| Comparator clock to logic at 1 mV | ≤ 3 ns | 2.88 ns | ss, 85 °C |
| Active power | ≤ 100 mW | 53.3 mW | tt |
| Power-down current, both rails and `iref` | ≤ 20 µA | 8.13 µA | ff, 85 °C |
| Calibration logic bench, failures and unknown outputs | 0 | 0 | Icarus |

The transimpedance and bandwidth curves at the three corners and the noiseless eye at tt come from the same run,
drawn by `make plots` (doc/plots.py):

![transimpedance over frequency](doc/ac_response.png)
![eye at tt](doc/eye_tt.png)

The eye has no noise, because ngspice's devices are silent in a transient. The comparator's delay is taken 1 mV
beyond each draw's own trip point, so that a draw whose offset exceeds 1 mV still decides; at the corners without
mismatch the trip point is −0.075 mV.

### Coupled coils

The coupling of Lp and Ls is what keeps the input stage stable over the corners. Hand runs of `benches/ac.sp` at
each corner's own temperature, with k = 0.8 (the design) and with k = 0 in `cells/coupled_coils.spice`, before the
estimated wire loads were added:

| Corner | k | Transimpedance | Bandwidth | Input peaking |
|---|---|---|---|---|
| tt | 0.8 | 51.73 dBΩ | 32.4 GHz | 0.17 dB |
| tt | 0 | 51.73 dBΩ | 46.6 GHz | 1.05 dB |
| ss | 0.8 | 52.29 dBΩ | 26.4 GHz | 0.18 dB |
| ss | 0 | 52.29 dBΩ | 33.4 GHz | 0.64 dB |
| ff | 0.8 | 50.74 dBΩ | 37.6 GHz | 0.16 dB |
| ff | 0 | 50.74 dBΩ | 58.7 GHz | 1.88 dB |

Without coupling the stage has more bandwidth but peaks by 1.88 dB at ff, above the 1.5 dB that shows its
stability. Reversed coupling peaks by 3.1 to 12.4 dB over the corners and temperatures in the sign-off run of the
planted fault `tests/faults/reversed_coupling.patch`.

## Using it

The project needs ngspice 45 with Verilator (`ngspice vlnggen`), Icarus Verilog, the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`, Python 3 with numpy, matplotlib and pytest, and `signoff`, the sign-off command. The last
line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off. Today's verdict is SIGNOFF OPEN:
every miss is on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, builds the logic for d_cosim, runs the logic bench and the measurement tests |
| `make signoff` | the same set-up, then `signoff run` on every configuration in `signoff/` |
| `make plots` | redraws the curves above from the last sign-off run |
| `bash .ci/run` | what CI runs: Debian packages, `make test`, every sign-off configuration, and the pending list |

A whole run of `.ci/run` in a fresh clone with an empty HOME took 491 s (8 min 11 s of wall time, 49.5 CPU
minutes) on an 8-core machine on 2026-12-21, of which `signoff run` took 453 s for its spec check.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and `tia_core.spice`, which connects them |
| `rtl/` | `offset_cal.sv`, the calibration logic, and its d_cosim wrapper |
| `benches/` | ngspice decks: ac, noise, headroom, system, offset, powerdown, comparator |
| `benches/include/` | the lane with its logic and kit cells, the reference source, static logic levels, the PRBS-7 photocurrent (made by `benches/make_prbs.py`) |
| `measure/` | the eye, bit-error and wake measurement, and the VCE measurement over every npn13G2 |
| `signoff/` | `tia.toml`, the locked limits `tia.limits.toml`, and `pending` |
| `tests/` | measurement tests, their cases, the logic bench and the planted fault |
| `doc/` | the design review, the design failures, the plots |

## Open items

`signoff/pending` holds what is not met or not built: the behavioural model and its bandwidth comparison, the
logic's OpenROAD flow (violations and slack), the drawn and extracted signal stages with their layout fault, the
logic fault and the model fault, the logic's own leakage on transistors in the powerdown bench, and the recorded
system run that compares the code found at wake with the code found by `cal_req`.
