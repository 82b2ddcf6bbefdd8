# DELIBERATE TEST BUG (planted by tests/test_layout_faults.tcl in a copy of the built cells): an
# li patch across ring5's stage XS1 joins its in contact pad (ring node p1) to its out li line
# (p2), i.e. shorts two ring nodes. Must be caught by LVS.
# How: an edit of the built cell `ring5` (geometry from ring5lay::plan).
set fault_block   ring5
set fault_desc    "local interconnect short between ring nodes p1 and p2"
set fault_expect  LVS
set fault_pattern {}
set fault_edit {
    ring5lay::plan
    set SW $::ring5lay::G(SW); set xi $::ring5lay::G(xinl)
    set xo $::ring5lay::G(xo); set yh $::ring5lay::G(yin)
    load ring5
    box values [expr {$SW + $xi}] $yh [expr {$SW + $xo + 34}] [expr {$yh + 34}]
    paint li
}
