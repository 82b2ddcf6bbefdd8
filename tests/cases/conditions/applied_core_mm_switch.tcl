# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/core/bench/core_bench.spice.in, never in the product: issue 30's case, the patch
# tests/fixtures/c-applied-conditions/mismatch-switch.diff (.param mc_mm_switch=1 after .temp: every
# core deck draws local mismatch, the corners of section tt, ss, ff, sf and fs included).
set bug(file)   cells/core/bench/core_bench.spice.in
set bug(side)   condition
set bug(caught) {coredecks}
set bug(diff)   tests/fixtures/c-applied-conditions/mismatch-switch.diff
