# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/ring5/bench/ring5.tcl, never in the product: G4's cross-check limit kept as the bench's
# own number 10 (the table's value today, not read from it).
set bug(file)   cells/ring5/bench/ring5.tcl
set bug(side)   literal
set bug(caught) {g4}
set bug(from)   {set lim [spec::gate G4 xcheck_pct]}
set bug(to)     {set lim 10}
