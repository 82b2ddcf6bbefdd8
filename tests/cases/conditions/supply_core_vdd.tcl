# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/core/bench/core_bench.spice.in, never in the product: the core's supply Vdd written as 1.8
# in place of 'vsup' (every core deck states its condition's VDD in .param vsup and runs at 1.8 V).
set bug(file)   cells/core/bench/core_bench.spice.in
set bug(side)   supply
set bug(caught) {coredecks}
set bug(from)   {Vdd vdd 0 'vsup'}
set bug(to)     {Vdd vdd 0 1.8}
