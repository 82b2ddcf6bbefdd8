* hostile: a FET narrower than the kit allows (W 0.3 um)
* expect: refuse 'XMNI' W/nf=0.3 um is below the kit range
.subckt stage in out vbn vbp vdd vss
XMPS sp  vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1    W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPI out in  sp  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI out in  sn  vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.3 nf=1 ad=0.087 as=0.087 pd=1.18 ps=1.18
XMNS sn  vbn vss vss sky130_fd_pr__nfet_01v8 L=1    W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends stage

.subckt ring5 p0 p1 p2 p3 p4 vbn vbp vdd vss
XS0 p0 p1 vbn vbp vdd vss stage
XS1 p1 p2 vbn vbp vdd vss stage
XS2 p2 p3 vbn vbp vdd vss stage
XS3 p3 p4 vbn vbp vdd vss stage
XS4 p4 p0 vbn vbp vdd vss stage
.ends ring5
