ductlight-tia overload: wake, trim and PRBS-7 at 25 Gb/s with the photocurrent scaled
.include $ROOT/cells/tia_core.spice
.include $ROOT/benches/include/iref_source.spice
.include $ROOT/benches/include/lane.spice
.include $ROOT/benches/include/prbs7.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param offset_ua=0 scale=1

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vavdd_ref avdd_ref 0 {vdd}

* lane clock and enable through 50 ohm
vclk clk_src 0 pulse(0 {dvdd} 1n 50p 50p 1.95n 4n)
ven en_src 0 pulse(0 {dvdd} 4n 50p 50p 1 2)
vrst rst_src 0 dc {dvdd}
vreq req_src 0 dc 0
rclk clk_src clk_pad 50
ren en_src en_pad 50
rrst rst_src rst_pad 50
rreq req_src req_pad 50

* photodiode: PRBS-7 from 130 ns, scaled from 200 uA pp by a current mirror of gain scale
xbits bits 0 prbs7_photocurrent
vbits bits 0 dc 0
fbits 0 pd vbits {scale}
ioff 0 pd dc {offset_ua*1e-6}
cpd pd 0 100f
rpd pd in 15

xiref iref_src avdd_ref 0 iref_source
viref iref_src iref dc 0

xlane in outp outn iref clk_pad en_pad rst_pad req_pad ready code0 code1 code2 code3 code4 code5 avdd dvdd 0 lane
cla_p outp 0 100f
cla_n outn 0 100f
xload_ready ready_in ready dvdd 0 sg13g2_buf_1

.control
save v(outp) v(outn) v(ready) v(avdd) v(dvdd) i(vavdd) i(vdvdd) i(viref)
tran 1p 141n 0 10p
let supply_w = -i(vavdd)*v(avdd) - i(vdvdd)*v(dvdd) + i(viref)*v(avdd)
meas tran supply_avg_w avg supply_w from=131n to=140n
let power_mw = supply_avg_w*1e3
print power_mw
let outd = v(outp) - v(outn)
wrdata system.txt outd v(ready)
.endc
.end
