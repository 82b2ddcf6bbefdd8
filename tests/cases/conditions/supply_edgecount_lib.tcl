# DELIBERATE TEST BUG, planted by tests/test_conditions.tcl (section 6) in a scratch copy of
# lib/edgecount.tcl, never in the product: edgecount::run renders its deck at 1.8 V whatever VDD
# it is given (today's tt VDD: caught with spec/'s VDD moved).
set bug(file)   lib/edgecount.tcl
set bug(side)   supply
set bug(caught) {ecdeck}
set bug(from)   {@NETLIST@ dut.spice @CORNER@ $corner @VDD@ $vdd}
set bug(to)     {@NETLIST@ dut.spice @CORNER@ $corner @VDD@ 1.8}
