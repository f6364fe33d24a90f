ductlight-tia model: output offset at the DAC codes that weigh each unit
.include $ROOT/cells/tia_core.spice
.include $ROOT/benches/include/iref_source.spice
.include $ROOT/benches/include/static_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param dac_code=32

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

cpd in 0 100f

xiref iref avdd 0 iref_source
xlogic pwr_en fc cmp_clk half code0 code1 code2 code3 code4 code5 dvdd 0 static_logic code={dac_code}
xdut in outp outn iref pwr_en fc cmp_clk half code0 code1 code2 code3 code4 code5 cmp avdd dvdd 0 tia_core

cla_p outp 0 100f
cla_n outn 0 100f
xcmp_load cmp_in cmp dvdd 0 sg13g2_buf_1

.option rshunt=1e12

.control
save outp outn
foreach code 0 31 32 33 34 36 40 48 63
  alterparam dac_code=$code
  reset
  op
  let offset_$code = v(outp) - v(outn)
  print offset_$code
end

* half step at code 32, its logic pin driven high
alterparam dac_code=32
reset
alter v.xlogic.vhalf dc=$SIGNOFF_DVDD
op
let offset_half = v(outp) - v(outn)
print offset_half
.endc
.end
