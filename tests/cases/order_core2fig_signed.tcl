# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of cells/core2/bench/figures.tcl (build/test_order/bug/order_core2fig_signed/) and asserts that
# target core2fig's checks fail on that copy.
file cells/core2/bench/figures.tcl
what {core2fig::maxabs keeps the sign}
from {return [expr {$w eq "" ? "" : abs($w)}]}
to {return $w}
