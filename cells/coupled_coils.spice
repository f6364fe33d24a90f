.subckt coupled_coils p1 p2 s1 s2 lp=300p ls=300p k=0.8

* the secondary is dotted at s2. instanced as load col q2c col, the load current and the
* cascode's collector current both enter their dots, so the cascode current adds m di/dt
* to the drop across lp and raises the shunt peaking at col.
lprim p1 xp {lp}
rprim xp p2 {2*3.14159265*15e9*lp/10}
lsec s2 xs {ls}
rsec xs s1 {2*3.14159265*15e9*ls/10}
kpair lprim lsec {k}
.ends
