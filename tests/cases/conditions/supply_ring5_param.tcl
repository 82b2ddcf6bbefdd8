# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/ring5/bench/ring5_tran.spice.in, never in the product: ring B's supply from a parameter of
# the deck's own, vsupb = 1.8, while .param vsup still states the condition's VDD.
set bug(file)   cells/ring5/bench/ring5_tran.spice.in
set bug(side)   supply
set bug(caught) {ring5decks}
set bug(from)   ".param vsup=@VDD@ ibias=@IBIAS@\n\n* ---- supplies (each ring on its own so its current is measured alone)\nVdda vdda 0 'vsup'\nVddb vddb 0 'vsup'"
set bug(to)     ".param vsup=@VDD@ vsupb=1.8 ibias=@IBIAS@\n\n* ---- supplies (each ring on its own so its current is measured alone)\nVdda vdda 0 'vsup'\nVddb vddb 0 'vsupb'"
