comparator trip point, clock-to-logic delay and decision loop
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/level_up.spice
.include $ROOT/cells/comparator.spice

* vcm is the lowest common mode of outp and outn in the lane (ss, 0 C), where
* the input pair has the least overdrive
* the staircase spans 4.6 sigma of the offset on each side, in steps of 0.2 mV
.param vcm=1.25 tper=8n vlow=-12m vstep=0.2m nstep=120
.param tpreset={10n + (nstep + 1)*tper} tover={tpreset + 2*tper} tunder={tover + 2*tper} tstop={tunder + 2*tper}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* the logic's cmp_clk through a kit buffer and a level shifter
vclk clksrc 0 pulse(0 {dvdd} {tper/2} 50p 50p {tper/2 - 50p} {tper})
rclk clksrc clkin 50
xbclk clkd clkin dvdd 0 sg13g2_buf_1
xlclk clkd clk_hv clk_hvb avdd dvdd 0 level_up

* differential input: a staircase from vlow, one vstep per cycle placed 3 ns
* before the clock edge, then two cycles at vlow to clear q, two cycles at 1 mV
* above the trip point held in hold and two cycles at 1 mV below it. the delays
* are taken 1 mV beyond the trip point, because a draw whose own offset exceeds
* 1 mV never decides at exactly 1 mV.
bstair stair 0 v={vlow + vstep*min(nstep, max(0, floor((time - 6n)/tper)
+ + 0.5*(1 + tanh(20*((time - 6n)/tper - floor((time - 6n)/tper) - 0.5)))))}
bdiff vd 0 v={v(stair)*0.5*(1 - tanh((time - tpreset)/50p))
+ + vlow*0.25*(1 + tanh((time - tpreset)/50p))*(1 - tanh((time - tover)/50p))
+ + (v(hold) - vstep/2 + 1m)*0.25*(1 + tanh((time - tover)/50p))*(1 - tanh((time - tunder)/50p))
+ + (v(hold) - vstep/2 - 1m)*0.5*(1 + tanh((time - tunder)/50p))}

* trip point, the step at which q first rises
bctl ctl 0 v={(v(qx) < dvdd/2 && time < tpreset) ? 1 : 0}
shold stair hold ctl 0 swhold
.model swhold sw vt=0.5 vh=0.2 ron=100 roff=1e15
chold hold 0 1p

* tia outputs, 50 Ohm into the limiting amplifier's 100 fF
bsp sp 0 v={vcm + v(vd)/2}
bsn sn 0 v={vcm - v(vd)/2}
rsp sp inp 50
rsn sn inn 50
cinp inp 0 100f
cinn inn 0 100f

xcmp inp inn clk_hv q avdd dvdd 0 comparator

* the flow's input buffer on cmp, then one sg13g2_a21oi_1 per code bit with cmp on
* A2, as the logic instantiates them, into the flow's sg13g2_dfrbpq_1. xg5 is the
* sensitised path into a flop's D.
xbq qx q dvdd 0 sg13g2_buf_8
xg0 g0 0 qx 0 dvdd 0 sg13g2_a21oi_1
xg1 g1 0 qx 0 dvdd 0 sg13g2_a21oi_1
xg2 g2 0 qx 0 dvdd 0 sg13g2_a21oi_1
xg3 g3 0 qx 0 dvdd 0 sg13g2_a21oi_1
xg4 g4 0 qx 0 dvdd 0 sg13g2_a21oi_1
xg5 g5 dvdd qx 0 dvdd 0 sg13g2_a21oi_1
xcode code 0 g5 dvdd dvdd 0 sg13g2_dfrbpq_1

.option method=gear reltol=1e-4
.tran 20p {tstop}

.meas tran vtrip find v(hold) at={tpreset}
.meas tran offset_mv param='(vtrip - vstep/2)*1000'
.meas tran tdelay trig v(clk_hv) val={vdd/2} rise=1 td={tover} targ v(qx) val={dvdd/2} rise=1 td={tover}
.meas tran delay_ns param='tdelay*1e9'

* loop from cmp_clk at the buffer's input to the flop's D, for q rising and falling
.meas tran tpath_up trig v(clkin) val={dvdd/2} rise=1 td={tover} targ v(g5) val={dvdd/2} fall=1 td={tover}
.meas tran tpath_down trig v(clkin) val={dvdd/2} rise=1 td={tunder} targ v(g5) val={dvdd/2} rise=1 td={tunder}
.meas tran path_ns param='max(tpath_up, tpath_down)*1e9'

.end
