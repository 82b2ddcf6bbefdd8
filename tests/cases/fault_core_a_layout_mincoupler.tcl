# DELIBERATE TEST BUG (planted by tests/test_layout_faults.tcl and tests/test_core_faults.tcl in a
# copy of the built cells): one coupler of the core drawn at minimum size. Top row, column 0:
# XCU0 (p0 - p1, gate p4; device 1 of the column's coupler pair cell) W 0.42 um, L 0.15 um
# instead of 0.84 / 0.35. Must be caught by LVS, by netgen's property check (W, L) alone: the
# topology is unchanged, netgen's last line still says "Circuits match uniquely.", so the
# verdict must read past that line. tests/test_core_faults.tcl extracts this layout (R+C) and
# runs it at pex-tt: row C1 (systematic DNL, limit from spec/) must fail there.
# The same fault in the netlist (tests/test_core_faults.tcl's fault a) is on XCU7; the core is
# circulant, so the two sit at different places of the same loop (the test compares them by
# their distance from the faulted coupler).
# Why column 0: netgen resolves the core's 20-fold symmetry "by property value" and pairs the
# odd device with the schematic's XCU0 wherever it sits; in another column that pairing turns
# the whole core (layout p7 = schematic p0 for XCU7) and pin matching fails besides (re-checked
# 2026-12-17 with this case moved to column 7: "Top level cell failed pin matching" beside the
# property errors, netgen's last line no unique match).
# How: an edit of the built cells: column 0 of half_t gets its own copy of the coupler pair
# cell (cell cpl flattened into cpl_t0, put in place of half_t's instance XCP0; half_b keeps
# cpl), and device 1 of cpl_t0 is reshaped as the generator draws a coupler, at W 0.42 L 0.15:
# its diffusion above 0.42 um erased in its 0.35 um slot, its gate poly narrowed to 0.15 um
# about the gate's centre (channel and gate-contact poly alike).
set fault_block   core
set fault_desc    "coupler XCU0 (top row, column 0, p0 - p1, gate p4) drawn W 0.42 L 0.15 instead of 0.84 / 0.35"
set fault_expect  LVS
set fault_pattern {property errors in report: .*w circuit1: 0\.42 circuit2: 0\.84}
# the faulted coupler (read by tests/test_core_faults.tcl): half t = top row, column c: XCU_c
set fault_coupler {half t column 0 device 1 w 0.42 l 0.15}
set fault_edit [string map [list @H@ [dict get $fault_coupler half] @C@ [dict get $fault_coupler column] \
                                @W@ [dict get $fault_coupler w] @L@ [dict get $fault_coupler l]] {
    # column @C@ of half_@H@: its own copy of the coupler pair cell, in place of instance XCP@C@
    load cpl
    flatten cpl_@H@@C@
    load half_@H@
    select cell XCP@C@
    delete
    getcell cpl_@H@@C@ child 0 0 parent [expr {@C@ * $corelay::G(P) + $corelay::G(OFF)}] $corelay::G(YD)
    identify XCP@C@
    select clear
    # device 1: slot x 58 .. 128 (cell coordinates), gate centre 93, channel y 0 .. W
    load cpl_@H@@C@
    set W [corelay::u $corelay::W_CPL]; set L [corelay::u $corelay::L_CPL]
    set w [corelay::u @W@]; set l [corelay::u @L@]
    set gc 93
    set a [expr {$gc - $L/2}]; set b [expr {$a + $L}]
    set a2 [expr {$gc - $l/2}]; set b2 [expr {$a2 + $l}]
    box values 58 $w 128 $W
    erase ndiffusion
    box values $a -88 $a2 [expr {$W + 26}]
    erase poly
    box values $b2 -22 $b [expr {$W + 26}]
    erase poly
}]
