# DELIBERATE TEST BUGS (planted by tests/test_layout_faults.tcl, after ring5's clean reference, in
# copies: of its schematic for prop/ports, of its built layout for labels): damages that LVS ALONE (layout::netgen's verdict: netgen and the
# top cell's port order) must catch, and damages just inside netgen's tolerance that it must
# pass. Nothing else runs on them (no DRC, no extraction for R+C).
# Each case: {KIND ARGS... EXPECT ?PATTERN?}; EXPECT fail (pass 0, reason matching PATTERN when
# given) or pass (pass 1). KINDs:
#   prop DEV PAR F   the schematic copy's device line "DEV ..." (exactly one), its parameter PAR
#                    (W or L) times (1 + F * tol), tol = netgen's tolerance of PAR for the
#                    device's model in the kit's netgen setup file (<kit>_setup.tcl, read by the
#                    test: not a literal here); F 1.05 is just past it, 0.95 just inside; -1.05
#                    and -0.95 the same on the other side (the device made smaller)
#   ports A B        the schematic copy's .subckt line of the top cell with ports A and B swapped
#                    (the nets keep their names: netgen pairs the pins by name and matches)
#   labels A B       the built top cell's port labels A and B swapped (the two texts exchanged in
#                    the copy's <block>.mag, each label keeping its place and port index), then
#                    extracted again; the schematic is the clean copy
# An earlier measurement (the toolchain notes, ../shared/notes/toolchain.md, damaged copies run through netgen once, not a test): W 2 -> 2.03 fails, 2.02 passes; L 1 -> 1.02 fails,
# 1.01 passes (tolerance 0.01).
set lvs_block ring5
set lvs_cases {
    w_past    {prop XMNS W 1.05 fail {property errors in report: w circuit1: 2 circuit2: 2\.021}}
    w_inside  {prop XMNS W 0.95 pass}
    l_past    {prop XMPS L 1.05 fail {property errors in report: l circuit1: 1 circuit2: 1\.0105}}
    l_inside  {prop XMPS L 0.95 pass}
    w_past_lo   {prop XMNS W -1.05 fail {property errors in report: w circuit1: 2 circuit2: 1\.979}}
    w_inside_lo {prop XMNS W -0.95 pass}
    l_past_lo   {prop XMPS L -1.05 fail {property errors in report: l circuit1: 1 circuit2: 0\.9895}}
    l_inside_lo {prop XMPS L -0.95 pass}
    ports_sch {ports p0 p1 fail {ports differ in order: layout \(p0 p1 .*\) vs schematic \(p1 p0 }}
    labels    {labels p0 p1 fail {ports differ in order: layout \(p1 p0 }}
}
