# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of cells/core/bench/datasheet.tcl (build/test_order/bug/order_sheetmc_signed/) and asserts that
# target sheetmc's checks fail on that copy.
file cells/core/bench/datasheet.tcl
what {core_sheet::print_mc's columns take the signed worst (abs dropped)}
from {foreach k $cols { if {[dict exists $fg $k]} { dict lappend acc $k [expr {abs([dict get $fg $k])}] } }}
to {foreach k $cols { if {[dict exists $fg $k]} { dict lappend acc $k [dict get $fg $k] } }}
