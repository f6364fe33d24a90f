ductlight-tia model: output offset at the DAC codes that weigh each bit
.include $ROOT/cells/tia_core.spice
.include $ROOT/benches/include/iref_source.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

cpd in 0 100f

* the codes in the order of one dc sweep, each point starting from the one before: 32, 33, 34, 36, 40, 48, 31, 63, 0
vindex index 0 dc 0
bb0 tb0 0 v={dvdd*pwl(v(index), 0,0, 1,1, 2,0, 3,0, 4,0, 5,0, 6,1, 7,1, 8,0)}
bb1 tb1 0 v={dvdd*pwl(v(index), 0,0, 1,0, 2,1, 3,0, 4,0, 5,0, 6,1, 7,1, 8,0)}
bb2 tb2 0 v={dvdd*pwl(v(index), 0,0, 1,0, 2,0, 3,1, 4,0, 5,0, 6,1, 7,1, 8,0)}
bb3 tb3 0 v={dvdd*pwl(v(index), 0,0, 1,0, 2,0, 3,0, 4,1, 5,0, 6,1, 7,1, 8,0)}
bb4 tb4 0 v={dvdd*pwl(v(index), 0,0, 1,0, 2,0, 3,0, 4,0, 5,1, 6,1, 7,1, 8,0)}
bb5 tb5 0 v={dvdd*pwl(v(index), 0,1, 1,1, 2,1, 3,1, 4,1, 5,1, 6,0, 7,1, 8,0)}

* logic pins through 50 Ohm into kit buffers
ven ten 0 dc {dvdd}
vfc tfc 0 dc 0
vclk tclk 0 dc 0
vhalf thalf 0 dc 0
ren ten ien 50
rfc tfc ifc 50
rclk tclk iclk 50
rhalf thalf ihalf 50
rb0 tb0 ib0 50
rb1 tb1 ib1 50
rb2 tb2 ib2 50
rb3 tb3 ib3 50
rb4 tb4 ib4 50
rb5 tb5 ib5 50
xben pwr_en ien dvdd 0 sg13g2_buf_1
xbfc fc ifc dvdd 0 sg13g2_buf_1
xbclk cmp_clk iclk dvdd 0 sg13g2_buf_1
xbhalf half ihalf dvdd 0 sg13g2_buf_1
xbb0 code0 ib0 dvdd 0 sg13g2_buf_1
xbb1 code1 ib1 dvdd 0 sg13g2_buf_1
xbb2 code2 ib2 dvdd 0 sg13g2_buf_1
xbb3 code3 ib3 dvdd 0 sg13g2_buf_1
xbb4 code4 ib4 dvdd 0 sg13g2_buf_1
xbb5 code5 ib5 dvdd 0 sg13g2_buf_1

xiref iref avdd 0 iref_source
xdut in outp outn iref pwr_en fc cmp_clk half code0 code1 code2 code3 code4 code5 cmp avdd dvdd 0 tia_core

cla_p outp 0 100f
cla_n outn 0 100f
xcmp_load cmp_in cmp dvdd 0 sg13g2_buf_1

.option rshunt=1e12

.control
* the mismatch draws stop before the two ends and the half step, whose spread the model does not use
save outp outn
dc vindex 0 $SWEEP_END 1
let offset = v(outp) - v(outn)
let offset_32 = offset[0]
let offset_33 = offset[1]
let offset_34 = offset[2]
let offset_36 = offset[3]
let offset_40 = offset[4]
let offset_48 = offset[5]
let offset_31 = offset[6]
print offset_32 offset_33 offset_34 offset_36 offset_40 offset_48 offset_31
let common_mode_32 = (v(outp)[0] + v(outn)[0])/2
print common_mode_32
if length(offset) > 7
  let offset_63 = offset[7]
  let offset_0 = offset[8]
  print offset_63 offset_0

  * half step at code 32, its logic pin driven high
  alter vhalf dc=$SIGNOFF_DVDD
  op
  let offset_half = v(outp) - v(outn)
  print offset_half
end
.endc
.end
