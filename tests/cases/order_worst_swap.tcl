# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of cells/core/bench/core.tcl (build/test_order/bug/order_worst_swap/) and asserts that
# target worst's checks fail on that copy.
file cells/core/bench/core.tcl
what {corebench::worst keeps the smallest |x| (min and max swapped)}
from {foreach x $l { if {$w eq "" || abs($x) > abs($w)} { set w $x } }}
to {foreach x $l { if {$w eq "" || abs($x) < abs($w)} { set w $x } }}
