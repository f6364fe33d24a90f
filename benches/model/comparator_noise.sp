ductlight-tia model: comparator noise in its integration phase, an estimate from .noise
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vcm=$VCM tper=8n
.csparam supply={vdd}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* integration time: one clock edge through a kit buffer and a level shifter, inputs balanced
vclk clksrc 0 pulse(0 {dvdd} {tper/2} 50p 50p {tper/2 - 50p} {tper})
rclk clksrc clkin 50
xbclk clkd clkin dvdd 0 sg13g2_buf_1
xlclk clkd clk_hv clk_hvb avdd dvdd 0 level_up
vedge edge 0 dc {vcm}
redgep edge edgep 50
redgen edge edgen 50
cedgep edgep 0 100f
cedgen edgen 0 100f
xedge edgep edgen clk_hv qedge avdd dvdd 0 comparator
xbedge qedgex qedge dvdd 0 sg13g2_buf_8

* noise: a second comparator held in its integration phase, the tail on and o1 and o2 held at avdd where the
* reset leaves them, its differential current into them read through 1 kOhm
vhigh high 0 dc {vdd}
vdiff diff 0 dc 0 ac 1
vcm cm 0 dc {vcm}
esp sp cm diff 0 0.5
esn sn cm diff 0 -0.5
rsp sp inp 50
rsn sn inn 50
cinp inp 0 100f
cinn inn 0 100f
xheld inp inn high qheld avdd dvdd 0 comparator
xbheld qheldx qheld dvdd 0 sg13g2_buf_8
vo1 avdd xheld.o1 dc 0
vo2 avdd xheld.o2 dc 0
hsense1 sense1 0 vo1 1k
hsense2 sense2 0 vo2 1k

.option method=gear reltol=1e-4

.control
* integration ends where the o nodes have fallen 0.5 V, a little before the cross-coupled PMOS turn on
* (about 0.7 V), so that the estimate errs high
tran 2p 6n
let common = (v(xedge.o1) + v(xedge.o2))/2
let half_supply = supply/2
let fallen = supply - 0.5
meas tran clock_mid when v(clk_hv)=$&half_supply rise=1
meas tran integrated when common=$&fallen fall=1
let integration_ns = (integrated - clock_mid)*1e9
print integration_ns

op
ac dec 40 1e6 100e9
let response = v(sense1) - v(sense2)
wrdata comparator_response.txt response
noise v(sense1, sense2) vdiff dec 40 1e6 100e9
setplot noise1
wrdata comparator_noise.txt onoise_spectrum
.endc
.end
