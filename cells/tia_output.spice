.subckt tia_output op on outp outn vbn en_hvb avdd vss

* followers
xqfp avdd op outp vss npn13G2 Nx=4 $ low rb for 100 fF, 0.75 mA per Nx
xqfn avdd on outn vss npn13G2 Nx=4

* sinks, 30 x 100 uA each
* The series resistor hides the sinks' 40 fF of collector capacitance from outp and outn, and its
* 0.3 V drop keeps the sinks' VCE under 1.5 V when the pair is fully switched.
xrisop outp sinkp vss rppd w=6u l=2.04u $ 100 Ohm
xrison outn sinkn vss rppd w=6u l=2.04u
xqsp1 sinkp vbn esp1 vss npn13G2 Nx=10
xqsp2 sinkp vbn esp2 vss npn13G2 Nx=10
xqsp3 sinkp vbn esp3 vss npn13G2 Nx=10
xqsn1 sinkn vbn esn1 vss npn13G2 Nx=10
xqsn2 sinkn vbn esn2 vss npn13G2 Nx=10
xqsn3 sinkn vbn esn3 vss npn13G2 Nx=10
xresp1 esp1 vss vss rppd w=10u l=7.51u $ 2 kOhm / 10
xresp2 esp2 vss vss rppd w=10u l=7.51u
xresp3 esp3 vss vss rppd w=10u l=7.51u
xresn1 esn1 vss vss rppd w=10u l=7.51u
xresn2 esn2 vss vss rppd w=10u l=7.51u
xresn3 esn3 vss vss rppd w=10u l=7.51u

* base clamps
xclampp op en_hvb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclampn on en_hvb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends tia_output
