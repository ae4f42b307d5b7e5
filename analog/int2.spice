* Second integrator

.subckt int2 x1p x1n vcm rst cmrst cmrstb p1 p1b p1d p1db p2 p2b p2d p2db ib x2p x2n vdda vssa

* x2p is the OTA's outn: the integrator is non-inverting from x1p to x2p.
xswitches x1p x1n vcm rst p1 p1b p1d p1db p2 p2b p2d p2db
+ botp botn topp topn sump sumn x2n x2p vdda vssa int2_switches
xcaps botp botn topp topn sump sumn x2n x2p vssa int2_caps
xota sump sumn x2n x2p cmc vbcm cmrst cmrstb ib vdda vssa ota2
xcmfb x2n x2p cmc vcm vbcm cmrst p1 p1b p2 p2b vdda vssa cmfb2
.ends int2
