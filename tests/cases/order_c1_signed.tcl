# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of cells/core/bench/core.tcl (build/test_order/bug/order_c1_signed/) and asserts that
# target c1's checks fail on that copy.
file cells/core/bench/core.tcl
what {C1 keeps the sign of the worst DNL (abs dropped)}
from {dict set rows C1 $c/f433 [expr {[string is double -strict $w] ? abs($w) : $w}]}
to {dict set rows C1 $c/f433 $w}
