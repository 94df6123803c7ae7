set_io_pin_constraint -pin_names {drv[*] agg[*] src clk} -region left:*
set_io_pin_constraint -pin_names {q[*] agg_q[*] sq} -region right:*
