comparator trip point, clock-to-logic delay and decision loop
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/tia_core.spice
.include $ROOT/benches/include/iref_source.spice
.include $ROOT/benches/include/static_logic.spice

* vcm is set from the lane's own operating point before the transient
.param vcm=0 lane=1 tper=8n vlow=-15m tfirst=12n vfirst=6.4m decisions=7
.param tsar={tfirst + decisions*tper} tpreset={tsar + 6n} tover={tpreset + tper} tunder={tover + tper} tstop={tunder + tper}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* the logic's cmp_clk through a kit buffer and a level shifter
vclk clksrc 0 pulse(0 {dvdd} {tper/2} 50p 50p {tper/2 - 50p} {tper})
rclk clksrc clkin 50
xbclk clkd clkin dvdd 0 sg13g2_buf_1
xlclk clkd clk_hv clk_hvb avdd dvdd 0 level_up

* trip point by successive approximation, seven decisions from 6.4 mV down to
* 0.1 mV. after each edge the next input, the present one less the step if q is
* high and plus it if low, is sampled into next and copied into acc, so the input
* moves 2 ns before the following edge.
bdelta delta 0 v={vfirst*pow(2, -max(0, floor((time - tfirst)/tper)))}
btarget target 0 v={v(acc) + (v(qx) > dvdd/2 ? -v(delta) : v(delta))}
bsample sample 0 v={(time > tfirst && time < tsar && time - tfirst - tper*floor((time - tfirst)/tper) > 4.5n && time - tfirst - tper*floor((time - tfirst)/tper) < 5n) ? 1 : 0}
bcopy copy 0 v={(time > tfirst && time < tsar && time - tfirst - tper*floor((time - tfirst)/tper) > 5.5n && time - tfirst - tper*floor((time - tfirst)/tper) < 6n) ? 1 : 0}
stake target next sample 0 swsar
bbuffer buffer 0 v={v(next)}
sput buffer acc copy 0 swsar
.model swsar sw vt=0.5 vh=0.1 ron=10 roff=1e15
cnext next 0 1p
cacc acc 0 1p
rnext next 0 1e12
racc acc 0 1e12

* then one cycle at vlow to clear q, one 1 mV above the trip point and one 1 mV
* below it. the delays are taken 1 mV beyond the trip point, because a
* draw whose own offset exceeds 1 mV never decides at exactly 1 mV.
bdiff vd 0 v={v(acc)*0.5*(1 - tanh((time - tpreset)/50p))
+ + vlow*0.25*(1 + tanh((time - tpreset)/50p))*(1 - tanh((time - tover)/50p))
+ + (v(acc) + 1m)*0.25*(1 + tanh((time - tover)/50p))*(1 - tanh((time - tunder)/50p))
+ + (v(acc) - 1m)*0.5*(1 + tanh((time - tunder)/50p))}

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

* the lane, dark at code 32, sets the common mode. it comes last so that the
* comparator's mismatch draw does not depend on it, and it is left out of the
* transient, which it would make five times longer.
.if (lane == 1)
cpd pd 0 100f
rpd pd in 15
xiref iref avdd 0 iref_source
xlogic pwr_en fc cmp_clk half code0 code1 code2 code3 code4 code5 dvdd 0 static_logic code=32
xlane in outp outn iref pwr_en fc cmp_clk half code0 code1 code2 code3 code4 code5 cmp avdd dvdd 0 tia_core
cla_p outp 0 100f
cla_n outn 0 100f
.endif

* rshunt lets the lane's operating point converge for every draw
.option method=gear rshunt=1e12
.csparam tstop={tstop} tread={tsar + 1n} tover={tover} tunder={tunder} avdd_half={vdd/2} dvdd_half={dvdd/2}

.control
op
let common_mode_v = (v(outp) + v(outn))/2
print common_mode_v
alterparam vcm = $&common_mode_v
alterparam lane = 0
reset
tran 20p $&tstop

meas tran vtrip find v(acc) at=$&tread
let offset_mv = vtrip*1000
print offset_mv
meas tran tdelay trig v(clk_hv) val=$&avdd_half rise=1 td=$&tover targ v(qx) val=$&dvdd_half rise=1 td=$&tover
let delay_ns = tdelay*1e9
print delay_ns

* loop from cmp_clk at the buffer's input to the flop's D, for q rising and falling
meas tran tpath_up trig v(clkin) val=$&dvdd_half rise=1 td=$&tover targ v(g5) val=$&dvdd_half fall=1 td=$&tover
meas tran tpath_down trig v(clkin) val=$&dvdd_half rise=1 td=$&tunder targ v(g5) val=$&dvdd_half rise=1 td=$&tunder
let path_ns = max(tpath_up, tpath_down)*1e9
print path_ns
.endc
.end
