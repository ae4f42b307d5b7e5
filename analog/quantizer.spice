* Quantizer

.subckt quantizer vinp vinn x1p x1n x2p x2n vrefp vrefn vcm p2 p2b p2d p2db pa pab strobe
+ ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 ib_cmp5 ib_cmp6
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 vdda vddd vssa

xadder vinp vinn x1p x1n x2p x2n yp yn vcm p2 p2b p2d p2db pa pab vdda vssa adder

xladder vrefp vrefn r0p r0n r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n vssa ladder

* comparator k trips at (2k - 6)/7 of the reference on the adder sum
xcmp0 yp yn r0p r0n strobe ib_cmp0 therm0 vdda vddd vssa comparator
xcmp1 yp yn r1p r1n strobe ib_cmp1 therm1 vdda vddd vssa comparator
xcmp2 yp yn r2p r2n strobe ib_cmp2 therm2 vdda vddd vssa comparator
xcmp3 yp yn r3p r3n strobe ib_cmp3 therm3 vdda vddd vssa comparator
xcmp4 yp yn r4p r4n strobe ib_cmp4 therm4 vdda vddd vssa comparator
xcmp5 yp yn r5p r5n strobe ib_cmp5 therm5 vdda vddd vssa comparator
xcmp6 yp yn r6p r6n strobe ib_cmp6 therm6 vdda vddd vssa comparator

.ends quantizer
