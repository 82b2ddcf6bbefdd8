# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# lib/edgecount.tcl, never in the product: edgecount::check allows its stamps 0.0998 period off
# meas's, just inside G5's window_periods 0.1, tightened.
set bug(file)   lib/edgecount.tcl
set bug(side)   tightened
set bug(caught) {ecwindow}
set bug(from)   {set w [spec::gate G5 window_periods]}
set bug(to)     {set w 0.0998}
