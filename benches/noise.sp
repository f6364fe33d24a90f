ductlight-tia noise: input-referred noise current over 1 MHz to 15 GHz
.include $ROOT/cells/tia_core.spice
.include $ROOT/benches/include/iref_source.spice
.include $ROOT/benches/include/static_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param dac_code=32 coils=1

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

ipd 0 pd dc 0 ac 1
cpd pd 0 100f
rpd pd in 15

xiref iref avdd 0 iref_source
xlogic pwr_en fc cmp_clk half code0 code1 code2 code3 code4 code5 dvdd 0 static_logic code={dac_code}
xdut in outp outn iref pwr_en fc cmp_clk half code0 code1 code2 code3 code4 code5 cmp avdd dvdd 0 tia_core coils={coils}

cla_p outp 0 100f
cla_n outn 0 100f
xcmp_load cmp_in cmp dvdd 0 sg13g2_buf_1

.option rshunt=1e12

.control
ac dec 40 1e7 1e11
let ztmag = mag(v(outp)-v(outn))
meas ac zt_mid_ohm find ztmag at=1e8
set zt_mid = $&zt_mid_ohm
noise v(outp,outn) ipd dec 40 1e6 15e9
let in_rms_ua = onoise_total/$zt_mid*1e6
print in_rms_ua
wrdata noise.txt noise1.inoise_spectrum noise1.onoise_spectrum
set noise_coils = "$&in_rms_ua"

* the same stage without the coils
alterparam coils=0
reset
ac dec 40 1e7 1e11
let ztn = mag(v(outp)-v(outn))
meas ac ztn_mid_ohm find ztn at=1e8
set ztn_mid = $&ztn_mid_ohm
noise v(outp,outn) ipd dec 40 1e6 15e9
let in_rms_nocoils_ua = onoise_total/$ztn_mid*1e6
let noise_saving_pct = (1 - $noise_coils/in_rms_nocoils_ua)*100
print in_rms_nocoils_ua noise_saving_pct
.endc
.end
