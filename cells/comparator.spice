.subckt comparator inp inn clk_hv q avdd dvdd vss

* series input resistors
xrp inp gp vss rppd w=4e-6 l=14.4e-6 $ 1 kOhm keeps the pair's 0.5 pF off the tia outputs, 58 um2 against its mismatch
xrn inn gn vss rppd w=4e-6 l=14.4e-6 $ the kickback flows through both, so their mismatch reads as offset

* strongarm
* clk_hv drives the tail and the resets straight from level_up, with no buffer,
* to keep two inverter delays out of the decision loop.
xmt tail clk_hv vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=14.1u pd=10.8u $ a larger tail is faster but lets more of xm3's vt error through
xm1 x1 gp tail vss sg13_hv_nmos w=48u l=2u ng=8 as=10.9p ad=9.1p ps=63u pd=51u $ 96 um2 and long l against vt and dl mismatch
xm2 x2 gn tail vss sg13_hv_nmos w=48u l=2u ng=8 as=10.9p ad=9.1p ps=63u pd=51u $ 96 um2 and long l against vt and dl mismatch
xm3 o1 o2 x1 vss sg13_hv_nmos w=6u l=1u ng=2 as=2.0p ad=1.1p ps=9.4u pd=6.4u $ a quarter of its vt error reaches the input
xm4 o2 o1 x2 vss sg13_hv_nmos w=6u l=1u ng=2 as=2.0p ad=1.1p ps=9.4u pd=6.4u $ matches xm3
xm5 o1 o2 avdd avdd sg13_hv_pmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 3 % of its vt error reaches the input
xm6 o2 o1 avdd avdd sg13_hv_pmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset to avdd while clk_hv is low
xmr1 o1 clk_hv avdd avdd sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ reset pull-ups, small to limit kickback
xmr2 o2 clk_hv avdd avdd sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmr3 x1 clk_hv avdd avdd sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmr4 x2 clk_hv avdd avdd sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* both outputs drop together before the latch regenerates. these inverters
* switch at 1.07 to 1.19 V over the corners, at least 80 mV below the lowest
* point of the common drop at 1 mV of input, so the drop never sets the latch.
xns s o1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ set and reset inverters
xps s o1 avdd avdd sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ strong pull-up, the set edge is on the critical path
xnr r o2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpr r o2 avdd avdd sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* nor latch, s sets
xnl1a qb s vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ qb drives the down shift
xnl1b qb qh vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpl1a pl1 s avdd avdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpl1b qb qh pl1 avdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnl2a qh r vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as strong as xnl1a, the reset edge takes one stage more
xnl2b qh qb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnl2c qh idle vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpl2a pl2 r avdd avdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpl2c pl3 idle pl2 avdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpl2b qh qb pl3 avdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* a latch that was never clocked sits at its metastable point in a dc solution
* and draws 150 uA. idle rises after about 100 ns of clock low and clears the
* latch to q = 0, so the power-down state is unique.
xpidle idle clk_hv avdd avdd sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ about 1 uA, 0.05 V per 4 ns low phase
xnidle idle clk_hv vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cleared within the first 0.2 ns of clock high
xcidle idle vss cap_cmim w=8u l=8u $ 95 fF

* down shift: an hv inverter on dvdd takes the full avdd swing at its gates,
* and its pmos stays off while qb is at avdd.
xnq q qb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives one kit cell input
xpq q qb dvdd dvdd sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ only 1.14 V of gate drive at ss

* tail bleed. with the clock low the tail node has no path of its own and floats
* at dc, where some mismatch draws found no operating point at ss.
xmb tail avdd vss vss sg13_hv_nmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ 2 to 5 uA, a long device so the bleed stays small
.ends comparator
