# DELIBERATE TEST CASE, NOT A BUG (planted by tests/test_layout_faults.tcl in a copy of the built
# cells): the metal2 tab of cases c and f, 0.14 um short of bus track 7 (p11): exactly metal2's
# spacing rule, the side just inside it of case f's 0.135 um. Must PASS both DRC decks: Magic's
# drc(full) 0 AND KLayout's <kit>_mr.drc 0 (a check that flags it is too strict).
# How: as case c (geometry from corelay::segment, corelay::ytrack), an edit of half_t.
set fault_block   core
set fault_desc    "metal2 tab on bus track 6 (p10, half_t column 4) 0.14 um from track 7 (p11): at the rule, must pass"
set fault_expect  CLEAN
set fault_pattern {}
set fault_gap     0.14
source [file join [file dirname [info script]] core_m2_tab.tcl]
set fault_edit [core_m2_tab $fault_gap]
