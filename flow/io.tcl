set_io_pin_constraint -pin_names {drv[*] agg[*] src[*] clk rst_n} -region left:*
set_io_pin_constraint -pin_names {q[*] agg_q[*] sq[*]} -region right:*
