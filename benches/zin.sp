ductlight-tia zin: lowest real part of the impedance into in from 1 to 150 GHz
.include $ROOT/cells/tia_core.spice
.include $ROOT/benches/include/iref_source.spice
.include $ROOT/benches/include/static_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param dac_code=32

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* test current alone, the photodiode left off
itest 0 in dc 0 ac 1

xiref iref avdd 0 iref_source
xlogic pwr_en fc cmp_clk half code0 code1 code2 code3 code4 code5 dvdd 0 static_logic code={dac_code}
xdut in outp outn iref pwr_en fc cmp_clk half code0 code1 code2 code3 code4 code5 cmp avdd dvdd 0 tia_core

cla_p outp 0 100f
cla_n outn 0 100f
xcmp_load cmp_in cmp dvdd 0 sg13g2_buf_1

.option rshunt=1e12

.control
ac lin 1491 1e9 150e9
let rin = real(v(in))
meas ac rin_min_ohm min rin from=1e9 to=150e9
let lowest = 0
let index = 0
while index < length(rin)
  if rin[index] < rin[lowest]
    let lowest = index
  end
  let index = index + 1
end
let rin_min_ghz = real(frequency[lowest])/1e9
print rin_min_ghz
wrdata zin.txt rin
.endc
.end
