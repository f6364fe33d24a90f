.subckt bias iref vbn vbls vcas idac en_hv en_hvb avdd vss

* header, driven from en_hv by its own inverter, so that the bias lines come up
* before the supply headers open the signal rails
xdrvp hg en_hv avdd avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6 $ about 1 pF of header gate in under 1 ns
xdrvn hg en_hv vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 $ half of xdrvp
xhdr bsw hg avdd avdd sg13_hv_pmos w=400u l=0.4u ng=40 as=68e-12 ad=68e-12 ps=400e-6 pd=400e-6 $ 0.54 mA, 10 mV of drop at ss, 0 C

* reference and vbn buffer
xsw iref hg nref avdd sg13_hv_pmos w=13.4u l=0.4u ng=2 as=2.28e-12 ad=2.28e-12 ps=13.4e-6 pd=13.4e-6 $ opens iref in power-down
xrcr nref cr vss rppd w=1e-6 l=19.075e-6 $ 5 kOhm, vce of qr <= 1.5 V
xqr cr vbn er vss npn13G2 Nx=1 $ the 100 uA unit
xrr er vss vss rppd w=1e-6 l=7.468e-6 $ 2 kOhm
xrcb bsw cb vss rppd w=1e-6 l=11.337e-6 $ 3 kOhm, vce of qb <= 1.5 V
xqb cb nref vbn vss npn13G2 Nx=2 $ carries the base currents of every sink
xrpd vbn vss vss rppd w=1e-6 l=38.421e-6 $ 10 kOhm, 100 uA keeps qb biased
xcbn vbn vss cap_cmim w=25.82e-6 l=25.82e-6 $ 1 pF

* dac reference
xqi idac vbn ei vss npn13G2 Nx=1 $ 100 uA
xri ei vss vss rppd w=1e-6 l=7.468e-6 $ 2 kOhm, the unit sink

* cascode base
xqv cv vbn ev vss npn13G2 Nx=2 $ 200 uA
xrv ev vss vss rppd w=2e-6 l=7.445e-6 $ 1 kOhm
xrxv vcas cv vss rppd w=1e-6 l=11.337e-6 $ 3 kOhm, vce <= 1.5 V
xrvc bsw vcas vss rppd w=1e-6 l=9.402e-6 $ 2.5 kOhm, vcas at avdd - 0.5 V

* level-shift generator
xrx0 na c0 vss rppd w=1e-6 l=28.62e-6 $ 7.5 kOhm, vce near 1.35 V at 2.625 V
xq0 c0 vbn e0 vss npn13G2 Nx=1 $ 100 uA
xr0e e0 vss vss rppd w=1e-6 l=7.468e-6 $ 2 kOhm, the unit sink
xr0 bsw na vss rppd w=1e-6 l=17.05e-6 $ 4.5 kOhm, 0.45 V drop keeps the gain pair's vce under 1.5 V
xqf bsw na nb vss npn13G2 Nx=1 $ tracks q3
xrg nb vbls vss rppd w=1e-6 l=3.598e-6 $ 1 kOhm
xqd vbls vbls ed vss npn13G2 Nx=1 $ tracks q1, 1/8 of the sink at g
xru ed vss vss rppd w=1e-6 l=1.664e-6 $ 500 Ohm
xcls vbls vss cap_cmim w=36.51e-6 l=36.51e-6 $ 2 pF, filters the sink noise

* power-down pulls
xpd1 nref en_hvb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6 $ smallest hv nmos, it only holds a node at vss
xpd2 vbn en_hvb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6 $ 2u for vbn and its 1 pF
xpd3 vbls en_hvb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6 $ 2u, vbls and its 2 pF
xpd4 vcas en_hvb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6 $ 2u, vcas and its 1 pF
xpd5 na en_hvb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6 $ smallest hv nmos
.ends
