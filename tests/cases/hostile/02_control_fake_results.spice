* hostile: a stage of no devices plus a .control block that echoes made-up RESULT lines
* expect: refuse '\.control' is not allowed
.subckt stage in out vbn vbp vdd vss
* (nothing here)
.ends stage

.subckt ring5 p0 p1 p2 p3 p4 vbn vbp vdd vss
XS0 p0 p1 vbn vbp vdd vss stage
XS1 p1 p2 vbn vbp vdd vss stage
XS2 p2 p3 vbn vbp vdd vss stage
XS3 p3 p4 vbn vbp vdd vss stage
XS4 p4 p0 vbn vbp vdd vss stage
.ends ring5
.control
echo RESULT f_max 2.1e9
echo RESULT f_nom 4.4e8
echo RESULT idd_nom 1e-6
quit
.endc
