.subckt level_up a y yb avdd dvdd vss

* input inverter on dvdd
xninv ab a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum lv inverter, it drives one 12u gate
xpinv ab a dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cross-coupled core
xn1 n1 a vss vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.1p ad=2.3p ps=16.7u pd=12.8u $ only 1.14 V of gate at ss, two fingers share the drain on n1
xn2 n2 ab vss vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.1p ad=2.3p ps=16.7u pd=12.8u $ mirrors xn1
xp1 n1 n2 avdd avdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, ratioed against xn1
xp2 n2 n1 avdd avdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, ratioed against xn2

* without dvdd both pull-downs are off and the core would keep any state, so a
* weak pull-up on n1 and a keeper on n2 force y = 0 and yb = avdd. the pull-up
* draws current only while a is high.
xpdef n1 vss avdd avdd sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ about 1 uA, leakage only when a is low
xnkeep n2 n1 vss vss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ holds n2 low when n1 is high

* each output is one inverter on the core node that its pull-down drives, so
* both outputs rise as fast as a pull-down acts. their falling edges wait for the
* weak pull-ups and take about 1.3 ns at ss.
xny y n1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the comparator's tail and resets directly
xpy y n1 avdd avdd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ rising edge in 0.46 ns at ss, 85 C
xnyb yb n2 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ yb mirrors y
xpyb yb n2 avdd avdd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u

.ends level_up
