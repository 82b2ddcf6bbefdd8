# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/ring5/bench/signoff_sim.tcl, never in the product: ring5's post-layout transients at 1.8 V
# at every condition (ss at 1.8 V, spec/'s ss is 1.62 V).
set bug(file)   cells/ring5/bench/signoff_sim.tcl
set bug(side)   condition
set bug(caught) {signoff}
set bug(from)   {set vdd [dict get $c vdd];}
set bug(to)     {set vdd 1.8;}
