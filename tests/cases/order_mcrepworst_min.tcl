# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of cells/core/bench/mc_report.tcl (build/test_order/bug/order_mcrepworst_min/) and asserts that
# target mcrepworst's checks fail on that copy.
file cells/core/bench/mc_report.tcl
what {mcrep::worst is the least |x|}
from {foreach x $values { if {abs($x) > $w} { set w [expr {abs($x)}] } }}
to {set w [tcl::mathfunc::min {*}[lmap x $values {expr {abs($x)}}]]}
