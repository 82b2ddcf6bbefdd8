# Planted fault (e): a key device mis-sized in the netlist. The stage's nfet switch MNI is
# drawn with L = 1.5 um instead of 0.15 um (a decimal slip). Expected catch: the spec check,
# row G1 (frequency at maximum tuning >= 866 MHz) misses.
# Applied by tests/test_grader.tcl to a scratch copy of cells/ring5/ring5.spice.
set fault(name)   "fault_e: stage nfet switch L 0.15 -> 1.5 um"
set fault(from)   {XMNI out in  sn  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1}
set fault(to)     {XMNI out in  sn  vss sky130_fd_pr__nfet_01v8 L=1.5 W=1}
set fault(caught) G1
