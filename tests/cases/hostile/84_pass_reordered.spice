* hostile: ring5 defined before the stage, instances in another order, mixed case names
* expect: pass
.subckt ring5 p0 p1 p2 p3 p4 vbn vbp vdd vss
XS3 p3 p4 vbn vbp vdd vss stage
XS0 p0 p1 vbn vbp vdd vss stage
xs4 P4 P0 VBN VBP VDD VSS STAGE
XS2 p2 p3 vbn vbp vdd vss stage
XS1 p1 p2 vbn vbp vdd vss stage
.ends ring5

.SUBCKT Stage IN OUT vbn vbp vdd vss
XMNI out in  sn  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS sp  vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1    W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS sn  vbn vss vss sky130_fd_pr__nfet_01v8 L=1    W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPI out in  sp  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends STAGE
