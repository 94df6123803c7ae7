###############################################################################
# Created by write_sdc
###############################################################################
current_design xtpair
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {agg[0]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {agg[1]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {agg[2]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {agg[3]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {agg[4]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {agg[5]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {drv[0]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {drv[1]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {drv[2]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {drv[3]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {drv[4]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {drv[5]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {src}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {agg_q[0]}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {agg_q[1]}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {agg_q[2]}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {agg_q[3]}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {agg_q[4]}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {agg_q[5]}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {q[0]}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {q[1]}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {q[2]}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {sq}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0050 [get_ports {sq}]
set_load -pin_load 0.0050 [get_ports {agg_q[5]}]
set_load -pin_load 0.0050 [get_ports {agg_q[4]}]
set_load -pin_load 0.0050 [get_ports {agg_q[3]}]
set_load -pin_load 0.0050 [get_ports {agg_q[2]}]
set_load -pin_load 0.0050 [get_ports {agg_q[1]}]
set_load -pin_load 0.0050 [get_ports {agg_q[0]}]
set_load -pin_load 0.0050 [get_ports {q[2]}]
set_load -pin_load 0.0050 [get_ports {q[1]}]
set_load -pin_load 0.0050 [get_ports {q[0]}]
set_input_transition 0.1000 [get_ports {clk}]
set_input_transition 0.1000 [get_ports {src}]
set_input_transition 0.1000 [get_ports {agg[5]}]
set_input_transition 0.1000 [get_ports {agg[4]}]
set_input_transition 0.1000 [get_ports {agg[3]}]
set_input_transition 0.1000 [get_ports {agg[2]}]
set_input_transition 0.1000 [get_ports {agg[1]}]
set_input_transition 0.1000 [get_ports {agg[0]}]
set_input_transition 0.1000 [get_ports {drv[5]}]
set_input_transition 0.1000 [get_ports {drv[4]}]
set_input_transition 0.1000 [get_ports {drv[3]}]
set_input_transition 0.1000 [get_ports {drv[2]}]
set_input_transition 0.1000 [get_ports {drv[1]}]
set_input_transition 0.1000 [get_ports {drv[0]}]
###############################################################################
# Design Rules
###############################################################################
