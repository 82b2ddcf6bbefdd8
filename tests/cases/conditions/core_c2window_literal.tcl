# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/core/bench/core.tcl, never in the product: the core's counter window start as the bench
# held it before: its own 0.1e-6 / f (the table's value today, not read from it).
set bug(file)   cells/core/bench/core.tcl
set bug(side)   literal
set bug(caught) {c2window}
set bug(from)   {> [spec::gate C2 window_periods] * 1e-6 / [dict get $fg fmax_MHz]}
set bug(to)     {> 0.1e-6 / [dict get $fg fmax_MHz]}
