# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# lib/edgecount.tcl, never in the product: edgecount::check keeps its own 0.1 period (the table's
# value today, not read from it).
set bug(file)   lib/edgecount.tcl
set bug(side)   literal
set bug(caught) {ecwindow}
set bug(from)   {set w [spec::gate G5 window_periods]}
set bug(to)     {set w 0.1}
