ductlight-tia input stage: transimpedance and bandwidth from in to col, lowest Re{Zin} at in
.include $ROOT/cells/supply_headers.spice
.include $ROOT/cells/tia_input.spice
.include $ROOT/cells/coupled_coils.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/tia_gain.spice
.include $ROOT/cells/tia_output.spice
.include $ROOT/cells/offset_dac.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/level_up.spice
.include $ROOT/benches/include/iref_source.spice
.include $ROOT/benches/include/static_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param dac_code=32

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* photodiode with its contact resistance
ipd 0 pd dc 0 ac 1
cpd pd 0 100f
rpd pd in 15

* impedance test current, off until its own sweep
itest 0 in dc 0 ac 0

* logic held through the lane's level shifters, the comparator clock stopped
xlogic pwr_en fc cmp_clk half code0 code1 code2 code3 code4 code5 dvdd 0 static_logic code={dac_code}
xlu_en pwr_en en_hv en_hvb avdd dvdd 0 level_up
xlu_fc fc fc_hv fc_hvb avdd dvdd 0 level_up
xlu_clk cmp_clk clk_hv clk_hvb avdd dvdd 0 level_up
xlu_half half half_hv half_hvb avdd dvdd 0 level_up
xlu_d0 code0 d0 d0b avdd dvdd 0 level_up
xlu_d1 code1 d1 d1b avdd dvdd 0 level_up
xlu_d2 code2 d2 d2b avdd dvdd 0 level_up
xlu_d3 code3 d3 d3b avdd dvdd 0 level_up
xlu_d4 code4 d4 d4b avdd dvdd 0 level_up
xlu_d5 code5 d5 d5b avdd dvdd 0 level_up

* bias, headers and the DAC at in
xiref iref avdd 0 iref_source
xbias iref vbn vbls vcas idac en_hv en_hvb avdd 0 bias
xhdr avdd_in avdd_gain en_hv avdd 0 supply_headers
xdac in d0 d1 d2 d3 d4 d5 half_hv en_hv idac avdd 0 offset_dac

xdut in col ref load q2c vbn vbls vcas en_hvb fc_hv avdd_in avdd 0 tia_input
xcoil load col q2c col coupled_coils lp=200p ls=150p k=0.8

* wiring outside the cell, to the pad, the DAC, the coils and the gain stage
xw_in in 0 cparasitic c=5f
xw_load load 0 cparasitic c=5f
xw_q2c q2c 0 cparasitic c=5f
xw_col col 0 cparasitic c=5f

* gain and output stages as in the lane
xgain col ref op on vbn en_hvb avdd_gain 0 tia_gain
xout op on outp outn vbn en_hvb avdd 0 tia_output
xw_outp outp 0 cparasitic c=10f
xw_outn outn 0 cparasitic c=10f
cla_p outp 0 100f
cla_n outn 0 100f
xcmp outp outn clk_hv cmp avdd dvdd 0 comparator

.option rshunt=1e12

.control
ac dec 40 1e3 1e11
let zt = db(v(col))
* lowest passband value, the slow thermal tail included
meas ac zt_dbohm min zt from=1e3 to=1e9
meas ac zt_mid find zt at=1e8
let edge = zt_mid - 3
meas ac bw_hz when zt=$&edge fall=1
let bw_ghz = bw_hz/1e9
print bw_ghz
meas ac zt_top max zt from=1e8 to=1e11
let peaking_db = zt_top - zt_mid
print peaking_db

* impedance into in with the photodiode taken off
alter @ipd[acmag]=0
alter @itest[acmag]=1
alter rpd 1e12
ac lin 1491 1e9 150e9
let rin = real(v(in))
meas ac rin_min_ohm min rin from=1e9 to=150e9
.endc
.end
