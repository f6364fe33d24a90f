.subckt supply_headers avdd_in avdd_gain en_hv avdd vss

* gate driver of both rails
xdrvp hdr en_hv avdd avdd sg13_hv_pmos w=24u l=0.45u ng=6 as=8.1e-12 ad=8.1e-12 ps=36e-6 pd=36e-6 $ 6600 um of header gate, both rails up within 2.5 ns of en_hv at ss, 0 C
xdrvn hdr en_hv vss vss sg13_hv_nmos w=12u l=0.45u ng=3 as=4.05e-12 ad=4.05e-12 ps=18e-6 pd=18e-6 $ half of xdrvp, the gate falls as fast as it rises

* input stage rail
xhdr1 avdd_in hdr avdd avdd sg13_hv_pmos w=1200u l=0.4u ng=120 as=204e-12 ad=204e-12 ps=1200e-6 pd=1200e-6 $ four drop under 20 mV at 10 mA, ss 0 C
xhdr2 avdd_in hdr avdd avdd sg13_hv_pmos w=1200u l=0.4u ng=120 as=204e-12 ad=204e-12 ps=1200e-6 pd=1200e-6
xhdr3 avdd_in hdr avdd avdd sg13_hv_pmos w=1200u l=0.4u ng=120 as=204e-12 ad=204e-12 ps=1200e-6 pd=1200e-6
xhdr4 avdd_in hdr avdd avdd sg13_hv_pmos w=1200u l=0.4u ng=120 as=204e-12 ad=204e-12 ps=1200e-6 pd=1200e-6

* gain stage rail
xhdrg avdd_gain hdr avdd avdd sg13_hv_pmos w=1800u l=0.4u ng=90 as=348p ad=342p ps=1.87m pd=1.83m $ 4 mA, 18 mV at ss 0 C
.ends supply_headers
