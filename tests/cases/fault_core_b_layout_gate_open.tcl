# Core layout fault (b): one coupler's gate opened. Bottom row, column 4: device 2 of the
# column's coupler cell, XCD15 (p15 - p14, gate p19), has its gate poly cut between its contact
# and its channel (hook CORE_CPL_OVERRIDE open2, cell cpl_b4, used in half_b only): the gate
# floats, p19 loses one gate, the layout has one net more than the schematic.
# Caught for that reason: netgen counts one net more in the layout's core (25 vs 24).
set fault_block   core
set fault_desc    "gate of coupler XCD15 (bottom row, column 4, p15 - p14, gate p19) cut from its contact (floating gate)"
set fault_expect  LVS
set fault_pattern {net counts differ \(25 vs 24\)}
set fault_params  {CORE_CPL_OVERRIDE {{b 4} {open2 1}}}
