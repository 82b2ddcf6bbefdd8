# notop: a generator whose build draws a cell, but not the top cell `notop`
# (tests/test_layout_block.tcl: layout::build must fail with one line).
namespace eval notoplay {
    variable pex_cells {notop}
}
proc notoplay::build {} {
    snap internal
    load other
    box values 0 0 200 200
    paint m1
}
proc notoplay::save_all {} {
    load other
    save other
}
