# Layout fault (a): starving nfet MNS drawn 1 um wide instead of 2 um.
# The netlist topology is unchanged, so netgen still reports
# "Circuits match uniquely."; only the property check (W) catches it.
set fault_block   ring5
set fault_desc    "MNS (starving nfet, gate vbn) drawn W=1 instead of W=2"
set fault_expect  LVS
set fault_pattern {propert}
set fault_params  {W_NS 1}
