# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/core2/bench/vt_sigma.tcl, never in the product: the kit's mismatch per geometry measured
# on section tt, without local mismatch (spec/'s mc1 is tt_mm).
set bug(file)   cells/core2/bench/vt_sigma.tcl
set bug(side)   condition
set bug(caught) {vtsigma}
set bug(from)   {sky130.lib.spice [dict get $mm section]}
set bug(to)     {sky130.lib.spice tt}
