# nowel_tally_logic constraints

set clk_period 162.76
set sample_rise 15.0
set clock_fall [expr {$clk_period / 2}]

# Define the clocks
create_clock -name CLK -period $clk_period -waveform [list 0 $clock_fall] [get_ports CLK]

# SAMPLE is the adder reset phase shifted down to VDDD. It rises at least
# 15 ns after CLK and falls with phi1. It is a clock of the CLK period with its
# real waveform, so that pointer to dac_sel (15 ns) and code_q to the pointer
# and the accumulators (147.76 ns) are timed as crossings, not cut.
create_clock -name SAMPLE -period $clk_period -waveform [list $sample_rise $clock_fall] [get_ports SAMPLE]

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The specification's 5 % derate is applied here, on cells and nets, rather
# than by a shorter period.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Take the comparator code within 10 ns of the strobe at the CLK rise
set_input_delay -clock CLK -max 10.0 [get_ports {THERM[*]}]
set_input_delay -clock CLK -min 0.0 [get_ports {THERM[*]}]

# RST_N, START and MODE are asynchronous and each enters through two flops.
# They keep a bound of 10 ns to their first flop and no hold check.
set asynchronous_inputs [get_ports {RST_N START MODE}]
set_input_delay -clock CLK 0.0 $asynchronous_inputs
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Outputs to the analog side pass a level shifter (2.5 ns at most). The DAC
# select latches close with phi1 at the CLK fall, and the reset switches are
# held to the same edge.
set analog_outputs [get_ports {DAC_SEL[*] INT_RST CM_RST}]
set_output_delay -clock CLK -clock_fall -max 5.0 $analog_outputs
set_output_delay -clock CLK -clock_fall -min 0.0 $analog_outputs

# Leave the host a fifth of the period before the next CLK rise
set host_outputs [get_ports {DATA[*] DATA_MODE VALID BUSY}]
set_output_delay -clock CLK -max [expr {0.2 * $clk_period}] $host_outputs
set_output_delay -clock CLK -min 0.0 $host_outputs
