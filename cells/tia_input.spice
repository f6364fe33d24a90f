.subckt tia_input in col ref load q2c vbn vbls vcas en_hvb fc_hv avdd_sw avdd vss

* input stage
xq1 q2e in vss vss npn13G2 Nx=4 $ 5 mA, 1.25 mA per Nx near peak fT
xq2 q2c vcas q2e vss npn13G2 Nx=4 $ same density as q1
xrc avdd_sw load vss rppd w=8e-6 l=2.748e-6 $ 98 Ohm, 4.6 mA at the 0.45 V drop
xbleed col vbp avdd_sw avdd_sw sg13_hv_pmos w=40u l=0.4u ng=8 as=6.8e-12 ad=6.8e-12 ps=40e-6 pd=40e-6 $ 0.4 mA, small share keeps the loop damped
xrdamp q2c col vss rppd w=2e-6 l=3.588e-6 $ 500 Ohm across ls damps its resonance with q2's collector
xcvc vcas vss cap_cmim w=25.82e-6 l=25.82e-6 $ 1 pF, ac ground at the cascode base

* follower and feedback
xq3 c3 col f vss npn13G2 Nx=4 $ 2 to 6 mA over corners and codes
xrc3 avdd_sw c3 vss rppd w=20e-6 l=3.578e-6 $ 50 Ohm, vbc <= 0 at -640 uA, ff
xrls f g vss rppd w=4e-6 l=2.042e-6 $ 150 Ohm level shift
xrf g in vss rppd w=4e-6 l=2.05e-6 $ 150 Ohm, rf + rls = 300 Ohm for 49 dBOhm at ff, code 0
xcf f in cap_cmim w=2.43e-6 l=2.43e-6 $ 9 fF across rf + rls, extracted peaking under 1.5 dB at ff, 0 C, code 63

* level-shift and follower sinks
xqg g vbls eg vss npn13G2 Nx=8 $ 8 x the generator diode, 1.9 mA at tt
xreg eg vss vss rppd w=16e-6 l=3.578e-6 $ 62.5 Ohm, generator resistor / 8
xqfa f vbn ef vss npn13G2 Nx=10 $ 2 mA, covers +830 uA at in with q3 still on
xqfb f vbn ef vss npn13G2 Nx=10 $ second half of the 2 mA sink
xref ef vss vss rppd w=4e-6 l=1.271e-6 $ 100 Ohm, 2 kOhm / 20

* bleed gate
xqbp cbp vbn ebp vss npn13G2 Nx=1 $ 100 uA unit sink
xrbp ebp vss vss rppd w=1e-6 l=7.468e-6 $ 2 kOhm
xrxbp vbp cbp vss rppd w=1e-6 l=15.206e-6 $ 4 kOhm, vce <= 1.5 V at 2.625 V
xpbd vbp vbp avdd_sw avdd_sw sg13_hv_pmos w=10u l=0.4u ng=2 as=1.7e-12 ad=1.7e-12 ps=10e-6 pd=10e-6 $ 1/4 of the bleed

* replica
xq1r rq2e rin vss vss npn13G2 Nx=1 $ quarter of q1
xq2r rcol vcas rq2e vss npn13G2 Nx=1 $ quarter of q2
xcin rin vss cap_cmim w=4.08e-6 l=4.08e-6 $ 25 fF in place of the photodiode
xrcr avdd_sw rcol vss rppd w=2e-6 l=2.754e-6 $ 392 Ohm, 4 x rc
xbleedr rcol vbp avdd_sw avdd_sw sg13_hv_pmos w=10u l=0.4u ng=2 as=1.7e-12 ad=1.7e-12 ps=10e-6 pd=10e-6 $ quarter bleed
xq3r rc3 rcol rfol vss npn13G2 Nx=1 $ quarter of q3
xrc3r avdd_sw rc3 vss rppd w=5e-6 l=3.581e-6 $ 200 Ohm
xrlsr rfol rg vss rppd w=1e-6 l=2.051e-6 $ 600 Ohm, 4 x rls
xrfr rg rin vss rppd w=1e-6 l=2.05e-6 $ 600 Ohm, 4 x rf
xcfr rfol rin cap_cmim w=1.4e-6 l=1.4e-6 $ 3 fF, with the replica's smaller stray capacitance it peaks like the main stage
xqgr rg vbls egr vss npn13G2 Nx=2 $ quarter of the level-shift sink
xregr egr vss vss rppd w=4e-6 l=3.582e-6 $ 250 Ohm
xqfr rfol vbn efr vss npn13G2 Nx=5 $ 0.5 mA
xrefr efr vss vss rppd w=1e-6 l=1.277e-6 $ 400 Ohm

* ref buffer
* qn's base current flows in the follower, not in the filter. the diode at rcol
* takes the level down by the same vgs that the follower adds back.
xpdn rcol ydn ydn rcol sg13_hv_pmos w=11u l=0.5u ng=2 as=1.87e-12 ad=1.87e-12 ps=12.7e-6 pd=12.7e-6 $ 100 uA, a tenth of the follower
xqdn ydn vbn edn vss npn13G2 Nx=1 $ 100 uA unit sink
xrdn edn vss vss rppd w=1e-6 l=7.468e-6 $ 2 kOhm
xrfil ydn y vss rppd w=1e-6 l=8.241e-6 $ 2.2 kOhm with 1 pF, 72 MHz
xcfil y vss cap_cmim w=25.82e-6 l=25.82e-6 $ 1 pF
xpfol dfol y ref ref sg13_hv_pmos w=100u l=0.5u ng=20 as=17e-12 ad=17e-12 ps=117e-6 pd=117e-6 $ 1 mA, 1/gm near 100 Ohm
xpsrc ref vbp avdd_sw avdd_sw sg13_hv_pmos w=100u l=0.4u ng=20 as=17e-12 ad=17e-12 ps=117e-6 pd=117e-6 $ 10 x the bleed reference
xrfol dfol vss vss rppd w=2e-6 l=8.97e-6 $ 1.2 kOhm gives the follower the diode's vds
xcref ref vss cap_cmim w=36.5e-6 l=36.5e-6 $ 2 pF filters the follower's own noise

* fast charge of the filter
xfcp fcb fc_hv avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6 $ small inverter, it drives one 4u gate
xfcn fcb fc_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6
xfsw ydn fcb y avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.7e-6 pd=8.7e-6 $ small, to limit the kick at release

* base clamps
xcl1 in en_hvb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6 $ 1 fF at in
xcl2 col en_hvb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6
xcl3 rin en_hvb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6
xcl4 rcol en_hvb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6
.ends
