# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of lib/plot.tcl (build/test_order/bug/order_hist_min/) and asserts that
# target hist's checks fail on that copy.
file lib/plot.tcl
what {plot::hist reports the least value as its max}
from {set vmax [expr {double([_max $values])}]}
to {set vmax [expr {double([_min $values])}]}
