phase_gen bench: clock path from the VDDD buffer to the 1 pF phase loads
.include ../analog/level_up.spice
.include ../analog/phase_gen.spice
* The kit cell library is included by its absolute path because relative includes are rewritten to the bench folder.
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Clock, 6.144 MHz from 50 ohm with 200 ps edges
vclk clk_source 0 pulse(0 {vddd} 20n 200p 200p 81.18n 162.76n)
rclk clk_source clk 50
xbuf clk_in clk vddd 0 sg13g2_buf_1
xshift clk_in clk_hv clk_hvb vddd vdda 0 level_up
xcb clk_hvb 0 cap_cmim w=5.8u l=5.8u

* Phase generator
xgen clk_hv p1 p1b p1d p1db p2 p2b p2d p2db pa pab strobe strobeb vdda 0 phase_gen

* Switch gate loads, 1 pF each
xl1 p1 0 cap_cmim w=25.8u l=25.8u
xl2 p1b 0 cap_cmim w=25.8u l=25.8u
xl3 p1d 0 cap_cmim w=25.8u l=25.8u
xl4 p1db 0 cap_cmim w=25.8u l=25.8u
xl5 p2 0 cap_cmim w=25.8u l=25.8u
xl6 p2b 0 cap_cmim w=25.8u l=25.8u
xl7 p2d 0 cap_cmim w=25.8u l=25.8u
xl8 p2db 0 cap_cmim w=25.8u l=25.8u
xl9 pa 0 cap_cmim w=25.8u l=25.8u
xl10 pab 0 cap_cmim w=25.8u l=25.8u
xl11 strobe 0 cap_cmim w=25.8u l=25.8u
xl12 strobeb 0 cap_cmim w=25.8u l=25.8u

.csparam half_a={vdd/2}
.csparam half_d={vddd/2}
.csparam low_a={0.1*vdd}
.csparam high_a={0.9*vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save clk p1 p1d p2 p2d pa strobe i(vdda)

* Run four cycles
* Start from zero with uic because the operating point does not converge at ff_cold. Every node is
* set by the clock within the first cycle, and the figures come from the third.
tran 100p 680n uic
echo "phase_gen: transient done"

* Preset every result to mark a failed measure
let clk_rise = -1
let clk_fall = -1
let p1_rise = -1
let p1_fall = -1
let p1d_fall = -1
let p2_rise = -1
let p2d_fall = -1
let strobe_rise = -1
let pa_rise = -1
let pa_fall = -1
let vdda_mean = 1
let p1_rise_time = -1
let p1_fall_time = -1

* Measure the third cycle
meas tran clk_rise when v(clk)=$&half_d rise=1 td=340n
meas tran clk_fall when v(clk)=$&half_d fall=1 td=340n
meas tran p2d_fall when v(p2d)=$&half_a fall=1 td=340n
meas tran p1_rise when v(p1)=$&half_a rise=1 td=340n
meas tran strobe_rise when v(strobe)=$&half_a rise=1 td=340n
meas tran pa_rise when v(pa)=$&half_a rise=1 td=340n
meas tran pa_fall when v(pa)=$&half_a fall=1 td=340n
meas tran p1_fall when v(p1)=$&half_a fall=1 td=340n
meas tran p1d_fall when v(p1d)=$&half_a fall=1 td=340n
meas tran p2_rise when v(p2)=$&half_a rise=1 td=400n
meas tran p1_rise_time trig v(p1) val=$&low_a rise=1 td=340n targ v(p1) val=$&high_a rise=1 td=340n
meas tran p1_fall_time trig v(p1) val=$&high_a fall=1 td=340n targ v(p1) val=$&low_a fall=1 td=340n
meas tran vdda_mean avg i(vdda) from=345.52n to=508.28n

* Check every measure
let times = vector(10)
let times[0] = clk_rise
let times[1] = clk_fall
let times[2] = p2d_fall
let times[3] = p1_rise
let times[4] = strobe_rise
let times[5] = pa_rise
let times[6] = pa_fall
let times[7] = p1_fall
let times[8] = p1d_fall
let times[9] = p2_rise
if vecmin(times) < 300n or p1_rise_time < 0 or p1_fall_time < 0 or vdda_mean > 0
  echo "phase_gen: error, a measure failed"
  quit 1
end

* Print the figures
let strobe_to_pa_ns = (pa_rise - strobe_rise) * 1e9
let gap1 = p2_rise - p1d_fall
let gap2 = p1_rise - p2d_fall
let gaps = vector(2)
let gaps[0] = gap1
let gaps[1] = gap2
let nonoverlap_ns = vecmin(gaps) * 1e9
let p1_delay_ns = (p1_rise - clk_rise) * 1e9
let p2_delay_ns = (p2_rise - clk_fall) * 1e9
let pa_early_ns = (p1_fall - pa_fall) * 1e9
let edges = vector(2)
let edges[0] = p1_rise_time
let edges[1] = p1_fall_time
let edge_ns = vecmax(edges) * 1e9
let current_ua = -vdda_mean * 1e6
echo "strobe_to_pa_ns = $&strobe_to_pa_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "p1_delay_ns = $&p1_delay_ns"
echo "p2_delay_ns = $&p2_delay_ns"
echo "pa_early_ns = $&pa_early_ns"
echo "edge_ns = $&edge_ns"
echo "current_ua = $&current_ua"
.endc
.end
