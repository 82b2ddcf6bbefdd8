# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# labs/lab1-ring/config.tcl, never in the product: lab 1's parse deck turns the kit's process
# variation switch on (.param mc_pr_switch=1) in section tt, which has none.
set bug(file)   labs/lab1-ring/config.tcl
set bug(side)   condition
set bug(caught) {parse}
set bug(from)   {.temp @TEMP@}
set bug(to)     ".temp @TEMP@\n.param mc_pr_switch=1"
