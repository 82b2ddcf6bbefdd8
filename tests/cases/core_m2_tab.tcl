# Not a case (no fault_block): the metal2 tab that the core's spacing cases c, f and g draw,
# sourced by each of them (tests/cases/fault_core_{c,f,g}_*.tcl). In half_t, column 4, a metal2
# tab 0.30 um long hangs from bus track 6 (p10) towards track 7 (p11) and stops GAP um short of
# it (metal2's spacing rule is 0.14 um; the tracks are 0.14 um wide at 0.40 um pitch, 0.26 um
# apart). Placed mid-way where both tracks run straight in the column, 0.4 um or more from any
# jog or via, from the generator's own geometry procs (corelay::segment, corelay::ytrack).
# core_m2_tab GAP -> the Magic Tcl body of the case's fault_edit.
proc core_m2_tab {gap} {
    return [string map [list @GAP@ $gap] {
    set c 4; set t 6
    # the x range where tracks t and t+1 both run straight in column c
    lassign [corelay::segment $c $t] a1 b1
    lassign [corelay::segment $c [expr {$t + 1}]] a2 b2
    set xm [expr {(max($a1, $a2) + min($b1, $b2)) / 2}]
    set hw [corelay::u 0.07]
    set ylo [expr {[corelay::ytrack [expr {$t + 1}]] + $hw + [corelay::u @GAP@]}]
    load half_t
    box values [expr {$xm - [corelay::u 0.15]}] $ylo [expr {$xm + [corelay::u 0.15]}] [corelay::ytrack $t]
    paint m2
}]
}
