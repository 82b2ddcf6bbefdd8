# DELIBERATE TEST CASE, NOT A BUG (planted by tests/test_layout_faults.tcl in a copy of the built
# cells), the side just inside the rule of the case beside it that steps 5 nm past:
# a P-diffusion at an N-tap's reach in one n-well (15.0 um from its contact's centre).
# Drawn beside the top cell by tests/cases/full_only_island.tcl (which says where and how; the
# reach is read from the kit's Magic tech file). It touches no net of the block.
# At the reach itself: must PASS Magic's drc(full) (0) AND KLayout's <kit>_mr.drc (0).
set fault_block   ring5
set fault_desc    "a P-diffusion at an N-tap's reach in one n-well (15.0 um from its contact's centre)"
set fault_expect  CLEAN
set fault_pattern {}
source [file join [file dirname [info script]] full_only_island.tcl]
set fault_edit [full_only_island ring5 lu3 0]
