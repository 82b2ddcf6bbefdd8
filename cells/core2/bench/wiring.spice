* cells/core2/bench/wiring.spice - BENCH ONLY: the lumped wiring allowance of core v2, included by the
* core v2 benches after the core's instance (corebench: the dut's bench entry); never part of the
* signed-off netlist. Derived in docs/core-v2.md ("The wiring allowance") from the floor plan the layout
* issue draws (rings as columns, ring nodes as rows, cells of about 6 x 8 um): a phase net runs to
* its driver's drain, the next stage's gates, four coupler diffusions in its own and the two
* neighbouring columns and two coupler gates two rows away, ~28 um of li/m1/m2 at ~0.11 fF/um (a
* typical figure, not measured here) plus contacts, ~3.7 fF: per phase net 2.5 fF to ground and
* 0.75 fF to each neighbouring phase (p_(k-1), p_(k+1), the couplers' columns), 4 fF a phase (the
* layout issue's aim). The C lines are those every attempt of docs/core-v2.md ran with. Bench node
* names: the phase nets p0..p19 and ground 0.
Cwg0 p0 0 2.5f
Cwg1 p1 0 2.5f
Cwg2 p2 0 2.5f
Cwg3 p3 0 2.5f
Cwg4 p4 0 2.5f
Cwg5 p5 0 2.5f
Cwg6 p6 0 2.5f
Cwg7 p7 0 2.5f
Cwg8 p8 0 2.5f
Cwg9 p9 0 2.5f
Cwg10 p10 0 2.5f
Cwg11 p11 0 2.5f
Cwg12 p12 0 2.5f
Cwg13 p13 0 2.5f
Cwg14 p14 0 2.5f
Cwg15 p15 0 2.5f
Cwg16 p16 0 2.5f
Cwg17 p17 0 2.5f
Cwg18 p18 0 2.5f
Cwg19 p19 0 2.5f
Cwn0 p0 p1 0.75f
Cwn1 p1 p2 0.75f
Cwn2 p2 p3 0.75f
Cwn3 p3 p4 0.75f
Cwn4 p4 p5 0.75f
Cwn5 p5 p6 0.75f
Cwn6 p6 p7 0.75f
Cwn7 p7 p8 0.75f
Cwn8 p8 p9 0.75f
Cwn9 p9 p10 0.75f
Cwn10 p10 p11 0.75f
Cwn11 p11 p12 0.75f
Cwn12 p12 p13 0.75f
Cwn13 p13 p14 0.75f
Cwn14 p14 p15 0.75f
Cwn15 p15 p16 0.75f
Cwn16 p16 p17 0.75f
Cwn17 p17 p18 0.75f
Cwn18 p18 p19 0.75f
Cwn19 p19 p0 0.75f
