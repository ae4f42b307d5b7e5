First integrator offset from its drift with a balanced DAC code
.include ../analog/int1.spice
.include ../analog/ota.spice
.include ../analog/cmfb.spice
.include ../analog/int1_switches.spice
.include ../analog/int1_caps.spice
.include ../analog/int2_switches.spice
.include ../analog/int2_caps.spice
.include ../analog/adder.spice
.include ../analog/bias.spice

* Clock period, and time zero placed 40 ns into phi1 of the first cycle
.param tclk=162.76n tlead=40n edge=0.2n
.param resets=5 cycles=16
.param vid=0

* Supplies and references through 50 ohm
vdda vdda 0 {vdd}
vrefps vrefps 0 2.0
rrefp vrefps vrefp 50
vrefns vrefns 0 1.0
rrefn vrefns vrefn 50
vcms vcms 0 1.5
rcm vcms vcm 50
vinps vinps 0 {1.5+vid/2}
rinp vinps vinp 50
vinns vinns 0 {1.5-vid/2}
rinn vinns vinn 50

* Bias current from the converter's own bias cell, its other outputs on their consumers' diodes
xbias vdda 0 ib_bias ib_ota2 ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 ib_cmp5 ib_cmp6 bias
vib ib_bias ib 0
xdota2 ib_ota2 ib_ota2 0 0 sg13_hv_nmos w=2u l=2u
xdcmp0 ib_cmp0 ib_cmp0 0 0 sg13_hv_nmos w=2u l=2u
xdcmp1 ib_cmp1 ib_cmp1 0 0 sg13_hv_nmos w=2u l=2u
xdcmp2 ib_cmp2 ib_cmp2 0 0 sg13_hv_nmos w=2u l=2u
xdcmp3 ib_cmp3 ib_cmp3 0 0 sg13_hv_nmos w=2u l=2u
xdcmp4 ib_cmp4 ib_cmp4 0 0 sg13_hv_nmos w=2u l=2u
xdcmp5 ib_cmp5 ib_cmp5 0 0 sg13_hv_nmos w=2u l=2u
xdcmp6 ib_cmp6 ib_cmp6 0 0 sg13_hv_nmos w=2u l=2u

* Phases after the timing table, each cycle starting at a clock rise
* phi1 from 3 ns to the clock fall at 81.4 ns, phi2 from 84 ns to the next rise,
* each delayed phase falling 1 ns after its own phase, pa from 17 ns to the fall of phi1
vp1 p1s 0 pulse({vdd} 0 {81.4n-tlead} {edge} {edge} {tclk-78.4n-2*edge} {tclk})
rp1 p1s p1 50
vp1b p1bs 0 pulse(0 {vdd} {81.4n-tlead} {edge} {edge} {tclk-78.4n-2*edge} {tclk})
rp1b p1bs p1b 50
vp1d p1ds 0 pulse({vdd} 0 {82.4n-tlead} {edge} {edge} {tclk-79.4n-2*edge} {tclk})
rp1d p1ds p1d 50
vp1db p1dbs 0 pulse(0 {vdd} {82.4n-tlead} {edge} {edge} {tclk-79.4n-2*edge} {tclk})
rp1db p1dbs p1db 50
vp2 p2s 0 pulse(0 {vdd} {84n-tlead} {edge} {edge} {tclk-84n-edge} {tclk})
rp2 p2s p2 50
vp2b p2bs 0 pulse({vdd} 0 {84n-tlead} {edge} {edge} {tclk-84n-edge} {tclk})
rp2b p2bs p2b 50
vp2d p2ds 0 pulse(0 {vdd} {84n-tlead} {edge} {edge} {tclk-83n-edge} {tclk})
rp2d p2ds p2d 50
vp2db p2dbs 0 pulse({vdd} 0 {84n-tlead} {edge} {edge} {tclk-83n-edge} {tclk})
rp2db p2dbs p2db 50
vpa pas 0 pulse({vdd} 0 {81.4n-tlead} {edge} {edge} {tclk-64.4n-2*edge} {tclk})
rpa pas pa 50
vpab pabs 0 pulse(0 {vdd} {81.4n-tlead} {edge} {edge} {tclk-64.4n-2*edge} {tclk})
rpab pabs pab 50

* Reset for the first cycles, released 1 ns after a clock rise
vrst rsts 0 pwl(0 {vdd} {resets*tclk-tlead+1n} {vdd} {resets*tclk-tlead+1n+edge} 0)
rrst rsts rst 50

* Power-up tie of the CMFB, released after the second cycle as the logic does
vcmrst cmrsts 0 pwl(0 {vdd} {2*tclk-tlead+1n} {vdd} {2*tclk-tlead+1n+edge} 0)
rcmrst cmrsts cmrst 50
vcmrstb cmrstbs 0 pwl(0 0 {2*tclk-tlead+1n} 0 {2*tclk-tlead+1n+edge} {vdd})
rcmrstb cmrstbs cmrstb 50

* Codes 4 and 3 in turn, rotated by the pointer
* The pointer advances by the code modulo 7, so it returns to unit 0 every second
* cycle: units 0 to 3 carry code 4 in odd cycles and units 4 to 6 carry code 3 in
* even ones. Every unit is selected once in any two cycles, and the selects move
* 20 ns after the clock rise, while the latches are open in phi1.
vsel0 sel0s 0 pulse(0 {vdd} {tclk-tlead+20n} {edge} {edge} {tclk-edge} {2*tclk})
rsel0 sel0s sel0 50
vsel1 sel1s 0 pulse(0 {vdd} {tclk-tlead+20n} {edge} {edge} {tclk-edge} {2*tclk})
rsel1 sel1s sel1 50
vsel2 sel2s 0 pulse(0 {vdd} {tclk-tlead+20n} {edge} {edge} {tclk-edge} {2*tclk})
rsel2 sel2s sel2 50
vsel3 sel3s 0 pulse(0 {vdd} {tclk-tlead+20n} {edge} {edge} {tclk-edge} {2*tclk})
rsel3 sel3s sel3 50
vsel4 sel4s 0 pulse({vdd} 0 {tclk-tlead+20n} {edge} {edge} {tclk-edge} {2*tclk})
rsel4 sel4s sel4 50
vsel5 sel5s 0 pulse({vdd} 0 {tclk-tlead+20n} {edge} {edge} {tclk-edge} {2*tclk})
rsel5 sel5s sel5 50
vsel6 sel6s 0 pulse({vdd} 0 {tclk-tlead+20n} {edge} {edge} {tclk-edge} {2*tclk})
rsel6 sel6s sel6 50

* First integrator
xint1 vinp vinn vrefp vrefn vcm sel0 sel1 sel2 sel3 sel4 sel5 sel6 rst cmrst cmrstb
+ p1 p1b p1d p1db p2 p2b p2d p2db ib x1p x1n vdda 0 int1

* Second integrator's sampling network, its OTA outputs held at vcm
xsw2 x1p x1n vcm rst p1 p1b p1d p1db p2 p2b p2d p2db
+ bot2p bot2n top2p top2n sum2p sum2n x2n x2p vdda 0 int2_switches
xcaps2 bot2p bot2n top2p top2n sum2p sum2n x2n x2p 0 int2_caps
vx2p vcms x2ps dc 0
rx2p x2ps x2p 50
vx2n vcms x2ns dc 0
rx2n x2ns x2n 50

* Adder, loaded by the seven comparator inputs
xadd vinp vinn x1p x1n x2p x2n yp yn vcm p2 p2b p2d p2db pa pab vdda 0 adder
cyp yp 0 200f
cyn yn 0 200f

.control
set num_threads=1
set wr_singlescale
option method=gear reltol=1e-3
save x1p x1n p2 rst xint1.sump xint1.sumn i(vib)

* Start from zero, with no operating point, as the circuit powers up
* An operating point with the reset closed failed to converge in one mismatch
* sample even with nodesets, so the five reset cycles settle the bias and the
* common mode instead. Then run 16 integration cycles, to just past the last phi2.
tran 0.1n 3380.0n 0 1n uic
echo "offset: transient done"

* Report the bias cell's current into the OTA
let ib_mean = -1
meas tran ib_mean avg i(vib) from=3000n to=3380n
if ib_mean <= 0
  echo "error: no bias current measured"
  quit 1
end
let ib_ua = ib_mean * 1e6
echo "ib_ua = $&ib_ua"

let x1 = v(x1p) - v(x1n)
let cm = (v(xint1.sump) + v(xint1.sumn)) / 2
wrdata offset.txt x1 v(p2) v(rst) cm
.endc
.end
