.subckt coupled_coils p1 p2 s1 s2 lp=300p ls=300p k=0.8

* The secondary is dotted at s2, so with k > 0 the current that enters p2 and the current that enters s2
* oppose each other and the drop across lp is lp(1 - nk). Instance it as q1c q2e q2c col.
lprim p1 xp {lp}
rprim xp p2 {2*3.14159265*15e9*lp/10}
lsec s2 xs {ls}
rsec xs s1 {2*3.14159265*15e9*ls/10}
kpair lprim lsec {k}
.ends
