ductlight-tia step: the output at each strobe of a search against its settled value
.include $ROOT/cells/tia_core.spice
.include $ROOT/benches/include/iref_source.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam avdd_half={vdd/2}

* one lane, its pins through 50 Ohm into kit buffers as the logic drives them
* The bits follow their sequences s0 to s5 in the transient (mode 0) and the code
* on vcode in the dc sweep (mode 1), which gives each code's settled output from
* the same netlist, self-heating included.
.subckt timed_lane outp outn s0 s1 s2 s3 s4 s5 clk mode vcode avdd dvdd vss
bb0 tb0 vss v={dvdd*(v(mode)*(floor((v(vcode)+0.5)/1) - 2*floor((v(vcode)+0.5)/2)) + (1 - v(mode))*v(s0))}
bb1 tb1 vss v={dvdd*(v(mode)*(floor((v(vcode)+0.5)/2) - 2*floor((v(vcode)+0.5)/4)) + (1 - v(mode))*v(s1))}
bb2 tb2 vss v={dvdd*(v(mode)*(floor((v(vcode)+0.5)/4) - 2*floor((v(vcode)+0.5)/8)) + (1 - v(mode))*v(s2))}
bb3 tb3 vss v={dvdd*(v(mode)*(floor((v(vcode)+0.5)/8) - 2*floor((v(vcode)+0.5)/16)) + (1 - v(mode))*v(s3))}
bb4 tb4 vss v={dvdd*(v(mode)*(floor((v(vcode)+0.5)/16) - 2*floor((v(vcode)+0.5)/32)) + (1 - v(mode))*v(s4))}
bb5 tb5 vss v={dvdd*(v(mode)*floor((v(vcode)+0.5)/32) + (1 - v(mode))*v(s5))}
bclk tclk vss v={dvdd*v(clk)}
ven ten vss dc {dvdd}
vfc tfc vss dc 0
vhalf thalf vss dc {dvdd}
ren ten ien 50
rfc tfc ifc 50
rhalf thalf ihalf 50
rclk tclk iclk 50
rb0 tb0 ib0 50
rb1 tb1 ib1 50
rb2 tb2 ib2 50
rb3 tb3 ib3 50
rb4 tb4 ib4 50
rb5 tb5 ib5 50
xben pwr_en ien dvdd vss sg13g2_buf_1
xbfc fc ifc dvdd vss sg13g2_buf_1
xbhalf half ihalf dvdd vss sg13g2_buf_1
xbclk cmp_clk iclk dvdd vss sg13g2_buf_1
xbb0 code0 ib0 dvdd vss sg13g2_buf_1
xbb1 code1 ib1 dvdd vss sg13g2_buf_1
xbb2 code2 ib2 dvdd vss sg13g2_buf_1
xbb3 code3 ib3 dvdd vss sg13g2_buf_1
xbb4 code4 ib4 dvdd vss sg13g2_buf_1
xbb5 code5 ib5 dvdd vss sg13g2_buf_1

* dark photodiode
cpd pd vss 100f
rpd pd in 15

xiref iref avdd vss iref_source
xdut in outp outn iref pwr_en fc cmp_clk half code0 code1 code2 code3 code4 code5 cmp avdd dvdd vss tia_core
cla_p outp vss 100f
cla_n outn vss 100f
xcmp_load cmp_in cmp dvdd vss sg13g2_buf_1
.ends timed_lane

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* trial codes for the dc sweep, which steps trial by trial
vmode mode 0 dc 1
vtrial trial 0 dc 0
bcode_down code_down 0 v=pwl(v(trial), 0,32, 1,16, 2,8, 3,4, 4,2, 5,1)
bcode_up code_up 0 v=pwl(v(trial), 0,32, 1,48, 2,56, 3,60, 4,62, 5,63)

* sequences
* A trial's code changes on a clock edge with cmp_clk falling, and the comparator
* strobes on the next edge, 4 ns later. Code 32 holds from the operating point
* until 5 ns, the first change. The step lane then holds 16, the down lane's
* search drops its trial bit every time (32 16 8 4 2 1) and the up lane's keeps
* it (32 48 56 60 62 63).
vclk clk 0 pulse(0 1 1n 50p 50p 3.95n 8n 6)
vzero zero 0 dc 0
vone one 0 dc 1
vfall5 fall5 0 pwl(0 1 5n 1 5.05n 0)
vrise5 rise5 0 pwl(0 0 5n 0 5.05n 1)
vrise13 rise13 0 pwl(0 0 13n 0 13.05n 1)
vrise21 rise21 0 pwl(0 0 21n 0 21.05n 1)
vrise29 rise29 0 pwl(0 0 29n 0 29.05n 1)
vrise37 rise37 0 pwl(0 0 37n 0 37.05n 1)
vtrial2 trial2 0 pwl(0 0 5n 0 5.05n 1 13n 1 13.05n 0)
vtrial3 trial3 0 pwl(0 0 13n 0 13.05n 1 21n 1 21.05n 0)
vtrial4 trial4 0 pwl(0 0 21n 0 21.05n 1 29n 1 29.05n 0)
vtrial5 trial5 0 pwl(0 0 29n 0 29.05n 1 37n 1 37.05n 0)

xstep outp_step outn_step zero zero zero zero rise5 fall5 clk mode code_down avdd dvdd 0 timed_lane
xdown outp_down outn_down rise37 trial5 trial4 trial3 trial2 fall5 clk mode code_down avdd dvdd 0 timed_lane
xup outp_up outn_up rise37 rise29 rise21 rise13 rise5 one clk mode code_up avdd dvdd 0 timed_lane

.option rshunt=1e12

.control
* settled output at every trial's code
dc vtrial 0 5 1
let down_settled = (v(outp_down) - v(outn_down))*1e3
let up_settled = (v(outp_up) - v(outn_up))*1e3
let step_settled = (v(outp_step)[1] - v(outn_step)[1])*1e3
set dcplot = $curplot
print down_settled up_settled

alter vmode dc=0
save v(outp_step) v(outn_step) v(outp_down) v(outn_down) v(outp_up) v(outn_up) v(xstep.xdut.clk_hv) v(xdown.xdut.clk_hv) v(xup.xdut.clk_hv)
* 20 ps steps read each strobe within 0.02 mV of a 1 ps run, in a tenth of its time
tran 1p 42.5n 0 20p
let out_step = (v(outp_step) - v(outn_step))*1e3
let out_down = (v(outp_down) - v(outn_down))*1e3
let out_up = (v(outp_up) - v(outn_up))*1e3

* strobes at clk_hv rising in each lane
let down_error = vector(6)
let up_error = vector(6)
let strobe_error_mv = 0
let k = 0
while k < 6
  let strobe = k + 1
  let down_time = -1
  let up_time = -1
  meas tran down_time when v(xdown.xdut.clk_hv)=$&avdd_half rise=$&strobe
  meas tran up_time when v(xup.xdut.clk_hv)=$&avdd_half rise=$&strobe
  if down_time < 0
    echo "error: strobe $&strobe of the down search is missing"
    quit 1
  end
  if up_time < 0
    echo "error: strobe $&strobe of the up search is missing"
    quit 1
  end
  meas tran down_out find out_down at=$&down_time
  meas tran up_out find out_up at=$&up_time
  let down_error[k] = down_out - {$dcplot}.down_settled[k]
  let up_error[k] = up_out - {$dcplot}.up_settled[k]
  if abs(down_error[k]) > strobe_error_mv
    let strobe_error_mv = abs(down_error[k])
  end
  if abs(up_error[k]) > strobe_error_mv
    let strobe_error_mv = abs(up_error[k])
  end
  let k = k + 1
end
let down_error_mv_1 = down_error[0]
let down_error_mv_2 = down_error[1]
let down_error_mv_3 = down_error[2]
let down_error_mv_4 = down_error[3]
let down_error_mv_5 = down_error[4]
let down_error_mv_6 = down_error[5]
let up_error_mv_1 = up_error[0]
let up_error_mv_2 = up_error[1]
let up_error_mv_3 = up_error[2]
let up_error_mv_4 = up_error[3]
let up_error_mv_5 = up_error[4]
let up_error_mv_6 = up_error[5]
print down_error_mv_1 down_error_mv_2 down_error_mv_3 down_error_mv_4 down_error_mv_5 down_error_mv_6
print up_error_mv_1 up_error_mv_2 up_error_mv_3 up_error_mv_4 up_error_mv_5 up_error_mv_6
print strobe_error_mv

* the step lane from its first strobe after the change, then 4 and 12 ns on
let step_time = -1
meas tran step_time when v(xstep.xdut.clk_hv)=$&avdd_half rise=2
if step_time < 0
  echo "error: the step lane's strobe is missing"
  quit 1
end
let at_8ns = step_time + 4e-9
let at_16ns = step_time + 12e-9
meas tran step_4ns find out_step at=$&step_time
meas tran step_8ns find out_step at=$&at_8ns
meas tran step_16ns find out_step at=$&at_16ns
let error_4ns_mv = abs(step_4ns - {$dcplot}.step_settled)
let error_8ns_mv = abs(step_8ns - {$dcplot}.step_settled)
let error_16ns_mv = abs(step_16ns - {$dcplot}.step_settled)
print error_4ns_mv error_8ns_mv error_16ns_mv
.endc
.end
