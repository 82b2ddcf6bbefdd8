# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/ring5/bench/ring5.tcl, never in the product: ring5's counter window start kept as the
# bench's own 0.1 period (the table's value today, not read from it).
set bug(file)   cells/ring5/bench/ring5.tcl
set bug(side)   literal
set bug(caught) {g5window}
set bug(from)   {> [spec::gate G5 window_periods] * $per}
set bug(to)     {> 0.1 * $per}
