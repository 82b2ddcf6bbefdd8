# srcdraw: a generator that draws when it is sourced, against the contract
# (tests/test_layout_block.tcl: layout::build must fail with one line).
namespace eval srcdrawlay {
    variable pex_cells {srcdraw}
}
load srcdraw
box values 0 0 200 200
paint m1
proc srcdrawlay::build {} { load srcdraw }
proc srcdrawlay::save_all {} {
    load srcdraw
    save srcdraw
}
