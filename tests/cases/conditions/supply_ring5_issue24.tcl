# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/ring5/bench/ring5_tran.spice.in, never in the product: issue 24's case, the patch
# tests/fixtures/c-supply-lines/hardcoded-supply.diff (Vdda, Vddb, Vddc, Vbia, Vbnmax written as
# 1.8 in place of 'vsup'; the deck still states .param vsup at its condition's VDD).
set bug(file)   cells/ring5/bench/ring5_tran.spice.in
set bug(side)   supply
set bug(caught) {ring5decks}
set bug(diff)   tests/fixtures/c-supply-lines/hardcoded-supply.diff
