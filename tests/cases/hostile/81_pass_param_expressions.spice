* hostile: .param expressions for W, L and the junction geometry (top level and inside the stage)
* expect: pass
.param wn=1 lsw=0.15 lst=1
.param wp={2*wn} dl=0.29
.param wns='2*wn' wps={max(2*wp, 4)}
.subckt stage in out vbn vbp vdd vss
.param one={sqrt(abs(-1))}
XMPS sp  vbp vdd vdd sky130_fd_pr__pfet_01v8 L=lst W={wps} nf={one}
+ ad={wps*dl} as={wps*dl} pd={2*(wps+dl)} ps={2*(wps+dl)}
XMPI out in  sp  vdd sky130_fd_pr__pfet_01v8 L={lsw} W={wp} nf=1
+ ad={wp*dl} as={wp*dl} pd={2*(wp+dl)} ps={2*(wp+dl)}
XMNI out in  sn  vss sky130_fd_pr__nfet_01v8 L='lsw' W={wn} nf=1
+ ad={wn*dl} as={wn*dl} pd={2*(wn+dl)} ps={2*(wn+dl)}
XMNS sn  vbn vss vss sky130_fd_pr__nfet_01v8 L={min(lst, 20)} W=wns nf=1
+ ad={wns*dl} as={wns*dl} pd={2*(wns + dl)} ps={2*(wns+dl)}
.ends stage

.subckt ring5 p0 p1 p2 p3 p4 vbn vbp vdd vss
XS0 p0 p1 vbn vbp vdd vss stage
XS1 p1 p2 vbn vbp vdd vss stage
XS2 p2 p3 vbn vbp vdd vss stage
XS3 p3 p4 vbn vbp vdd vss stage
XS4 p4 p0 vbn vbp vdd vss stage
.ends ring5
