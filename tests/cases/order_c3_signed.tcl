# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of cells/core/bench/core.tcl (build/test_order/bug/order_c3_signed/) and asserts that
# target c3's checks fail on that copy.
file cells/core/bench/core.tcl
what {C3 takes the signed meas - Tcl (abs dropped)}
from {lappend diffs [expr {abs($a - $b)}]}
to {lappend diffs [expr {$a - $b}]}
