* First integrator switches and DAC drivers

.subckt int1_switches vinp vinn vrefp vrefn vcm
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 rst
+ p1 p1b p1d p1db p2 p2b p2d p2db
+ botp0 botp1 botp2 botp3 botp4 botp5 botp6
+ botn0 botn1 botn2 botn3 botn4 botn5 botn6
+ topp topn sump sumn outp outn vdda vssa

* Junction areas come from the kit's own calculation from w and ng (as, ad, ps, pd left at zero).
* Each unit's reference is chosen by a mux that follows the latched select and
* reaches the bottom plate through a phi2d switch, so the mux only moves in phi1.

* top plates to vcm in phi1
xtvp topp p1 vcm vssa sg13_hv_nmos w=2u l=0.45u ; charge only, 78 ns to settle
xtvpp topp p1b vcm vdda sg13_hv_pmos w=4u l=0.4u ; balances the nmos injection
xtvn topn p1 vcm vssa sg13_hv_nmos w=2u l=0.45u
xtvnp topn p1b vcm vdda sg13_hv_pmos w=4u l=0.4u

* top plates to the summing nodes in phi2
xtsp topp p2 sump vssa sg13_hv_nmos w=8u l=0.45u ; 320 ohm at tt, 600 ohm at ss_hot with the pmos
xtspp topp p2b sump vdda sg13_hv_pmos w=16u l=0.4u ; vcm 1.5 V is mid-rail, both halves conduct
xtsn topn p2 sumn vssa sg13_hv_nmos w=8u l=0.45u
xtsnp topn p2b sumn vdda sg13_hv_pmos w=16u l=0.4u

* integrator reset across Cf1
xinv_rst rstb rst vssa vssa sg13_hv_nmos w=0.5u l=0.45u ; minimum inverter
xinv_rstp rstb rst vdda vdda sg13_hv_pmos w=1u l=0.4u
xrsp sump rst outn vssa sg13_hv_nmos w=2u l=0.45u ; held for two cycles, speed is no concern
xrspp sump rstb outn vdda sg13_hv_pmos w=4u l=0.4u
xrsn sumn rst outp vssa sg13_hv_nmos w=2u l=0.45u
xrsnp sumn rstb outp vdda sg13_hv_pmos w=4u l=0.4u

* limiters across Cf1
* Past full scale both integrators rail, and the second one's summing node
* was pushed 0.3 V below ground at ff_cold. A diode-connected pair across each
* feedback cap conducts from about 0.8 V up, far outside the swing of a
* conversion, so the OTA stays in its loop and the output stops near VCM +- 0.8 V.
xlimpa sump sump outn vssa sg13_hv_nmos w=2u l=0.5u ; carries the input charge of a railed cycle
xlimpb outn outn sump vssa sg13_hv_nmos w=2u l=0.5u
xlimna sumn sumn outp vssa sg13_hv_nmos w=2u l=0.5u
xlimnb outp outp sumn vssa sg13_hv_nmos w=2u l=0.5u

* unit 0: select latch open in phi1
xli0 sel0 p1 lat0 vssa sg13_hv_nmos w=0.5u l=0.45u ; minimum, loads only the level shifter
xlip0 sel0 p1b lat0 vdda sg13_hv_pmos w=1u l=0.4u
xla0 hb0 lat0 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xlap0 hb0 lat0 vdda vdda sg13_hv_pmos w=1u l=0.4u
xlb0 hold0 hb0 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xlbp0 hold0 hb0 vdda vdda sg13_hv_pmos w=1u l=0.4u
xlf0 hold0 p1b lat0 vssa sg13_hv_nmos w=0.5u l=0.45u ; keeper closes when phi1 opens
xlfp0 hold0 p1 lat0 vdda sg13_hv_pmos w=1u l=0.4u
* unit 0: reference mux
xmpp0 refp0 hb0 vrefp vdda sg13_hv_pmos w=8u l=0.4u ; vrefp 2.0 V passes on the pmos alone
xmpn0 refp0 hb0 vrefn vssa sg13_hv_nmos w=4u l=0.45u ; vrefn 1.0 V passes on the nmos alone
xmnp0 refn0 hold0 vrefp vdda sg13_hv_pmos w=8u l=0.4u
xmnn0 refn0 hold0 vrefn vssa sg13_hv_nmos w=4u l=0.45u
* unit 0: bottom plate switches
xsp0 botp0 p2d refp0 vssa sg13_hv_nmos w=4u l=0.45u ; with the mux 2.2 kohm to vrefp and 1.0 kohm to vrefn at tt
xspp0 botp0 p2db refp0 vdda sg13_hv_pmos w=8u l=0.4u ; 3.1 and 1.6 kohm at ss_hot
xsn0 botn0 p2d refn0 vssa sg13_hv_nmos w=4u l=0.45u
xsnp0 botn0 p2db refn0 vdda sg13_hv_pmos w=8u l=0.4u
xinp0 botp0 p1d vinp vssa sg13_hv_nmos w=2u l=0.45u ; input 1.0 to 2.0 V, 1.5 kohm at tt
xinpp0 botp0 p1db vinp vdda sg13_hv_pmos w=4u l=0.4u
xinn0 botn0 p1d vinn vssa sg13_hv_nmos w=2u l=0.45u
xinnp0 botn0 p1db vinn vdda sg13_hv_pmos w=4u l=0.4u

* unit 1: select latch open in phi1
xli1 sel1 p1 lat1 vssa sg13_hv_nmos w=0.5u l=0.45u
xlip1 sel1 p1b lat1 vdda sg13_hv_pmos w=1u l=0.4u
xla1 hb1 lat1 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xlap1 hb1 lat1 vdda vdda sg13_hv_pmos w=1u l=0.4u
xlb1 hold1 hb1 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xlbp1 hold1 hb1 vdda vdda sg13_hv_pmos w=1u l=0.4u
xlf1 hold1 p1b lat1 vssa sg13_hv_nmos w=0.5u l=0.45u
xlfp1 hold1 p1 lat1 vdda sg13_hv_pmos w=1u l=0.4u
* unit 1: reference mux
xmpp1 refp1 hb1 vrefp vdda sg13_hv_pmos w=8u l=0.4u
xmpn1 refp1 hb1 vrefn vssa sg13_hv_nmos w=4u l=0.45u
xmnp1 refn1 hold1 vrefp vdda sg13_hv_pmos w=8u l=0.4u
xmnn1 refn1 hold1 vrefn vssa sg13_hv_nmos w=4u l=0.45u
* unit 1: bottom plate switches
xsp1 botp1 p2d refp1 vssa sg13_hv_nmos w=4u l=0.45u
xspp1 botp1 p2db refp1 vdda sg13_hv_pmos w=8u l=0.4u
xsn1 botn1 p2d refn1 vssa sg13_hv_nmos w=4u l=0.45u
xsnp1 botn1 p2db refn1 vdda sg13_hv_pmos w=8u l=0.4u
xinp1 botp1 p1d vinp vssa sg13_hv_nmos w=2u l=0.45u
xinpp1 botp1 p1db vinp vdda sg13_hv_pmos w=4u l=0.4u
xinn1 botn1 p1d vinn vssa sg13_hv_nmos w=2u l=0.45u
xinnp1 botn1 p1db vinn vdda sg13_hv_pmos w=4u l=0.4u

* unit 2: select latch open in phi1
xli2 sel2 p1 lat2 vssa sg13_hv_nmos w=0.5u l=0.45u
xlip2 sel2 p1b lat2 vdda sg13_hv_pmos w=1u l=0.4u
xla2 hb2 lat2 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xlap2 hb2 lat2 vdda vdda sg13_hv_pmos w=1u l=0.4u
xlb2 hold2 hb2 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xlbp2 hold2 hb2 vdda vdda sg13_hv_pmos w=1u l=0.4u
xlf2 hold2 p1b lat2 vssa sg13_hv_nmos w=0.5u l=0.45u
xlfp2 hold2 p1 lat2 vdda sg13_hv_pmos w=1u l=0.4u
* unit 2: reference mux
xmpp2 refp2 hb2 vrefp vdda sg13_hv_pmos w=8u l=0.4u
xmpn2 refp2 hb2 vrefn vssa sg13_hv_nmos w=4u l=0.45u
xmnp2 refn2 hold2 vrefp vdda sg13_hv_pmos w=8u l=0.4u
xmnn2 refn2 hold2 vrefn vssa sg13_hv_nmos w=4u l=0.45u
* unit 2: bottom plate switches
xsp2 botp2 p2d refp2 vssa sg13_hv_nmos w=4u l=0.45u
xspp2 botp2 p2db refp2 vdda sg13_hv_pmos w=8u l=0.4u
xsn2 botn2 p2d refn2 vssa sg13_hv_nmos w=4u l=0.45u
xsnp2 botn2 p2db refn2 vdda sg13_hv_pmos w=8u l=0.4u
xinp2 botp2 p1d vinp vssa sg13_hv_nmos w=2u l=0.45u
xinpp2 botp2 p1db vinp vdda sg13_hv_pmos w=4u l=0.4u
xinn2 botn2 p1d vinn vssa sg13_hv_nmos w=2u l=0.45u
xinnp2 botn2 p1db vinn vdda sg13_hv_pmos w=4u l=0.4u

* unit 3: select latch open in phi1
xli3 sel3 p1 lat3 vssa sg13_hv_nmos w=0.5u l=0.45u
xlip3 sel3 p1b lat3 vdda sg13_hv_pmos w=1u l=0.4u
xla3 hb3 lat3 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xlap3 hb3 lat3 vdda vdda sg13_hv_pmos w=1u l=0.4u
xlb3 hold3 hb3 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xlbp3 hold3 hb3 vdda vdda sg13_hv_pmos w=1u l=0.4u
xlf3 hold3 p1b lat3 vssa sg13_hv_nmos w=0.5u l=0.45u
xlfp3 hold3 p1 lat3 vdda sg13_hv_pmos w=1u l=0.4u
* unit 3: reference mux
xmpp3 refp3 hb3 vrefp vdda sg13_hv_pmos w=8u l=0.4u
xmpn3 refp3 hb3 vrefn vssa sg13_hv_nmos w=4u l=0.45u
xmnp3 refn3 hold3 vrefp vdda sg13_hv_pmos w=8u l=0.4u
xmnn3 refn3 hold3 vrefn vssa sg13_hv_nmos w=4u l=0.45u
* unit 3: bottom plate switches
xsp3 botp3 p2d refp3 vssa sg13_hv_nmos w=4u l=0.45u
xspp3 botp3 p2db refp3 vdda sg13_hv_pmos w=8u l=0.4u
xsn3 botn3 p2d refn3 vssa sg13_hv_nmos w=4u l=0.45u
xsnp3 botn3 p2db refn3 vdda sg13_hv_pmos w=8u l=0.4u
xinp3 botp3 p1d vinp vssa sg13_hv_nmos w=2u l=0.45u
xinpp3 botp3 p1db vinp vdda sg13_hv_pmos w=4u l=0.4u
xinn3 botn3 p1d vinn vssa sg13_hv_nmos w=2u l=0.45u
xinnp3 botn3 p1db vinn vdda sg13_hv_pmos w=4u l=0.4u

* unit 4: select latch open in phi1
xli4 sel4 p1 lat4 vssa sg13_hv_nmos w=0.5u l=0.45u
xlip4 sel4 p1b lat4 vdda sg13_hv_pmos w=1u l=0.4u
xla4 hb4 lat4 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xlap4 hb4 lat4 vdda vdda sg13_hv_pmos w=1u l=0.4u
xlb4 hold4 hb4 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xlbp4 hold4 hb4 vdda vdda sg13_hv_pmos w=1u l=0.4u
xlf4 hold4 p1b lat4 vssa sg13_hv_nmos w=0.5u l=0.45u
xlfp4 hold4 p1 lat4 vdda sg13_hv_pmos w=1u l=0.4u
* unit 4: reference mux
xmpp4 refp4 hb4 vrefp vdda sg13_hv_pmos w=8u l=0.4u
xmpn4 refp4 hb4 vrefn vssa sg13_hv_nmos w=4u l=0.45u
xmnp4 refn4 hold4 vrefp vdda sg13_hv_pmos w=8u l=0.4u
xmnn4 refn4 hold4 vrefn vssa sg13_hv_nmos w=4u l=0.45u
* unit 4: bottom plate switches
xsp4 botp4 p2d refp4 vssa sg13_hv_nmos w=4u l=0.45u
xspp4 botp4 p2db refp4 vdda sg13_hv_pmos w=8u l=0.4u
xsn4 botn4 p2d refn4 vssa sg13_hv_nmos w=4u l=0.45u
xsnp4 botn4 p2db refn4 vdda sg13_hv_pmos w=8u l=0.4u
xinp4 botp4 p1d vinp vssa sg13_hv_nmos w=2u l=0.45u
xinpp4 botp4 p1db vinp vdda sg13_hv_pmos w=4u l=0.4u
xinn4 botn4 p1d vinn vssa sg13_hv_nmos w=2u l=0.45u
xinnp4 botn4 p1db vinn vdda sg13_hv_pmos w=4u l=0.4u

* unit 5: select latch open in phi1
xli5 sel5 p1 lat5 vssa sg13_hv_nmos w=0.5u l=0.45u
xlip5 sel5 p1b lat5 vdda sg13_hv_pmos w=1u l=0.4u
xla5 hb5 lat5 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xlap5 hb5 lat5 vdda vdda sg13_hv_pmos w=1u l=0.4u
xlb5 hold5 hb5 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xlbp5 hold5 hb5 vdda vdda sg13_hv_pmos w=1u l=0.4u
xlf5 hold5 p1b lat5 vssa sg13_hv_nmos w=0.5u l=0.45u
xlfp5 hold5 p1 lat5 vdda sg13_hv_pmos w=1u l=0.4u
* unit 5: reference mux
xmpp5 refp5 hb5 vrefp vdda sg13_hv_pmos w=8u l=0.4u
xmpn5 refp5 hb5 vrefn vssa sg13_hv_nmos w=4u l=0.45u
xmnp5 refn5 hold5 vrefp vdda sg13_hv_pmos w=8u l=0.4u
xmnn5 refn5 hold5 vrefn vssa sg13_hv_nmos w=4u l=0.45u
* unit 5: bottom plate switches
xsp5 botp5 p2d refp5 vssa sg13_hv_nmos w=4u l=0.45u
xspp5 botp5 p2db refp5 vdda sg13_hv_pmos w=8u l=0.4u
xsn5 botn5 p2d refn5 vssa sg13_hv_nmos w=4u l=0.45u
xsnp5 botn5 p2db refn5 vdda sg13_hv_pmos w=8u l=0.4u
xinp5 botp5 p1d vinp vssa sg13_hv_nmos w=2u l=0.45u
xinpp5 botp5 p1db vinp vdda sg13_hv_pmos w=4u l=0.4u
xinn5 botn5 p1d vinn vssa sg13_hv_nmos w=2u l=0.45u
xinnp5 botn5 p1db vinn vdda sg13_hv_pmos w=4u l=0.4u

* unit 6: select latch open in phi1
xli6 sel6 p1 lat6 vssa sg13_hv_nmos w=0.5u l=0.45u
xlip6 sel6 p1b lat6 vdda sg13_hv_pmos w=1u l=0.4u
xla6 hb6 lat6 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xlap6 hb6 lat6 vdda vdda sg13_hv_pmos w=1u l=0.4u
xlb6 hold6 hb6 vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xlbp6 hold6 hb6 vdda vdda sg13_hv_pmos w=1u l=0.4u
xlf6 hold6 p1b lat6 vssa sg13_hv_nmos w=0.5u l=0.45u
xlfp6 hold6 p1 lat6 vdda sg13_hv_pmos w=1u l=0.4u
* unit 6: reference mux
xmpp6 refp6 hb6 vrefp vdda sg13_hv_pmos w=8u l=0.4u
xmpn6 refp6 hb6 vrefn vssa sg13_hv_nmos w=4u l=0.45u
xmnp6 refn6 hold6 vrefp vdda sg13_hv_pmos w=8u l=0.4u
xmnn6 refn6 hold6 vrefn vssa sg13_hv_nmos w=4u l=0.45u
* unit 6: bottom plate switches
xsp6 botp6 p2d refp6 vssa sg13_hv_nmos w=4u l=0.45u
xspp6 botp6 p2db refp6 vdda sg13_hv_pmos w=8u l=0.4u
xsn6 botn6 p2d refn6 vssa sg13_hv_nmos w=4u l=0.45u
xsnp6 botn6 p2db refn6 vdda sg13_hv_pmos w=8u l=0.4u
xinp6 botp6 p1d vinp vssa sg13_hv_nmos w=2u l=0.45u
xinpp6 botp6 p1db vinp vdda sg13_hv_pmos w=4u l=0.4u
xinn6 botn6 p1d vinn vssa sg13_hv_nmos w=2u l=0.45u
xinnp6 botn6 p1db vinn vdda sg13_hv_pmos w=4u l=0.4u

.ends int1_switches
