# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# tests/test_edgecount.tcl, never in the product: the edge counter's test runs its main run at
# 1.62 V (spec/'s tt is 1.80 V).
set bug(file)   tests/test_edgecount.tcl
set bug(side)   condition
set bug(caught) {edgecount_test}
set bug(from)   {edgecount::run $netlist {*}$at [file join $bdir tt]}
set bug(to)     {edgecount::run $netlist [lindex $at 0] 1.62 [lindex $at 2] [file join $bdir tt]}
