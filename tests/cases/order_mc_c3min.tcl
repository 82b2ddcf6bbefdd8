# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of cells/core/bench/mc.tcl (build/test_order/bug/order_mc_c3min/) and asserts that
# target mc's checks fail on that copy.
file cells/core/bench/mc.tcl
what {make mc's report gives the least C3 difference as its worst}
from {[tcl::mathfunc::max {*}[dict get $acc xdiff]]}
to {[tcl::mathfunc::min {*}[dict get $acc xdiff]]}
