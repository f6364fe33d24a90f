ductlight-tia stability: a 20 uA step through a bonded photodiode, late ringing at the output
.include $ROOT/cells/tia_core.spice
.include $ROOT/benches/include/iref_source.spice
.include $ROOT/benches/include/static_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param dac_code=32 bond_nh=0.5

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* photodiode, bond wire and pad; a zero-length bond is a femtohenry
ipd 0 pd pwl(0 0 100p 0 110p 20u)
cpd pd 0 100f
rpd pd bond 15
lbond bond in {max(bond_nh*1e-9, 1e-15)}
cpad in 0 15f

xiref iref avdd 0 iref_source
xlogic pwr_en fc cmp_clk half code0 code1 code2 code3 code4 code5 dvdd 0 static_logic code={dac_code}
xdut in outp outn iref pwr_en fc cmp_clk half code0 code1 code2 code3 code4 code5 cmp avdd dvdd 0 tia_core

cla_p outp 0 100f
cla_n outn 0 100f
xcmp_load cmp_in cmp dvdd 0 sg13g2_buf_1

.option rshunt=1e12

.control
save v(outp) v(outn)
* a 0.2 ps step resolves ringing up to some 250 GHz
tran 0.1p 2.6n 0 0.2p
let outd = v(outp) - v(outn)
meas tran before avg outd from=50p to=100p
meas tran late_avg avg outd from=2.1n to=2.6n
meas tran late_max max outd from=2.1n to=2.6n
meas tran late_min min outd from=2.1n to=2.6n
let step_mv = (late_avg - before)*1e3
let ring_late_pct = (late_max - late_min)/abs(late_avg - before)*100
print step_mv ring_late_pct
.endc
.end
