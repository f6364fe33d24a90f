.subckt tia_gain col ref op on vbn en_hvb avdd_sw vss

* loads
xrlp avdd_sw op vss rppd w=4u l=1.59u $ 120 Ohm, 0.24 V puts outp near 1.4 V
xrln avdd_sw on vss rppd w=4u l=1.59u

* degenerated pair, one emitter a device, drawn in the order xqn1 xqp1 xqp2 xqn2
xqn1 on ref emn vss npn13G2 Nx=1 $ 2 mA a side, 1 mA per Nx
xqp1 op col emp vss npn13G2 Nx=1
xqp2 op col emp vss npn13G2 Nx=1
xqn2 on ref emn vss npn13G2 Nx=1
xrep emp tail vss rppd w=4.75u l=0.5u $ 42 Ohm sets the gain to 1.64
xren emn tail vss rppd w=4.75u l=0.5u
xcdeg emp emn cap_cmim w=5u l=5u $ 38 fF, emitter zero near 50 GHz

* tail sink, 40 x 100 uA
xqt1 tail vbn et1 vss npn13G2 Nx=10
xqt2 tail vbn et2 vss npn13G2 Nx=10
xqt3 tail vbn et3 vss npn13G2 Nx=10
xqt4 tail vbn et4 vss npn13G2 Nx=10
xret1 et1 vss vss rppd w=10u l=7.51u $ 2 kOhm / 10
xret2 et2 vss vss rppd w=10u l=7.51u
xret3 et3 vss vss rppd w=10u l=7.51u
xret4 et4 vss vss rppd w=10u l=7.51u

* base clamps
* col and ref return to avdd_sw of the input stage, which is open in power-down.
xclampp col en_hvb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1u keeps col light
xclampn ref en_hvb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends tia_gain
