.subckt offset_dac out d0 d1 d2 d3 d4 d5 half en_hv idac avdd vss

* enable
xmenp en_b en_hv avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmenn en_b en_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* source reference
* Every source unit is 0.8u/0.5u over 7.5 kOhm (0.15 V at 20 uA). The drop is kept small so that idac
* stays above 0.55 V for the bias block's npn sink at ss, 0 C.
xrref avdd sref vss rppd w=2.5u l=14.5u $ five units for 100 uA
xmref idac idac sref avdd sg13_hv_pmos w=4u l=0.5u ng=5 as=0.88p ad=0.88p ps=7u pd=7u
xmrefoff idac en_hv avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate line off

* sink reference
* Seven units on each side, 140 uA. With the sink itself, the copy and the sink's diode are the only
* devices that bit 5 does not share with bits 0 to 4, and their current sets how fast nref recovers
* when the sink switches. Eight units held the DAC to 0.043 LSB at its strobe at ss, 85 C but drew
* 0.706 mA at ff, 85 C; seven give 0.051 LSB and 0.687 mA (design failures).
xrcopy avdd scopy vss rppd w=3.5u l=14.5u $ seven units, 140 uA
xmcopy nref idac scopy avdd sg13_hv_pmos w=5.6u l=0.5u ng=7 as=1.184p ad=1.184p ps=9.36u pd=9.36u $ seven source units of 0.8u/0.5u at 20 uA, as the bank's
xrnref snref vss vss rppd w=3.5u l=9.5u $ 0.1 V, sink headroom at 0.75 V
xrvds nref dnref vss rppd w=1.75u l=22u $ VDS as the sink's at 0.9 V
xmnref dnref nref snref vss sg13_hv_nmos w=3.85u l=0.5u ng=7 as=0.814p ad=0.814p ps=7.36u pd=7.36u $ seven of the sink's 0.55u/0.5u units at its 20 uA each
xmnrefoff nref en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switch drivers
* sel is the bit and en_hv, so every unit is off in power-down whatever the bits hold.
xmb0p d0_b d0 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb0n d0_b d0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms0pa sel0_mid d0_b avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms0pb sel0 en_b sel0_mid avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms0na sel0 d0_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms0nb sel0 en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmb1p d1_b d1 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb1n d1_b d1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1pa sel1_mid d1_b avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms1pb sel1 en_b sel1_mid avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms1na sel1 d1_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1nb sel1 en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmb2p d2_b d2 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2n d2_b d2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2pa sel2_mid d2_b avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms2pb sel2 en_b sel2_mid avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms2na sel2 d2_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2nb sel2 en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmb3p d3_b d3 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb3n d3_b d3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms3pa sel3_mid d3_b avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms3pb sel3 en_b sel3_mid avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms3na sel3 d3_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms3nb sel3 en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmb4p d4_b d4 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb4n d4_b d4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms4pa sel4_mid d4_b avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms4pb sel4 en_b sel4_mid avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms4na sel4 d4_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms4nb sel4 en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmbhp half_b half avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbhn half_b half vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmshpa selh_mid half_b avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmshpb selh en_b selh_mid avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmshna selh half_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmshnb selh en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmihp selh_b selh avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmihn selh_b selh vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xms5pa sel5_mid d5 avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms5pb sel5 en_b sel5_mid avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms5na sel5 d5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms5nb sel5 en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi5p sel5_b sel5 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi5n sel5_b sel5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* source bank
* The units are gate-switched with their drains on out, because a series switch that passes
* bit 4's 220 uA at out = 1.05 V needs about 14u of sg13_hv_nmos and breaks the capacitance budget.
* Bits 0 to 5 weigh 1, 2, 3, 6, 11 and 20 units, so each of the first three trials leaves 4, 2 and
* 1 units of range to undo a wrong decision.
xrsrc0 avdd ssrc0 vss rppd w=0.5u l=14.5u
xmsrc0 out gsrc0 ssrc0 avdd sg13_hv_pmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ high VOV keeps out small
xmon0 gsrc0 sel0 idac vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoff0 gsrc0 sel0 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xrsrc1 avdd ssrc1 vss rppd w=1u l=14.5u
xmsrc1 out gsrc1 ssrc1 avdd sg13_hv_pmos w=1.6u l=0.5u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u $ shared drain on out
xmon1 gsrc1 sel1 idac vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoff1 gsrc1 sel1 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xrsrc2 avdd ssrc2 vss rppd w=1.5u l=14.5u $ three units
xmsrc2 out gsrc2 ssrc2 avdd sg13_hv_pmos w=2.4u l=0.5u ng=3 as=0.576p ad=0.576p ps=4.64u pd=4.64u
xmon2 gsrc2 sel2 idac vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoff2 gsrc2 sel2 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xrsrc3 avdd ssrc3 vss rppd w=3u l=14.5u $ six units
xmsrc3 out gsrc3 ssrc3 avdd sg13_hv_pmos w=4.8u l=0.5u ng=6 as=1.152p ad=0.912p ps=9.28u pd=7.08u
xmon3 gsrc3 sel3 idac vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate charge in under 1 ns
xmoff3 gsrc3 sel3 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xrsrc4 avdd ssrc4 vss rppd w=5.5u l=14.5u $ eleven units
xmsrc4 out gsrc4 ssrc4 avdd sg13_hv_pmos w=8.8u l=0.5u ng=11 as=1.792p ad=1.792p ps=14.08u pd=14.08u
xmon4 gsrc4 sel4 idac vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ gate charge in under 1 ns
xmoff4 gsrc4 sel4 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 20 unit sink, on while bit 5 is low
xrsink ssink vss vss rppd w=10u l=9.5u $ 250 Ohm, 0.1 V at 400 uA
xmsink out gsink ssink vss sg13_hv_nmos w=11u l=0.5u ng=20 as=2.255p ad=2.09p ps=20.3u pd=18.6u $ saturated down to 0.75 V
xmon5 gsink sel5 nref vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ low ron, its noise reaches the gate
xmoff5 gsink sel5_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* half step
xrhalf shalf vss vss rppd w=0.5u l=19u
xmhalf out ghalf shalf vss sg13_hv_nmos w=0.55u l=1u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u $ one unit at double length, 10 uA
xmonh ghalf selh nref vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffh ghalf selh_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends offset_dac
