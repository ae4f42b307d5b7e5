* First integrator

.subckt int1 vinp vinn vrefp vrefn vcm sel0 sel1 sel2 sel3 sel4 sel5 sel6 rst cmrst cmrstb
+ p1 p1b p1d p1db p2 p2b p2d p2db ib x1p x1n vdda vssa

* x1p is the OTA's outn: the integrator is non-inverting from vinp to x1p.
xswitches vinp vinn vrefp vrefn vcm sel0 sel1 sel2 sel3 sel4 sel5 sel6 rst p1 p1b p1d p1db p2 p2b p2d p2db
+ botp0 botp1 botp2 botp3 botp4 botp5 botp6
+ botn0 botn1 botn2 botn3 botn4 botn5 botn6
+ topp topn sump sumn x1n x1p vdda vssa int1_switches
xcaps botp0 botp1 botp2 botp3 botp4 botp5 botp6
+ botn0 botn1 botn2 botn3 botn4 botn5 botn6
+ topp topn sump sumn x1n x1p vssa int1_caps
xota sump sumn x1n x1p cmc vbcm cmrst cmrstb ib vdda vssa ota
xcmfb x1n x1p cmc vcm vbcm cmrst p1 p1b p2 p2b vdda vssa cmfb
.ends int1
