# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/ring5/bench/ring5_tran.spice.in, never in the product: ring5's bench decks set the
# temperature to 27 C in their control script (set temp=27, which ngspice passes to the circuit's
# options); each deck still states its condition's .temp.
set bug(file)   cells/ring5/bench/ring5_tran.spice.in
set bug(side)   condition
set bug(caught) {ring5decks}
set bug(from)   "set num_threads=1\nset noaskquit"
set bug(to)     "set num_threads=1\nset temp=27\nset noaskquit"
