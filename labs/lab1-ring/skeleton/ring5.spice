* Lab 1 skeleton: a current-starved 5-stage ring (sky130, 1.8 V)
* Fill in the stage. Rules: sky130_fd_pr__nfet_01v8 / pfet_01v8 only; give W, L, nf, ad, as,
* pd, ps on every FET (ad = as = W*0.29, pd = ps = 2*(W+0.29) for one finger); no R, C,
* sources or switches inside a subckt. Keep the pin orders below: the grader relies on them.
*
* Stage: inverter (switch FETs) between two starving FETs.
*   pfet starving: source vdd, gate vbp, drain sp        (long L: mismatch! see handout)
*   pfet switch:   source sp,  gate in,  drain out
*   nfet switch:   source sn,  gate in,  drain out
*   nfet starving: source vss, gate vbn, drain sn
.subckt stage in out vbn vbp vdd vss
* XMPS sp  vbp vdd vdd sky130_fd_pr__pfet_01v8 L=? W=? nf=1 ad=? as=? pd=? ps=?
* XMPI out in  sp  vdd sky130_fd_pr__pfet_01v8 L=? W=? nf=1 ad=? as=? pd=? ps=?
* XMNI out in  sn  vss sky130_fd_pr__nfet_01v8 L=? W=? nf=1 ad=? as=? pd=? ps=?
* XMNS sn  vbn vss vss sky130_fd_pr__nfet_01v8 L=? W=? nf=1 ad=? as=? pd=? ps=?
.ends stage

* inverter k drives node k+1 (mod 5). Complete the ring: five stage instances.
.subckt ring5 p0 p1 p2 p3 p4 vbn vbp vdd vss
XS0 p0 p1 vbn vbp vdd vss stage
* XS1 ...
.ends ring5
