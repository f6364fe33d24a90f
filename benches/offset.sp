ductlight-tia offset: output offset before and after one search through cal_req
.include $ROOT/cells/tia_core.spice
.include $ROOT/benches/include/iref_source.spice
.include $ROOT/benches/include/lane.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param strobe_check=0
.csparam strobe_check={strobe_check}
.csparam avdd_half={vdd/2}
.csparam dvdd_half={dvdd/2}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vavdd_ref avdd_ref 0 {vdd}

* the wake search ends near 108 ns, cal_req repeats it from a settled bias.
* from 213 ns the clock slows to 40 ns and a second cal_req runs the same search
* with every trial settled, which only strobe_check = 1 simulates. the fast
* clock stops after 53 cycles, because a source left running with nothing to
* drive still sets breakpoints, and one of them stopped a run with 'timestep
* too small' at 233 ns.
vclk_fast clk_src clk_mid pulse(0 {dvdd} 1n 50p 50p 1.95n 4n 53)
vclk_slow clk_mid 0 pulse(0 {dvdd} 213n 50p 50p 19.95n 40n)
ven en_src 0 pulse(0 {dvdd} 4n 50p 50p 1 2)
vrst rst_src 0 dc {dvdd}
vreq req_src 0 pwl(0 0 130n 0 130.05n {dvdd} 138n {dvdd} 138.05n 0 215n 0 215.05n {dvdd} 295n {dvdd} 295.05n 0)
rclk clk_src clk_pad 50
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
save v(outp) v(outn) v(ready) v(dvdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xlane.xdut.clk_hv)
if strobe_check > 0.5
  tran 1p 790n 0 20p
else
  tran 1p 212n 0 20p
end
let outd_mv = (v(outp) - v(outn))*1e3
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5))/v(dvdd)

* code 32 with the half-step cell off, after the bias has settled and before the first trial at 57 ns
meas tran untrimmed_mv avg outd_mv from=50n to=55n
meas tran ready_before find v(ready) at=129n
meas tran wake_code find code at=129n

* the search must be seen: ready high before cal_req, then low, then high again
let request_low = -1
let request_high = -1
meas tran request_low when v(ready)=$&dvdd_half fall=1 td=130e-9
meas tran request_high when v(ready)=$&dvdd_half rise=1 td=130e-9
if ready_before < dvdd_half
  echo "error: ready is low when cal_req comes"
  quit 1
end
if request_low < 130e-9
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

if strobe_check > 0.5
  let slow_low = -1
  meas tran slow_low when v(ready)=$&dvdd_half fall=1 td=214e-9
  if slow_low < 214e-9
    echo "error: the settled search did not start"
    quit 1
  end

  * output and code at each of the six strobes, in the fast search and in the settled one
  let fast = vector(6)
  let settled = vector(6)
  let fast_code = vector(6)
  let settled_code = vector(6)
  let k = 0
  while k < 6
    let strobe = k + 1
    let fast_time = -1
    let settled_time = -1
    meas tran fast_time when v(xlane.xdut.clk_hv)=$&avdd_half rise=$&strobe td=$&request_low
    meas tran settled_time when v(xlane.xdut.clk_hv)=$&avdd_half rise=$&strobe td=$&slow_low
    if fast_time < request_low
      echo "error: a strobe of the search after cal_req is missing"
      quit 1
    end
    if settled_time < slow_low
      echo "error: a strobe of the settled search is missing"
      quit 1
    end
    meas tran fast_out find outd_mv at=$&fast_time
    meas tran settled_out find outd_mv at=$&settled_time
    meas tran fast_trial_code find code at=$&fast_time
    meas tran settled_trial_code find code at=$&settled_time
    let fast[k] = fast_out
    let settled[k] = settled_out
    let fast_code[k] = fast_trial_code
    let settled_code[k] = settled_trial_code
    echo "trial $&strobe: code $&fast_trial_code at $&fast_out mV, settled code $&settled_trial_code at $&settled_out mV"
    let k = k + 1
  end

  * trials are compared while both searches hold the same code, so a decision
  * that flips still counts through its own strobe
  let strobe_error_mv = 0
  let strobe_trials = 0
  let k = 0
  while k < 6
    if abs(fast_code[k] - settled_code[k]) > 0.5
      break
    end
    let error_mv = abs(fast[k] - settled[k])
    if error_mv > strobe_error_mv
      let strobe_error_mv = error_mv
    end
    let strobe_trials = strobe_trials + 1
    let k = k + 1
  end
  print strobe_error_mv strobe_trials
end
.endc
.end
