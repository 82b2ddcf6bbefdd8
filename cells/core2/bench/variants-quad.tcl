q0 {wps 6 wns 3 wpi 1.5 lni 0.25 wc 0.7 ext_out 0.145} {a4-like}
q1 {wps 6 wns 3 wpi 1.8 lni 0.25 wc 0.7 ext_out 0.145} {MPI 1.8}
q2 {wps 6 wns 3 wpi 1.5 lni 0.3 wc 0.7 ext_out 0.145} {MNI 1/0.3}
q3 {wps 6 wns 3 wpi 1.5 lni 0.25 wc 0.8 ext_out 0.145} {cpl 0.8}
q4 {wps 6 wns 3 wpi 1.5 lni 0.25 wc 0.7 ext_out 0.145 gofs 5} {gate k+5}
q5 {wps 6 wns 4 lns 1.33 wpi 1.5 lni 0.25 wc 0.7 ext_out 0.145} {MNS 4/1.33}
