* the pair is instantiated but its subcircuit is left out, as a missing include would leave it
.subckt top a b c d vss
xp a b c vss pair
xq3 d vss vss vss npn13g2 Nx=1
.ends top
vcc a 0 2.5
xdut a b c d 0 top
