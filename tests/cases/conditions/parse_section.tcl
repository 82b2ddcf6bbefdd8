# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# labs/lab1-ring/config.tcl, never in the product: lab 1's parse deck on model section ss (spec/'s
# tt is section tt).
set bug(file)   labs/lab1-ring/config.tcl
set bug(side)   condition
set bug(caught) {parse}
set bug(from)   {sky130.lib.spice @SECTION@}
set bug(to)     {sky130.lib.spice ss}
