# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of cells/core/bench/core.tcl (build/test_order/bug/order_lock_signed/) and
# asserts that target lock's checks fail on that copy.
file cells/core/bench/core.tcl
what {corebench::lock judges the signed gap error (abs dropped): a gap short by more than the limit passes}
from {if {abs($d) > $limit} { set why "gap p[expr {$k - 1}]-p[expr {$k % 20}] is [format %+.2f $d] deg off 18" }}
to {if {$d > $limit} { set why "gap p[expr {$k - 1}]-p[expr {$k % 20}] is [format %+.2f $d] deg off 18" }}
