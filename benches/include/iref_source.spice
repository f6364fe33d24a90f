* the lane's reference current, an avdd-referenced sg13_hv pmos mirror
.subckt iref_source out avdd vss
iset ref vss 100u
xmref ref ref avdd avdd sg13_hv_pmos w=10u l=2u ng=2 as=2.7e-12 ad=2.7e-12 ps=16e-6 pd=16e-6
xmout out ref avdd avdd sg13_hv_pmos w=10u l=2u ng=2 as=2.7e-12 ad=2.7e-12 ps=16e-6 pd=16e-6
.ends iref_source
