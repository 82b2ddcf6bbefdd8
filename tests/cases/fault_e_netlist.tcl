# DELIBERATE TEST BUG (planted by tests/test_grader.tcl in a scratch copy of cells/ring5/ring5.spice):
# must be caught by the lab 1 grader's spec check, row G1 (frequency at maximum tuning, the
# specification's limit), at every condition.
# Fault (e): a key device mis-sized in the netlist. The stage's nfet switch MNI is written with
# L = 1.5 um instead of 0.15 um (a decimal slip).
set fault(name)   "fault_e: stage nfet switch L 0.15 -> 1.5 um"
set fault(from)   {XMNI out in  sn  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1}
set fault(to)     {XMNI out in  sn  vss sky130_fd_pr__nfet_01v8 L=1.5 W=1}
set fault(caught) G1
