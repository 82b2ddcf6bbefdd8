# DELIBERATE TEST BUGS (planted by tests/test_layout_faults.tcl, after the core's clean reference,
# in copies: of its schematic for prop/ports, of its built layout for labels): damages that LVS ALONE (layout::netgen's verdict: netgen
# and the top cell's port order) must catch, and damages just inside netgen's tolerance that it
# must pass. The KINDs and the tolerance are those of tests/cases/lvs_ring5.tcl (read there).
# The couplers: XCU0 (p0 - p1, gate p4), 0.84 / 0.35 in the schematic. In an earlier one-off run (the toolchain notes) a
# coupler pair drawn 1.2 % narrow was reported by netgen as a pin-matching failure after
# "Resolving symmetries by property value", not as a property error: no PATTERN is asked of
# the property cases here, the test prints what netgen says.
set lvs_block core
set lvs_cases {
    w_past    {prop XCU0 W 1.05 fail}
    w_inside  {prop XCU0 W 0.95 pass}
    l_past    {prop XCU0 L 1.05 fail}
    l_inside  {prop XCU0 L 0.95 pass}
    w_past_lo   {prop XCU0 W -1.05 fail}
    w_inside_lo {prop XCU0 W -0.95 pass}
    l_past_lo   {prop XCU0 L -1.05 fail}
    l_inside_lo {prop XCU0 L -0.95 pass}
    ports_sch {ports p0 p1 fail {ports differ in order: layout \(p0 p1 .*\) vs schematic \(p1 p0 }}
    labels    {labels p0 p1 fail {ports differ in order: layout \(p1 p0 }}
}
