Input overload
==============

``make overload`` runs the system bench with its PRBS-7 photocurrent scaled from 200 µA pp (overload/run.sh,
benches/overload.sp) at tt, 2.5 V, 27 °C, at ss, 2.375 V, 0 °C and at ff, 2.625 V, 85 °C. Each run wakes the lane,
trims it in the dark and then measures the horizontal eye and the bit errors of 238 bits at 25 Gb/s, sliced
halfway between the settled zero and one levels. The eyes are noiseless, because ngspice's devices are silent in a
transient. The table is the run of 2026-12-23 on revision 147c7ca (the circuit of the sub-binary DAC, before any
change to the gain pair). Its summary was read from the runs' logs with the pattern that overload/run.sh now uses,
since the first pattern matched no line and the script reported every run as giving no figures.

==============  ========================  ========================  ========================
Photocurrent    tt, 27 °C                 ss, 0 °C                  ff, 85 °C
==============  ========================  ========================  ========================
200 µA pp       0.98 UI                   0.99 UI                   0.975 UI
1000 µA pp      0.96 UI                   0.95 UI                   0.96 UI
2000 µA pp      0.825 UI                  0.70 UI                   0.855 UI
2400 µA pp      0.80 UI                   stopped                   0.83 UI
3000 µA pp      stopped                   0.255 UI                  0.70 UI
4000 µA pp      0.185 UI                  0 UI, 26 bit errors       0.395 UI
6000 µA pp      0 UI, 47 bit errors       0 UI, 80 bit errors       0 UI, 7 bit errors
==============  ========================  ========================  ========================

Every run without a figure above had no bit error. Two runs stopped with 'timestep too small' on the cascode Q2,
at tt with 3 mA pp and at ss with 2.4 mA pp, both about 3 ns into the data, where the cascode's base-collector
junction is forward biased on the ones (DR33). They are failures of the sweep and are kept in it.

By linear interpolation the eye falls below 0.65 UI at about 2.1 mA pp at ss, 0 °C and at about 3.2 mA pp at
ff, 85 °C. At tt it falls between 2.4 mA pp (0.80 UI) and 4 mA pp (0.185 UI), where the run between them stopped;
the sweep of revision 5dc3a44, with the binary DAC, read 0.45 UI at 3 mA pp and put the crossing near 2.5 mA pp.
The lane's range grows with the burst-mode gain control, which is not built yet.
