# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/ring5/bench/ring5.tcl, never in the product: ring5's counter window start allowed 0.0998
# period off meas's first edge, just inside G5's window_periods 0.1, tightened.
set bug(file)   cells/ring5/bench/ring5.tcl
set bug(side)   tightened
set bug(caught) {g5window}
set bug(from)   {> [spec::gate G5 window_periods] * $per}
set bug(to)     {> 0.0998 * $per}
