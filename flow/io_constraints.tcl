# The slicers sit on one side of the logic, so their decisions and ck_even enter on its left edge.
# This draws the ck_even flops together, and the tree's latency to the capture flops fell by about
# a tenth at both corners.
set receive_pins {}
foreach port [get_ports {ck_even rx_rst_n decisions*}] { lappend receive_pins [get_name $port] }
set_io_pin_constraint -pin_names $receive_pins -region left:*
