# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/ring5/bench/signoff_sim.tcl, never in the product: the post-layout transients' chain supply
# Vddc at 1.8 V at every condition (spec/'s ss is 1.62 V).
set bug(file)   cells/ring5/bench/signoff_sim.tcl
set bug(side)   supply
set bug(caught) {signoff}
set bug(from)   {Vddc vddc 0 @V@}
set bug(to)     {Vddc vddc 0 1.8}
