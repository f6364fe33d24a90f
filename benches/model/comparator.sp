model: comparator trip point, one mismatch draw
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* a shorter staircase than the comparator bench's, 1 mV per cycle over +-12 mV,
* so that eight draws fit in the model's run at every corner
.param vcm=1.25 tper=8n vlow=-12m vstep=1m nstep=24

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* the logic's cmp_clk through a kit buffer and a level shifter
vclk clksrc 0 pulse(0 {dvdd} {tper/2} 50p 50p {tper/2 - 50p} {tper})
rclk clksrc clkin 50
xbclk clkd clkin dvdd 0 sg13g2_buf_1
xlclk clkd clk_hv clk_hvb avdd dvdd 0 level_up

* staircase 3 ns before each clock edge, held at the step where q first rises
bstair stair 0 v={vlow + vstep*min(nstep, max(0, floor((time - 6n)/tper)
+ + 0.5*(1 + tanh(20*((time - 6n)/tper - floor((time - 6n)/tper) - 0.5)))))}
bctl ctl 0 v={v(qx) < dvdd/2 ? 1 : 0}
shold stair hold ctl 0 swhold
.model swhold sw vt=0.5 vh=0.2 ron=100 roff=1e15
chold hold 0 1p

* tia outputs, 50 Ohm into the limiting amplifier's 100 fF
bsp sp 0 v={vcm + v(stair)/2}
bsn sn 0 v={vcm - v(stair)/2}
rsp sp inp 50
rsn sn inn 50
cinp inp 0 100f
cinn inn 0 100f

xcmp inp inn clk_hv q avdd dvdd 0 comparator
xbq qx q dvdd 0 sg13g2_buf_8

.option method=gear reltol=1e-4
.tran 20p 210n

* the held step is the first at which q rises, so the trip lies half a step below it
.meas tran vtrip find v(hold) at=210n
.meas tran comparator_offset_mv param='(vtrip - vstep/2)*1000'
.end
