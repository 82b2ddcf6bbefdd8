# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# tests/test_edgecount.tcl, never in the product: the edge counter's test runs its short-window
# run at 28 C (spec/'s tt is 27 C).
set bug(file)   tests/test_edgecount.tcl
set bug(side)   condition
set bug(caught) {edgecount_test}
set bug(from)   {edgecount::run $netlist {*}$at [file join $bdir short] 4 40 5n}
set bug(to)     {edgecount::run $netlist tt 1.8 28 [file join $bdir short] 4 40 5n}
