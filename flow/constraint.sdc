current_design slicer_cal

set period 1.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.05 [get_clocks clk]
set_clock_uncertainty -hold 0.02 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the analog core takes its clock from the same clk pin as this logic, so every budget counts from the clock at the port.
# q comes from the latch 150 ps to 500 ps after clk (the specification's clock-to-q limit at 5 mV overdrive).
set_input_delay -clock clk -max 0.5 [get_ports q]
set_input_delay -clock clk -min 0.15 [get_ports q]

# rst_n asserts at any time. Its release is assumed to come from a register on clk, so recovery and removal are timed.
set_input_delay -clock clk -max 0.25 [get_ports rst_n]
set_input_delay -clock clk -min 0.1 [get_ports rst_n]

# force_enable and force_code are static tester pins, set well before done rises. They are timed as ordinary inputs with half a period.
set_input_delay -clock clk -max [expr {$period / 2}] [get_ports {force_enable force_code[*]}]
set_input_delay -clock clk -min 0.1 [get_ports {force_enable force_code[*]}]

# the tester holds force_enable and force_code for many clk cycles, so their paths get two cycles. After the tester
# changes them, the arrays may hold a mixed code for one clk before they follow.
set_multicycle_path -setup 2 -from [get_ports {force_enable force_code[*]}]
set_multicycle_path -hold 1 -from [get_ports {force_enable force_code[*]}]

# kept and bit_mask change only at a deciding edge, ten clk edges before the next one, and the array, code and flag
# registers take what is computed from them only at a deciding edge. The held code changes at the last deciding edge
# and reaches the arrays only once done is high, three clk edges later. Registers gate these cones with selects
# straight from flops, so the cones cannot disturb them at the edges in between.
set_multicycle_path -setup 3 -from [get_cells {kept*}] -to [get_cells {en_* code* flag*}]
set_multicycle_path -hold 2 -from [get_cells {kept*}] -to [get_cells {en_* code* flag*}]
set_multicycle_path -setup 3 -from [get_cells {bit_mask*}] -to [get_cells {en_*}]
set_multicycle_path -hold 2 -from [get_cells {bit_mask*}] -to [get_cells {en_*}]
set_multicycle_path -setup 3 -from [get_cells {code*}] -to [get_cells {en_*}]
set_multicycle_path -hold 2 -from [get_cells {code*}] -to [get_cells {en_*}]

# en_p, en_n, half_p, half_n and cal must settle at the analog core, and code, flag and done at the tester, 250 ps before the next clk edge.
set_output_delay -clock clk -max 0.25 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
