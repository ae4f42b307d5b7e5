Comparator decision time, offset and supply current
.include ../analog/comparator.spice

* The standard cells are found on the sourcepath that the PDK's .spiceinit sets.
.inc sg13g2_stdcell.spice

.param period=162.76n
.param first=10n
.param threshold=92m
.param overdrive=1m
.param refhigh={1.5+threshold/2}
.param reflow={1.5-threshold/2}

* supplies
vdda vdda 0 {vdd}
vbias vbias 0 {vdd}
vddd vddd 0 {vddd}

* bias current from a mirror output
iib vbias ib dc 5u

* strobe at 6.144 MHz, high first half
vstrobe strobesrc 0 pulse(0 {vdd} {first} 200p 200p {period/2-200p} {period})
rstrobe strobesrc strobe 100

* Alternate the overdrive sign every cycle, changing it while the strobe is low.
vinp inpbase 0 pulse({refhigh+overdrive/2} {refhigh-overdrive/2} {first+period/2+10n} 1n 1n {period-1n} {2*period})
vinn innsrc 0 pulse({reflow-overdrive/2} {reflow+overdrive/2} {first+period/2+10n} 1n 1n {period-1n} {2*period})
vdiff inpsrc inpbase dc 0
rinp inpsrc inp 10k
rinn innsrc inn 10k
cinp inp 0 700f
cinn inn 0 700f

* ladder taps
vrefp refpsrc 0 {refhigh}
vrefn refnsrc 0 {reflow}
rrefp refpsrc refp 5k
rrefn refnsrc refn 5k
crefp refp 0 100f
crefn refn 0 100f

xdut inp inn refp refn strobe ib out vdda vddd 0 comparator

* logic input load
xload logicin out vddd 0 sg13g2_buf_1
cload logicin 0 2f

.csparam vddctl={vdd}
.csparam vdddctl={vddd}
.csparam periodctl={period}
.csparam firstctl={first}
.csparam overdrivectl={overdrive}

.control
set num_threads=1
option method=gear reltol=1e-4

* Find the input where the preamplifier balances, with the latch held in reset
* The latch's own offset, divided by the preamplifier gain of about 3.6, is not in this figure.
let offset = 1
dc vdiff -30m 30m 0.25m
meas dc offset when v(xdut.xpre)=v(xdut.ypre)
if offset > 0.029 or offset < -0.029
  echo "error: the preamplifier does not balance within 30 mV"
  quit 1
end
let shift = offset + overdrivectl
let offset_mv = shift*1e3
set offset_text = "$&offset_mv"

* Centre the overdrive on the balance point
* A mismatch sample offsets the comparator by more than the 1 mV overdrive, so the
* transient applies the measured offset to keep the decisions alternating.
alter @vdiff[dc] = shift
destroy dc1
save v(strobe) v(out) i(vdda)
tran 20p 986n

* Cycle n strobes at first + n period. Even cycles are positive, odd negative.
let half = vddctl/2
let outhalf = vdddctl/2
let worst = 0
let failures = 0
let positive = 1
let cycle = 2
while cycle < 6
  let start = firstctl + cycle*periodctl - 1n
  let tstrobe = 0
  let tout = 0
  meas tran tstrobe when v(strobe)=$&half rise=1 from=$&start
  if positive
    meas tran tout when v(out)=$&outhalf rise=1 from=$&start
  else
    meas tran tout when v(out)=$&outhalf fall=1 from=$&start
  end
  let delay = (tout - tstrobe)*1e9
  if tstrobe < start or tout < start or delay < 0 or delay > 80
    let failures = failures + 1
  else
    echo "cycle $&cycle delay $&delay ns"
    if delay > worst
      let worst = delay
    end
  end
  let positive = 1 - positive
  let cycle = cycle + 1
end

* mean supply current over the four measured cycles
let tstart = firstctl + 2*periodctl
let tstop = firstctl + 6*periodctl
let qdda = 0
meas tran qdda integ i(vdda) from=$&tstart to=$&tstop
if qdda = 0
  echo "error: the supply charge was not measured"
  quit 1
end
let current = -qdda/(tstop - tstart)*1e6
echo "offset_mv = $offset_text"
echo "current_ua = $&current"

* Leave the decision time out when a cycle did not decide, so its row fails
if failures > 0
  echo "comparator: $&failures cycles without a decision, no decision time"
else
  echo "decision_ns = $&worst"
end
quit 0
.endc
.end
