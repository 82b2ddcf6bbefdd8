# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/core2/bench/vt_sigma.tcl, never in the product: the kit's mismatch per geometry measured
# at a supply of its own, 1.62 V (spec/'s mc1 is 1.80 V).
set bug(file)   cells/core2/bench/vt_sigma.tcl
set bug(side)   condition
set bug(caught) {vtsigma}
set bug(from)   {Vdd vdd 0 [dict get $mm vdd]}
set bug(to)     {Vdd vdd 0 1.62}
