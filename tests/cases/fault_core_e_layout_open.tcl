# DELIBERATE TEST BUG (planted by tests/test_layout_faults.tcl in a copy of the built cells):
# core layout fault (e): a phase wire opened. Net p9 rides the top bus from column 0 (track 9) to
# column 9 (track 0); its taps: the input of column 1's stage (track 8), the gates of XCD5
# (column 4, track 5) and XCU5 (column 5, track 4), the middle of column 8's couplers (track 1),
# its driver and column 9's coupler ends (track 0). A piece of track 3 in column 6 (between the
# gate taps and the middle tap) is erased, 0.30 um of it, full width, where it runs straight:
# p9 splits in two - the port side (driver, XCU8/XCD9, XCU9/XCD10 ends) and a part without port
# (XCU5/XCD5 gates, the input of column 1's stage and the U-turn side). In half_t only.
# Must be caught by LVS for that reason (an edit of the built cell half_t): netgen counts one net more in the layout's core (25 vs 24).
set fault_block   core
set fault_desc    "bus track 3 of half_t column 6 (net p9) cut between its gate taps (columns 4, 5) and its middle tap (column 8)"
set fault_expect  LVS
set fault_pattern {net counts differ \(25 vs 24\)}
set fault_edit {
    set c 6; set t 3
    lassign [corelay::segment $c $t] a b
    set xm [expr {($a + $b) / 2}]
    set hw [corelay::u 0.07]
    set y [corelay::ytrack $t]
    load half_t
    box values [expr {$xm - [corelay::u 0.15]}] [expr {$y - $hw}] [expr {$xm + [corelay::u 0.15]}] [expr {$y + $hw}]
    erase m2
}
