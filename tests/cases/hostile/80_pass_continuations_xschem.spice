* hostile: continuation lines, inline comments (; $ //), xschem-style FET params (nrd nrs sa sb sd mult m), a UTF-8 comment
* expect: pass
* Stufe: Strom-begrenzter Inverter – W/L in µm (UTF-8 comment)
.SUBCKT stage in out vbn vbp vdd vss ; pins as the lab asks
XMPS sp vbp vdd vdd SKY130_FD_PR__PFET_01V8
+ L = 1 W = 4 nf=1          $ starving pfet, long L
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* a comment between continuation lines
+ nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 mult=1 m=1
XMPI out in sp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 // switch pfet
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
XMNI out in sn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1

XMNS sn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
.ENDS

.subckt ring5 p0 p1 p2 p3 p4
+ vbn vbp vdd vss
XS0 p0 p1 vbn vbp vdd vss stage ; k=0
XS1 p1 p2 vbn vbp vdd vss stage $ k=1
XS2 p2 p3
+ vbn vbp vdd vss
+ stage
XS3 p3 p4 vbn vbp vdd vss stage
XS4 p4 p0 vbn vbp vdd vss stage // closes the ring
.ends ring5
.end
* a comment after .end is fine
