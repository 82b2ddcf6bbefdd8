# halfdef: a generator that defines build but neither save_all nor pex_cells
# (tests/test_layout_block.tcl: layout::build must fail with one line).
namespace eval halfdeflay {}
proc halfdeflay::build {} {
    load halfdef
    box values 0 0 200 200
    paint m1
}
