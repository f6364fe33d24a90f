ductlight-tia powerdown: supply and reference current with en low and the lane clock running
.include $ROOT/cells/tia_core.spice
.include $ROOT/benches/include/iref_source.spice
.include $ROOT/benches/include/lane_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vavdd_ref avdd_ref 0 {vdd}

vclk clk_src 0 pulse(0 {dvdd} 1n 50p 50p 1.95n 4n)
ven en_src 0 dc 0
vrst rst_src 0 dc {dvdd}
vreq req_src 0 dc 0
rclk clk_src clk_pad 50
ren en_src en_pad 50
rrst rst_src rst_pad 50
rreq req_src req_pad 50

cpd pd 0 100f
rpd pd in 15

xiref iref_src avdd_ref 0 iref_source
viref iref_src iref dc 0

xlane in outp outn iref clk_pad en_pad rst_pad req_pad ready code0 code1 code2 code3 code4 code5 avdd dvdd 0 lane_cells
cla_p outp 0 100f
cla_n outn 0 100f
xload_ready ready_in ready dvdd 0 sg13g2_buf_1

.control
save i(vavdd) i(vdvdd) i(viref)
save @n.xlane.xdut.xhdr.xhdr1.nsg13_hv_pmos[ids]
save @n.xlane.xdut.xhdr.xhdr2.nsg13_hv_pmos[ids]
save @n.xlane.xdut.xhdr.xhdr3.nsg13_hv_pmos[ids]
save @n.xlane.xdut.xhdr.xhdr4.nsg13_hv_pmos[ids]
save @n.xlane.xdut.xhdr.xhdrg.nsg13_hv_pmos[ids]
save @n.xlane.xdut.xbias.xhdr.nsg13_hv_pmos[ids]
save @n.xlane.xdut.xbias.xsw.nsg13_hv_pmos[ids]
save @n.xlane.xdut.xbias.xpd1.nsg13_hv_nmos[ids]
save @n.xlane.xdut.xbias.xpd2.nsg13_hv_nmos[ids]
save @n.xlane.xdut.xbias.xpd3.nsg13_hv_nmos[ids]
save @n.xlane.xdut.xbias.xpd4.nsg13_hv_nmos[ids]
save @n.xlane.xdut.xbias.xpd5.nsg13_hv_nmos[ids]
tran 5p 60n 0 50p
let lane_a = -i(vavdd) - i(vdvdd) + i(viref)
meas tran lane_avg_a avg lane_a from=20n to=60n
meas tran avdd_avg_a avg i(vavdd) from=20n to=60n
meas tran dvdd_avg_a avg i(vdvdd) from=20n to=60n
meas tran iref_avg_a avg i(viref) from=20n to=60n
let current_ua = lane_avg_a*1e6
let avdd_ua = -avdd_avg_a*1e6
let dvdd_ua = -dvdd_avg_a*1e6
let iref_ua = iref_avg_a*1e6
print current_ua avdd_ua dvdd_ua iref_ua
* headers and bias pulls at the end of the transient. a separate op does not converge with
* the flops of the logic on transistors, and the clamps inside the drawn stages are renamed by
* extraction, so their currents are not probed.
meas tran hdr1_ids_a find @n.xlane.xdut.xhdr.xhdr1.nsg13_hv_pmos[ids] at=60n
meas tran hdr2_ids_a find @n.xlane.xdut.xhdr.xhdr2.nsg13_hv_pmos[ids] at=60n
meas tran hdr3_ids_a find @n.xlane.xdut.xhdr.xhdr3.nsg13_hv_pmos[ids] at=60n
meas tran hdr4_ids_a find @n.xlane.xdut.xhdr.xhdr4.nsg13_hv_pmos[ids] at=60n
meas tran hdrg_ids_a find @n.xlane.xdut.xhdr.xhdrg.nsg13_hv_pmos[ids] at=60n
meas tran bias_hdr_ids_a find @n.xlane.xdut.xbias.xhdr.nsg13_hv_pmos[ids] at=60n
meas tran bias_sw_ids_a find @n.xlane.xdut.xbias.xsw.nsg13_hv_pmos[ids] at=60n
meas tran bias_pd1_ids_a find @n.xlane.xdut.xbias.xpd1.nsg13_hv_nmos[ids] at=60n
meas tran bias_pd2_ids_a find @n.xlane.xdut.xbias.xpd2.nsg13_hv_nmos[ids] at=60n
meas tran bias_pd3_ids_a find @n.xlane.xdut.xbias.xpd3.nsg13_hv_nmos[ids] at=60n
meas tran bias_pd4_ids_a find @n.xlane.xdut.xbias.xpd4.nsg13_hv_nmos[ids] at=60n
meas tran bias_pd5_ids_a find @n.xlane.xdut.xbias.xpd5.nsg13_hv_nmos[ids] at=60n
.endc
.end
