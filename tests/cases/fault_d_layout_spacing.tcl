# DELIBERATE TEST BUG (planted by tests/test_layout_faults.tcl in a copy of the built cells): a
# metal1 shape 0.10 um below ring5's vss rail (metal1's minimum spacing is 0.14 um). It touches
# no net, so only DRC can see it: must be caught by Magic's drc(full), rule met1.2.
# How: an edit of the built cell `ring5` (the vss rail spans y = 0 .. 100 internal units of
# 5 nm; the shape spans y -80 .. -20).
set fault_block   ring5
set fault_desc    "metal1 shape 0.10 um from the vss rail (met1 spacing)"
set fault_expect  DRC
set fault_pattern {met1}
set fault_edit {
    load ring5
    box values 200 -80 400 -20
    paint m1
}
