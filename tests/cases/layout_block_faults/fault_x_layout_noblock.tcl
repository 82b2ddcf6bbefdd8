# DELIBERATE TEST BUG in a block that has no layout generator (tests/test_layout_block.tcl runs
# tests/test_layout_faults.tcl on this folder with -cells tests/cases/layout_blocks): the case
# must FAIL with one line, the clean reference of its block too; nothing is skipped.
# How (never reached: there is nothing to build): an edit that paints a metal1 square.
set fault_block   nolay
set fault_desc    "a metal1 square in a block without layout.tcl"
set fault_expect  DRC
set fault_pattern {}
set fault_edit {
    load nolay
    box values 0 0 100 100
    paint m1
}
