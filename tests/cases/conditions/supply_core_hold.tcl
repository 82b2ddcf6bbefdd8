# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/core/bench/core.tcl, never in the product: maximum tuning holds vbn at 1.8 V (an alter in
# the control script) in place of the condition's VDD.
set bug(file)   cells/core/bench/core.tcl
set bug(side)   supply
set bug(caught) {coredecks}
set bug(from)   {alter vhn dc = $vdd}
set bug(to)     {alter vhn dc = 1.8}
