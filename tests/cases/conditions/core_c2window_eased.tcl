# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/core/bench/core.tcl, never in the product: the core's counter window start allowed 0.1002
# period off meas's first edge, just past C2's window_periods 0.1, eased.
set bug(file)   cells/core/bench/core.tcl
set bug(side)   eased
set bug(caught) {c2window}
set bug(from)   {> [spec::gate C2 window_periods] * 1e-6 / [dict get $fg fmax_MHz]}
set bug(to)     {> 0.1002e-6 / [dict get $fg fmax_MHz]}
