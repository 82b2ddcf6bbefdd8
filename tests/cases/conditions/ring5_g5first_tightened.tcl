# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/ring5/bench/ring5.tcl, never in the product: ring5's edge before T0 accepted as the
# counter's first up to 0.0998 period away, just inside G5's window_periods 0.1, tightened.
set bug(file)   cells/ring5/bench/ring5.tcl
set bug(side)   tightened
set bug(caught) {g5first_t0 g5first_cf}
set bug(from)   {set w [spec::gate G5 window_periods]}
set bug(to)     {set w 0.0998}
