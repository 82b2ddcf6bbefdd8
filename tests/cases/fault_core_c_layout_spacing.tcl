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
source [file join [file dirname [info script]] core_m2_tab.tcl]
set fault_edit [core_m2_tab 0.135]
