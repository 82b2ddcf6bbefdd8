# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of cells/core/bench/core.tcl (build/test_order/bug/order_worst_unsigned/) and asserts that
# target worst's checks fail on that copy.
file cells/core/bench/core.tcl
what {corebench::worst returns |worst| (the sign dropped)}
from {    foreach x $l { if {$w eq "" || abs($x) > abs($w)} { set w $x } }
    return $w}
to {    foreach x $l { if {$w eq "" || abs($x) > abs($w)} { set w $x } }
    return [expr {$w eq "" ? "" : abs($w)}]}
