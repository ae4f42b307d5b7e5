Quantizer codes for known adder sums
.include ../analog/adder.spice
.include ../analog/ladder.spice
.include ../analog/comparator.spice
.include ../analog/quantizer.spice

* The standard cells are found on the sourcepath that the PDK's .spiceinit sets.
.inc sg13g2_stdcell.spice

.param period=162.76n
.param first=5.0n

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vdrive vdrive 0 {vdd}
vbias vbias 0 {vdd}
vrefp refpsrc 0 2.0
vrefn refnsrc 0 1.0
vcm vcmsrc 0 1.5
rrefp refpsrc vrefp 50
rrefn refnsrc vrefn 50
rcm vcmsrc vcm 50
crefp vrefp 0 10p
crefn vrefn 0 10p
ccm vcm 0 10p

* comparator bias currents
iib0 vbias ib0 dc 5u
iib1 vbias ib1 dc 5u
iib2 vbias ib2 dc 5u
iib3 vbias ib3 dc 5u
iib4 vbias ib4 dc 5u
iib5 vbias ib5 dc 5u
iib6 vbias ib6 dc 5u

* Phases per cycle, counted from the clock rise: p2 ends 0.5 ns after it,
* strobe is high from 2.5 to 82 ns, pa from 17.5 to 81.4 ns, p2 from 84 ns and p2d 0.6 ns later.
* Start with pa asserted so the operating point sees no floating plate.
* The first decision is on the reset sum and is not checked.
vstrobe strobesrc 0 pulse(0 {vdd} {first+2.4n} 200p 200p 79.3n {period})
vpa pasrc 0 pulse({vdd} 0 {first+81.2n} 200p 200p 98.56n {period})
vpab pabsrc 0 pulse(0 {vdd} {first+81.2n} 200p 200p 98.56n {period})
vp2 p2src 0 pulse(0 {vdd} {first+83.9n} 200p 200p 79.06n {period})
vp2b p2bsrc 0 pulse({vdd} 0 {first+83.9n} 200p 200p 79.06n {period})
rstrobe strobesrc strobe 100
rpa pasrc pa 100
rpab pabsrc pab 100
rp2 p2src p2 100
rp2b p2bsrc p2b 100
vp2d p2dsrc 0 pulse(0 {vdd} {first+84.5n} 200p 200p 79.06n {period})
vp2db p2dbsrc 0 pulse({vdd} 0 {first+84.5n} 200p 200p 79.06n {period})
rp2d p2dsrc p2d 100
rp2db p2dbsrc p2db 100

* Case j is applied 10 ns after clock rise j and decided at clock rise j + 1.
vinp vinpsrc 0 pwl(
+ 0.00n 2 177.76n 2 178.76n 1 340.52n 1
+ 341.52n 1.857 503.28n 1.857 504.28n 1.143 666.04n 1.143
+ 667.04n 1.7145 828.80n 1.7145 829.80n 1.2855 991.56n 1.2855
+ 992.56n 1.5715 1154.32n 1.5715 1155.32n 1.4285 1317.08n 1.4285
+ 1318.08n 1.5 1479.84n 1.5 1480.84n 1.5 1642.60n 1.5
+ 1643.60n 1.75 1805.36n 1.75 1806.36n 1.25)
vinn vinnsrc 0 pwl(
+ 0.00n 1 177.76n 1 178.76n 2 340.52n 2
+ 341.52n 1.143 503.28n 1.143 504.28n 1.857 666.04n 1.857
+ 667.04n 1.2855 828.80n 1.2855 829.80n 1.7145 991.56n 1.7145
+ 992.56n 1.4285 1154.32n 1.4285 1155.32n 1.5715 1317.08n 1.5715
+ 1318.08n 1.5 1479.84n 1.5 1480.84n 1.5 1642.60n 1.5
+ 1643.60n 1.25 1805.36n 1.25 1806.36n 1.75)
vx1p x1psrc 0 pwl(
+ 0.00n 1.5 177.76n 1.5 178.76n 1.5 340.52n 1.5
+ 341.52n 1.5 503.28n 1.5 504.28n 1.5 666.04n 1.5
+ 667.04n 1.5 828.80n 1.5 829.80n 1.5 991.56n 1.5
+ 992.56n 1.5 1154.32n 1.5 1155.32n 1.5 1317.08n 1.5
+ 1318.08n 1.5535 1479.84n 1.5535 1480.84n 1.5 1642.60n 1.5
+ 1643.60n 1.45 1805.36n 1.45 1806.36n 1.625)
vx1n x1nsrc 0 pwl(
+ 0.00n 1.5 177.76n 1.5 178.76n 1.5 340.52n 1.5
+ 341.52n 1.5 503.28n 1.5 504.28n 1.5 666.04n 1.5
+ 667.04n 1.5 828.80n 1.5 829.80n 1.5 991.56n 1.5
+ 992.56n 1.5 1154.32n 1.5 1155.32n 1.5 1317.08n 1.5
+ 1318.08n 1.4465 1479.84n 1.4465 1480.84n 1.5 1642.60n 1.5
+ 1643.60n 1.55 1805.36n 1.55 1806.36n 1.375)
vx2p x2psrc 0 pwl(
+ 0.00n 1.5 177.76n 1.5 178.76n 1.5 340.52n 1.5
+ 341.52n 1.5 503.28n 1.5 504.28n 1.5 666.04n 1.5
+ 667.04n 1.5 828.80n 1.5 829.80n 1.5 991.56n 1.5
+ 992.56n 1.5 1154.32n 1.5 1155.32n 1.5 1317.08n 1.5
+ 1318.08n 1.5 1479.84n 1.5 1480.84n 1.393 1642.60n 1.393
+ 1643.60n 1.4392 1805.36n 1.4392 1806.36n 1.5535)
vx2n x2nsrc 0 pwl(
+ 0.00n 1.5 177.76n 1.5 178.76n 1.5 340.52n 1.5
+ 341.52n 1.5 503.28n 1.5 504.28n 1.5 666.04n 1.5
+ 667.04n 1.5 828.80n 1.5 829.80n 1.5 991.56n 1.5
+ 992.56n 1.5 1154.32n 1.5 1155.32n 1.5 1317.08n 1.5
+ 1318.08n 1.5 1479.84n 1.5 1480.84n 1.607 1642.60n 1.607
+ 1643.60n 1.5608 1805.36n 1.5608 1806.36n 1.4465)
rinp vinpsrc vinp 200
rinn vinnsrc vinn 200
rx1p x1psrc x1p 500
rx1n x1nsrc x1n 500
rx2p x2psrc x2p 500
rx2n x2nsrc x2n 500
cx1p x1p 0 1p
cx1n x1n 0 1p
cx2p x2p 0 0.5p
cx2n x2n 0 0.5p

xquant vinp vinn x1p x1n x2p x2n vrefp vrefn vcm p2 p2b p2d p2db pa pab strobe
+ ib0 ib1 ib2 ib3 ib4 ib5 ib6
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 vdda vddd 0 quantizer

* logic inputs
xload0 logic0 therm0 vddd 0 sg13g2_buf_1
xload1 logic1 therm1 vddd 0 sg13g2_buf_1
xload2 logic2 therm2 vddd 0 sg13g2_buf_1
xload3 logic3 therm3 vddd 0 sg13g2_buf_1
xload4 logic4 therm4 vddd 0 sg13g2_buf_1
xload5 logic5 therm5 vddd 0 sg13g2_buf_1
xload6 logic6 therm6 vddd 0 sg13g2_buf_1

.csparam vdddctl={vddd}
.csparam periodctl={period}
.csparam firstctl={first}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6)
save v(xquant.yp) v(xquant.yn) v(xquant.r6p) v(xquant.r0p) i(vdda) i(vrefp)
tran 100p 2170.88n

* read the code 40 ns after each decision
compose expected values 7 0 6 1 5 2 4 3 5 2 3 6
let code = (v(therm0)+v(therm1)+v(therm2)+v(therm3)+v(therm4)+v(therm5)+v(therm6))/vdddctl
let errors = 0
let case = 0
while case < 12
  let tread = firstctl + (case+1)*periodctl + 40n
  let found = -1
  meas tran found find code at=$&tread
  let want = expected[case]
  echo "case $&case code $&found expected $&want"
  if found < 0 or abs(found - want) > 0.5
    let errors = errors + 1
  end
  let case = case + 1
end

* Scale the ladder span by the adder gain, taken from the full-scale case (y = 1).
let tsum = firstctl + periodctl + 1n
let sum = -1
let span = -1
let ydiff = v(xquant.yp) - v(xquant.yn)
let tapdiff = v(xquant.r6p) - v(xquant.r0p)
meas tran sum find ydiff at=$&tsum
meas tran span find tapdiff at=$&tsum
let tstart = firstctl + periodctl
let tstop = firstctl + 13*periodctl
let qdda = 0
let qref = 0
meas tran qdda integ i(vdda) from=$&tstart to=$&tstop
meas tran qref integ i(vrefp) from=$&tstart to=$&tstop
if sum <= 0 or span <= 0 or qdda = 0 or qref = 0
  echo "error: a measurement failed"
  quit 1
end
let scale = span/(6/7*sum)
let current = -qdda/(tstop - tstart)*1e6
let ladder = -qref/(tstop - tstart)*1e6
let gain = sum*1000
echo "code_errors = $&errors"
echo "adder_sum_mv = $&gain"
echo "threshold_scale = $&scale"
echo "current_ua = $&current"
echo "ladder_ua = $&ladder"
quit 0
.endc
.end
