# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of cells/ring5/bench/ring5.tcl (build/test_order/bug/order_g9_better/) and asserts that
# target g9's checks fail on that copy.
file cells/ring5/bench/ring5.tcl
what {G9 keeps the better of rise and fall}
from {if {[string is double -strict $e] && $e <= $old} continue}
to {if {[string is double -strict $e] && $e >= $old} continue}
