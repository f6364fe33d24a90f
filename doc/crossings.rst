Crossings
=========

Each block's shortest bench was run outside CI at four crossings of process, passives and supply by
`make crossings` (crossings/run.sh with crossings/tia_crossings.toml, which is kept outside signoff/ so that CI
does not run it). The lane's benches (ac, zin, noise and headroom) simulate the drawn input, gain and output
stages from their extraction, and the comparator bench its schematic. The run was made on 2026-12-22 on the
revision that the README's results then came from, and its logs are in build/crossings/. It was not repeated after the DAC's sink reference was doubled in revision ba1b407.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors and npn13G2
     - Resistors and capacitors
     - avdd
     - Temperature
   * - ss_high
     - ss
     - wcs
     - 2.625 V
     - 0 °C
   * - ff_low
     - ff
     - bcs
     - 2.375 V
     - 85 °C
   * - ss_bcs
     - ss
     - bcs
     - 2.375 V
     - 0 °C
   * - ff_wcs
     - ff
     - wcs
     - 2.625 V
     - 85 °C

A row that sets its own temperature, supply or DAC codes (for example 0 and 85 °C, or 2.375 and 2.625 V for the
junction rows) runs at those values within each crossing, so the table gives the worst over them.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_high
     - ff_low
     - ss_bcs
     - ff_wcs
   * - transimpedance (dBΩ)
     - ≥ 48
     - 52.65
     - 51.05
     - 49.76
     - 53.76
   * - transimpedance_end_codes (dBΩ)
     - ≥ 48
     - 51.61
     - 49.58
     - 48.57
     - 52.33
   * - bandwidth (GHz)
     - ≥ 15
     - 21.37
     - 31.67
     - 23.08
     - 27.50
   * - bandwidth_end_codes (GHz)
     - ≥ 15
     - 18.58
     - 25.31
     - 18.91
     - 23.71
   * - input_stability (dB)
     - ≤ 1.5
     - 0.64
     - 0.24
     - 0.29
     - 0.41
   * - input_stability_end_codes (dB)
     - ≤ 1.5
     - 0.96
     - 0.92
     - 0.74
     - 0.70
   * - replica_stability (dB)
     - ≤ 1.5
     - 0.68
     - 0.82
     - 0.88
     - 0.51
   * - coil_benefit (%)
     - ≥ 10
     - 11.66
     - 30.38
     - 19.76
     - 15.55
   * - noise (µA)
     - ≤ 3.5
     - 2.94
     - 3.00
     - 3.12
     - 2.85
   * - input_resistance (Ω)
     - ≥ 2
     - 7.41
     - 6.10
     - 8.08
     - 5.67
   * - vce (V), at 2.625 V
     - ≤ 1.5
     - 1.468
     - 1.473
     - 1.475
     - **1.511, missed**
   * - follower_current (mA)
     - ≥ 1
     - 3.25
     - 3.00
     - 2.83
     - 3.42
   * - q1_junction (V)
     - ≤ 0
     - −0.003
     - −0.145
     - −0.079
     - −0.068
   * - junction_forward (V)
     - ≤ 0.3
     - 0.295
     - 0.263
     - 0.242
     - 0.251
   * - comparator_delay (ns)
     - ≤ 3
     - 2.14
     - 1.94
     - 2.37
     - 1.78
   * - comparator_loop (ns)
     - ≤ 3.33
     - 2.78
     - 2.46
     - 3.14
     - 2.22
   * - comparator_offset (mV, sigma of 20 draws)
     - ≤ 3
     - 1.97
     - not run
     - not run
     - not run

The comparator bench ran its 20 mismatch draws at ss_high only. In the run above, draws 4 and 7 stopped before
the transient with no operating point. After the comparator's tail bleed was added and the bench took its inputs
from the lane's own common mode, the bench was run again by hand at ss_high with its 20 draws (signoff sim
crossings/tia_crossings.toml comparator --corner ss_high --samples 20, revision f2a6bb2): every draw ran, the
sigma was 1.97 mV, the delay 1.99 ns and the loop 2.51 ns. The table's delay and loop at ss_high are from the
run above. The three other crossings ran the comparator bench by hand with the command line of crossings/run.sh and
`--samples 0` (its delay and loop rows only), because its draws took about 20 minutes a crossing on two cores.
These hand runs and the rerun at ss_high are the only parts that `make crossings` did not make itself.

The one miss of a row is the gain pair's VCE at ff_wcs, 0 °C, 2.625 V, code 63 with +200 µA at in: 1.511 V against
1.5 V (extracted device x14 of tia_gain). It is listed in signoff/pending as crossing_vce_ff_wcs. Against the
design targets on schematics, the crossings also show the lowest Zt at code 0 at ss_bcs, 85 °C (48.57 dBΩ
against 49) and the noise at ss_bcs, 85 °C, code 63 (3.12 µA against 3.0), both with the drawn stages, and
these are listed with the targets in signoff/pending.
