# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/core/bench/core.tcl, never in the product: the core's start-up cross-check as the bench
# held it before: its own 0.01 period (the table's value today, not read from it).
set bug(file)   cells/core/bench/core.tcl
set bug(side)   literal
set bug(caught) {r5xcheck}
set bug(from)   {"start-up*" { set lim [spec::gate R5 xcheck_periods] }}
set bug(to)     {"start-up*" { set lim 0.01 }}
