# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# labs/lab1-ring/config.tcl, never in the product: lab 1's parse deck at a temperature of its own,
# 100 C (spec/'s tt is 27 C).
set bug(file)   labs/lab1-ring/config.tcl
set bug(side)   condition
set bug(caught) {parse}
set bug(from)   {.temp @TEMP@}
set bug(to)     {.temp 100}
