# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/ring5/bench/signoff_sim.tcl, never in the product: ring5's post-layout transients on model
# section tt at every condition (ss on tt).
set bug(file)   cells/ring5/bench/signoff_sim.tcl
set bug(side)   condition
set bug(caught) {signoff}
set bug(from)   {set corner [dict get $c section];}
set bug(to)     {set corner tt;}
