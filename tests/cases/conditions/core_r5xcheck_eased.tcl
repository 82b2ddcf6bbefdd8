# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/core/bench/core.tcl, never in the product: the core's start-up cross-check allowed 0.01002
# period, just past R5's xcheck_periods 0.01, eased.
set bug(file)   cells/core/bench/core.tcl
set bug(side)   eased
set bug(caught) {r5xcheck}
set bug(from)   {"start-up*" { set lim [spec::gate R5 xcheck_periods] }}
set bug(to)     {"start-up*" { set lim 0.01002 }}
