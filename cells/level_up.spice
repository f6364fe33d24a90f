.subckt level_up a y yb avdd dvdd vss

* input inverter on dvdd
xninv ab a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum lv inverter, it drives one 8u gate
xpinv ab a dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cross-coupled core
xn1 n1 a vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ beats xp1 with 1.14 V gate at ss
xn2 n2 ab vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ beats xp2 with 1.14 V gate at ss
xp1 n1 n2 avdd avdd sg13_hv_pmos w=0.8u l=0.5u as=0.27p ad=0.27p ps=2.28u pd=2.28u $ weak, ratioed against xn1
xp2 n2 n1 avdd avdd sg13_hv_pmos w=0.8u l=0.5u as=0.27p ad=0.27p ps=2.28u pd=2.28u $ weak, ratioed against xn2

* without dvdd both pull-downs are off and the core would keep any state, so a
* weak pull-up on n1 and a keeper on n2 force y = 0 and yb = avdd. the pull-up
* draws current only while a is high.
xpdef n1 vss avdd avdd sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ about 1 uA, leakage only when a is low
xnkeep n2 n1 vss vss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ holds n2 low when n1 is high

* output buffers
xny1 y1 n2 vss vss sg13_hv_nmos w=0.8u l=0.45u as=0.27p ad=0.27p ps=2.28u pd=2.28u $ light load on the core
xpy1 y1 n2 avdd avdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xny y y1 vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 30 fF with 10-90 % edges near 150 ps
xpy y y1 avdd avdd sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ with xny, edges near 150 ps into 30 fF
xnyb1 yb1 n1 vss vss sg13_hv_nmos w=0.8u l=0.45u as=0.27p ad=0.27p ps=2.28u pd=2.28u $ yb path mirrors the y path
xpyb1 yb1 n1 avdd avdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnyb yb yb1 vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpyb yb yb1 avdd avdd sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends level_up
