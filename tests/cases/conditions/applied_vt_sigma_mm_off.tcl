# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# cells/core2/bench/vt_sigma.tcl, never in the product: the kit's mismatch per geometry measured
# with the kit's mismatch switch turned off (.param mc_mm_switch=0) in section tt_mm.
set bug(file)   cells/core2/bench/vt_sigma.tcl
set bug(side)   condition
set bug(caught) {vtsigma}
set bug(from)   {".temp [dict get $mm temp]"}
set bug(to)     {".temp [dict get $mm temp]" ".param mc_mm_switch=0"}
