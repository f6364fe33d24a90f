ductlight-tia ac: transimpedance, bandwidth with and without the coils, input and replica peaking
.include $ROOT/cells/tia_core.spice
.include $ROOT/benches/include/iref_source.spice
.include $ROOT/benches/include/static_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param dac_code=32 coils=1

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* photodiode with its contact resistance
ipd 0 pd dc 0 ac 1
cpd pd 0 100f
rpd pd in 15

* replica test current, off until its own sweep
irep 0 xdut.xin.rin dc 0 ac 0

xiref iref avdd 0 iref_source
xlogic pwr_en fc cmp_clk half code0 code1 code2 code3 code4 code5 dvdd 0 static_logic code={dac_code}
xdut in outp outn iref pwr_en fc cmp_clk half code0 code1 code2 code3 code4 code5 cmp avdd dvdd 0 tia_core coils={coils}

* limiting amplifier inputs, logic input behind the comparator
cla_p outp 0 100f
cla_n outn 0 100f
xcmp_load cmp_in cmp dvdd 0 sg13g2_buf_1

.option rshunt=1e12

.control
ac dec 40 1e3 1e11
let zt = db(v(outp)-v(outn))
let incol = db(v(xdut.col))
wrdata ac.txt zt incol
* lowest passband value, the slow thermal tail included
meas ac zt_dbohm min zt from=1e3 to=1e9
meas ac zt_mid find zt at=1e8
let edge = zt_mid - 3
meas ac bw_hz when zt=$&edge fall=1
let bw_ghz = bw_hz/1e9
print bw_ghz
set bw_coils = "$&bw_hz"
meas ac col_mid find incol at=1e8
meas ac col_top max incol from=1e8 to=1e11
let input_peaking_db = col_top - col_mid
print input_peaking_db

alter @ipd[acmag]=0
alter @irep[acmag]=1
ac dec 40 1e7 1e11
let rep = db(v(xdut.xin.rcol))
meas ac rep_mid find rep at=1e8
meas ac rep_top max rep from=1e8 to=1e11
let replica_peaking_db = rep_top - rep_mid
print replica_peaking_db
alter @irep[acmag]=0
alter @ipd[acmag]=1

* the same stage without the coils
alterparam coils=0
reset
ac dec 40 1e7 1e11
let ztn = db(v(outp)-v(outn))
meas ac ztn_mid find ztn at=1e8
let edgen = ztn_mid - 3
meas ac bwn_hz when ztn=$&edgen fall=1
let bw_nocoils_ghz = bwn_hz/1e9
let coil_gain_pct = ($bw_coils/bwn_hz - 1)*100
print bw_nocoils_ghz coil_gain_pct
.endc
.end
