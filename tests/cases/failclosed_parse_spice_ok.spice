* tests/cases/failclosed_parse_spice_ok.spice: written by us (tests/test_failclosed_layout.tcl), in
* the form Magic's ext2spice writes (the core's extraction continues its .subckt line on "+"
* lines): every kind of line layout::parse_spice must accept; it must pass.

.subckt cell_flat a b c
+ d vdd
+ vss
X0 a b c vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
x1 c d a vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58
+ w=2 l=0.15
R0 a a.t0 12.5
C0 a vss 0.123f
C1 b c 0
.ends
.end
