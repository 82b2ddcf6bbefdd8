# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# tests/test_edgecount.tcl, never in the product: the counter's test runs at the number 1.8 V
# (today's tt VDD: caught with spec/'s VDD moved).
set bug(file)   tests/test_edgecount.tcl
set bug(side)   supply
set bug(caught) {edgecount_test}
set bug(from)   {set at [list [dict get $cond section] [dict get $cond vdd] [dict get $cond temp]]}
set bug(to)     {set at [list [dict get $cond section] 1.8 [dict get $cond temp]]}
