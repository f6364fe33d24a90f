ductlight-tia model: output noise of the core
.include $ROOT/cells/tia_core.spice
.include $ROOT/benches/include/iref_source.spice
.include $ROOT/benches/include/static_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param dac_code=32

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

ipd 0 pd dc 0 ac 1
cpd pd 0 100f
rpd pd in 15

xiref iref avdd 0 iref_source
xlogic pwr_en fc cmp_clk half code0 code1 code2 code3 code4 code5 dvdd 0 static_logic code={dac_code}
xdut in outp outn iref pwr_en fc cmp_clk half code0 code1 code2 code3 code4 code5 cmp avdd dvdd 0 tia_core

cla_p outp 0 100f
cla_n outn 0 100f
xcmp_load cmp_in cmp dvdd 0 sg13g2_buf_1

.option rshunt=1e12

.control
noise v(outp,outn) ipd dec 40 1e6 100e9
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end
