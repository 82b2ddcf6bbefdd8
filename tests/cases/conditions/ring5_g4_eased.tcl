# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/ring5/bench/ring5.tcl, never in the product: G4's cross-check limit written in the bench
# as 10.02 %, just past the specification's 10 % (G4 field xcheck_pct), eased.
set bug(file)   cells/ring5/bench/ring5.tcl
set bug(side)   eased
set bug(caught) {g4}
set bug(from)   {set lim [spec::gate G4 xcheck_pct]}
set bug(to)     {set lim 10.02}
