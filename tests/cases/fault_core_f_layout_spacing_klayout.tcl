# DELIBERATE TEST BUG (planted by tests/test_layout_faults.tcl in a copy of the built cells): the
# metal2 spacing cut of case c, for KLayout: in half_t, column 4, a metal2 tab 0.30 um long hangs
# from bus track 6 (p10) towards track 7 (p11) and stops 0.135 um short of it, one 5 nm grid
# step inside metal2's spacing rule (0.14 um). Must be caught by KLayout's DRC deck of the kit
# (<kit>_mr.drc, layout::klayout_drc) run ALONE (the test runs no Magic DRC on it), rule m2.2
# and no other. Case g draws the same tab 0.14 um short of track 7: it must pass.
# How: as case c (geometry from corelay::segment, corelay::ytrack), an edit of half_t.
set fault_block   core
set fault_desc    "metal2 tab on bus track 6 (p10, half_t column 4) 0.135 um from track 7 (p11), KLayout's m2.2 (0.14)"
set fault_expect  KLAYOUT
set fault_pattern {^m2\.2 \(\d+\)$}
set fault_gap     0.135
source [file join [file dirname [info script]] core_m2_tab.tcl]
set fault_edit [core_m2_tab $fault_gap]
