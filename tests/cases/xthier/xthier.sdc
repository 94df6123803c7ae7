###############################################################################
# Created by write_sdc
###############################################################################
current_design xthier
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {da[0]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {da[1]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {da[2]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {da[3]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {db[0]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {db[1]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {db[2]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {g}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {qa[0]}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {qa[1]}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {qa[2]}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {qa[3]}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {qb[0]}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {qb[1]}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {qb[2]}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {qb[3]}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0050 [get_ports {qa[3]}]
set_load -pin_load 0.0050 [get_ports {qa[2]}]
set_load -pin_load 0.0050 [get_ports {qa[1]}]
set_load -pin_load 0.0050 [get_ports {qa[0]}]
set_load -pin_load 0.0050 [get_ports {qb[3]}]
set_load -pin_load 0.0050 [get_ports {qb[2]}]
set_load -pin_load 0.0050 [get_ports {qb[1]}]
set_load -pin_load 0.0050 [get_ports {qb[0]}]
set_input_transition 0.1000 [get_ports {clk}]
set_input_transition 0.1000 [get_ports {g}]
set_input_transition 0.1000 [get_ports {da[3]}]
set_input_transition 0.1000 [get_ports {da[2]}]
set_input_transition 0.1000 [get_ports {da[1]}]
set_input_transition 0.1000 [get_ports {da[0]}]
set_input_transition 0.1000 [get_ports {db[2]}]
set_input_transition 0.1000 [get_ports {db[1]}]
set_input_transition 0.1000 [get_ports {db[0]}]
###############################################################################
# Design Rules
###############################################################################
