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
set fault_edit [string map [list @GAP@ $fault_gap] {
    set c 4; set t 6
    lassign [corelay::segment $c $t] a1 b1
    lassign [corelay::segment $c [expr {$t + 1}]] a2 b2
    set xm [expr {(max($a1, $a2) + min($b1, $b2)) / 2}]
    set hw [corelay::u 0.07]
    set ylo [expr {[corelay::ytrack [expr {$t + 1}]] + $hw + [corelay::u @GAP@]}]
    load half_t
    box values [expr {$xm - [corelay::u 0.15]}] $ylo [expr {$xm + [corelay::u 0.15]}] [corelay::ytrack $t]
    paint m2
}]
