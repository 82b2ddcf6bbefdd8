* core: the 4 x 5 TGPC multi-phase oscillator (the transfer-gate coupler paper, Sect. 2.3, Fig. 4 and 6)
* m = 4 rings of n = 5 starved stages (the project's one stage cell, in cells/ring5/ring5.spice)
* and 40 nMOS transfer-gate phase couplers. 20 phases p0..p19, p_k lags p0 by 18k degrees on the
* falling edge (the edge the nMOS couplers lock).
* Devices: sky130_fd_pr__nfet_01v8 / pfet_01v8 only. No ideal element.
*
* Phase map: phase k sits on ring r = k mod 4 at ring node j = 2*(k div 4) mod 5; ring node j
* drives node j+1 (216 deg = 12 phases later), so ring r holds p_r, p_(r+12), p_(r+4),
* p_(r+16), p_(r+8) on its nodes 0..4.
* Couplers: for every phase k, one nMOS between p_k and p_(k+1) and one between p_k and
* p_(k-1), both gated by p_(k+4) (72 deg later: high around p_k's falling edge). Indices mod 20.
* Couplers: nfet W=0.84 L=0.35 (sizes: docs/milestone-1.md). Each coupler's source and drain are
* half of a diffusion shared with the next coupler of its strip (the layout draws the couplers
* of one gate phase offset as a strip p0|p1|p2|...): ad/as = W x 0.145, pd/ps = W + 0.29.
*
* The stage cell is defined once, in cells/ring5/ring5.spice (lab 1's ring); the core uses its
* ring5 cell four times.
.include ../ring5/ring5.spice

.subckt core p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 vbn vbp vdd vss
* rings: node j of ring r (j = 0..4) is phase r, r+12, r+4, r+16, r+8
XR0 p0 p12 p4 p16 p8  vbn vbp vdd vss ring5
XR1 p1 p13 p5 p17 p9  vbn vbp vdd vss ring5
XR2 p2 p14 p6 p18 p10 vbn vbp vdd vss ring5
XR3 p3 p15 p7 p19 p11 vbn vbp vdd vss ring5
* couplers: XCU<k> p_k - p_(k+1), XCD<k> p_k - p_(k-1), both gated by p_(k+4)
XCU0 p0 p4 p1 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCD0 p0 p4 p19 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCU1 p1 p5 p2 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCD1 p1 p5 p0 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCU2 p2 p6 p3 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCD2 p2 p6 p1 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCU3 p3 p7 p4 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCD3 p3 p7 p2 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCU4 p4 p8 p5 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCD4 p4 p8 p3 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCU5 p5 p9 p6 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCD5 p5 p9 p4 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCU6 p6 p10 p7 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCD6 p6 p10 p5 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCU7 p7 p11 p8 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCD7 p7 p11 p6 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCU8 p8 p12 p9 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCD8 p8 p12 p7 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCU9 p9 p13 p10 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCD9 p9 p13 p8 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCU10 p10 p14 p11 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCD10 p10 p14 p9 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCU11 p11 p15 p12 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCD11 p11 p15 p10 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCU12 p12 p16 p13 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCD12 p12 p16 p11 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCU13 p13 p17 p14 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCD13 p13 p17 p12 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCU14 p14 p18 p15 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCD14 p14 p18 p13 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCU15 p15 p19 p16 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCD15 p15 p19 p14 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCU16 p16 p0 p17 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCD16 p16 p0 p15 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCU17 p17 p1 p18 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCD17 p17 p1 p16 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCU18 p18 p2 p19 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCD18 p18 p2 p17 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCU19 p19 p3 p0 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XCD19 p19 p3 p18 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
.ends core
