# ---------------------------------------------------------------------------
# io.tcl  encoder pin sides
# ---------------------------------------------------------------------------
# The comparator bank's 15 SR latches sit on the left, in threshold order;
# the code leaves on the right towards the output; clock and reset come from
# the clock buffer and the bias block below.
set therm_pins {}
for {set i 0} {$i < 15} {incr i} { lappend therm_pins "therm\[$i\]" }
set code_pins {}
for {set i 0} {$i < 4} {incr i} { lappend code_pins "code\[$i\]" }

set_io_pin_constraint -region left:*   -pin_names $therm_pins -group -order
set_io_pin_constraint -region right:*  -pin_names $code_pins -group -order
set_io_pin_constraint -region bottom:* -pin_names {clk rst_n}
