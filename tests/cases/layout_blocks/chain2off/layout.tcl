# chain2off: chain2 drawn under its own name, with a pex_labels that puts label `nowhere` on
# no net (well left of the cell): layout::pex must fail with one line naming the label
# (tests/test_layout_block.tcl).
source [file join [file dirname [file dirname [file normalize [info script]]]] chain2 layout.tcl]
namespace eval chain2offlay {
    variable pex_cells {chain2off}
}
proc chain2offlay::build {} { chain2lay::draw chain2off }
proc chain2offlay::save_all {} { chain2lay::save_cells chain2off }
proc chain2offlay::pex_labels {cell flat} {
    load $flat
    box values -2000 500 -2000 500
    label nowhere c locali
}
