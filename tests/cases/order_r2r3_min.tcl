# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of cells/core/bench/core.tcl (build/test_order/bug/order_r2r3_min/) and asserts that
# target r2r3's checks fail on that copy.
file cells/core/bench/core.tcl
what {R2/R3 take the least |x| over the seeds}
from {dict set rows $id $g [tcl::mathfunc::max {*}[lmap x $l {expr {abs($x)}}]]}
to {dict set rows $id $g [tcl::mathfunc::min {*}[lmap x $l {expr {abs($x)}}]]}
