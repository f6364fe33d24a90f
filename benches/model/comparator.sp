model: comparator trip point, one mismatch draw
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* a successive approximation of the trip point over seven decisions, 6.4 mV down to 0.1 mV, from the
* second clock edge; the input moves 2 ns before each edge and the decision is read after the clock falls
.param vcm=$VCM tper=8n tfirst=12n vfirst=6.4m decisions=7

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* the logic's cmp_clk through a kit buffer and a level shifter
vclk clksrc 0 pulse(0 {dvdd} {tper/2} 50p 50p {tper/2 - 50p} {tper})
rclk clksrc clkin 50
xbclk clkd clkin dvdd 0 sg13g2_buf_1
xlclk clkd clk_hv clk_hvb avdd dvdd 0 level_up

* the next input, the present one less the step if q is high, else plus it, is sampled into next
* 4.5 ns after each edge and copied into acc through a buffer 1 ns later
bdelta delta 0 v={vfirst*pow(2, -max(0, floor((time - tfirst)/tper)))}
btarget target 0 v={v(acc) + (v(qx) > dvdd/2 ? -v(delta) : v(delta))}
bsample sample 0 v={(time > tfirst && time < tfirst + decisions*tper && time - tfirst - tper*floor((time - tfirst)/tper) > 4.5n && time - tfirst - tper*floor((time - tfirst)/tper) < 5n) ? 1 : 0}
bcopy copy 0 v={(time > tfirst && time < tfirst + decisions*tper && time - tfirst - tper*floor((time - tfirst)/tper) > 5.5n && time - tfirst - tper*floor((time - tfirst)/tper) < 6n) ? 1 : 0}
stake target next sample 0 swsar
bbuffer buffer 0 v={v(next)}
sput buffer acc copy 0 swsar
.model swsar sw vt=0.5 vh=0.1 ron=10 roff=1e15
cnext next 0 1p
cacc acc 0 1p
rnext next 0 1e12
racc acc 0 1e12

* tia outputs, 50 Ohm into the limiting amplifier's 100 fF
bsp sp 0 v={vcm + v(acc)/2}
bsn sn 0 v={vcm - v(acc)/2}
rsp sp inp 50
rsn sn inn 50
cinp inp 0 100f
cinn inn 0 100f

xcmp inp inn clk_hv q avdd dvdd 0 comparator
xbq qx q dvdd 0 sg13g2_buf_8

.option method=gear
.tran 20p {tfirst + decisions*tper + 2n}

.meas tran vtrip find v(acc) at={tfirst + decisions*tper + 1n}
.meas tran comparator_offset_mv param='vtrip*1000'
.end
