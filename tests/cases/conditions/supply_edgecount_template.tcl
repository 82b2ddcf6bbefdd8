# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/ring5/bench/edgecount.spice.in, never in the product: the edge counter's bench holds vbn at
# the number 1.8 (today's tt VDD: caught with spec/'s VDD moved).
set bug(file)   cells/ring5/bench/edgecount.spice.in
set bug(side)   supply
set bug(caught) {ecdeck}
set bug(from)   {VBN vbn 0 @VDD@}
set bug(to)     {VBN vbn 0 1.8}
