# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/ring5/bench/signoff_sim.tcl, never in the product: ring5's post-layout transients at 27 C
# at every condition (ss at 27 C, spec/'s ss is 100 C).
set bug(file)   cells/ring5/bench/signoff_sim.tcl
set bug(side)   condition
set bug(caught) {signoff}
set bug(from)   {set temp [dict get $c temp]}
set bug(to)     {set temp 27}
