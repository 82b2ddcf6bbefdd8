# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# labs/lab1-ring/config.tcl, never in the product: lab 1's parse deck at a supply of its own, 1.62
# V (spec/'s tt is 1.80 V).
set bug(file)   labs/lab1-ring/config.tcl
set bug(side)   condition
set bug(caught) {parse}
set bug(from)   {Vdd vdd 0 @VDD@}
set bug(to)     {Vdd vdd 0 1.62}
