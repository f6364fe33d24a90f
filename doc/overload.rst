Input overload
==============

``make overload`` runs the system bench with its PRBS-7 photocurrent scaled from 200 µA pp (overload/run.sh,
benches/overload.sp), at tt, 2.5 V, 27 °C. Each run wakes the lane, trims it in the dark and then measures the
horizontal eye and the bit errors of 238 bits at 25 Gb/s, sliced halfway between the settled zero and one levels.
The table is the run of 2026-12-22 on revision 5dc3a44.

==============  =================  ==========
Photocurrent    Horizontal eye     Bit errors
==============  =================  ==========
200 µA pp       0.98 UI            0
1000 µA pp      0.955 UI           0
2000 µA pp      0.825 UI           0
3000 µA pp      0.45 UI            0
4000 µA pp      0.185 UI           0
6000 µA pp      0 UI               47
==============  =================  ==========

The eye falls below 0.65 UI between 2 and 3 mA pp, at about 2.5 mA pp by linear interpolation. The eye closes at
6 mA pp. Which stage limits first was not examined.
The sweep ran at tt only. The eyes are noiseless, because ngspice's devices are silent in a transient.
