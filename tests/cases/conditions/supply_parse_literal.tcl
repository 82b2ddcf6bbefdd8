# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# labs/lab1-ring/config.tcl, never in the product: lab 1's parse deck at a supply of its own, the
# number 1.8 (today's tt VDD, so only the run with spec/'s VDD moved can tell it from the table's).
set bug(file)   labs/lab1-ring/config.tcl
set bug(side)   supply
set bug(caught) {parse}
set bug(from)   {Vdd vdd 0 @VDD@}
set bug(to)     {Vdd vdd 0 1.8}
