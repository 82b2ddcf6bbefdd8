* core (v2, cells/core2): the 4 x 5 TGPC multi-phase oscillator, core v2 design (docs/core-v2.md,
* attempt 5, the chosen one). Same topology, pins and phase map as cells/core/core.spice: m = 4 rings of
* n = 5 per-stage starved inverters and 40 nMOS transfer-gate couplers (the transfer-gate coupler paper,
* Sect. 2.3, Fig. 4 and 6); 20 phases p0..p19, p_k lags p0 by 18k degrees on the falling edge.
* Devices: sky130_fd_pr__nfet_01v8 / pfet_01v8 only. No ideal element; the benches' wiring allowance
* (cells/core2/bench/wiring.spice) is bench-only and not in this netlist.
*
* Sizes (um) against today's core (docs/core-v2.md, "Sizing"): the stage's switches carry the
* falling-edge DNL (the kit's mismatch per gate area is worst for short narrow nFETs), the phase net's
* capacitance carries the current:
*   MPS pfet 6/1 (today 4/1)      starving, gate vbp: wider for the headroom of R1 at ss
*   MPI pfet 1.8/0.15 (today 2/0.15) switch: -10 % gate and drain on the phase net (attempt 4's
*                                  1.5 missed R3 over 50 seeds)
*   MNI nfet 1/0.25 (today 1/0.15)   switch: sigma(Vt) 20.3 -> 12.7 mV for +67 % gate area
*   MNS nfet 3/1 (today 2/1)       starving, gate vbn
*   couplers nfet 0.7/0.35 (today 0.84/0.35)
* Shapes the layout can draw: MPI and MNI as two fingers each with the drain (the phase net) shared
* between them, one contacted stripe W/2 wide: ad = W/2 x 0.29 = W x 0.145, pd = 2 (W/2 + 0.29);
* sources (sp, sn) the two outer stripes, as = W x 0.29, ps = 2 (W/2 + 0.29) x 2. Starving FETs single
* finger: ad/as = W x 0.29, pd/ps = 2 (W + 0.29). Couplers: strips sharing each diffusion with the next
* coupler of the same gate phase (as today): ad/as = W x 0.145, pd/ps = W + 0.29.
.subckt core2_stage in out vbn vbp vdd vss
XMPS sp  vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1    W=6   nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
XMPI out in  sp  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 ad=0.261  as=0.522  pd=2.38  ps=4.76
XMNI out in  sn  vss sky130_fd_pr__nfet_01v8 L=0.25 W=1   nf=1 ad=0.145  as=0.29   pd=1.58  ps=3.16
XMNS sn  vbn vss vss sky130_fd_pr__nfet_01v8 L=1    W=3   nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
.ends core2_stage

* ring node k drives node k+1 (mod 5)
.subckt core2_ring p0 p1 p2 p3 p4 vbn vbp vdd vss
XS0 p0 p1 vbn vbp vdd vss core2_stage
XS1 p1 p2 vbn vbp vdd vss core2_stage
XS2 p2 p3 vbn vbp vdd vss core2_stage
XS3 p3 p4 vbn vbp vdd vss core2_stage
XS4 p4 p0 vbn vbp vdd vss core2_stage
.ends core2_ring

* Phase map (as today): phase k on ring r = k mod 4 at ring node j = 2*(k div 4) mod 5; ring r holds
* p_r, p_(r+12), p_(r+4), p_(r+16), p_(r+8) on its nodes 0..4. Couplers: for every phase k one nMOS
* p_k - p_(k+1) (XCU<k>) and one p_k - p_(k-1) (XCD<k>), both gated by p_(k+4). Indices mod 20.
.subckt core p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 vbn vbp vdd vss
XR0 p0 p12 p4 p16 p8 vbn vbp vdd vss core2_ring
XR1 p1 p13 p5 p17 p9 vbn vbp vdd vss core2_ring
XR2 p2 p14 p6 p18 p10 vbn vbp vdd vss core2_ring
XR3 p3 p15 p7 p19 p11 vbn vbp vdd vss core2_ring
XCU0 p0 p4 p1 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCD0 p0 p4 p19 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCU1 p1 p5 p2 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCD1 p1 p5 p0 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCU2 p2 p6 p3 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCD2 p2 p6 p1 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCU3 p3 p7 p4 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCD3 p3 p7 p2 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCU4 p4 p8 p5 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCD4 p4 p8 p3 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCU5 p5 p9 p6 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCD5 p5 p9 p4 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCU6 p6 p10 p7 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCD6 p6 p10 p5 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCU7 p7 p11 p8 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCD7 p7 p11 p6 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCU8 p8 p12 p9 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCD8 p8 p12 p7 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCU9 p9 p13 p10 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCD9 p9 p13 p8 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCU10 p10 p14 p11 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCD10 p10 p14 p9 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCU11 p11 p15 p12 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCD11 p11 p15 p10 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCU12 p12 p16 p13 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCD12 p12 p16 p11 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCU13 p13 p17 p14 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCD13 p13 p17 p12 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCU14 p14 p18 p15 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCD14 p14 p18 p13 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCU15 p15 p19 p16 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCD15 p15 p19 p14 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCU16 p16 p0 p17 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCD16 p16 p0 p15 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCU17 p17 p1 p18 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCD17 p17 p1 p16 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCU18 p18 p2 p19 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCD18 p18 p2 p17 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCU19 p19 p3 p0 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XCD19 p19 p3 p18 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.7 nf=1 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
.ends core
