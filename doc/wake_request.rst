Wake code against the code found by cal_req
===========================================

The offset bench trims each mismatch draw twice: once in the wake search, which starts on the cycle 12 edge while
the bias and ref are still fresh from power-down, and again through cal_req from a settled bias. A ref or bias
line still settling at the first trials would show as a wake code that differs from the code found by cal_req.
`make wake-request` runs the offset bench with five draws at tt (27 °C) and five draws at ss at 0 and at 85 °C,
with the drawn stages extracted, and measure/wake_request.py lists both codes for each draw. It fails when a draw
gives no codes.

The run was made on 2026-12-22 on the revision that the README's results then came from, in 13 min 36 s of wall
time. It was not repeated after the DAC's sink reference was doubled in revision ba1b407. Its output is in build/wake_request/codes.txt.

.. list-table::
   :header-rows: 1

   * - Draw
     - Untrimmed (mV)
     - Wake code
     - cal_req code
     - Residual (mV)
   * - tt, 1
     - −5.43
     - 33
     - 33
     - 2.53
   * - tt, 2
     - −2.02
     - 32
     - 32
     - −2.59
   * - tt, 3
     - −9.82
     - 33
     - 33
     - −1.93
   * - tt, 4
     - 15.21
     - 29
     - 29
     - −5.81
   * - tt, 5
     - −31.78
     - 35
     - 35
     - −5.60
   * - ss, 0 °C, 1
     - −18.80
     - 35
     - 35
     - 4.77
   * - ss, 0 °C, 2
     - −7.04
     - 33
     - 33
     - 1.12
   * - ss, 0 °C, 3
     - −13.01
     - 34
     - 34
     - 3.31
   * - ss, 0 °C, 4
     - −0.59
     - 32
     - 32
     - −0.14
   * - ss, 0 °C, 5
     - −39.72
     - 36
     - 36
     - −6.33
   * - ss, 85 °C, 1
     - −20.67
     - 35
     - 35
     - 3.26
   * - ss, 85 °C, 2
     - −8.23
     - 33
     - 33
     - 0.34
   * - ss, 85 °C, 3
     - −18.75
     - 34
     - 34
     - −2.21
   * - ss, 85 °C, 4
     - 2.62
     - 29
     - 29
     - −7.19
   * - ss, 85 °C, 5
     - −46.07
     - 37
     - 37
     - −4.02

Every one of the 15 draws ends its wake search on the code that cal_req finds. Both searches run at the same
speed, so this run does not show the error at the strobes itself. The strobe row measures that against a settled
search, and it is open in signoff/pending (5.75 mV at tt and 4.23 mV at ss, 0 °C in these runs).
