* two-level netlist with three npn13G2, one of them off, and two kit passives
.subckt pair a b c vss
xq1 a b e vss npn13G2 Nx=2
xq2 c b e vss npn13G2 Nx=2
xrtail e vss vss rppd w=1u l=2u
.ends pair
.subckt top a b c d vss
xp a b c vss pair
xq3 d vss vss vss npn13g2 Nx=1
xcd d vss cap_cmim w=5u l=5u
.ends top
vcc a 0 2.5
xdut a b c d 0 top
