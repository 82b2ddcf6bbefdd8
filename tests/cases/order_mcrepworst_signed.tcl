# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of cells/core/bench/mc_report.tcl (build/test_order/bug/order_mcrepworst_signed/) and asserts that
# target mcrepworst's checks fail on that copy.
file cells/core/bench/mc_report.tcl
what {mcrep::worst is the plain maximum (abs dropped)}
from {foreach x $values { if {abs($x) > $w} { set w [expr {abs($x)}] } }}
to {foreach x $values { if {$x > $w} { set w $x } }}
