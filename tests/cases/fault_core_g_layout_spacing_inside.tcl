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
