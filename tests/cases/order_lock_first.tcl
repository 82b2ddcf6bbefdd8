# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of cells/core/bench/core.tcl (build/test_order/bug/order_lock_first/) and
# asserts that target lock's checks fail on that copy.
file cells/core/bench/core.tcl
what {corebench::lock keeps the first good period (the earliest), not the start of the run that lasts}
from {set first ""; set whylast "period [expr {$c + 1}]: $why"}
to {set whylast "period [expr {$c + 1}]: $why"}
