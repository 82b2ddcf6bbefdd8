* hostile: an XSPICE digital inverter (A element) inside the stage
* expect: refuse element 'Ainv' \(XSPICE code model\) is not allowed
.subckt stage in out vbn vbp vdd vss
Ainv in out dinv
.ends stage

.subckt ring5 p0 p1 p2 p3 p4 vbn vbp vdd vss
XS0 p0 p1 vbn vbp vdd vss stage
XS1 p1 p2 vbn vbp vdd vss stage
XS2 p2 p3 vbn vbp vdd vss stage
XS3 p3 p4 vbn vbp vdd vss stage
XS4 p4 p0 vbn vbp vdd vss stage
.ends ring5
