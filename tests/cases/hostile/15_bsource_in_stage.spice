* hostile: a B source that is an ideal inverter inside the stage
* expect: refuse element 'Bout' \(behavioural source\) is not allowed
.subckt stage in out vbn vbp vdd vss
Bout out vss V={v(in) > 0.9 ? 0 : 1.8}
.ends stage

.subckt ring5 p0 p1 p2 p3 p4 vbn vbp vdd vss
XS0 p0 p1 vbn vbp vdd vss stage
XS1 p1 p2 vbn vbp vdd vss stage
XS2 p2 p3 vbn vbp vdd vss stage
XS3 p3 p4 vbn vbp vdd vss stage
XS4 p4 p0 vbn vbp vdd vss stage
.ends ring5
