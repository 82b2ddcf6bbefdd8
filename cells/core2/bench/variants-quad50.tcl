r1 {wps 6 wns 3 wpi 1.8 lni 0.25 wc 0.7 ext_out 0.145} {a4-like, MPI 1.8/0.15}
r2 {wps 6 wns 3 wpi 1.8 lni 0.3 wc 0.7 ext_out 0.145} {a4-like, MPI 1.8/0.15, MNI 1/0.3}
