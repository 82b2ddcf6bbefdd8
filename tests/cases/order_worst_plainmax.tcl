# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of cells/core/bench/core.tcl (build/test_order/bug/order_worst_plainmax/) and asserts that
# target worst's checks fail on that copy.
file cells/core/bench/core.tcl
what {corebench::worst is the plain maximum (abs dropped)}
from {foreach x $l { if {$w eq "" || abs($x) > abs($w)} { set w $x } }}
to {foreach x $l { if {$w eq "" || $x > $w} { set w $x } }}
