* Second integrator switches

.subckt int2_switches x1p x1n vcm rst p1 p1b p1d p1db p2 p2b p2d p2db
+ botp botn topp topn sump sumn outp outn vdda vssa

* Junction areas come from the kit's own calculation from w and ng (as, ad, ps, pd left at zero).

* top plates to vcm in phi1
xtvp topp p1 vcm vssa sg13_hv_nmos w=1u l=0.45u ; 0.35 pF, 78 ns to settle
xtvpp topp p1b vcm vdda sg13_hv_pmos w=2u l=0.4u
xtvn topn p1 vcm vssa sg13_hv_nmos w=1u l=0.45u
xtvnp topn p1b vcm vdda sg13_hv_pmos w=2u l=0.4u

* top plates to the summing nodes in phi2
xtsp topp p2 sump vssa sg13_hv_nmos w=4u l=0.45u ; half the first integrator's, for half the capacitance
xtspp topp p2b sump vdda sg13_hv_pmos w=8u l=0.4u
xtsn topn p2 sumn vssa sg13_hv_nmos w=4u l=0.45u
xtsnp topn p2b sumn vdda sg13_hv_pmos w=8u l=0.4u

* bottom plates track x1 in phi1d
xbxp botp p1d x1p vssa sg13_hv_nmos w=2u l=0.45u ; x1 swings 1.0 to 2.0 V, transmission gate
xbxpp botp p1db x1p vdda sg13_hv_pmos w=4u l=0.4u
xbxn botn p1d x1n vssa sg13_hv_nmos w=2u l=0.45u
xbxnp botn p1db x1n vdda sg13_hv_pmos w=4u l=0.4u

* bottom plates to vcm in phi2d
xbvp botp p2d vcm vssa sg13_hv_nmos w=2u l=0.45u
xbvpp botp p2db vcm vdda sg13_hv_pmos w=4u l=0.4u
xbvn botn p2d vcm vssa sg13_hv_nmos w=2u l=0.45u
xbvnp botn p2db vcm vdda sg13_hv_pmos w=4u l=0.4u

* integrator reset across Cf2
xinv_rst rstb rst vssa vssa sg13_hv_nmos w=1u l=0.45u ; drives the wider reset pmos
xinv_rstp rstb rst vdda vdda sg13_hv_pmos w=2u l=0.4u
xrsp sump rst outn vssa sg13_hv_nmos w=4u l=0.45u ; its resistance is a pole of the loop in reset
xrspp sump rstb outn vdda sg13_hv_pmos w=8u l=0.4u ; 1 um wide gave 54 deg at ff, 85 C, VDDA 3.0 V
xrsn sumn rst outp vssa sg13_hv_nmos w=4u l=0.45u
xrsnp sumn rstb outp vdda sg13_hv_pmos w=8u l=0.4u

* limiters across Cf2
* Past full scale the integrators rail, the OTA leaves its loop and the
* summing node walks below ground. A diode-connected pair across each
* feedback cap conducts from about 0.8 V up, far outside the swing of a
* conversion, so the OTA stays in its loop and the output stops near VCM +- 0.8 V.
xlimpa sump sump outn vssa sg13_hv_nmos w=2u l=0.5u ; sinks the input charge of a railed cycle
xlimpb outn outn sump vssa sg13_hv_nmos w=2u l=0.5u
xlimna sumn sumn outp vssa sg13_hv_nmos w=2u l=0.5u
xlimnb outp outp sumn vssa sg13_hv_nmos w=2u l=0.5u

* wiring
xwtp topp vssa cparasitic c=5f
xwtn topn vssa cparasitic c=5f
xwbp botp vssa cparasitic c=5f
xwbn botn vssa cparasitic c=5f
.ends int2_switches
