* DELIBERATE TEST INPUT (tests/test_spacing.tcl): a netlist whose header states the spacing without
* naming the edge; it must be caught. Not a design.
* core: 20 phases p0..p19, p_k lags p0 by 18k degrees.
*
.subckt spacing_case a b
.ends spacing_case
