ductlight-tia offset: output offset before and after one search through cal_req
.include $ROOT/cells/tia_core.spice
.include $ROOT/benches/include/iref_source.spice
.include $ROOT/benches/include/lane.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam dvdd_half={dvdd/2}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vavdd_ref avdd_ref 0 {vdd}

* the wake search ends at 105 ns and cal_req repeats it from a settled bias. the
* clock stops after 48 cycles, because a source left running with nothing to drive
* still sets breakpoints, and one of them once stopped a run with 'timestep too small'.
vclk clk_pad_src 0 pulse(0 {dvdd} 1n 50p 50p 1.95n 4n 48)
ven en_src 0 pulse(0 {dvdd} 4n 50p 50p 1 2)
vrst rst_src 0 dc {dvdd}
vreq req_src 0 pwl(0 0 112n 0 112.05n {dvdd} 120n {dvdd} 120.05n 0)
rclk clk_pad_src clk_pad 50
ren en_src en_pad 50
rrst rst_src rst_pad 50
rreq req_src req_pad 50

* dark photodiode
cpd pd 0 100f
rpd pd in 15

xiref iref_src avdd_ref 0 iref_source
viref iref_src iref dc 0

xlane in outp outn iref clk_pad en_pad rst_pad req_pad ready code0 code1 code2 code3 code4 code5 avdd dvdd 0 lane
cla_p outp 0 100f
cla_n outn 0 100f
xload_ready ready_in ready dvdd 0 sg13g2_buf_1

.control
save v(outp) v(outn) v(ready) v(dvdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
* 50 ps steps stopped one ss, 85 C draw with 'timestep too small' at the bias
* reference's qr as it starts, 12.6 ns into the wake
tran 1p 191n 0 20p
let outd_mv = (v(outp) - v(outn))*1e3
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5))/v(dvdd)

* code 32 with the half-step cell off, after the bias has settled and before the first trial at 57 ns
meas tran untrimmed_mv avg outd_mv from=50n to=55n
meas tran ready_before find v(ready) at=111n
meas tran wake_code find code at=111n

* the search must be seen: ready high before cal_req, then low, then high again
let request_low = -1
let request_high = -1
meas tran request_low when v(ready)=$&dvdd_half fall=1 td=112e-9
meas tran request_high when v(ready)=$&dvdd_half rise=1 td=112e-9
if ready_before < dvdd_half
  echo "error: ready is low when cal_req comes"
  quit 1
end
if request_low < 112e-9
  echo "error: ready did not fall after cal_req"
  quit 1
end
if request_high < request_low
  echo "error: ready did not rise again after cal_req"
  quit 1
end
let settle_start = request_high + 10e-9
let settle_end = request_high + 20e-9
meas tran search_code find code at=$&settle_start
meas tran residual_signed_mv avg outd_mv from=$&settle_start to=$&settle_end
let residual_mv = abs(residual_signed_mv)
print residual_mv

.endc
.end
