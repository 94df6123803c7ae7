# inputs on the west edge, outputs on the north edge; the north pins are on met2, whose labels lie off Magic's
# internal grid
set_io_pin_constraint -pin_names {clk da[*] db[*] g} -region left:*
set_io_pin_constraint -pin_names {qa[*] qb[*]} -region top:*
