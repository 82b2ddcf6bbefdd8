# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# tests/test_edgecount.tcl, never in the product: the edge counter's test runs its missing-netlist
# case on section ss (spec/'s tt is section tt).
set bug(file)   tests/test_edgecount.tcl
set bug(side)   condition
set bug(caught) {edgecount_test}
set bug(from)   {{*}$at [file join $bdir bad]}
set bug(to)     {ss [lindex $at 1] [lindex $at 2] [file join $bdir bad]}
