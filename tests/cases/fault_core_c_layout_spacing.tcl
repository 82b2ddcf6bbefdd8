# DELIBERATE TEST BUG (planted by tests/test_layout_faults.tcl in a copy of the built cells): a
# spacing cut between two phase wires of the core. In half_t, column 4, a metal2 tab 0.30 um
# long hangs from bus track 6 (p10) towards track 7 (p11) and stops 0.135 um short of it: one
# 5 nm grid step inside metal2's spacing rule, 0.14 um (the tracks are 0.14 um wide at 0.40 um
# pitch, 0.26 um apart). It touches nothing else: the netlist is unchanged and only DRC sees it.
# Must be caught by Magic's drc(full), rule met2.2 (metal2 spacing) and no other rule.
# Placed mid-way where both tracks run straight in the column, 0.4 um or more from any jog or
# via, from the generator's own geometry procs (corelay::segment, corelay::ytrack).
# The same tab at 0.135 um is case f (KLayout's deck alone must catch it); at 0.14 um, case g
# (must pass Magic and KLayout).
set fault_block   core
set fault_desc    "metal2 tab on bus track 6 (p10, half_t column 4) 0.135 um from track 7 (p11), rule 0.14"
set fault_expect  DRC
set fault_pattern {^[^;]*\(met2\.2\)$}
set fault_edit {
    set c 4; set t 6
    # the x range where tracks t and t+1 both run straight in column c
    lassign [corelay::segment $c $t] a1 b1
    lassign [corelay::segment $c [expr {$t + 1}]] a2 b2
    set xm [expr {(max($a1, $a2) + min($b1, $b2)) / 2}]
    set hw [corelay::u 0.07]
    set ylo [expr {[corelay::ytrack [expr {$t + 1}]] + $hw + [corelay::u 0.135]}]
    load half_t
    box values [expr {$xm - [corelay::u 0.15]}] $ylo [expr {$xm + [corelay::u 0.15]}] [corelay::ytrack $t]
    paint m2
}
