# DELIBERATE TEST BUG - not product code; never applied to the repository. tests/test_order.tcl
# applies it to a COPY of cells/core/bench/datasheet.tcl (build/test_order/bug/order_sheetmc_histsigned/) and asserts that
# target sheetmc's checks fail on that copy.
file cells/core/bench/datasheet.tcl
what {core_sheet::plots' histogram takes the signed worst DNL (abs dropped)}
from {lappend ws [expr {abs([dict get $m mcs $c worst_dnl_f_meas])}]}
to {lappend ws [dict get $m mcs $c worst_dnl_f_meas]}
