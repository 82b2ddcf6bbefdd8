# DELIBERATE TEST BUG (planted by tests/test_layout_faults.tcl in a copy of cells/): ring5's
# starving nfet MNS drawn 1 um wide instead of 2 um. Must be caught by LVS (netgen's property
# check, W), although netgen's last line still says "Circuits match uniquely." (the netlist
# topology is unchanged).
# How: a text patch of the copied generator ring5/layout.tcl, its size table W_NS 2 -> 1.
set fault_block   ring5
set fault_desc    "MNS (starving nfet, gate vbn) drawn W=1 instead of W=2"
set fault_expect  LVS
set fault_pattern {propert}
set fault_patch   {{ring5/layout.tcl {W_NS 2    L_NS 1} {W_NS 1    L_NS 1}}}
