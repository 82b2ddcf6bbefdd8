* nolay: a block folder with a schematic but no layout.tcl (tests/test_layout_block.tcl: every
* layout step and a fault case of this block must fail with one line naming the blocks that
* have a layout.tcl)
.subckt nolay a vss
.ends nolay
