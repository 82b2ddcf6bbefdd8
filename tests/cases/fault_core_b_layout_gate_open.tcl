# DELIBERATE TEST BUG (planted by tests/test_layout_faults.tcl in a copy of the built cells): one
# coupler's gate opened. Bottom row, column 4: device 2 of the column's coupler pair cell, XCD15
# (p15 - p14, gate p19), has its gate poly cut between its contact and its channel: the gate
# floats, p19 loses one gate, the layout has one net more than the schematic. Must be caught by
# LVS for that reason: netgen counts one net more in the layout's core (25 vs 24).
# How: an edit of the built cells: column 4 of half_b gets its own copy of the coupler pair cell
# (cell cpl flattened into cpl_b4, put in place of half_b's instance XCP4; half_t keeps cpl), and
# in cpl_b4 the poly of device 2 (gate x 186 .. 256, cell coordinates) is erased from y -21 to
# -6 (between the gate contact's poly, which ends at -22, and the channel at 0), 0.1 um beyond
# the gate on each side.
set fault_block   core
set fault_desc    "gate of coupler XCD15 (bottom row, column 4, p15 - p14, gate p19) cut from its contact (floating gate)"
set fault_expect  LVS
set fault_pattern {net counts differ \(25 vs 24\)}
set fault_edit {
    load cpl
    flatten cpl_b4
    load half_b
    select cell XCP4
    delete
    getcell cpl_b4 child 0 0 parent [expr {4 * $corelay::G(P) + $corelay::G(OFF)}] $corelay::G(YD)
    identify XCP4
    select clear
    load cpl_b4
    set L [corelay::u $corelay::L_CPL]
    set a [expr {221 - $L/2}]; set b [expr {$a + $L}]
    box values [expr {$a - 20}] -21 [expr {$b + 20}] -6
    erase poly
}
