set period 62.5
set half [expr {$period / 2}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# cmp_clk is clk itself behind the compare gate, so it leaves as a clock rather
# than as data, and the comparator's answer counts from it. OpenSTA infers no
# clock-gating check on the gate that synthesis makes of compare & ~clk, so the
# timing script prints the enable's margin against the gate's clock pin.
create_generated_clock -name cmp_clk -source [get_ports clk] -divide_by 1 -invert [get_ports cmp_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports cmp]
set_load 0.005 [all_outputs]

# comparator decision
# The comparator answers within 8 ns of its strobe, and the strobe and answer
# buffers add about one more.
set_input_delay -clock cmp_clk -max 9.0 [get_ports cmp]
set_input_delay -clock cmp_clk -min 0.5 [get_ports cmp]

# host inputs
set host_inputs [get_ports {rst_n weights[*] offset[*]}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $host_inputs
set_input_delay -clock clk -min 0.0 $host_inputs

# ladder and sampler lines
# Each line must reach its buffer within 5 ns of the edge that moves it, at
# either edge, so that the ladder has the rest of the half cycle to settle
# before the comparator is strobed.
set settle 5.0
set analog_lines [get_ports {sample ladder_rst pa[*] pb[*] na[*] nb[*]}]
set_output_delay -clock clk -max [expr {$half - $settle}] $analog_lines
set_output_delay -clock clk -clock_fall -max [expr {$half - $settle}] -add_delay $analog_lines
set_output_delay -clock clk -min 0.0 $analog_lines
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $analog_lines

# host outputs
set host_outputs [get_ports {code[*] raw[*] valid}]
set_output_delay -clock clk -max [expr {0.2 * $period}] $host_outputs
set_output_delay -clock clk -min 0.0 $host_outputs
