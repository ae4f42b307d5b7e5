level_up bench: clock copy of the level shifter driving the phase generator
.include ../analog/level_up.spice
.include ../analog/phase_gen.spice
* the kit cell library is found on the sourcepath of the kit .spiceinit
.include sg13g2_stdcell.spice

* Supplies, ramped in 5 ns so the run starts from zero
vdda vdda 0 pwl(0 0 5n {vdd})
vddd vddd 0 pwl(0 0 5n {vddd})

* Clock, 6.144 MHz from 50 ohm with 200 ps edges, buffered on VDDD as the logic drives it
vclk clk_source 0 pulse(0 {vddd} 20n 200p 200p 81.18n 162.76n)
rclk clk_source clk 50
xbuf clk_in clk vddd 0 sg13g2_buf_1

* Device under test and the phase generator it drives
* The clock copy drives more gate than a select copy, whose load is one transmission
* gate of its select latch, so its delays bound the selects too.
xdut clk_in clk_hv clk_hvb vddd vdda 0 level_up
xgen clk_hv p1 p1b p1d p1db p2 p2b p2d p2db pa pab strobe strobeb vdda 0 phase_gen

* Phase loads, a lumped share of the switch gates and routing
cp1 p1 0 100f
cp1b p1b 0 100f
cp1d p1d 0 150f
cp1db p1db 0 150f
cp2 p2 0 150f
cp2b p2b 0 150f
cp2d p2d 0 200f
cp2db p2db 0 200f
cpa pa 0 30f
cpab pab 0 30f
cstrobe strobe 0 80f
cstrobeb strobeb 0 20f

* Wire from the shifter to the phase generator
xwclk clk_hv 0 cparasitic c=10f
xwclkb clk_hvb 0 cparasitic c=5f

.csparam half_a={vdd/2}
.csparam half_d={vddd/2}
.csparam vdda_value={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save clk_in clk_hv clk_hvb

* Run three cycles and measure the third
tran 20p 500n uic
echo "level_up: transient done"

* Preset every result to mark a failed measure
let in_rise = -1
let in_fall = -1
let out_rise = -1
let out_fall = -1
let outb_rise = -1
let outb_fall = -1
let out_high = -100
let out_low = -100
let outb_high = -100
let outb_low = -100

* Find the edges of the third cycle
meas tran in_rise when v(clk_in)=$&half_d rise=1 td=340n
meas tran in_fall when v(clk_in)=$&half_d fall=1 td=340n
meas tran out_rise when v(clk_hv)=$&half_a rise=1 td=340n
meas tran out_fall when v(clk_hv)=$&half_a fall=1 td=340n
meas tran outb_fall when v(clk_hvb)=$&half_a fall=1 td=340n
meas tran outb_rise when v(clk_hvb)=$&half_a rise=1 td=340n

* Take the levels late in each half cycle
meas tran out_high max v(clk_hv) from=390n to=420n
meas tran outb_low min v(clk_hvb) from=390n to=420n
meas tran out_low min v(clk_hv) from=470n to=500n
meas tran outb_high max v(clk_hvb) from=470n to=500n

* Check every measure
let times = vector(6)
let times[0] = in_rise
let times[1] = in_fall
let times[2] = out_rise
let times[3] = out_fall
let times[4] = outb_rise
let times[5] = outb_fall
let levels = vector(4)
let levels[0] = out_high
let levels[1] = outb_high
let levels[2] = out_low
let levels[3] = outb_low
if vecmin(times) < 340n or vecmin(levels) < -1
  echo "level_up: error, a measure failed"
  quit 1
end

* Print the delays and the rail check
let rise_ns = (out_rise - in_rise) * 1e9
let fall_ns = (out_fall - in_fall) * 1e9
let outb_fall_ns = (outb_fall - in_rise) * 1e9
let outb_rise_ns = (outb_rise - in_fall) * 1e9
let levels = vector(2)
let levels[0] = out_high
let levels[1] = outb_high
let high_loss_mv = (vdda_value - vecmin(levels)) * 1e3
let levels[0] = out_low
let levels[1] = outb_low
let low_loss_mv = vecmax(levels) * 1e3
let rails_ok = 0
if high_loss_mv < 0.05 * vdda_value * 1e3 and low_loss_mv < 0.05 * vdda_value * 1e3
  let rails_ok = 1
end
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "outb_fall_ns = $&outb_fall_ns"
echo "outb_rise_ns = $&outb_rise_ns"
echo "high_loss_mv = $&high_loss_mv"
echo "low_loss_mv = $&low_loss_mv"
echo "rails_ok = $&rails_ok"
quit 0
.endc
.end
