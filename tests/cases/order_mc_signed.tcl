# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of cells/core/bench/mc.tcl (build/test_order/bug/order_mc_signed/) and asserts that
# target mc's checks fail on that copy.
file cells/core/bench/mc.tcl
what {make mc's worst abs row, sigma and histogram take the signed per-seed worst (abs dropped)}
from {foreach k $cols { dict lappend acc $k [expr {abs([dict get $fg $k])}] }}
to {foreach k $cols { dict lappend acc $k [dict get $fg $k] }}
