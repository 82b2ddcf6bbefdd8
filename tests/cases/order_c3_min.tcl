# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of cells/core/bench/core.tcl (build/test_order/bug/order_c3_min/) and asserts that
# target c3's checks fail on that copy.
file cells/core/bench/core.tcl
what {C3 takes the least |meas - Tcl|}
from {[tcl::mathfunc::max {*}$diffs]}
to {[tcl::mathfunc::min {*}$diffs]}
