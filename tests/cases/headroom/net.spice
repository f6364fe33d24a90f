* two-level netlist with three npn13G2, one of them off
.subckt pair a b c vss
xq1 a b e vss npn13G2 Nx=2
xq2 c b e vss npn13G2 Nx=2
rtail e vss 100
.ends pair
.subckt top a b c d vss
xp a b c vss pair
xq3 d vss vss vss npn13g2 Nx=1
.ends top
vcc a 0 2.5
xdut a b c d 0 top
