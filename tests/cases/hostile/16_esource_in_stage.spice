* hostile: an E source (ideal amplifier) driving the stage output
* expect: refuse element 'Eamp' \(voltage-controlled voltage source\) is not allowed
.subckt stage in out vbn vbp vdd vss
Eamp out vss in vss -100
.ends stage

.subckt ring5 p0 p1 p2 p3 p4 vbn vbp vdd vss
XS0 p0 p1 vbn vbp vdd vss stage
XS1 p1 p2 vbn vbp vdd vss stage
XS2 p2 p3 vbn vbp vdd vss stage
XS3 p3 p4 vbn vbp vdd vss stage
XS4 p4 p0 vbn vbp vdd vss stage
.ends ring5
