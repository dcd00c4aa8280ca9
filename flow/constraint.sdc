# savquad_logic timing, read by the flow and by the slack sessions of benches/flow.sh
current_design savquad_logic

set clk_period 23.364
create_clock -name P1 -period $clk_period [get_ports P1]

# P1 is a non-overlapping phase of a CLK with a 45 to 55% duty cycle, so a half period can be
# 1.2 ns short from the duty cycle and shorter still by the non-overlap gap. The sequencer's
# falling-edge registers make half-period paths, and we charge each of them 2.5 ns for this.
set_clock_uncertainty -setup 2.5 -rise_from P1 -fall_to P1
set_clock_uncertainty -setup 2.5 -fall_from P1 -rise_to P1

# Drivers, loads and fanout
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Port delays count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival P1]

# The comparator settles within 2 ns of P1 rising and is taken on P1 falling
set_input_delay {*}$outside -max 2.0 [get_ports COMP]
set_input_delay {*}$outside -min 0.0 [get_ports COMP]

set control_inputs [get_ports {RST_N TRIM_IN[*]}]
set_input_delay {*}$outside -max 4.0 $control_inputs
set_input_delay {*}$outside -min 0.0 $control_inputs

# The clock generator needs SEL and Y within 3 ns of P1 rising, and each polarity bit within
# 3 ns of the P1 falling edge that launches it
set_output_delay {*}$outside -max [expr {$clk_period - 3.0}] [get_ports {SEL Y}]
set_output_delay {*}$outside -min 0.0 [get_ports {SEL Y}]
set_output_delay {*}$outside -clock_fall -max [expr {$clk_period - 3.0}] [get_ports {PA_POL PB_POL}]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports {PA_POL PB_POL}]

set word_outputs [get_ports {I_DATA[*] Q_DATA[*] IQ_VALID TRIM[*]}]
set_output_delay {*}$outside -max 4.0 $word_outputs
set_output_delay {*}$outside -min 0.0 $word_outputs

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
