# DELIBERATE TEST BUG (planted by tests/test_layout_faults.tcl in a copy of the built cells):
# ring5's poly neck between the MNI gate and the `in` poly contact cut, so the MNI gate no longer
# reaches the `in` net (floating gate). Must be caught by LVS (a net more in the layout).
# How: an edit of the built cell `stage` (all five stages share it): the in poly line runs from
# the MNI channel top (ynt) up to the MPI gate, the contact pad starts 46 units (0.23 um) above
# ynt; the device's own poly end cap stops 26 units above ynt. A 60 nm slice in between is
# erased (geometry from ring5lay::plan).
set fault_block   ring5
set fault_desc    "poly cut between the MNI gate and the in poly contact (gate open)"
set fault_expect  LVS
set fault_pattern {}
set fault_edit {
    ring5lay::plan
    set xb  $::ring5lay::G(xb)
    set ynt $::ring5lay::G(ynt)
    load stage
    box values [expr {$xb - 40}] [expr {$ynt + 30}] [expr {$xb + 40}] [expr {$ynt + 42}]
    erase poly
}
