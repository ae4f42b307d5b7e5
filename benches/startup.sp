Integrators from zero supplies to the first integration cycle
.include ../analog/int1.spice
.include ../analog/int2.spice
.include ../analog/ota.spice
.include ../analog/cmfb.spice
.include ../analog/int1_switches.spice
.include ../analog/int1_caps.spice
.include ../analog/ota2.spice
.include ../analog/cmfb2.spice
.include ../analog/int2_switches.spice
.include ../analog/int2_caps.spice
.include ../analog/adder.spice
.include ../analog/bias.spice
.include ../analog/level_up.spice
.include ../analog/phase_gen.spice
* the kit cell library is found on the sourcepath of the kit .spiceinit
.include sg13g2_stdcell.spice

* Converter schedule, edge n at 1.4 us + n periods
* CM_RST falls at edge 5, two rises after RST_N's release at edge 3.5, and
* int_rst falls at edge 10, the rise that starts I0. Both lag their edge by
* the logic's 0.1 ns.
.param tclk=162.7604n first=1400n
.param cmrst_fall={first + 5*tclk + 0.1n}
.param intrst_fall={first + 10*tclk + 0.1n}

* Supplies and references, ramped from zero over 1 us
* Over the converter bench's 100 ns, the bias core's start pulled the
* comparators' bias outputs 0.3 V below ground through the output mirrors'
* gate overlap at ff_cold. The bias row's own ramp is 10 us.
* Nodes named *_src are the bench's own sources, outside the rails' check.
vvdda vdda_src 0 pwl(0 0 1000n {vdd})
rvdda vdda_src vdda 1
vvddd vddd_src 0 pwl(0 0 1000n {vddd})
rvddd vddd_src vddd 1
vvrefp vrefp_src 0 pwl(0 0 1000n 2.0)
rrefp vrefp_src vrefp 10
vvrefn vrefn_src 0 pwl(0 0 1000n 1.0)
rrefn vrefn_src vrefn 10
vvcm vcm_src 0 pwl(0 0 1000n 1.5)
rvcm vcm_src vcm 10

* Input at zero, through its source resistance
vinp vinp_src 0 pwl(0 0 1000n 1.5)
rinp vinp_src vinp 100
vinn vinn_src 0 pwl(0 0 1000n 1.5)
rinn vinn_src vinn 100

* Clock, 6.144 MHz from 50 ohm with 0.2 ns edges
vclk clk_src 0 pulse(0 {vddd} {first} 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
rclk clk_src clk 50

* Logic outputs in reset, each from a small gate through a buffer
vcmrst cmrst_drive_src 0 pwl(0 0 1000n {vddd} {cmrst_fall} {vddd} {cmrst_fall + 0.2n} 0)
rcmrst cmrst_drive_src cmrst_a 1k
vintrst rst_drive_src 0 pwl(0 0 1000n {vddd} {intrst_fall} {vddd} {intrst_fall + 0.2n} 0)
rintrst rst_drive_src rst_a 1k
xbufcmrst cmrst_in cmrst_a vddd 0 sg13g2_buf_1
xbufrst rst_in rst_a vddd 0 sg13g2_buf_1

* Level shifters
xlclk clk clk_hv clk_hvb vddd vdda 0 level_up
xlrst rst_in rst rstb vddd vdda 0 level_up
xlcmrst cmrst_in cmrst cmrstb vddd vdda 0 level_up
xlselhigh vddd sel_high sel_highb vddd vdda 0 level_up
xlsellow 0 sel_low sel_lowb vddd vdda 0 level_up

* Phases
xphase clk_hv p1 p1b p1d p1db p2 p2b p2d p2db pa pab strobe strobeb vdda 0 phase_gen
xwstrobe strobe 0 cparasitic c=20f

* Bias, the comparator outputs on their input diode and mirror
xbias vdda 0 ib_ota ib_ota2 ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 ib_cmp5 ib_cmp6 bias
xdcmp0 ib_cmp0 ib_cmp0 0 0 sg13_hv_nmos w=2u l=2u
xscmp0 vdda ib_cmp0 0 0 sg13_hv_nmos w=1u l=4u
xdcmp1 ib_cmp1 ib_cmp1 0 0 sg13_hv_nmos w=2u l=2u
xscmp1 vdda ib_cmp1 0 0 sg13_hv_nmos w=1u l=4u
xdcmp2 ib_cmp2 ib_cmp2 0 0 sg13_hv_nmos w=2u l=2u
xscmp2 vdda ib_cmp2 0 0 sg13_hv_nmos w=1u l=4u
xdcmp3 ib_cmp3 ib_cmp3 0 0 sg13_hv_nmos w=2u l=2u
xscmp3 vdda ib_cmp3 0 0 sg13_hv_nmos w=1u l=4u
xdcmp4 ib_cmp4 ib_cmp4 0 0 sg13_hv_nmos w=2u l=2u
xscmp4 vdda ib_cmp4 0 0 sg13_hv_nmos w=1u l=4u
xdcmp5 ib_cmp5 ib_cmp5 0 0 sg13_hv_nmos w=2u l=2u
xscmp5 vdda ib_cmp5 0 0 sg13_hv_nmos w=1u l=4u
xdcmp6 ib_cmp6 ib_cmp6 0 0 sg13_hv_nmos w=2u l=2u
xscmp6 vdda ib_cmp6 0 0 sg13_hv_nmos w=1u l=4u

* Integrators at code 4
xint1 vinp vinn vrefp vrefn vcm sel_high sel_high sel_high sel_high sel_low sel_low sel_low rst cmrst cmrstb
+ p1 p1b p1d p1db p2 p2b p2d p2db ib_ota x1p x1n vdda 0 int1
xint2 x1p x1n vcm rst cmrst cmrstb p1 p1b p1d p1db p2 p2b p2d p2db ib_ota2 x2p x2n vdda 0 int2

* Adder, loaded by the seven comparator inputs
xadd vinp vinn x1p x1n x2p x2n yp yn vcm p2 p2b p2d p2db pa pab vdda 0 adder
cyp yp 0 200f
cyn yn 0 200f

.control
set num_threads=1
* Trapezoidal integration, as convert uses. Under Gear with reltol 1e-3 the
* transient stopped at ff_cold with either output hold, and with reltol 1e-4
* it took over a minute.
option method=trap reltol=1e-3 klu

* List every device with its nodes
listing e > startup_devices.txt

* Run past the first I0 strobe, every node saved
tran 0.5n 3100n 0 2n uic
echo "startup: transient done"
write startup.raw
echo "startup: waveforms written"
.endc
.end
