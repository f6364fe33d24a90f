ductlight-tia dac: static transfer, capacitance at in and supply current of the offset dac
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

* in held at its operating level, with a test voltage for the capacitance
vin in 0 dc {vin} ac 1

xiref iref avdd 0 iref_source

* logic pins through 50 ohm into kit buffers, the code from one swept source
vcode code 0 dc 32
ven ten 0 dc {dvdd}
vlow tlow 0 dc 0
bb0 tb0 0 v={dvdd*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))}
bb1 tb1 0 v={dvdd*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))}
bb2 tb2 0 v={dvdd*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))}
bb3 tb3 0 v={dvdd*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))}
bb4 tb4 0 v={dvdd*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))}
bb5 tb5 0 v={dvdd*floor((v(code)+0.5)/32)}
ren ten ien 50
rlow tlow ilow 50
rb0 tb0 ib0 50
rb1 tb1 ib1 50
rb2 tb2 ib2 50
rb3 tb3 ib3 50
rb4 tb4 ib4 50
rb5 tb5 ib5 50
xben pwr_en ien dvdd 0 sg13g2_buf_1
xblow low ilow dvdd 0 sg13g2_buf_1
xbb0 code0 ib0 dvdd 0 sg13g2_buf_1
xbb1 code1 ib1 dvdd 0 sg13g2_buf_1
xbb2 code2 ib2 dvdd 0 sg13g2_buf_1
xbb3 code3 ib3 dvdd 0 sg13g2_buf_1
xbb4 code4 ib4 dvdd 0 sg13g2_buf_1
xbb5 code5 ib5 dvdd 0 sg13g2_buf_1

* logic to avdd, as in tia_core
xlu_en pwr_en en_hv en_hvb avdd dvdd 0 level_up
xlu_fc low fc_hv fc_hvb avdd dvdd 0 level_up
xlu_half low half_hv half_hvb avdd dvdd 0 level_up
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
* transfer over every code, current into in positive
* bits 0 to 5 weigh 1, 2, 3, 6, 11 and 20 units, so the 64 codes span 43 units
dc vcode 0 63 1
let amps = i(vin)
let supply = -i(vdac)
let codes = floor(v(code) + 0.5)
let units = (codes - 2*floor(codes/2)) + 2*(floor(codes/2) - 2*floor(codes/4)) + 3*(floor(codes/4) - 2*floor(codes/8))
let units = units + 6*(floor(codes/8) - 2*floor(codes/16)) + 11*(floor(codes/16) - 2*floor(codes/32)) + 20*floor(codes/32)
let lsb = (amps[63] - amps[0])/43
let ideal = amps[0] + lsb*units
let inl_lsb = vecmax(abs(amps - ideal))/lsb

* each bit alone against code 0
let weight_error = vector(6)
let weight_error[0] = (amps[1] - amps[0])/lsb - 1
let weight_error[1] = (amps[2] - amps[0])/lsb - 2
let weight_error[2] = (amps[4] - amps[0])/lsb - 3
let weight_error[3] = (amps[8] - amps[0])/lsb - 6
let weight_error[4] = (amps[16] - amps[0])/lsb - 11
let weight_error[5] = (amps[32] - amps[0])/lsb - 20
let weight_error_lsb = vecmax(abs(weight_error))
let lsb_ua = lsb*1e6
let zero_ua = amps[32]*1e6
let current_ma = vecmax(supply)*1e3
print weight_error_lsb inl_lsb lsb_ua zero_ua current_ma
print weight_error

* capacitance at in at 1 and 10 GHz
* The sinks' gate line is not an ac ground near 1 GHz, so their gate-drain capacitance shows there
* multiplied by the sinks' gain. At the signal's frequencies the line's own capacitance shorts it.
foreach code 0 32 63
  alter vcode dc=$code
  ac lin 10 1e9 10e9
  let cap = -imag(i(vin))/(2*pi*frequency)*1e15
  let cap_ff_$code = cap[0]
  let cap_10g_ff_$code = cap[9]
  print cap_ff_$code cap_10g_ff_$code
end
.endc
.end
