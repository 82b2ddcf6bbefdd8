# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/core2/bench/vt_sigma.tcl, never in the product: its deck's supply the number 1.8 (today's
# VDD of mc1: caught with spec/'s VDD moved).
set bug(file)   cells/core2/bench/vt_sigma.tcl
set bug(side)   supply
set bug(caught) {vtsigma}
set bug(from)   {Vdd vdd 0 [dict get $mm vdd]}
set bug(to)     {Vdd vdd 0 1.8}
