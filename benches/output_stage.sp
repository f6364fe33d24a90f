ductlight-tia output stage: gain and bandwidth from op - on to outp - outn into 100 fF
.include $ROOT/cells/bias.spice
.include $ROOT/cells/tia_output.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/benches/include/iref_source.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

xiref iref avdd 0 iref_source
xbias iref vbn vbls vcas avdd avdd 0 avdd 0 bias

* op and on through 120 Ohm like the gain stage's loads, at their level 0.26 V below avdd
vop op_source 0 dc {vdd-0.26} ac 0.5
von on_source 0 dc {vdd-0.26} ac 0.5 180
xrlp op_source op 0 rppd w=4u l=1.59u
xrln on_source on 0 rppd w=4u l=1.59u

xdut op on outp outn vbn 0 avdd 0 tia_output

* limiting amplifier, its wiring and the comparator
xw_outp outp 0 cparasitic c=10f
xw_outn outn 0 cparasitic c=10f
cla_p outp 0 100f
cla_n outn 0 100f
xcmp outp outn 0 cmp avdd dvdd 0 comparator

.control
ac dec 40 1e7 3e11
let stage = db((v(outp)-v(outn))/(v(op)-v(on)))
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
