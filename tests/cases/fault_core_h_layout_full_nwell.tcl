# DELIBERATE TEST BUG (planted by tests/test_layout_faults.tcl in a copy of the built cells):
# an empty 3 x 3 um n-well beside the cell, no N+ tap.
# Drawn beside the top cell by tests/cases/full_only_island.tcl (which says where and how; the
# reach is read from the kit's Magic tech file). It touches no net of the block.
# Must be caught by Magic's drc(full), rule nwell.4 and no other rule; Magic's drc(fast) must count
# 0 on it (fault_full_only: the kit's tech file has the rule in its (full) variant only).
set fault_block   core
set fault_desc    "an empty 3 x 3 um n-well beside the cell, no N+ tap"
set fault_expect  DRC
set fault_pattern {^[^;]*\(nwell\.4\)$}
set fault_full_only 1
source [file join [file dirname [info script]] full_only_island.tcl]
set fault_edit [full_only_island core nwell 0]
