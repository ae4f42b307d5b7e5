d_cosim output loss
* Two comparator bits resolve 83 ps apart within one accepted analog step, and
* d_cosim of ngspice 45 never drives the select output of the first.

* comparator outputs, bit 4 resolving ahead of bit 5
vtherm4 therm4 0 pwl(0 0 5n 0 5.001n 0.6 10n 0.6 10.26n 1.2)
vtherm5 therm5 0 pwl(0 0 5.079n 0 5.08n 0.6 10n 0.6 10.26n 0.84 10.3n 1.2)
vhigh high 0 1.2
vlow low 0 0

.model to_digital adc_bridge in_low=0.48 in_high=0.72 rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=200p t_fall=200p
.model relay d_cosim simulation="./relay.so" delay=0.1n

abridge_in [low therm5 therm4 high high high high]
+ [therm_d6 therm_d5 therm_d4 therm_d3 therm_d2 therm_d1 therm_d0] to_digital
alogic [therm_d6 therm_d5 therm_d4 therm_d3 therm_d2 therm_d1 therm_d0]
+ [sel_d6 sel_d5 sel_d4 sel_d3 sel_d2 sel_d1 sel_d0] relay
abridge_out [sel_d6 sel_d5 sel_d4 sel_d3 sel_d2 sel_d1 sel_d0]
+ [sel_a6 sel_a5 sel_a4 sel_a3 sel_a2 sel_a1 sel_a0] to_analog

.control
set num_threads=1
* The step is capped at 104 ps, so after the corner at 10 ns the steps double
* to 83.2 ps and then 104 ps. Bit 4 is then seen at 10.0728 ns and bit 5 at
* 10.156 ns, and both events fall in the step ending at 10.26 ns, less than
* the 0.1 ns delay after the first.
tran 0.1n 20n 0 0.104n
eprint therm_d6 therm_d5 therm_d4 therm_d3 therm_d2 therm_d1 therm_d0 sel_d6 sel_d5 sel_d4 sel_d3 sel_d2 sel_d1 sel_d0 > events.txt
.endc
.end
