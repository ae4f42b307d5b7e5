* Modulator

.subckt modulator vinp vinn vrefp vrefn vcm clk
+ sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 sel_in6 rst_in cmrst_in
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 sample vdda vddd vssa

* bias
xbias vdda vssa ib_ota ib_ota2 ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 ib_cmp5 ib_cmp6 bias

* level shifters
xlclk clk clk_hv clk_hvb vddd vdda vssa level_up
xlsel0 sel_in0 sel0 selb0 vddd vdda vssa level_up
xlsel1 sel_in1 sel1 selb1 vddd vdda vssa level_up
xlsel2 sel_in2 sel2 selb2 vddd vdda vssa level_up
xlsel3 sel_in3 sel3 selb3 vddd vdda vssa level_up
xlsel4 sel_in4 sel4 selb4 vddd vdda vssa level_up
xlsel5 sel_in5 sel5 selb5 vddd vdda vssa level_up
xlsel6 sel_in6 sel6 selb6 vddd vdda vssa level_up
xlrst rst_in rst rstb vddd vdda vssa level_up
xlcmrst cmrst_in cmrst cmrstb vddd vdda vssa level_up

* phases
xphase clk_hv p1 p1b p1d p1db p2 p2b p2d p2db pa pab strobe strobeb vdda vssa phase_gen

* comparator sample for the logic, pa shifted down to VDDD
xldpa pab sample vddd vssa level_down

* loop filter
xint1 vinp vinn vrefp vrefn vcm sel0 sel1 sel2 sel3 sel4 sel5 sel6 rst cmrst cmrstb
+ p1 p1b p1d p1db p2 p2b p2d p2db ib_ota x1p x1n vdda vssa int1
xint2 x1p x1n vcm rst cmrst cmrstb p1 p1b p1d p1db p2 p2b p2d p2db ib_ota2 x2p x2n vdda vssa int2

* quantizer
xquant vinp vinn x1p x1n x2p x2n vrefp vrefn vcm p2 p2b p2d p2db pa pab strobe
+ ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 ib_cmp5 ib_cmp6
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 vdda vddd vssa quantizer
.ends modulator
