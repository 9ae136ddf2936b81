# VILKA controller constraints, in ps and fF as the ASAP7 Liberty counts
current_design vilka_ctrl

# clocks
create_clock -name pclk -period 10000 [get_ports pclk]
create_clock -name ref_clk -period 3200 [get_ports ref_clk]
create_clock -name div_clk -period 1000 [get_ports div_clk]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# Every signal between the domains passes a two-flop synchroniser or the toggle
# handshake of vilka_bus_sync, so no path between them is timed.
set_clock_groups -asynchronous -group pclk -group ref_clk -group div_clk

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

# APB
set apb_inputs [get_ports {preset_n psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock pclk -max 3000 $apb_inputs
set_input_delay -clock pclk -min 500 $apb_inputs
set_output_delay -clock pclk -max 3000 [get_ports {prdata[*] pready}]
set_output_delay -clock pclk -min 0 [get_ports {prdata[*] pready}]

# PFD levels, synchronised to the reference on entry
set pfd_inputs [get_ports {phase_ok ref_missing}]
set_input_delay -clock ref_clk -max 800 $pfd_inputs
set_input_delay -clock ref_clk -min 100 $pfd_inputs

# analog controls from the reference domain
set ref_outputs [get_ports {band[*] icp[*] ndiv_p[*] park_sel[*] pump_en pfd_rst lock cal_busy cal_fail}]
set_output_delay -clock ref_clk -max 800 $ref_outputs
set_output_delay -clock ref_clk -min 0 $ref_outputs

# The loss-of-reference detector runs on the divided clock and gates lock, pump_en and
# pfd_rst after their reference registers, so those ports are timed on both clocks.
set div_outputs [get_ports {lor pump_en pfd_rst lock}]
set_output_delay -clock div_clk -max 250 $div_outputs -add_delay
set_output_delay -clock div_clk -min 0 $div_outputs -add_delay
