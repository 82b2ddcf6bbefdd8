# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of cells/core/bench/core.tcl (build/test_order/bug/order_stats_min/) and asserts that
# target stats's checks fail on that copy.
file cells/core/bench/core.tcl
what {corebench::stats reports the minimum as its max}
from {return [list [tcl::mathfunc::max {*}$l] $m}
to {return [list [tcl::mathfunc::min {*}$l] $m}
