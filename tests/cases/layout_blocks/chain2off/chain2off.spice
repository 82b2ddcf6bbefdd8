* chain2off: chain2 under another name (tests/test_layout_block.tcl); its pex_labels puts a
* label where no net is, which layout::pex must refuse.
.include ../chain2/chain2.spice

.subckt chain2off in out vbn vbp vdd vss
XS0 in  mid vbn vbp vdd vss stage
XS1 mid out vbn vbp vdd vss stage
.ends chain2off
