current_design nahvel_ctrl

# CLOCKS
# pclk is the 50 MHz APB clock and ref_clk the 100 MHz reference. fdiv is timed at 125 MHz,
# because the divided clock reaches about 115 MHz on the top band during the search. Both
# edges of ref_clk and fdiv clock registers.
set pclk_period 20.0
set ref_period 10.0
set fdiv_period 8.0

create_clock -name pclk -period $pclk_period [get_ports pclk]
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fdiv -period $fdiv_period [get_ports fdiv]

# Uncertainty covers jitter alone, because the derate carries the on-chip variation.
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Every crossing passes a two-flop synchroniser, a toggle synchroniser or a Gray count, and the
# bus synchronisers take a word only when two samples agree, so the domains are timed apart.
set_clock_groups -asynchronous -group pclk -group ref_clk -group fdiv

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# APB
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr lock irq}]  ;# lock and irq leave pclk flops
set_input_delay -clock pclk -max [expr 0.4 * $pclk_period] $apb_inputs
set_input_delay -clock pclk -min 0.0 $apb_inputs
set_output_delay -clock pclk -max [expr 0.4 * $pclk_period] $apb_outputs
set_output_delay -clock pclk -min 0.0 $apb_outputs

# presetn only clears the three reset synchronisers, and each domain releases its reset on
# its own second edge.
set_input_delay -clock pclk 0.0 [get_ports presetn]
set_false_path -from [get_ports presetn]

# LOOP
set_input_delay -clock ref_clk -max [expr 0.25 * $ref_period] [get_ports late]
set_input_delay -clock ref_clk -min 0.0 [get_ports late]

set loop_outputs [get_ports {band[*] trim[*] preset en_bias en_vco en_cp en_pfd div_rstn}]
set_output_delay -clock ref_clk -max [expr 0.5 * $ref_period] $loop_outputs
set_output_delay -clock ref_clk -min 0.0 $loop_outputs
