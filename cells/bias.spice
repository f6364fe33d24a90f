.subckt bias iref vbn vbls vcas idac en_hv en_hvb fc_hv avdd vss

* header
xhdr bsw en_hvb avdd avdd sg13_hv_pmos w=400u l=0.4u ng=40 as=68e-12 ad=68e-12 ps=400e-6 pd=400e-6 $ about 25 mV at 2.9 mA, ss 0 C

* reference and vbn buffer
xsw iref en_hvb nref avdd sg13_hv_pmos w=13.4u l=0.4u ng=2 as=2.28e-12 ad=2.28e-12 ps=13.4e-6 pd=13.4e-6 $ opens iref in power-down
xrcr nref cr vss rppd w=1e-6 l=19.075e-6 $ 5 kohm, vce of qr <= 1.5 V
xqr cr vbn_gen er vss npn13G2 Nx=1 $ the 100 uA unit
xrr er vss vss rppd w=1e-6 l=7.468e-6 $ 2 kohm
xrcb bsw cb vss rppd w=1e-6 l=11.337e-6 $ 3 kohm, vce of qb <= 1.5 V
xqb cb nref vbn_gen vss npn13G2 Nx=2 $ carries the base currents of every sink
xrpd vbn_gen vss vss rppd w=1e-6 l=38.421e-6 $ 10 kohm, 100 uA keeps qb biased
xcbn vbn_gen vss cap_cmim w=25.82e-6 l=25.82e-6 $ 1 pF

* vbn filter
xrfn vbn_gen vbn vss rppd w=4e-6 l=3.6e-6 $ 250 ohm, 4 mV of base current drop
xcfn vbn vss cap_cmim w=65.3e-6 l=65.3e-6 $ 6.4 pF, 100 MHz with xrfn

* dac reference
* A unit sink on vbn sets the dac's 100 uA through an nmos mirror, so no npn collector sits on idac,
* which is only 0.6 V at ss, 0 C.
xrxt pt ct vss rppd w=1e-6 l=17.08e-6 $ 4.5 kohm, vce of xqt <= 1.5 V
xqt ct vbn et vss npn13G2 Nx=1 $ 100 uA
xrt et vss vss rppd w=1e-6 l=7.468e-6 $ 2 kohm, the unit sink
xmt1 pt pt bsw bsw sg13_hv_pmos w=80u l=0.4u ng=8 as=13.6e-12 ad=13.6e-12 ps=80e-6 pd=80e-6 $ low vsg leaves xqt out of saturation at ss
xmt2 nt pt bsw bsw sg13_hv_pmos w=80u l=0.4u ng=8 as=13.6e-12 ad=13.6e-12 ps=80e-6 pd=80e-6 $ copy of xmt1
xmn1 nt nt vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.7e-6 pd=8.7e-6 $ 1u long to match xmn2
xmn2 idac nt vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.7e-6 pd=8.7e-6 $ sinks the dac's 100 uA

* cascode base
* The two diodes run at q1's current density and dissipate as much per emitter, so their self-heating
* follows q1 and q2 over temperature. A low-density stack fell 70 mV short at 85 C.
xqv cv vbn ev vss npn13G2 Nx=2 $ 200 uA
xrv ev vss vss rppd w=2e-6 l=7.445e-6 $ 1 kohm
xrxv pv cv vss rppd w=1e-6 l=7.468e-6 $ 2 kohm, vce <= 1.5 V and vbc <= 0.3 V
xmcd pv pv bsw bsw sg13_hv_pmos w=80u l=0.5u ng=8 as=13.6e-12 ad=13.6e-12 ps=80e-6 pd=80e-6 $ low overdrive leaves 0.4 V for xmco at ss
xmco vcas_gen pv bsw bsw sg13_hv_pmos w=480u l=0.5u ng=48 as=81.6e-12 ad=81.6e-12 ps=480e-6 pd=480e-6 $ six times xmcd
xrco vcas_gen sc1 vss rppd w=4e-6 l=1.92e-6 $ 140 ohm, 170 mV of margin over q1 vbe
xqc1 sc1 sc1 sc2 vss npn13G2 Nx=1 $ 1.2 mA, tracks q2
xqc2 sc2 sc2 vss vss npn13G2 Nx=1 $ 1.2 mA, tracks q1

* vcas filter
xrfc vcas_gen vcas vss rppd w=2e-6 l=3.6e-6 $ 500 ohm, 5 mV of q2 base current drop
xcfc vcas vss cap_cmim w=25.82e-6 l=25.82e-6 $ 1 pF, with the 1 pF at q2 about 70 MHz

* level-shift generator
xrx0 na c0 vss rppd w=1e-6 l=28.62e-6 $ 7.5 kohm, vce near 1.35 V at 2.625 V
xq0 c0 vbn e0 vss npn13G2 Nx=1 $ 100 uA
xr0e e0 vss vss rppd w=1e-6 l=7.468e-6 $ 2 kohm, the unit sink
xr0 bsw na vss rppd w=1e-6 l=18.495e-6 $ 4.85 kohm, 0.485 V drop
xqf bsw na nb vss npn13G2 Nx=1 $ tracks q3
xrg nb vbls_gen vss rppd w=1e-6 l=3.598e-6 $ 1 kohm
xqd vbls_gen vbls_gen ed vss npn13G2 Nx=1 $ tracks q1, 1/8 of the sink at g
xru ed vss vss rppd w=1e-6 l=1.664e-6 $ 500 ohm
xcls vbls_gen vss cap_cmim w=25.82e-6 l=25.82e-6 $ 1 pF

* vbls filter
xrfl vbls_gen vbls vss rppd w=2e-6 l=4.4e-6 $ 600 ohm, 1.5 mV of base current drop
xcfl vbls vss cap_cmim w=42e-6 l=42e-6 $ 2.65 pF, 100 MHz with xrfl

* fast charge
* The switches short the filter resistors while fc_hv is high, so the large filter capacitors charge from
* the generators and only the base current drop is left to settle through the resistors.
xfip fcb fc_hv avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6 $ drives one 8u gate
xfin fcb fc_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6
xfcn vbn_gen fc_hv vbn vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36e-12 ad=1.36e-12 ps=10e-6 pd=10e-6 $ well below 250 ohm at 1.4 V of gate drive
xfcl vbls_gen fc_hv vbls vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.7e-6 pd=8.7e-6 $ below 600 ohm
xfcc vcas_gen fcb vcas bsw sg13_hv_pmos w=8u l=0.4u ng=2 as=1.36e-12 ad=1.36e-12 ps=10e-6 pd=10e-6 $ vcas is too high for an nmos switch

* power-down pulls
xpd1 nref en_hvb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6 $ smallest hv nmos, it only holds a node at vss
xpd2 vbn en_hvb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.7e-6 pd=8.7e-6 $ vbn and its 7.4 pF
xpd3 vbls en_hvb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6 $ vbls and its 3.65 pF
xpd4 vcas en_hvb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6 $ vcas and its 2 pF
xpd5 na en_hvb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6 $ smallest hv nmos
xpd6 nt en_hvb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6 $ keeps xmn2 off
.ends
