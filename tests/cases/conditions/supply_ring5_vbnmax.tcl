# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/ring5/bench/ring5_tran.spice.in, never in the product: one source of six off, ring A's
# maximum-tuning rail Vbnmax at 1.8 V at every condition (spec/'s ss is 1.62 V, ff 1.98 V).
set bug(file)   cells/ring5/bench/ring5_tran.spice.in
set bug(side)   supply
set bug(caught) {ring5decks}
set bug(from)   {Vbnmax vbnmax 0 'vsup'}
set bug(to)     {Vbnmax vbnmax 0 1.8}
