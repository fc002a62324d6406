# outputs together on the east edge, next to the level shifters; inputs on the west
set_io_pin_constraint -pin_names {chop_on phase sample} -region right:*
set_io_pin_constraint -pin_names {clk rst_n chop div[0] div[1]} -region left:*
