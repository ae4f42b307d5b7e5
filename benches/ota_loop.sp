First OTA loop gains with the integrator's switched-capacitor load
.include ../analog/bias.spice
.include ../analog/ota.spice
.include ../analog/cmfb.spice
.include ../analog/int1_switches.spice
.include ../analog/int1_caps.spice
.include ../analog/int2_switches.spice
.include ../analog/int2_caps.spice
.include ../analog/adder.spice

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

* Bias cell, its other outputs on diodes like their consumers
xbias vdda 0 ib_ota ib_ota2 ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 ib_cmp5 ib_cmp6 bias
vib ib_ota ib dc 0
xdota2 ib_ota2 ib_ota2 0 0 sg13_hv_nmos w=2u l=2u
xdcmp0 ib_cmp0 ib_cmp0 0 0 sg13_hv_nmos w=2u l=2u
xdcmp1 ib_cmp1 ib_cmp1 0 0 sg13_hv_nmos w=2u l=2u
xdcmp2 ib_cmp2 ib_cmp2 0 0 sg13_hv_nmos w=2u l=2u
xdcmp3 ib_cmp3 ib_cmp3 0 0 sg13_hv_nmos w=2u l=2u
xdcmp4 ib_cmp4 ib_cmp4 0 0 sg13_hv_nmos w=2u l=2u
xdcmp5 ib_cmp5 ib_cmp5 0 0 sg13_hv_nmos w=2u l=2u
xdcmp6 ib_cmp6 ib_cmp6 0 0 sg13_hv_nmos w=2u l=2u

* Static phases, set per configuration below
vp1 p1s 0 dc 0
rp1 p1s p1 50
vp1b p1bs 0 dc 0
rp1b p1bs p1b 50
vp1d p1ds 0 dc 0
rp1d p1ds p1d 50
vp1db p1dbs 0 dc 0
rp1db p1dbs p1db 50
vp2 p2s 0 dc 0
rp2 p2s p2 50
vp2b p2bs 0 dc 0
rp2b p2bs p2b 50
vp2d p2ds 0 dc 0
rp2d p2ds p2d 50
vp2db p2dbs 0 dc 0
rp2db p2dbs p2db 50
vpa pas 0 dc 0
rpa pas pa 50
vpab pabs 0 dc 0
rpab pabs pab 50
vrst rsts 0 dc 0
rrst rsts rst 50

* The CMFB's power-up tie is open, as it is whenever the logic is out of reset
vrstcm rst_cm 0 dc 0

* Code 7, every unit to vrefp on the p side
vsel sels 0 dc {vdd}
rsel sels sel 50

* First integrator
xsw vinp vinn vrefp vrefn vcm sel sel sel sel sel sel sel rst
+ p1 p1b p1d p1db p2 p2b p2d p2db
+ botp0 botp1 botp2 botp3 botp4 botp5 botp6
+ botn0 botn1 botn2 botn3 botn4 botn5 botn6
+ topp topn sump sumn x1n x1p vdda 0 int1_switches
xcaps botp0 botp1 botp2 botp3 botp4 botp5 botp6
+ botn0 botn1 botn2 botn3 botn4 botn5 botn6
+ topp topn sump sumn x1n x1p 0 int1_caps
xota inpf innf otap otan cmc vbcm 0 vdda ib vdda 0 ota
xcmfb x1n x1p cmc vcm vbcm rst_cm p1 p1b p2 p2b vdda 0 cmfb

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

* DC paths for nodes that only capacitors hold
* Each gigaohm sits far below the loop crossover and only fixes the operating point.
rdcp sump x1p 1g
rdcn sumn x1n 1g
rdc2p sum2p x2p 1g
rdc2n sum2n x2n 1g
rdcyp yp vcm 1g
rdcyn yn vcm 1g
bcmdc cmdc 0 v = v(vbcm) + 0.5*(v(x1p) + v(x1n)) - v(vcm)
rcmdc cmdc cmc 1g

* Loop probes, a voltage in series and a current into the side that leads around the loop
* The common-mode loop is broken at the outputs, where the CMFB path and the
* weaker positive path through the input pair's tail both pass.
vdmp inpf sump dc 0 ac 0
vdmn innf sumn dc 0 ac 0
idmp 0 inpf dc 0 ac 0
idmn 0 innf dc 0 ac 0
vcmp x1n otap dc 0 ac 0
vcmn x1p otan dc 0 ac 0
icmp 0 x1n dc 0 ac 0
icmn 0 x1p dc 0 ac 0

* Start the operating point near the working bias
.nodeset v(x1p)=1.5 v(x1n)=1.5 v(otap)=1.5 v(otan)=1.5 v(sump)=1.5 v(sumn)=1.5 v(inpf)=1.5 v(innf)=1.5
.nodeset v(cmc)=0.8 v(vbcm)=0.83 v(xcmfb.tie)=0.83 v(ib)=0.92 v(xota.tail)=2.28
.nodeset v(xota.pbias)={vdd-0.9} v(xota.pcasc)={vdd-1.3} v(xota.pcm)={vdd-0.89}
.nodeset v(xota.abp)={vdd-1.95} v(xota.abp1)={vdd-0.77} v(xota.abn)=1.66 v(xota.abn1)=0.78
.nodeset v(xota.nsink)=0.83 v(xota.ncasc)=1.28 v(xota.folda)=0.41 v(xota.foldb)=0.41
.nodeset v(xota.ya)=0.77 v(xota.yb)=0.77 v(xota.xa)={vdd-0.77} v(xota.xb)={vdd-0.77}
.nodeset v(xota.psa)={vdd-0.3} v(xota.psb)={vdd-0.3}
* Start the bias cell's core in its working state, not in the zero-current one
.nodeset v(xbias.nbias)=0.73 v(xbias.pbias)={vdd-1.2} v(xbias.nsource)=0.08 v(xbias.kick)=0.03 v(xbias.kick_top)={vdd-0.64}
.nodeset v(xsw.lat0)=3 v(xsw.lat1)=3 v(xsw.lat2)=3 v(xsw.lat3)=3 v(xsw.lat4)=3 v(xsw.lat5)=3 v(xsw.lat6)=3
.nodeset v(xsw.hold0)=3 v(xsw.hold1)=3 v(xsw.hold2)=3 v(xsw.hold3)=3 v(xsw.hold4)=3 v(xsw.hold5)=3 v(xsw.hold6)=3
.nodeset v(xsw.hb0)=0 v(xsw.hb1)=0 v(xsw.hb2)=0 v(xsw.hb3)=0 v(xsw.hb4)=0 v(xsw.hb5)=0 v(xsw.hb6)=0

.control
set num_threads=1

* Solve with KLU, because Sparse lost the operating point in reset at ff_cold
* with the extracted OTA, through every gmin and source step. A 1 Tohm shunt on
* every node, a thousandth of the gigaohm DC paths, lets the operating point
* converge at ss, -40 C with bcs passives, where a floating plate left the
* matrix singular.
option method=gear reltol=1e-4 klu rshunt=1e12
save vdda ib i(vib) inpf innf x1p x1n i(vdmp) i(vdmn) i(vcmp) i(vcmn)

* Levels of p1, p2 and rst in phi1, phi2, reset in phi1 and reset in phi2
compose phase1 values 1 0 1 0
compose phase2 values 0 1 0 1
compose reset values 0 0 1 1
set configs = ( phi1 phi2 reset_phi1 reset_phi2 )

* Read the supply of this corner
op
let supply = v(vdda)
set supply = "$&supply"

* Print the bias cell's current into the OTA
let ib_ua = i(vib)*1e6
print ib_ua

foreach n 1 2 3 4
  set config = $configs[$n]

  * Return to the operating point with every phase low
  * Reached from the phi2 solution, the reset operating point was lost at ff_cold.
  alter vp1 dc = 0
  alter vp1d dc = 0
  alter vpa dc = 0
  alter vp1b dc = 0
  alter vp1db dc = 0
  alter vpab dc = 0
  alter vp2 dc = 0
  alter vp2d dc = 0
  alter vp2b dc = 0
  alter vp2db dc = 0
  alter vrst dc = 0
  op

  * Set the static phases
  let k = $n - 1
  let high1 = $supply*phase1[k]
  let low1 = $supply - high1
  let high2 = $supply*phase2[k]
  let low2 = $supply - high2
  let highr = $supply*reset[k]
  alter vp1 dc = $&high1
  alter vp1d dc = $&high1
  alter vpa dc = $&high1
  alter vp1b dc = $&low1
  alter vp1db dc = $&low1
  alter vpab dc = $&low1
  alter vp2 dc = $&high2
  alter vp2d dc = $&high2
  alter vp2b dc = $&low2
  alter vp2db dc = $&low2
  alter vrst dc = $&highr

  * Differential loop, voltage then current injection
  alter vdmp acmag = 1
  alter vdmn acmag = -1
  ac dec 10 1 3g
  let vf1 = (v(inpf) - v(innf))/2
  let iv1 = (i(vdmp) - i(vdmn))/2
  set first = $curplot
  alter vdmp acmag = 0
  alter vdmn acmag = 0
  alter idmp acmag = 1
  alter idmn acmag = -1
  ac dec 10 1 3g
  let vf2 = (v(inpf) - v(innf))/2
  let iv2 = (i(vdmp) - i(vdmn))/2
  * Combine the two injections into the return ratio (Tian's method)
  let loop = -1/(1 - 1/(2*({$first}.iv1*vf2 - {$first}.vf1*iv2) + {$first}.vf1 + iv2))
  set name = dm_{$config}.txt
  wrdata $name loop
  alter idmp acmag = 0
  alter idmn acmag = 0

  * Common-mode loop at the outputs
  alter vcmp acmag = 1
  alter vcmn acmag = 1
  ac dec 10 1 3g
  let vf1 = (v(x1n) + v(x1p))/2
  let iv1 = (i(vcmp) + i(vcmn))/2
  set first = $curplot
  alter vcmp acmag = 0
  alter vcmn acmag = 0
  alter icmp acmag = 1
  alter icmn acmag = 1
  ac dec 10 1 3g
  let vf2 = (v(x1n) + v(x1p))/2
  let iv2 = (i(vcmp) + i(vcmn))/2
  * Combine the two injections into the return ratio (Tian's method)
  let loop = -1/(1 - 1/(2*({$first}.iv1*vf2 - {$first}.vf1*iv2) + {$first}.vf1 + iv2))
  set name = cm_{$config}.txt
  wrdata $name loop
  alter icmp acmag = 0
  alter icmn acmag = 0

  echo "ota_loop: $config done"
end
.endc
.end
