.subckt offset_dac out d0 d1 d2 d3 d4 d5 half en_hv idac avdd vss

* enable
xmenp en_b en_hv avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmenn en_b en_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* source reference
* Every source unit is 0.8u/0.5u over 7.5 kOhm and 4u of switch (0.18 V at 20 uA). The drop is kept
* small so that idac stays above 0.55 V for the bias block's npn sink at ss, 0 C.
xmrefsw tref vss avdd avdd sg13_hv_pmos w=20u l=0.4u ng=3 as=3.4p ad=3.4p ps=22u pd=22u $ always on, as five units' switches
xrref tref sref vss rppd w=2.5u l=14.5u $ five units for 100 uA
xmref idac idac sref avdd sg13_hv_pmos w=4u l=0.5u ng=5 as=0.88p ad=0.88p ps=7u pd=7u
xmrefoff idac en_hv avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate line off

* sink reference
* Three of the four copy units feed the reference's drain, which sits near out like the sinks' drains,
* so they see the source units' vsd. Only the fourth, which lifts the gate line through xrvds, sees a
* lower vsd, and its channel-length error is diluted four times.
xmcopysw tcopy vss avdd avdd sg13_hv_pmos w=16u l=0.4u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ always on, as four units' switches
xrcopy tcopy scopy vss rppd w=2u l=14.5u $ four units, 80 uA
xmcopy dnref idac scopy avdd sg13_hv_pmos w=2.4u l=0.5u ng=3 as=0.68p ad=0.44p ps=5.6u pd=3.4u $ three units
xmcopyg nref idac scopy avdd sg13_hv_pmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ one unit
xrvds nref dnref vss rppd w=0.5u l=40u $ 20.8 kOhm, vds as the sink's at 0.9 V
xmnref dnref nref snref vss sg13_hv_nmos w=2.2u l=0.5u ng=4 as=0.583p ad=0.418p ps=5.42u pd=3.72u $ four sink units
xrnref snref bnref vss rppd w=2u l=9.5u $ four units of xrsink
xmnrefsw bnref avdd vss vss sg13_hv_nmos w=7u l=0.45u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u $ always on, as four units' switches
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
xmb4n d4_b d4 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bit 4 must turn on with the sink
xms4pa sel4_mid d4_b avdd avdd sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xms4pb sel4 en_b sel4_mid avdd sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xms4na sel4 d4_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms4nb sel4 en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmbhp half_b half avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbhn half_b half vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmshpa selh_mid half_b avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmshpb selh en_b selh_mid avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmshna selh half_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmshnb selh en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xms5pa sel5_mid d5 avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms5pb sel5 en_b sel5_mid avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms5na sel5 d5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms5nb sel5 en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi5p sel5_b sel5 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi5n sel5_b sel5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo5p sel5_on sel5_b avdd avdd sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ weak, the sink switch closes slowly, which softens the kick into in
xmo5n sel5_on sel5_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* top switch drivers
xmn0p nsel0 sel0 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small, up to 16u of switch gate
xmn0n nsel0 sel0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn1p nsel1 sel1 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1n nsel1 sel1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn2p nsel2 sel2 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2n nsel2 sel2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn3p nsel3 sel3 avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the size for 32u of switch
xmn3n nsel3 sel3 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn4p nsel4 sel4 avdd avdd sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmn4n nsel4 sel4 vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ pulls the 64u switch gate down, which turns bit 4 on

* source bank
* The unit gates stay on idac and each bit is switched at the top of its resistors, so a bit that turns
* on draws its charge from avdd and not from the shared gate line. The drains stay on out alone,
* because a series switch there that passes 320 uA needs about 20u and breaks the capacitance budget.
xmtop0 tsrc0 nsel0 avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4u per unit, 30 mV at 20 uA
xrsrc0 tsrc0 ssrc0 vss rppd w=0.5u l=14.5u
xmsrc0 out idac ssrc0 avdd sg13_hv_pmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ high VOV keeps out small

xmtop1 tsrc1 nsel1 avdd avdd sg13_hv_pmos w=8u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrsrc1 tsrc1 ssrc1 vss rppd w=1u l=14.5u
xmsrc1 out idac ssrc1 avdd sg13_hv_pmos w=1.6u l=0.5u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u $ shared drain on out

xmtop2 tsrc2 nsel2 avdd avdd sg13_hv_pmos w=16u l=0.4u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
xrsrc2 tsrc2 ssrc2 vss rppd w=2u l=14.5u
xmsrc2 out idac ssrc2 avdd sg13_hv_pmos w=3.2u l=0.5u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u

xmtop3 tsrc3 nsel3 avdd avdd sg13_hv_pmos w=32u l=0.4u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u
xrsrc3 tsrc3 ssrc3 vss rppd w=4u l=14.5u
xmsrc3 out idac ssrc3 avdd sg13_hv_pmos w=6.4u l=0.5u ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u

xmtop4 tsrc4 nsel4 avdd avdd sg13_hv_pmos w=64u l=0.4u ng=8 as=10.9p ad=10.9p ps=69.4u pd=69.4u
xrsrc4 tsrc4 ssrc4 vss rppd w=8u l=14.5u
xmsrc4 out idac ssrc4 avdd sg13_hv_pmos w=12.8u l=0.5u ng=16 as=2.672p ad=2.432p ps=21.08u pd=18.88u

* 32 unit sink
xrsink ssink bsink vss rppd w=16u l=9.5u $ 156 Ohm, 0.1 V at 640 uA
xmsink out nref ssink vss sg13_hv_nmos w=17.6u l=0.5u ng=32 as=3.509p ad=3.344p ps=31.46u pd=29.76u $ saturated down to 0.75 V
xmbot5 bsink sel5_on vss vss sg13_hv_nmos w=56u l=0.45u ng=8 as=9.52p ad=9.52p ps=61.4u pd=61.4u $ 1.75u per unit, 30 mV at 640 uA

* half step
xrhalf shalf bhalf vss rppd w=0.5u l=19u
xmhalf out nref shalf vss sg13_hv_nmos w=0.55u l=1u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u $ one unit at double length, 10 uA
xmboth bhalf selh vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends offset_dac
