* rwire: a known-answer block for the extracted resistances (tests/test_layout_block.tcl).
* One nfet per wire: drain on the wire (port named after it), gate on g, source on s_<wire>,
* body b. The wires themselves are layout only (their resistance is what the test measures).
.subckt rwire li_a li_b poly_a poly_b m1_a m1_b m2_a m2_b m3_a m3_b m4_a m4_b s_li_a s_li_b s_poly_a s_poly_b s_m1_a s_m1_b s_m2_a s_m2_b s_m3_a s_m3_b s_m4_a s_m4_b g b
XM0 li_a g s_li_a b sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM1 li_b g s_li_b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 poly_a g s_poly_a b sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM3 poly_b g s_poly_b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM4 m1_a g s_m1_a b sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM5 m1_b g s_m1_b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM6 m2_a g s_m2_a b sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM7 m2_b g s_m2_b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM8 m3_a g s_m3_a b sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM9 m3_b g s_m3_b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM10 m4_a g s_m4_a b sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM11 m4_b g s_m4_b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends rwire
