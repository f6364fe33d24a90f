.subckt small a b vss
xp1 a b vss vss sg13_hv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u $ too short
xp2 a b vss vss sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xn1 a b vss vss sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xn2 a b vss vss sg13_hv_nmos w=0.4u l=0.45u ng=2 as=0.68p ad=0.68p ps=4.7u pd=4.7u $ 0.2u fingers
xr1 a b vss rppd w=4u l=0.37u $ too short
xr2 a b vss rppd w=0.5e-6 l=0.5e-6
xc1 a b cap_cmim w=1u l=2u $ too narrow
xq1 a b vss vss npn13G2 Nx=12 $ beyond the model's range
xq2 a b vss vss npn13G2 Nx=10
xsub a b vss other
.ends
