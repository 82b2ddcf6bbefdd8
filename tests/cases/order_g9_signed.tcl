# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of cells/ring5/bench/ring5.tcl (build/test_order/bug/order_g9_signed/) and asserts that
# target g9's checks fail on that copy.
file cells/ring5/bench/ring5.tcl
what {bench::pair gives the signed error (abs dropped): G9 compares signed errors}
from {return [expr {abs($y - $x) / abs($x) * 100}]}
to {return [expr {($y - $x) / abs($x) * 100}]}
