# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/core2/bench/vt_sigma.tcl, never in the product: the kit's mismatch per geometry measured
# at a temperature of its own, 100 C (spec/'s mc1 is 27 C).
set bug(file)   cells/core2/bench/vt_sigma.tcl
set bug(side)   condition
set bug(caught) {vtsigma}
set bug(from)   {.temp [dict get $mm temp]}
set bug(to)     {.temp 100}
