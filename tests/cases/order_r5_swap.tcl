# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of cells/core/bench/core.tcl (build/test_order/bug/order_r5_swap/) and asserts that
# target r5's checks fail on that copy.
file cells/core/bench/core.tcl
what {R5 takes the earliest-locking start state}
from {if {$worst eq "" || [dict get $fg cycles] > [lindex $worst 1]} { set worst [list $s [dict get $fg cycles]] }}
to {if {$worst eq "" || [dict get $fg cycles] < [lindex $worst 1]} { set worst [list $s [dict get $fg cycles]] }}
