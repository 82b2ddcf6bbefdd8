# Core layout fault (a): one coupler drawn at minimum size. Top row, column 0: XCU0 (p0 - p1,
# gate p4; device 1 of the column's coupler cell) W 0.42 um, L 0.15 um instead of 0.84 / 0.35,
# through the generator's hook CORE_CPL_OVERRIDE (cell cpl_t0, used in half_t only); the
# netlist fault a of tests/test_core_faults.tcl, one column over (the core is circulant).
# The topology is unchanged: netgen's last line still says "Circuits match uniquely." and only
# its property check (W, L) catches it, so the verdict parser must read past that line.
# Why column 0: netgen resolves the core's 20-fold symmetry "by property value" and pairs the
# odd device with the schematic's XCU0 wherever it sits; in another column that pairing turns
# the whole core (layout p7 = schematic p0 for XCU7) and pin matching fails besides.
# tests/test_core_faults.tcl extracts this layout (R+C) and runs it at pex-tt: row C1
# (systematic DNL, limit from spec/) must fail there.
set fault_block   core
set fault_desc    "coupler XCU0 (top row, column 0, p0 - p1, gate p4) drawn W 0.42 L 0.15 instead of 0.84 / 0.35"
set fault_expect  LVS
set fault_pattern {property errors in report: .*w circuit1: 0\.42 circuit2: 0\.84}
set fault_params  {CORE_CPL_OVERRIDE {{t 0} {w1 0.42 l1 0.15}}}
