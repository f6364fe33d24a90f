.include supply_headers.spice
.include tia_input.spice
.include coupled_coils.spice
.include bias.spice
.include tia_gain.spice
.include tia_output.spice
.include offset_dac.spice
.include comparator.spice
.include level_up.spice

.subckt tia_core in outp outn iref pwr_en fc cmp_clk half code0 code1 code2 code3 code4 code5 cmp avdd dvdd vss coils=1

* logic to avdd
xlu_en pwr_en en_hv en_hvb avdd dvdd vss level_up
xlu_fc fc fc_hv fc_hvb avdd dvdd vss level_up
xlu_clk cmp_clk clk_hv clk_hvb avdd dvdd vss level_up
xlu_half half half_hv half_hvb avdd dvdd vss level_up
xlu_d0 code0 d0 d0b avdd dvdd vss level_up
xlu_d1 code1 d1 d1b avdd dvdd vss level_up
xlu_d2 code2 d2 d2b avdd dvdd vss level_up
xlu_d3 code3 d3 d3b avdd dvdd vss level_up
xlu_d4 code4 d4 d4b avdd dvdd vss level_up
xlu_d5 code5 d5 d5b avdd dvdd vss level_up

xbias iref vbn vbls vcas idac en_hv en_hvb avdd vss bias

* signal path
xhdr avdd_in avdd_gain en_hv avdd vss supply_headers
xin in col ref load q2c vbn vbls vcas en_hvb fc_hv avdd_in avdd vss tia_input
* shunt peaking in the load, series peaking at the cascode collector. coils = 0
* leaves each a picohenry, for the benches' comparison without them.
xcoil load col q2c col coupled_coils lp={coils*200e-12+1e-12} ls={coils*150e-12+1e-12} k=0.8
xgain col ref op on vbn en_hvb avdd_gain vss tia_gain
xout op on outp outn vbn en_hvb avdd vss tia_output

* trim
xdac in d0 d1 d2 d3 d4 d5 half_hv en_hv idac avdd vss offset_dac
xcmp outp outn clk_hv cmp avdd dvdd vss comparator

* estimated wire loads
xw_in in vss cparasitic c=5f $ from the drawn input stage to the photodiode pad and the DAC
xw_load load vss cparasitic c=5f $ to the coils, which sit outside the drawn core
xw_q2c q2c vss cparasitic c=5f $ to the coils
xw_col col vss cparasitic c=5f $ to the coils and on to the gain stage
xw_outp outp vss cparasitic c=10f $ to the limiting amplifier and the comparator
xw_outn outn vss cparasitic c=10f
.ends tia_core
