phase_gen bench: clock path from the VDDD buffer to the switch gates of the converter
.include ../analog/level_up.spice
.include ../analog/phase_gen.spice
* the kit cell library is found on the sourcepath of the kit .spiceinit
.include sg13g2_stdcell.spice

* Supplies
* The load copies have their own supply and mid-rail source, so vdda carries only the
* level shifter, the phase generator and the gate charge of the loads.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vload vdda_load 0 {vdd}
vmid mid 0 1.5

* Clock, 6.144 MHz from 50 ohm with 200 ps edges
vclk clk_source 0 pulse(0 {vddd} 20n 200p 200p 81.18n 162.76n)
rclk clk_source clk 50
xbuf clk_in clk vddd 0 sg13g2_buf_1
xshift clk_in clk_hv clk_hvb vddd vdda 0 level_up

* Phase generator
xgen clk_hv p1 p1b p1d p1db p2 p2b p2d p2db pa pab strobe strobeb vdda 0 phase_gen

* Switch gate loads
* Each net carries the summed switch gates of int1_switches, int2_switches, cmfb, cmfb2
* and adder with their channels at mid-rail. strobe carries the latch tail and reset gates
* of the seven comparators, tied to the rails as there.
xlp1n mid p1 mid 0 sg13_hv_nmos w=13.5u l=0.45u ng=3
xlp1p mid p1 mid vdda_load sg13_hv_pmos w=7u l=0.4u ng=2
xlp1bn mid p1b mid 0 sg13_hv_nmos w=3.5u l=0.45u ng=1
xlp1bp mid p1b mid vdda_load sg13_hv_pmos w=23u l=0.4u ng=5
xlp1d mid p1d mid 0 sg13_hv_nmos w=32u l=0.45u ng=8
xlp1db mid p1db mid vdda_load sg13_hv_pmos w=64u l=0.4u ng=16
xlp2 mid p2 mid 0 sg13_hv_nmos w=36u l=0.45u ng=9
xlp2b mid p2b mid vdda_load sg13_hv_pmos w=64u l=0.4u ng=16
xlp2d mid p2d mid 0 sg13_hv_nmos w=60u l=0.45u ng=15
xlp2db mid p2db mid vdda_load sg13_hv_pmos w=120u l=0.4u ng=30
xlpa mid pa mid 0 sg13_hv_nmos w=8u l=0.45u ng=2
xlpab mid pab mid vdda_load sg13_hv_pmos w=4u l=0.4u ng=1
xlsn 0 strobe 0 0 sg13_hv_nmos w=14u l=0.45u ng=7
xlsp vdda_load strobe vdda_load vdda_load sg13_hv_pmos w=7u l=0.4u ng=14

* Routing
* Each phase line carries the drawn int1's extracted wiring (its coupling to the
* neighbouring tracks counted to ground) and 30 fF between the blocks.
xwp1 p1 0 cparasitic c=180f
xwp1b p1b 0 cparasitic c=190f
xwp1d p1d 0 cparasitic c=115f
xwp1db p1db 0 cparasitic c=120f
xwp2 p2 0 cparasitic c=130f
xwp2b p2b 0 cparasitic c=100f
xwp2d p2d 0 cparasitic c=110f
xwp2db p2db 0 cparasitic c=120f
xwpa pa 0 cparasitic c=10f
xwpab pab 0 cparasitic c=10f
xwstrobe strobe 0 cparasitic c=20f

.csparam half_a={vdd/2}
.csparam half_d={vddd/2}
.csparam low_a={0.1*vdd}
.csparam high_a={0.9*vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save clk p1 p1b p1d p1db p2 p2b p2d p2db pa pab strobe strobeb i(vdda)

* Run four cycles
* Start from zero with uic, as the converter decks do. Every node is set by the clock
* within the first cycle, and the figures come from the third.
tran 100p 680n uic
echo "phase_gen: transient done"

* Preset every result to mark a failed measure
let clk_rise = -1
let clk_fall = -1
let p1_rise = -1
let p1_fall = -1
let p1d_rise = -1
let p1d_fall = -1
let p1db_rise = -1
let p2_rise = -1
let p2_fall = -1
let p2d_rise = -1
let p2d_fall = -1
let p2db_rise = -1
let strobe_rise = -1
let strobe_fall = -1
let pa_rise = -1
let pa_fall = -1
let vdda_mean = 1

* Measure the third cycle
meas tran clk_rise when v(clk)=$&half_d rise=1 td=340n
meas tran clk_fall when v(clk)=$&half_d fall=1 td=340n
meas tran p2_fall when v(p2)=$&half_a fall=1 td=340n
meas tran p2d_fall when v(p2d)=$&half_a fall=1 td=340n
meas tran p2db_rise when v(p2db)=$&half_a rise=1 td=340n
meas tran p1_rise when v(p1)=$&half_a rise=1 td=340n
meas tran p1d_rise when v(p1d)=$&half_a rise=1 td=340n
meas tran strobe_rise when v(strobe)=$&half_a rise=1 td=340n
meas tran pa_rise when v(pa)=$&half_a rise=1 td=340n
meas tran pa_fall when v(pa)=$&half_a fall=1 td=340n
meas tran p1_fall when v(p1)=$&half_a fall=1 td=340n
meas tran p1d_fall when v(p1d)=$&half_a fall=1 td=340n
meas tran p1db_rise when v(p1db)=$&half_a rise=1 td=340n
meas tran strobe_fall when v(strobe)=$&half_a fall=1 td=340n
meas tran p2_rise when v(p2)=$&half_a rise=1 td=400n
meas tran p2d_rise when v(p2d)=$&half_a rise=1 td=400n
meas tran vdda_mean avg i(vdda) from=345.52n to=508.28n

* Check every measure
let times = vector(16)
let times[0] = clk_rise
let times[1] = clk_fall
let times[2] = p2_fall
let times[3] = p2d_fall
let times[4] = p2db_rise
let times[5] = p1_rise
let times[6] = p1d_rise
let times[7] = strobe_rise
let times[8] = pa_rise
let times[9] = pa_fall
let times[10] = p1_fall
let times[11] = p1d_fall
let times[12] = p1db_rise
let times[13] = strobe_fall
let times[14] = p2_rise
let times[15] = p2d_rise
if vecmin(times) < 300n or vdda_mean > 0
  echo "phase_gen: error, a measure failed"
  quit 1
end

* Measure the 10-90 % edges of every output
let edge_worst = 0
foreach net p1 p1b p1d p1db p2 p2b p2d p2db pa pab strobe strobeb
  let edge_up = -1
  let edge_down = -1
  meas tran edge_up trig v($net) val=$&low_a rise=1 td=340n targ v($net) val=$&high_a rise=1 td=340n
  meas tran edge_down trig v($net) val=$&high_a fall=1 td=340n targ v($net) val=$&low_a fall=1 td=340n
  if edge_up <= 0 or edge_down <= 0
    echo "phase_gen: error, no edge on $net"
    quit 1
  end
  echo "phase_gen: $net edges $&edge_up $&edge_down"
  if edge_up > edge_worst
    let edge_worst = edge_up
  end
  if edge_down > edge_worst
    let edge_worst = edge_down
  end
end

* Print the figures
let strobe_to_pa_ns = (pa_rise - strobe_rise) * 1e9
let gap1 = p2_rise - p1d_fall
let gap2 = p1_rise - p2d_fall
let gaps = vector(2)
let gaps[0] = gap1
let gaps[1] = gap2
let nonoverlap_ns = vecmin(gaps) * 1e9
let gaps[0] = p2_rise - p1db_rise
let gaps[1] = p1_rise - p2db_rise
let complement_gap_ns = vecmin(gaps) * 1e9
let p1_delay_ns = (p1_rise - clk_rise) * 1e9
let p2_delay_ns = (p2_rise - clk_fall) * 1e9
let p1d_lag_ns = (p1d_fall - p1_fall) * 1e9
let p2d_lag_ns = (p2d_fall - p2_fall) * 1e9
let p2d_rise_lag_ns = (p2d_rise - p2_rise) * 1e9
let strobe_after_p2d_ns = (strobe_rise - p2d_fall) * 1e9
let strobe_delay_ns = (strobe_rise - clk_rise) * 1e9
let strobe_fall_delay_ns = (strobe_fall - clk_fall) * 1e9
let pa_early_ns = (p1_fall - pa_fall) * 1e9
let edge_ns = edge_worst * 1e9
let current_ua = -vdda_mean * 1e6
echo "strobe_to_pa_ns = $&strobe_to_pa_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "complement_gap_ns = $&complement_gap_ns"
echo "p1_delay_ns = $&p1_delay_ns"
echo "p2_delay_ns = $&p2_delay_ns"
echo "p1d_lag_ns = $&p1d_lag_ns"
echo "p2d_lag_ns = $&p2d_lag_ns"
echo "p2d_rise_lag_ns = $&p2d_rise_lag_ns"
echo "strobe_after_p2d_ns = $&strobe_after_p2d_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "strobe_fall_delay_ns = $&strobe_fall_delay_ns"
echo "pa_early_ns = $&pa_early_ns"
echo "edge_ns = $&edge_ns"
echo "current_ua = $&current_ua"

* Print each phase edge after the CLK rise, where the converter bench puts its breakpoints
foreach edge p2_fall p2d_fall p1_rise p1d_rise strobe_rise pa_rise pa_fall p1_fall p1d_fall strobe_fall p2_rise p2d_rise
  let offset = ({$edge} - clk_rise) * 1e9
  echo "edge_{$edge}_ns = $&offset"
end
.endc
.end
