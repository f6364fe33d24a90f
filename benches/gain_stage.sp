ductlight-tia gain stage: gain and bandwidth from col to op - on, into the output stage
.include $ROOT/cells/supply_headers.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/tia_gain.spice
.include $ROOT/cells/tia_output.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/benches/include/iref_source.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* bias and gain rail, enabled
xiref iref avdd 0 iref_source
xbias iref vbn vbls vcas avdd avdd 0 avdd 0 bias
xhdr avdd_in avdd_gain avdd avdd 0 supply_headers

* col through the input stage's 98 Ohm load, ref through its filter
vcol col_source 0 dc {vdd-0.45} ac 1
xrc col_source col 0 rppd w=8u l=2.748u
vref ref_source 0 dc {vdd-0.45}
xrfil ref_source ref 0 rppd w=1u l=8.241u
xcfil ref 0 cap_cmim w=25.82u l=25.82u

xdut col ref op on vbn 0 avdd_gain 0 tia_gain

* output stage, limiting amplifier and comparator
xout op on outp outn vbn 0 avdd 0 tia_output
xw_outp outp 0 cparasitic c=10f
xw_outn outn 0 cparasitic c=10f
cla_p outp 0 100f
cla_n outn 0 100f
xcmp outp outn 0 cmp avdd dvdd 0 comparator

.control
ac dec 40 1e7 3e11
let stage = db((v(op)-v(on))/v(col))
meas ac gain_db find stage at=1e8
let gain = 10^(gain_db/20)
print gain
let edge = gain_db - 3
meas ac bw_hz when stage=$&edge fall=1
let bw_ghz = bw_hz/1e9
print bw_ghz
meas ac top_db max stage from=1e8 to=3e11
let peaking_db = top_db - gain_db
print peaking_db
.endc
.end
