# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/core/bench/core.tcl, never in the product: issue 30's case, the patch
# tests/fixtures/c-applied-conditions/temp-option.diff (every core deck's control script sets
# option temp=27; the deck still states its condition's .temp, ss 100 and ff -40).
set bug(file)   cells/core/bench/core.tcl
set bug(side)   condition
set bug(caught) {coredecks}
set bug(diff)   tests/fixtures/c-applied-conditions/temp-option.diff
