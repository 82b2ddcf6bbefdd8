# DELIBERATE TEST BUG (planted by tests/test_layout_faults.tcl in a copy of the built cells):
# core layout fault (d): a phase net shorted to its neighbour. In half_t, column 4, a metal2
# bridge 0.30 um wide joins bus track 6 (p10) and bus track 7 (p11), where both run straight
# (from corelay::segment / corelay::ytrack): p10 and p11 become one net.
# Must be caught by LVS for that reason (an edit of the built cell half_t): netgen counts one net fewer in the layout's core (23 vs 24; and one
# nFET fewer, 39 vs 40: couplers XCU10 and XCD11 now have both ends on the one net).
set fault_block   core
set fault_desc    "metal2 bridge between bus tracks 6 (p10) and 7 (p11), half_t column 4: p10 shorted to p11"
set fault_expect  LVS
set fault_pattern {net counts differ \(23 vs 24\)}
set fault_edit {
    set c 4; set t 6
    lassign [corelay::segment $c $t] a1 b1
    lassign [corelay::segment $c [expr {$t + 1}]] a2 b2
    set xm [expr {(max($a1, $a2) + min($b1, $b2)) / 2}]
    load half_t
    box values [expr {$xm - [corelay::u 0.15]}] [corelay::ytrack [expr {$t + 1}]] [expr {$xm + [corelay::u 0.15]}] [corelay::ytrack $t]
    paint m2
}
