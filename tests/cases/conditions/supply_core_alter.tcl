# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/core/bench/core.tcl, never in the product: every run's control script sets the core's
# supply to 1.8 V (alter vdd dc = 1.8) before its op; the deck's source line is left as it was.
set bug(file)   cells/core/bench/core.tcl
set bug(side)   supply
set bug(caught) {coredecks}
set bug(from)   "    return \"op\nlet vbn0 = v(vbn)"
set bug(to)     "    return \"alter vdd dc = 1.8\nop\nlet vbn0 = v(vbn)"
