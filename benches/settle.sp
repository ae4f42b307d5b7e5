First integrator settling after a full DAC step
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
* Six reset cycles: with three, the common-mode transient left by the
* power-up tie reached the measured step, and the settling time moved by
* 0.7 ns with the operating-point guesses (doc/design_notes.rst)
.param resets=6

* Supplies and references through 50 ohm
vdda vdda 0 {vdd}
vrefps vrefps 0 2.0
rrefp vrefps vrefp 50
vrefns vrefns 0 1.0
rrefn vrefns vrefn 50
vcms vcms 0 1.5
rcm vcms vcm 50
vinps vinps 0 1.5
rinp vinps vinp 50
vinns vinns 0 1.5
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

* Power-up tie of the CMFB, released after the first cycle as the logic does
vcmrst cmrsts 0 pwl(0 {vdd} {tclk-tlead+1n} {vdd} {tclk-tlead+1n+edge} 0)
rcmrst cmrsts cmrst 50
vcmrstb cmrstbs 0 pwl(0 0 {tclk-tlead+1n} 0 {tclk-tlead+1n+edge} {vdd})
rcmrstb cmrstbs cmrstb 50

* Code 7 in every cycle
vsel sels 0 dc {vdd}
rsel sels sel 50

* First integrator
xint1 vinp vinn vrefp vrefn vcm sel sel sel sel sel sel sel rst cmrst cmrstb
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

* Start the operating point near the working bias (signoff gives these guesses
* the flat names of the extracted int1 when it simulates the drawn cell)
.nodeset v(xint1.vbcm)=0.83 v(ib)=0.92 v(xint1.xota.tail)=2.28
.nodeset v(xint1.xota.pbias)={vdd-0.9} v(xint1.xota.pcasc)={vdd-1.3} v(xint1.xota.pcm)={vdd-0.89}
.nodeset v(xint1.xota.abp)={vdd-1.95} v(xint1.xota.abp1)={vdd-0.77} v(xint1.xota.abn)=1.66 v(xint1.xota.abn1)=0.78
.nodeset v(xint1.xota.nsink)=0.83 v(xint1.xota.ncasc)=1.28 v(xint1.xota.folda)=0.41 v(xint1.xota.foldb)=0.41
.nodeset v(xint1.xota.ya)=0.77 v(xint1.xota.yb)=0.77 v(xint1.xota.xa)={vdd-0.77} v(xint1.xota.xb)={vdd-0.77}
.nodeset v(xint1.xota.psa)={vdd-0.3} v(xint1.xota.psb)={vdd-0.3}

.control
set num_threads=1
set wr_singlescale
option method=gear reltol=1e-5
save x1p x1n p2 i(vib)

* Run the reset cycles, then one phi1 at 0 V and one phi2 with code 7
tran 0.1n 1101n
echo "settle: transient done"

* Report the bias cell's current into the OTA
let ib_mean = -1
meas tran ib_mean avg i(vib) from=1000n to=1100n
if ib_mean <= 0
  echo "error: no bias current measured"
  quit 1
end
let ib_ua = ib_mean * 1e6
echo "ib_ua = $&ib_ua"

let x1 = v(x1p) - v(x1n)
wrdata settle.txt x1 v(p2)
.endc
.end
