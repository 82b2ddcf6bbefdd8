# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/ring5/bench/edgecount.spice.in, never in the product: the edge counter's deck gives .temp
# a second value, 100 (ngspice runs at the last value of a .temp line; spec/'s tt is 27 C).
set bug(file)   cells/ring5/bench/edgecount.spice.in
set bug(side)   condition
set bug(caught) {ecdeck}
set bug(from)   ".temp @TEMP@\n"
set bug(to)     ".temp @TEMP@ 100\n"
