# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/core/bench/core_bench.spice.in, never in the product: the bias mirror's supply Vbia at 1.8 V
# at every condition (the core's own Vdd left at 'vsup').
set bug(file)   cells/core/bench/core_bench.spice.in
set bug(side)   supply
set bug(caught) {coredecks}
set bug(from)   {Vbia vbia 0 'vsup'}
set bug(to)     {Vbia vbia 0 1.8}
