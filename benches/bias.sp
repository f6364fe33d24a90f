ductlight-tia bias: settling of every bias line from power-down through the wake
.include $ROOT/cells/tia_core.spice
.include $ROOT/benches/include/iref_source.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* logic pins
* en rises at 4 ns, so the gated clock's edges at 5 and 9 ns release reset and pwr_en rises with the
* 9 ns edge. fc ends eight cycles later at 41 ns, the search starts on the cycle 12 edge at 57 ns, and
* the code register reads 32 from pwr_en. Each pin changes 200 ps after its edge, as in d_cosim.
vpwr tpwr 0 pwl(0 0 9.2n 0 9.25n {dvdd})
vfc tfc 0 pwl(0 0 9.2n 0 9.25n {dvdd} 41.2n {dvdd} 41.25n 0)
vhalf thalf 0 pwl(0 0 57.2n 0 57.25n {dvdd})
vb5 tb5 0 pwl(0 0 9.2n 0 9.25n {dvdd})
vlow tlow 0 dc 0
rpwr tpwr ipwr 50
rfc tfc ifc 50
rhalf thalf ihalf 50
rb5 tb5 ib5 50
rlow tlow ilow 50
xbpwr pwr_en ipwr dvdd 0 sg13g2_buf_1
xbfc fc ifc dvdd 0 sg13g2_buf_1
xbhalf half ihalf dvdd 0 sg13g2_buf_1
xbb5 code5 ib5 dvdd 0 sg13g2_buf_1
xblow low ilow dvdd 0 sg13g2_buf_1

* dark photodiode
cpd pd 0 100f
rpd pd in 15

xiref iref avdd 0 iref_source
xdut in outp outn iref pwr_en fc low half low low low low low code5 cmp avdd dvdd 0 tia_core

cla_p outp 0 100f
cla_n outn 0 100f
xcmp_load cmp_in cmp dvdd 0 sg13g2_buf_1

.control
save v(xdut.vbn) v(xdut.vbls) v(xdut.vcas) v(xdut.idac)
tran 5p 130n 0 25p

* settling to 1 % of the final value by the cycle 12 edge, timed from en
* The half-step cell switches on at 57 ns and kicks the dac reference, which the dac's own settling
* covers, so the window closes there. A line still outside at 57 ns fails.
let settle_ns = 0
let overshoot_pct = 0
foreach node xdut.vbn xdut.vbls xdut.vcas xdut.idac
  let wave = v($node)
  * a failed meas keeps the previous line's value, so each starts from one that fails the row
  let final = 1e9
  let outside = 1
  let error_end = 1
  meas tran final avg wave from=120n to=130n
  meas tran start find wave at=3n
  let error = abs(wave - final)/abs(final)
  meas tran outside when error=0.01 cross=LAST from=4n to=57n
  meas tran error_end find error at=57n
  meas tran highest max wave from=4n to=130n
  meas tran lowest min wave from=4n to=130n
  if final > start
    let beyond = (highest - final)/abs(final)*100
  else
    let beyond = (final - lowest)/abs(final)*100
  end
  let line_ns = (outside - 4e-9)*1e9
  if error_end > 0.01
    let line_ns = 1000
  end
  echo "$node final $&final V, settled at $&line_ns ns after en, overshoot $&beyond %"
  if line_ns > settle_ns
    let settle_ns = line_ns
  end
  if beyond > overshoot_pct
    let overshoot_pct = beyond
  end
end
print settle_ns overshoot_pct
.endc
.end
