# emptytop: a generator whose build makes the top cell but draws nothing in it
# (tests/test_layout_block.tcl: layout::build must fail with one line).
namespace eval emptytoplay {
    variable pex_cells {emptytop}
}
proc emptytoplay::build {} { load emptytop }
proc emptytoplay::save_all {} {
    load emptytop
    save emptytop
}
