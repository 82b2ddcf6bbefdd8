* chain2: two ring5 stages in a chain, in -> mid -> out (a test block of lib/layout.tcl's block
* contract, tests/test_layout_block.tcl).  The stage comes from ring5's netlist by .include, as
* cells/core/core.spice does: layout::lvs must hand Netgen the expanded copy.
.include ../../../../cells/ring5/ring5.spice

.subckt chain2 in out vbn vbp vdd vss
XS0 in  mid vbn vbp vdd vss stage
XS1 mid out vbn vbp vdd vss stage
.ends chain2
