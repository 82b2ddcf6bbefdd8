* core v2 design variant (cells/core2/bench/variant.tcl): kind top wps 4 lps 1 wpi 2 lpi 0.15 wni 1 lni 0.15 wns 2 lns 1 ws 40 ls 0.5 wc 0.84 lc 0.35 gofs 4 ext_out 0.29 ext_int 0.29 ext_rail 0.29 ext_c 0.145
* the core's pins and phase map (cells/core/core.spice); nfet_01v8 / pfet_01v8 only
.subckt vstage in out vp vdd vss
XMPI out in vp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vstage
.subckt vring p0 p1 p2 p3 p4 vp vdd vss
XS0 p0 p1 vp vdd vss vstage
XS1 p1 p2 vp vdd vss vstage
XS2 p2 p3 vp vdd vss vstage
XS3 p3 p4 vp vdd vss vstage
XS4 p4 p0 vp vdd vss vstage
.ends vring
.subckt core p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 vbn vbp vdd vss
XR0 p0 p12 p4 p16 p8 vp vdd vss vring
XR1 p1 p13 p5 p17 p9 vp vdd vss vring
XR2 p2 p14 p6 p18 p10 vp vdd vss vring
XR3 p3 p15 p7 p19 p11 vp vdd vss vring
XSRC vp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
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
