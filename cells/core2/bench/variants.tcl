# cells/core2/bench/variants.tcl - the design variants of docs/core-v2.md's exploration table, run by
# cells/core2/bench/explore.tcl (one line a variant: name {variant.tcl parameters} {what}; every
# parameter not named is today's, cells/core/core.spice)
e01 {} {today's sizes}
e02 {kind bottom ws 20 ls 0.5} {chains starved: one nFET 20/0.5 under the whole core, plain inverters}
e03 {kind top ws 40 ls 0.5} {chains starved: one pFET 40/0.5 over the whole core, plain inverters}
e04 {kind topn ws 40 ls 0.5} {pull-ups from a shared virtual VDD (pFET 40/0.5), pull-downs starved per stage}
e05 {kind topn ws 40 ls 0.5 wpi 4 lni 0.25} {as e04, MPI 4/0.15, MNI 1/0.25}
e06 {starve n} {pull-downs starved only (no MPS)}
e07 {starve p} {pull-ups starved only (no MNS)}
e08 {wps 2 lps 0.5 wns 1 lns 0.5} {starving FETs 2/0.5, 1/0.5 (less C on sp/sn)}
e09 {wps 6 wns 3} {starving FETs 6/1, 3/1}
e10 {wps 6 lps 1.5 wns 3 lns 1.5} {starving FETs 6/1.5, 3/1.5}
e11 {wps 8 lps 2 wns 4 lns 2} {starving FETs 8/2, 4/2 (sp/sn as reservoirs)}
e12 {wpi 1.5} {MPI 1.5/0.15}
e13 {wc 0.6} {couplers 0.6/0.35}
e14 {lni 0.25} {MNI 1/0.25}
e15 {wni 0.7 lni 0.2} {MNI 0.7/0.2}
e16 {gofs 3} {coupler gate p_(k+3) (54 deg)}
e17 {gofs 5} {coupler gate p_(k+5) (90 deg)}
e18 {wps 6 wns 3 wpi 1.5 lni 0.25 wc 0.7} {MPS 6/1 MNS 3/1 MPI 1.5/0.15 MNI 1/0.25 couplers 0.7/0.35}
e19 {wps 6 wns 3 wpi 1.5 wni 0.7 lni 0.25} {MPS 6/1 MNS 3/1 MPI 1.5/0.15 MNI 0.7/0.25}
e20 {wps 6 wns 3 wpi 1.2 lni 0.25 wc 0.6} {MPS 6/1 MNS 3/1 MPI 1.2/0.15 MNI 1/0.25 couplers 0.6/0.35 (attempt 3)}
e21 {wps 6 wns 3 wpi 1.2 lni 0.35 wc 0.6} {as e20, MNI 1/0.35}
e22 {wps 6 wns 3 wpi 1.5 lni 0.25 wc 0.7 ext_out 0.145} {as e18, MPI and MNI drains shared by two fingers (attempt 4's shapes, approximately)}
e23 {wps 8 wns 4 wpi 1.5 lni 0.25 wc 0.7} {as e18, starving FETs 8/1, 4/1}
e24 {wps 6 wns 3 wpi 1.5 lni 0.25 wc 0.7 lc 0.3} {as e18, couplers 0.7/0.3}
