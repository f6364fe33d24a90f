ductlight-tia dac_step: settling of the offset dac's current over the steps of two searches
.include $ROOT/cells/bias.spice
.include $ROOT/cells/offset_dac.spice
.include $ROOT/cells/level_up.spice
.include $ROOT/benches/include/iref_source.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vin=0.9

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* the dac's own supply, so its current is read alone
vdac avdd_dac 0 {vdd}

* in held at its operating level
vin in 0 dc {vin}

xiref iref avdd 0 iref_source

* logic pins through 50 ohm into kit buffers
* Each code is held for two 4 ns cycles as in the search. The bits follow the search steps in the transient (vmode 0) and vcode in the dc sweep (vmode 1),
* which gives each code's settled current from the same netlist.
vmode mode 0 dc 1
vcode code 0 dc 32
vs0 s0 0 pwl(0 0 52n 0 52.05n 1 60n 1 60.05n 0 112n 0 112.05n 1)
vs1 s1 0 pwl(0 0 44n 0 44.05n 1 52n 1 52.05n 0 104n 0 104.05n 1)
vs2 s2 0 pwl(0 0 36n 0 36.05n 1 44n 1 44.05n 0 96n 0 96.05n 1)
vs3 s3 0 pwl(0 0 28n 0 28.05n 1 36n 1 36.05n 0 88n 0 88.05n 1)
vs4 s4 0 pwl(0 0 20n 0 20.05n 1 28n 1 28.05n 0 80n 0 80.05n 1)
vs5 s5 0 pwl(0 1 20n 1 20.05n 0 60n 0 60.05n 1)
ven ten 0 dc {dvdd}
vhigh thigh 0 dc {dvdd}
vlow tlow 0 dc 0
bb0 tb0 0 v={dvdd*(v(mode)*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2)) + (1 - v(mode))*v(s0))}
bb1 tb1 0 v={dvdd*(v(mode)*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4)) + (1 - v(mode))*v(s1))}
bb2 tb2 0 v={dvdd*(v(mode)*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8)) + (1 - v(mode))*v(s2))}
bb3 tb3 0 v={dvdd*(v(mode)*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16)) + (1 - v(mode))*v(s3))}
bb4 tb4 0 v={dvdd*(v(mode)*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32)) + (1 - v(mode))*v(s4))}
bb5 tb5 0 v={dvdd*(v(mode)*(floor((v(code)+0.5)/32)) + (1 - v(mode))*v(s5))}
ren ten ien 50
rhigh thigh ihigh 50
rlow tlow ilow 50
rb0 tb0 ib0 50
rb1 tb1 ib1 50
rb2 tb2 ib2 50
rb3 tb3 ib3 50
rb4 tb4 ib4 50
rb5 tb5 ib5 50
xben pwr_en ien dvdd 0 sg13g2_buf_1
xbhigh high ihigh dvdd 0 sg13g2_buf_1
xblow low ilow dvdd 0 sg13g2_buf_1
xbb0 code0 ib0 dvdd 0 sg13g2_buf_1
xbb1 code1 ib1 dvdd 0 sg13g2_buf_1
xbb2 code2 ib2 dvdd 0 sg13g2_buf_1
xbb3 code3 ib3 dvdd 0 sg13g2_buf_1
xbb4 code4 ib4 dvdd 0 sg13g2_buf_1
xbb5 code5 ib5 dvdd 0 sg13g2_buf_1

* logic to avdd, as in tia_core, with the half-step cell on as during a search
xlu_en pwr_en en_hv en_hvb avdd dvdd 0 level_up
xlu_fc low fc_hv fc_hvb avdd dvdd 0 level_up
xlu_half high half_hv half_hvb avdd dvdd 0 level_up

xlu_d0 code0 d0 d0b avdd dvdd 0 level_up
xlu_d1 code1 d1 d1b avdd dvdd 0 level_up
xlu_d2 code2 d2 d2b avdd dvdd 0 level_up
xlu_d3 code3 d3 d3b avdd dvdd 0 level_up
xlu_d4 code4 d4 d4b avdd dvdd 0 level_up
xlu_d5 code5 d5 d5b avdd dvdd 0 level_up

xbias iref vbn vbls vcas idac en_hv en_hvb avdd 0 bias
xdac in d0 d1 d2 d3 d4 d5 half_hv en_hv idac avdd_dac 0 offset_dac

* loads that tia_input puts on the bias lines
xqload vcas vcas qload 0 npn13G2 Nx=1
rqload qload 0 1k

.control
* settled current of every code
dc vcode 0 63 1
let amps = i(vin)
* 43 units from code 0 to 63
let lsb = (amps[63] - amps[0])/43
set lsb = "$&lsb"
let settled = amps[1]
set settled_1 = "$&settled"
let settled = amps[2]
set settled_2 = "$&settled"
let settled = amps[4]
set settled_4 = "$&settled"
let settled = amps[8]
set settled_8 = "$&settled"
let settled = amps[16]
set settled_16 = "$&settled"
let settled = amps[32]
set settled_32 = "$&settled"
let settled = amps[48]
set settled_48 = "$&settled"
let settled = amps[56]
set settled_56 = "$&settled"
let settled = amps[60]
set settled_60 = "$&settled"
let settled = amps[62]
set settled_62 = "$&settled"
let settled = amps[63]
set settled_63 = "$&settled"

alter vmode dc=0
save i(vin)
tran 2p 120n 0 10p

* each step against its settled current, at the strobe 4 ns after the change and over its 8 ns
let settle_ns = 0
let strobe_lsb = 0
let error = abs(i(vin) - $settled_16)/$lsb
let last = 1
let at_strobe = 1e3
let at_end = 1e3
meas tran last when error=0.1 cross=LAST from=20n to=28n
meas tran at_strobe find error at=24n
meas tran at_end find error at=28n
let step_ns = (last - 20e-9)*1e9
if at_end > 0.1
  let step_ns = 1e3
end
echo "step to 16 at 20 ns: settled to 0.1 LSB in $&step_ns ns, $&at_strobe LSB at the strobe"
if step_ns > settle_ns
  let settle_ns = step_ns
end
if at_strobe > strobe_lsb
  let strobe_lsb = at_strobe
end
let error = abs(i(vin) - $settled_8)/$lsb
let last = 1
let at_strobe = 1e3
let at_end = 1e3
meas tran last when error=0.1 cross=LAST from=28n to=36n
meas tran at_strobe find error at=32n
meas tran at_end find error at=36n
let step_ns = (last - 28e-9)*1e9
if at_end > 0.1
  let step_ns = 1e3
end
echo "step to 8 at 28 ns: settled to 0.1 LSB in $&step_ns ns, $&at_strobe LSB at the strobe"
if step_ns > settle_ns
  let settle_ns = step_ns
end
if at_strobe > strobe_lsb
  let strobe_lsb = at_strobe
end
let error = abs(i(vin) - $settled_4)/$lsb
let last = 1
let at_strobe = 1e3
let at_end = 1e3
meas tran last when error=0.1 cross=LAST from=36n to=44n
meas tran at_strobe find error at=40n
meas tran at_end find error at=44n
let step_ns = (last - 36e-9)*1e9
if at_end > 0.1
  let step_ns = 1e3
end
echo "step to 4 at 36 ns: settled to 0.1 LSB in $&step_ns ns, $&at_strobe LSB at the strobe"
if step_ns > settle_ns
  let settle_ns = step_ns
end
if at_strobe > strobe_lsb
  let strobe_lsb = at_strobe
end
let error = abs(i(vin) - $settled_2)/$lsb
let last = 1
let at_strobe = 1e3
let at_end = 1e3
meas tran last when error=0.1 cross=LAST from=44n to=52n
meas tran at_strobe find error at=48n
meas tran at_end find error at=52n
let step_ns = (last - 44e-9)*1e9
if at_end > 0.1
  let step_ns = 1e3
end
echo "step to 2 at 44 ns: settled to 0.1 LSB in $&step_ns ns, $&at_strobe LSB at the strobe"
if step_ns > settle_ns
  let settle_ns = step_ns
end
if at_strobe > strobe_lsb
  let strobe_lsb = at_strobe
end
let error = abs(i(vin) - $settled_1)/$lsb
let last = 1
let at_strobe = 1e3
let at_end = 1e3
meas tran last when error=0.1 cross=LAST from=52n to=60n
meas tran at_strobe find error at=56n
meas tran at_end find error at=60n
let step_ns = (last - 52e-9)*1e9
if at_end > 0.1
  let step_ns = 1e3
end
echo "step to 1 at 52 ns: settled to 0.1 LSB in $&step_ns ns, $&at_strobe LSB at the strobe"
if step_ns > settle_ns
  let settle_ns = step_ns
end
if at_strobe > strobe_lsb
  let strobe_lsb = at_strobe
end
let error = abs(i(vin) - $settled_32)/$lsb
let last = 1
let at_strobe = 1e3
let at_end = 1e3
meas tran last when error=0.1 cross=LAST from=60n to=68n
meas tran at_strobe find error at=64n
meas tran at_end find error at=68n
let step_ns = (last - 60e-9)*1e9
if at_end > 0.1
  let step_ns = 1e3
end
echo "step to 32 at 60 ns: settled to 0.1 LSB in $&step_ns ns, $&at_strobe LSB at the strobe"
if step_ns > settle_ns
  let settle_ns = step_ns
end
if at_strobe > strobe_lsb
  let strobe_lsb = at_strobe
end
let error = abs(i(vin) - $settled_48)/$lsb
let last = 1
let at_strobe = 1e3
let at_end = 1e3
meas tran last when error=0.1 cross=LAST from=80n to=88n
meas tran at_strobe find error at=84n
meas tran at_end find error at=88n
let step_ns = (last - 80e-9)*1e9
if at_end > 0.1
  let step_ns = 1e3
end
echo "step to 48 at 80 ns: settled to 0.1 LSB in $&step_ns ns, $&at_strobe LSB at the strobe"
if step_ns > settle_ns
  let settle_ns = step_ns
end
if at_strobe > strobe_lsb
  let strobe_lsb = at_strobe
end
let error = abs(i(vin) - $settled_56)/$lsb
let last = 1
let at_strobe = 1e3
let at_end = 1e3
meas tran last when error=0.1 cross=LAST from=88n to=96n
meas tran at_strobe find error at=92n
meas tran at_end find error at=96n
let step_ns = (last - 88e-9)*1e9
if at_end > 0.1
  let step_ns = 1e3
end
echo "step to 56 at 88 ns: settled to 0.1 LSB in $&step_ns ns, $&at_strobe LSB at the strobe"
if step_ns > settle_ns
  let settle_ns = step_ns
end
if at_strobe > strobe_lsb
  let strobe_lsb = at_strobe
end
let error = abs(i(vin) - $settled_60)/$lsb
let last = 1
let at_strobe = 1e3
let at_end = 1e3
meas tran last when error=0.1 cross=LAST from=96n to=104n
meas tran at_strobe find error at=100n
meas tran at_end find error at=104n
let step_ns = (last - 96e-9)*1e9
if at_end > 0.1
  let step_ns = 1e3
end
echo "step to 60 at 96 ns: settled to 0.1 LSB in $&step_ns ns, $&at_strobe LSB at the strobe"
if step_ns > settle_ns
  let settle_ns = step_ns
end
if at_strobe > strobe_lsb
  let strobe_lsb = at_strobe
end
let error = abs(i(vin) - $settled_62)/$lsb
let last = 1
let at_strobe = 1e3
let at_end = 1e3
meas tran last when error=0.1 cross=LAST from=104n to=112n
meas tran at_strobe find error at=108n
meas tran at_end find error at=112n
let step_ns = (last - 104e-9)*1e9
if at_end > 0.1
  let step_ns = 1e3
end
echo "step to 62 at 104 ns: settled to 0.1 LSB in $&step_ns ns, $&at_strobe LSB at the strobe"
if step_ns > settle_ns
  let settle_ns = step_ns
end
if at_strobe > strobe_lsb
  let strobe_lsb = at_strobe
end
let error = abs(i(vin) - $settled_63)/$lsb
let last = 1
let at_strobe = 1e3
let at_end = 1e3
meas tran last when error=0.1 cross=LAST from=112n to=120n
meas tran at_strobe find error at=116n
meas tran at_end find error at=120n
let step_ns = (last - 112e-9)*1e9
if at_end > 0.1
  let step_ns = 1e3
end
echo "step to 63 at 112 ns: settled to 0.1 LSB in $&step_ns ns, $&at_strobe LSB at the strobe"
if step_ns > settle_ns
  let settle_ns = step_ns
end
if at_strobe > strobe_lsb
  let strobe_lsb = at_strobe
end
let lsb_ua = $lsb*1e6
print settle_ns strobe_lsb lsb_ua
.endc
.end
