# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/ring5/bench/signoff_sim.tcl, never in the product: ring5's post-layout transients run at
# 27 C by an option of the control script (option temp=27) under their condition's .temp.
set bug(file)   cells/ring5/bench/signoff_sim.tcl
set bug(side)   condition
set bug(caught) {signoff}
set bug(from)   "set num_threads=1\ntran 2p 40n"
set bug(to)     "set num_threads=1\noption temp=27\ntran 2p 40n"
