bias_startup bench: bias currents after a 10 us VDDA ramp
.include ../analog/bias.spice

* Supply, 0 to VDDA in 10 us through 1 ohm
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdda 1

* Bias with every output on its consumer diode
xbias vdda 0 ib_ota ib_ota2 ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 ib_cmp5 ib_cmp6 bias
vota ib_ota diode_ota 0
vota2 ib_ota2 diode_ota2 0
vcmp0 ib_cmp0 diode_cmp0 0
vcmp1 ib_cmp1 diode_cmp1 0
vcmp2 ib_cmp2 diode_cmp2 0
vcmp3 ib_cmp3 diode_cmp3 0
vcmp4 ib_cmp4 diode_cmp4 0
vcmp5 ib_cmp5 diode_cmp5 0
vcmp6 ib_cmp6 diode_cmp6 0
xdota diode_ota diode_ota 0 0 sg13_hv_nmos w=2u l=2u
xdota2 diode_ota2 diode_ota2 0 0 sg13_hv_nmos w=2u l=2u
xdcmp0 diode_cmp0 diode_cmp0 0 0 sg13_hv_nmos w=2u l=2u
xdcmp1 diode_cmp1 diode_cmp1 0 0 sg13_hv_nmos w=2u l=2u
xdcmp2 diode_cmp2 diode_cmp2 0 0 sg13_hv_nmos w=2u l=2u
xdcmp3 diode_cmp3 diode_cmp3 0 0 sg13_hv_nmos w=2u l=2u
xdcmp4 diode_cmp4 diode_cmp4 0 0 sg13_hv_nmos w=2u l=2u
xdcmp5 diode_cmp5 diode_cmp5 0 0 sg13_hv_nmos w=2u l=2u
xdcmp6 diode_cmp6 diode_cmp6 0 0 sg13_hv_nmos w=2u l=2u

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vsupply) i(vota) i(vota2) i(vcmp0) i(vcmp1) i(vcmp2) i(vcmp3) i(vcmp4) i(vcmp5) i(vcmp6)

* Ramp, then hold for 30 us
tran 20n 40u
echo "bias_startup: transient done"

* Write the currents for the post script
set wr_singlescale
wrdata bias_startup.txt -i(vsupply) i(vota) i(vota2) i(vcmp0) i(vcmp1) i(vcmp2) i(vcmp3) i(vcmp4) i(vcmp5) i(vcmp6)
echo "bias_startup: currents written"
.endc
.end
