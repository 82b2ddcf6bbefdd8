# Core v2: the capacitance budget, the mismatch budget, and the design attempts

This is the hand analysis and the record of the design attempts for core v2 (the issue "Core v2
design"). The chosen design is `cells/core2/core2.spice`. Its benches are in `cells/core2/bench/`, and
its datasheet part prints its figures beside today's core.

Every figure below names the run that made it:
- the commit and the command;
- the date;
- the sha1 of the netlist and of the wiring allowance, where those are inputs.

The runs were made in the shared working tree while other files were being edited. So a run's stamp
says "(tracked files changed)". The files it names as inputs were committed as run, and their sha1
is in the stamp.

One exception: the wiring allowance's comment lines were rewritten with this document, after every
run above. The stamps' sha1 (316c9d1...) is the file as run, at commit 1e6e82f. The 40 C lines never
changed.

## 1. What misses, and what the design can move

Today's core (`cells/core/core.spice`) as landed, using the project's figures (`cells/core/README.md`,
`cells/core/mc-report.md`):

- **R4, supply current at 433 MHz.** On the schematic it is 175.9 / 165.5 / 189.0 uA at tt / ss /
  ff. Extracted, it is 298 uA at pex-tt and 320 uA at pex-ff. The limit is the specification's 200 uA.
- **R1, frequency at maximum tuning.** The extracted core reaches 371 MHz at pex-ss; 400 MHz is
  needed.
- **R2 and R3 over 50 seeds (mc50).** The worst falling DNL is 1.823 deg (limit 1.8) and the worst
  falling quadrature error is 2.134 deg (limit 2). The sigma over all 1000 gaps is 0.476 deg, and over
  all 1000 pairs it is 0.631 deg.

The current is charge. Each of the 20 phase nets swings the full supply VDD once up and once down a
period, so:

    I_core = 20 x f x (C_sw x VDD + Q_x),

where:
- C_sw is the capacitance switched on a phase net: device C, plus wiring C, plus the internal nodes
  sp/sn, which charge and discharge with it;
- Q_x is the charge that crosses a stage while both of its switches conduct.

At 433 MHz and 20 phases, 1 fF switched a phase costs 20 x 433 MHz x VDD:

| corner | VDD | uA per fF a phase | C_sw for R4 = 200 uA (after ~5 uA of bias branches and the 10 uA reserve) | today, schematic (I / (20 VDD f)) |
|---|---|---|---|---|
| tt | 1.80 V | 15.6 | 11.9 fF | 10.3 fF |
| ss | 1.62 V | 14.0 | 13.2 fF | 10.7 fF |
| ff | 1.98 V | 17.1 | 10.8 fF | 10.2 fF |

The first three columns are arithmetic on the corner's VDD and the specification's 433 MHz and
200 uA. The last divides I core of the core's per-corner table (`cells/core/README.md`: tt 161.2, ss
149.8, ff 174.7 uA at 434.9, 433.2, 433.7 MHz) by 20 x VDD x f. Those currents were printed by
`env UDON_JOBS=2 tclsh lib/datasheet.tcl build/dscore --only core` at commit b81add6, 2026-12-17
15:31-15:45 UTC, the same figures as the datasheet held when this table was written (4ee4223). ss
read 10.6 fF here before this correction (2026-12-17); the arithmetic gives 10.7 (149.8 / 14.04).

ff is the tightest corner. Today's devices alone leave 0.6 fF a phase there for all the wiring.

Where today's 10.3 fF goes, at the operating point. The middle column is quoted from the issue
"Core v2 design": its run cannot be named, because the deck that measured it was never committed
and no committed command reproduces it. The right column
is the committed kit script's measurement of the same loads (docs/milestone-1.md, section 1: means
along the swing at tt, the coupler gates by the charge a full swing moves), printed by
`env UDON_JOBS=2 make milestone-kit` at commit 6489b70, 2026-12-17 16:01 UTC (1.7 min):

| load on the phase net | C (the issue's figure) | C (`make milestone-kit`) |
|---|---|---|
| next stage's gates | 3.3 fF | 3.78 fF (MNI 1.46 + MPI 2.32) |
| coupler gates | 1.8 fF | 4.16 fF (two couplers) |
| coupler diffusions | 1.8 fF | 1.85 fF (four S/D terminals) |
| stage drains | 1.6 fF | 2.13 fF (MNI 0.99 + MPI 1.14) |
| internal sp/sn nodes and crossover charge (the rest) | ~1.8 fF | not measured |

The two disagree most on the coupler gates (1.8 against 4.16 fF). The kit's four loads sum to
11.9 fF, more than the 10.3 fF the schematic's current gives; why was not investigated here. No
figure of this table is used further on in this document: the budget rests on the 10.3 fF above.

Extracted, the present layout adds 13.1-14.3 fF of C elements a net (`tclsh lib/signoff.tcl core
build/soc -klayout -nosim` at commit 6489b70, 2026-12-17 16:03 UTC: p0-p19 13.14-14.30 fF).

## 2. The wiring allowance

The benches of core v2 carry a lumped wiring allowance on every phase net:
`cells/core2/bench/wiring.spice`, which is bench-only. It is 2.5 fF to ground plus 0.75 fF to each
neighbouring phase, so 4 fF a phase.

The layout issue's floor plan sets it. The rings are the columns and the ring nodes are the rows, so
phase k sits at column k mod 4 and row 2(k div 4) mod 5. A phase net then reaches:
- its driver's drain, one row up;
- the next stage's gates, in its own cell;
- four coupler diffusions: its own two couplers and one coupler in each neighbouring column;
- two coupler gates, two rows away in its own column.

A cell holds the chosen stage's four FETs, two couplers, taps and the well edge: about 6 x 8 um
(today's layout spends ~77 um^2 a cell). That makes about two cell widths plus two cell heights,
~28 um of li/m1/m2.

The capacitance per length is a typical value for the kit's li/m1, not measured here: ~0.08-0.09
fF/um to ground (area plus fringe) when alone, and ~0.11 fF/um in all at minimum pitch next to other
nets. Contacts, vias and poly stubs come on top:

    ~28 um x 0.11 fF/um + contacts ~0.6 fF  =  ~3.7 fF, rounded up to 4 fF.

This is the layout issue's aim (<= 4 fF a phase). The part to the neighbouring phases (the couplers'
columns) is ~0.75 fF each. The allowance is an estimate, not an extraction: the layout issue
measures the real figure and judges the rows after extraction.

With 4 fF a phase, today's sizes need ~240 uA at ff (exploration e01 below): +50 uA, or ~3 fF
at 17.1 uA/fF. About 0.75 of the allowance counts, because the neighbours switch in the same
direction 18 deg apart (falling edges; the rising ones are not locked: `cells/core/README.md`,
"Rising edges"). The devices must give up ~2.3 fF a phase to meet R4 at ff.

## 3. The mismatch budget

The worst of 50 seeds x 20 gaps is a large multiple of the gap's sigma. In today's 50-seed report it
is 1.823 / 0.476 = 3.83 sigma for DNL, and 2.134 / 0.631 = 3.38 sigma for quadrature. Using those
multiples:

| row | limit | sigma needed (limit / multiple) | aim (1.4 / 1.6 deg) |
|---|---|---|---|
| R2, falling DNL | 1.8 deg | 0.47 deg | 0.37 deg |
| R3, falling quadrature | 2 deg | 0.59 deg | 0.47 deg |

This table is arithmetic: the limits are the specification's, and the multiples come from
`cells/core/mc-report.md`. That report's run is `make mc` (`tclsh cells/core/bench/mc.tcl 50
build/mc`, 3 workers) at commit 8f2de64, 2026-12-18 05:33 UTC (CI runs it again and fails unless the
report is what it writes). It has the same worsts and sigmas as the runs at 7ff6a9b (3 workers), b168d80 (4 workers) and b9562c6 (6 workers,
2026-12-17 17:27 UTC) and as the report this section was written from, which was `make mc` at
commit f3ec415, 2026-12-17 11:57 UTC.

Why the DNL does not fall with capacitance: a stage's switch starts to conduct when its input ramp
crosses the switch's threshold. A threshold offset dVt moves that instant by dVt / slew. The slew of
a starved ramp is ~VDD / (2 x stage delay) whatever the node's C, because at a fixed 433 MHz the
stage delay is fixed. So:

    phase error of a gap ~ sigma(Vt of the switches) / VDD x (a fraction of 36 deg),

reduced by the couplers' pull. The only handles are:
- sigma(Vt), which costs gate area, and gate area is capacitance on the phase net;
- the couplers' strength, which costs capacitance;
- the swing, which is the VDD the ramps cross.

**The kit's mismatch per geometry.** `cells/core2/bench/vt_sigma.tcl` puts one diode-connected FET
per geometry at 200 nA x W/L, under tt_mm, over 200 seeds. The cost of a sigma in gate area is
sigma^2 x WL; lower is better.

| type | W (um) | L (um) | WL (um^2) | sigma (mV) | A (mV um) | sigma^2 WL (mV^2 um^2) |
|---|---|---|---|---|---|---|
| nfet | 1 | 0.15 | 0.150 | 20.30 | 7.86 | 61.8 |
| nfet | 0.7 | 0.2 | 0.140 | 20.17 | 7.55 | 56.9 |
| nfet | 0.5 | 0.3 | 0.150 | 20.97 | 8.12 | 66.0 |
| nfet | 1 | 0.25 | 0.250 | 12.74 | 6.37 | 40.6 |
| nfet | 0.7 | 0.25 | 0.175 | 17.10 | 7.15 | 51.2 |
| nfet | 1.2 | 0.25 | 0.300 | 9.88 | 5.41 | 29.3 |
| nfet | 0.84 | 0.35 | 0.294 | 10.52 | 5.71 | 32.6 |
| nfet | 0.7 | 0.35 | 0.245 | 13.51 | 6.69 | 44.7 |
| nfet | 0.6 | 0.35 | 0.210 | 15.52 | 7.11 | 50.6 |
| nfet | 1 | 0.35 | 0.350 | 9.41 | 5.57 | 31.0 |
| nfet | 0.42 | 0.5 | 0.210 | 17.22 | 7.89 | 62.2 |
| nfet | 0.6 | 0.5 | 0.300 | 11.57 | 6.34 | 40.2 |
| nfet | 1 | 0.5 | 0.500 | 7.26 | 5.13 | 26.3 |
| nfet | 1 | 1 | 1.000 | 4.47 | 4.47 | 20.0 |
| nfet | 2 | 1 | 2.000 | 2.93 | 4.14 | 17.2 |
| nfet | 3 | 1 | 3.000 | 2.30 | 3.99 | 15.9 |
| nfet | 4 | 1 | 4.000 | 1.75 | 3.49 | 12.2 |
| nfet | 0.42 | 0.15 | 0.063 | 56.10 | 14.08 | 198.3 |
| pfet | 2 | 0.15 | 0.300 | 9.43 | 5.17 | 26.7 |
| pfet | 1.5 | 0.15 | 0.225 | 10.16 | 4.82 | 23.2 |
| pfet | 1.2 | 0.15 | 0.180 | 11.75 | 4.98 | 24.8 |
| pfet | 1 | 0.15 | 0.150 | 10.90 | 4.22 | 17.8 |
| pfet | 0.84 | 0.15 | 0.126 | 13.24 | 4.70 | 22.1 |
| pfet | 1 | 0.25 | 0.250 | 10.76 | 5.38 | 28.9 |
| pfet | 1 | 0.35 | 0.350 | 9.89 | 5.85 | 34.3 |
| pfet | 2 | 0.5 | 1.000 | 5.90 | 5.90 | 34.9 |
| pfet | 4 | 1 | 4.000 | 2.95 | 5.89 | 34.7 |
| pfet | 6 | 1 | 6.000 | 2.42 | 5.94 | 35.3 |
| pfet | 8 | 1 | 8.000 | 2.07 | 5.84 | 34.1 |

Run: commit 1e6e82f (tracked files changed), `tclsh cells/core2/bench/vt_sigma.tcl /tmp/lead/vts 200`, 2026-12-17 10:58 UTC, 200 seeds, 0.7 min.
Rerun on a clean tree: commit 6489b70, `tclsh cells/core2/bench/vt_sigma.tcl build/vts 200`, 2026-12-17 16:00 UTC, 0.7 min: every figure the same.

nFETs that are short and narrow are the costliest per unit of gate area. 1/0.15 costs 62, 1/0.25
costs ~40, 1/0.5 costs 26 and 2/1 costs 17. pFETs at L = 0.15 cost ~18-27. Today's MNI (nfet
1/0.15) is the worst buy in the stage.

**Sensitivities.** `explore.tcl -sens 10` shifts one device's threshold by 10 mV. It does this with a
series gate source in exploration decks only, on one device of each class in ring 0, stage 0, at
tt's bias without mismatch. The output is the rss over the 20 gaps (or pairs) of the change. By the
core's 20-fold symmetry, the variance of one gap is:

    sum over classes of n_class x (rss_class x sigma(Vt)_class / 10 mV)^2

where n_class = 1 for each stage FET and 2 for the couplers.

| variant | class | rss DNL fall | rss IQ fall | rss DNL rise | rss IQ rise |
|---|---|---|---|---|---|
| s01 | MPS | 0.3284 | 0.4155 | 1.0598 | 0.9948 |
| s01 | MPI | 0.1997 | 0.2746 | 0.7802 | 0.7444 |
| s01 | MNI | 0.155 | 0.1999 | 0.1709 | 0.2191 |
| s01 | MNS | 0.2287 | 0.5369 | 0.3374 | 0.7705 |
| s01 | CU | 0.1166 | 0.1243 | 0.1597 | 0.1628 |
| s05 | MPS | 0.4436 | 0.5286 | 1.1113 | 1.0449 |
| s05 | MPI | 0.2258 | 0.3003 | 0.804 | 0.7698 |
| s05 | MNI | 0.177 | 0.2208 | 0.1979 | 0.2339 |
| s05 | MNS | 0.3947 | 0.8473 | 0.5473 | 1.2141 |
| s05 | CU | 0.1248 | 0.1304 | 0.1676 | 0.1664 |

Run: commit 2d35c9f (tracked files changed), `tclsh cells/core2/bench/explore.tcl cells/core2/bench/variants-sens.tcl /tmp/lead/sens -sens 10 -par 2` (2 workers), 2026-12-17 12:01 UTC, 2.3 min; variants file sha1 2807e642720aa75d006d00401213112e1d009879, allowance wiring.spice sha1 316c9d1eb63a3de760d736f26e3b588e71ad1e09.
Rerun on a clean tree: commit c2a22d4, `env UDON_JOBS=2 tclsh cells/core2/bench/explore.tcl cells/core2/bench/variants-sens.tcl build/sens -sens 10 -par 2`, 2026-12-17 16:06 UTC, 2.5 min (allowance sha1 ecfcc40..., its comments rewritten, C lines the same): every figure the same (0.155 and 0.804 now printed 0.1550 and 0.8040).

Contributions, computed from the table above and the sigma(Vt) table (products and rss; no
committed script does this arithmetic). MPI 1.8/0.15 was not
in the sigma(Vt) run; it is taken as 9.7 mV, between 1.5/0.15 (10.16) and 2/0.15 (9.43).

| variant | class | sigma(Vt) (mV) | n | contribution to the falling DNL sigma (deg) | to the falling quadrature sigma (deg) |
|---|---|---|---|---|---|
| s01 | MPS | 2.95 | 1 | 0.097 | 0.123 |
| s01 | MPI | 9.43 | 1 | 0.188 | 0.259 |
| s01 | MNI | 20.30 | 1 | 0.315 | 0.406 |
| s01 | MNS | 2.93 | 1 | 0.067 | 0.157 |
| s01 | CU | 10.52 | 2 | 0.173 | 0.185 |
| s01 | **total (rss)** | | | **0.422** | **0.553** |
| s05 | MPS | 2.42 | 1 | 0.107 | 0.128 |
| s05 | MPI | 9.70 | 1 | 0.219 | 0.291 |
| s05 | MNI | 12.74 | 1 | 0.225 | 0.281 |
| s05 | MNS | 2.30 | 1 | 0.091 | 0.195 |
| s05 | CU | 13.51 | 2 | 0.238 | 0.249 |
| s05 | **total (rss)** | | | **0.419** | **0.530** |

The model against the seeds:

| variant | model DNL | measured DNL | model quadrature | measured quadrature | measured over |
|---|---|---|---|---|---|
| s01, today's sizes with the allowance | 0.422 | 0.436 | 0.553 | 0.576 | attempt 2, 50 seeds |
| s05, the chosen sizing | 0.419 | 0.416 | 0.530 | 0.534 | attempt 5, 50 seeds |


For today's sizes with the allowance, the model gives a falling-DNL sigma of 0.42 deg against
0.436 measured over 50 seeds. MNI alone contributes 0.31 deg; MPI, the couplers, MPS and MNS
contribute 0.19, 0.17, 0.10 and 0.07. The model takes the thresholds only, not the kit's other
mismatch parameters. It agrees with the seeds within 4 %.

In the chosen sizing, MPI, MNI and the couplers each contribute 0.22-0.24 deg. MNS dominates
the quadrature's sensitivity, because its threshold moves a whole stage's pull-down current, but
its sigma is small.

## 4. Topologies and sizes explored

`tclsh cells/core2/bench/explore.tcl cells/core2/bench/variants.tcl <run> -seeds 10 -par 2` runs
each variant with the allowance and gives:
- R4 at tt and at ff (each biased for 433 MHz by the core bench's search);
- f at maximum tuning at ss;
- over seeds 1-10 at tt's bias: the sigma of every falling and rising gap and pair (200 values), and
  the worst falling figures.

Ten seeds give a sigma to ~+-8 %. All variants draw the same seeds, so their differences are
sharper than that.

| variant | what | R4 tt (uA) | R4 ff (uA) | fmax ss (MHz) | seeds | sigma DNL fall | sigma IQ fall | worst DNL fall | worst IQ fall | sigma DNL rise | sigma IQ rise |
|---|---|---|---|---|---|---|---|---|---|---|---|
| e01 | today's sizes | 221.9 | 239.6 | 521 | 10 | 0.439 | 0.622 | 1.165 | 1.868 | 0.858 | 0.962 |
| e02 | chains starved: one nFET 20/0.5 under the whole core, plain inverters | 125.5 | 118.9 | 1191 | 9 | 2.863 | 2.722 | 7.85 | 7.402 | 2.712 | 2.616 |
|  | not measured: seed 7: rising edges (meas): phase order wrong in period 1: p19's edge does not follow p18's |||||||||||
| e03 | chains starved: one pFET 40/0.5 over the whole core, plain inverters | 131.6 | 126.0 | 1063 | 9 | 1.471 | 1.614 | 4.437 | 3.775 | 3.386 | 3.17 |
|  | not measured: seed 7: rising edges (meas): phase order wrong in period 1: p19's edge does not follow p18's |||||||||||
| e04 | pull-ups from a shared virtual VDD (pFET 40/0.5), pull-downs starved per stage | 206.1 | 224.7 | 727 | 10 | 0.554 | 0.611 | 1.586 | 1.82 | 1.118 | 1.065 |
| e05 | as e04, MPI 4/0.15, MNI 1/0.25 | 266.2 | 286.5 | 611 | 10 | 0.463 | 0.48 | 1.389 | 1.444 | 0.801 | 0.75 |
| e06 | pull-downs starved only (no MPS) | 218.7 | 246.3 | 823 | 10 | 0.487 | 0.578 | 1.37 | 1.767 | 1.051 | 1.089 |
| e07 | pull-ups starved only (no MNS) | 196.0 | 218.6 | 717 | 10 | 1.185 | 1.106 | 3.707 | 3.332 | 2.156 | 2.015 |
| e08 | starving FETs 2/0.5, 1/0.5 (less C on sp/sn) | 233.2 | 249.0 | 452 | 10 | 0.38 | 0.596 | 0.999 | 1.87 | 0.837 | 0.968 |
| e09 | starving FETs 6/1, 3/1 | 216.4 | 234.7 | 667 | 10 | 0.469 | 0.667 | 1.265 | 2.041 | 0.911 | 1.029 |
| e10 | starving FETs 6/1.5, 3/1.5 | 197.9 | 211.3 | 640 | 10 | 0.663 | 0.855 | 1.876 | 2.357 | 1.078 | 1.143 |
| e11 | starving FETs 8/2, 4/2 (sp/sn as reservoirs) | 159.5 | - | 758 | 10 | 2.443 | 2.728 | 6.808 | 7.514 | 1.893 | 2.078 |
| e12 | MPI 1.5/0.15 | 207.1 | 223.5 | 531 | 10 | 0.46 | 0.658 | 1.217 | 2.073 | 0.965 | 1.066 |
| e13 | couplers 0.6/0.35 | 202.7 | 220.3 | 570 | 10 | 0.479 | 0.654 | 1.336 | 2.027 | 0.864 | 0.972 |
| e14 | MNI 1/0.25 | 236.4 | 251.9 | 451 | 10 | 0.35 | 0.488 | 0.932 | 1.584 | 0.773 | 0.822 |
| e15 | MNI 0.7/0.2 | 214.0 | 229.5 | 487 | 10 | 0.457 | 0.646 | 1.202 | 1.889 | 0.861 | 0.977 |
| e16 | coupler gate p_(k+3) (54 deg) | 212.5 | 236.4 | 547 | 10 | 0.474 | 0.665 | 1.263 | 1.947 | 0.906 | 1.007 |
| e17 | coupler gate p_(k+5) (90 deg) | 231.5 | 245.0 | 499 | 10 | 0.439 | 0.607 | 1.136 | 1.809 | 0.799 | 0.912 |
| e18 | MPS 6/1 MNS 3/1 MPI 1.5/0.15 MNI 1/0.25 couplers 0.7/0.35 | 204.1 | 219.2 | 593 | 10 | 0.421 | 0.581 | 1.128 | 2.039 | 0.928 | 0.998 |
| e19 | MPS 6/1 MNS 3/1 MPI 1.5/0.15 MNI 0.7/0.25 | 198.4 | 212.5 | 564 | 10 | 0.454 | 0.647 | 1.205 | 2.14 | 0.977 | 1.077 |
| e20 | MPS 6/1 MNS 3/1 MPI 1.2/0.15 MNI 1/0.25 couplers 0.6/0.35 (attempt 3) | 187.1 | 201.1 | 606 | 10 | 0.476 | 0.645 | 1.252 | 2.295 | 1.038 | 1.108 |
| e21 | as e20, MNI 1/0.35 | 199.8 | 216.9 | 538 | 10 | 0.445 | 0.59 | 1.135 | 2.129 | 1.003 | 1.047 |
| e22 | as e18, MPI and MNI drains shared by two fingers (attempt 4's shapes, approximately) | 198.7 | 214.3 | 612 | 10 | 0.425 | 0.588 | 1.131 | 2.067 | 0.935 | 1.011 |
| e23 | as e18, starving FETs 8/1, 4/1 | 199.4 | 212.2 | 673 | 10 | 0.473 | 0.646 | 1.257 | 2.245 | 0.994 | 1.074 |
| e24 | as e18, couplers 0.7/0.3 | 198.0 | 211.9 | 616 | 10 | 0.443 | 0.614 | 1.191 | 2.187 | 1.005 | 1.082 |

Run: started at commit c174da0 (the stamp printed f3ec415, the commit at the run's end, before explore.tcl read it at the start; explore.tcl, variant.tcl, variants.tcl and wiring.spice are identical at both; tracked files of other work were being changed in the tree), `tclsh cells/core2/bench/explore.tcl cells/core2/bench/variants.tcl /tmp/lead/exdoc -seeds 10 -par 2` (4 workers), 2026-12-17 11:26 UTC, 34.4 min; variants file sha1 cc4eb51da1500efd45746a874f4ef75f680c287d, allowance wiring.spice sha1 316c9d1eb63a3de760d736f26e3b588e71ad1e09.

What the table shows:

- **Starving the chains instead of each stage (e02, e03).** This cuts the current to 119-132 uA,
  and ff is no longer the worst corner, because the shared rail's swing shrinks to what the current
  sustains. But the plain inverters then set the delay at a low overdrive, and their thresholds map
  straight into it. The falling-DNL sigma is 1.5-2.9 deg, 3-6 x the budget. Seed 7 comes out of
  order on its rising edges. Upsizing the switches' gate area ~10-40 x to fix that gives the
  capacitance back.
- **Pull-ups from a shared rail, pull-downs starved per stage (e04, e05).** e04 saves 15 uA
  (206 / 225 uA) and loses matching (sigma 0.55). With MPI 4/0.15 and MNI 1/0.25 (e05) the matching
  comes back (0.46), at 266 / 287 uA. The falling edges are starved and matched, but each one starts
  on its input's rising edge, which an unmatched pFET drives from the rail.
- **One side starved (e06, e07).** Starving only the pull-down saves nothing (219 / 246 uA). Starving
  only the pull-up saves ~20 uA and loses the falling edges' matching (sigma 1.19).
- **The starving FETs.** Smaller ones (e08) cost current: 249 uA at ff. Longer ones (e10, e11) turn
  sp/sn into reservoirs that sag to a reduced swing: p0 swings 0.18-1.54 V in e11. That saves up to
  28 % of the current at tt, but the switches set the delay again (sigma 0.66-2.4 deg), and in e11
  the bias search at ff found no bias: f is not monotonic in the bias there. Wider ones at L = 1 (e09,
  e23) save 4-7 uA and give R1 at ss headroom (667-673 MHz) for a little matching.
- **The coupler gate phase (e16, e17).** p_(k+3) and p_(k+5) move the sigmas by no more than their
  spread; p_(k+5) costs 5 uA. p_(k+5) also sits in another column of the floor plan (p_(k+4) is two
  rows away in the same column), so it would lengthen the gate wires the allowance pays for.
- **Per-stage sizing (e12-e15, e18-e24).** This trades along one front:
  - The current comes from the capacitance on the phase net: MPI's width (e12: -16 uA at ff for
    -0.5 um), the couplers' width (e13: -19 uA for -0.24 um), and the drains' diffusion (e22: -5 uA
    for two fingers sharing the drain).
  - MNI 1/0.25 buys the matching (e14: sigma 0.35 / 0.49, the best here) for +12 uA.
  - e18-e24 combine them: R4 at ff 201-219 uA for a falling-DNL sigma of 0.48-0.42 deg and a
    quadrature sigma of 0.65-0.58.
  - Nothing in this topology met both R4 <= 200 uA at ff with the allowance and a quadrature sigma
    that keeps R3 within 2 deg over 50 seeds.

## 5. The recorded attempts

Each attempt has the figures of every schematic key of the core rows, with the allowance in every
deck:
- 5 corners at maximum tuning and biased for 433 MHz;
- seeds mc1-5;
- R5's start states as R5 ran them then: 24 at tt, including alt-even / alt-odd, and 6 at ss and ff.
  Issue 22 later added the wrong inter-ring mode states, which no attempt ran, so the attempts'
  R5 figures do not cover them (the chosen design's figures with them are given below).

It also has 50 seeds (spec's mc50 seeds, 1..50) at tt's bias, falling and rising. The command is
`tclsh cells/core2/bench/attempt.tcl <netlist> <run> -md <file>`. A figure in bold misses the
specification's limit.

The tables in this document were printed before the tools' number formatting was fixed
(cells/core2/bench/figures.tcl, after commit 5d078e9). In them:
- a positive signed figure has no "+";
- trailing zeros are dropped, so C1's 0.000 reads 0.0 and a sigma of 0.530 reads 0.53.

The values are the same.

From commit e95efba to 5d078e9, attempt.tcl lacked its two table procedures: a change dropped
them, and the script stopped with an error after its runs. The tables here come from runs before
that. With the procedures restored, attempt.tcl ran again on `core2.spice` (2026-12-17, tree at
5d078e9 plus the fix, 4 seeds). It printed attempt 5's corner table below, figure for figure.

### Attempt 1: the chains starved (kept out)

`cells/core2/attempts/a1-chains-top.spice`: one pFET 40/0.5 (gate vbp) from vdd to a virtual VDD vp
shared by the whole core; every stage a plain inverter (MPI 2/0.15 from vp, MNI 1/0.15 to vss);
today's couplers; vbn unused. The issue's first candidate: the swing shrinks to what the current
sustains, and the per-stage starving FETs' drains go with it.

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| R1 f at maximum tuning (MHz) | 1549 | 1063 | 2199 | 1517 | 1557 | >= 400 |
| R4 current at 433 MHz (uA, core + bias branches + 10 reserve) | 131.6 | 136.7 | 126.0 | 132.6 | 132.1 | <= 200 |
| core current alone at 433 MHz (uA) | 120.7 | 125.7 | 115.0 | 121.6 | 121.2 | |
| C1 systematic DNL, falling (deg) | 0.0 | 0.0 | 0.001 | 0.0 | 0.001 | <= 0.3 |
| R5 start-up, worst state (periods) | 3.68 | 3.9 | 3.85 | - | - | <= 20 |

R5's states run: tt 24, ss 6, ff 6. Seeds mc1-5 (CI's form): R2 **3.063** (miss) deg, R3 **3.322** (miss) deg.

| over 49 seeds at tt's bias (0.4847 uA) | falling | rising | limit (falling) |
|---|---|---|---|
| DNL, worst gap (deg) | -6.145 (seed 43) (miss) | -12.119 (seed 24) | <= 1.8 |
| DNL, worst gap (deg): sigma over gaps x seeds | 1.669 | 3.601 | |
| quadrature error, worst pair (deg) | 5.575 (seed 26) (miss) | -10.268 (seed 24) | <= 2 |
| quadrature error, worst pair (deg): sigma over gaps x seeds | 1.743 | 3.282 | |

Run: commit 3b45e4e2e711706c0b247db48b6f62204462f981 (tracked files changed), `tclsh cells/core2/bench/attempt.tcl cells/core2/attempts/a1-chains-top.spice /tmp/lead/att/run_a1 -md /tmp/lead/att/a1.md (6 workers)`, 2026-12-17 11:18:46 UTC; netlist a1-chains-top.spice (sha1 41364285d19455968d008abb164f163e8045e99c), allowance wiring.spice (sha1 316c9d1eb63a3de760d736f26e3b588e71ad1e09); 5.6 min.

Not measured: seed 7: rising edges (meas): phase order wrong in period 1: p19's edge does not follow p18's; rising edges (wave): phase order wrong in period 1: p19's edge does not follow p18's

The current meets R4 at every corner with the allowance (126-137 uA, and ff is no longer the
worst: the rail regulates the swing). The DNL is 3-4 x over: the inverters' thresholds set the delay
at a low overdrive (p0 swings 0 to 1.13 V at tt and at ff in this attempt's final runs, so the
inverters see ~1.1 V of gate drive against thresholds of ~0.4-0.5 V), and no coupler strength this
budget affords pulls 1.7 deg of sigma back to
0.47. Seed 7 came out of order on its rising edges (so its figures are not counted); the start-up
states locked. Dropped: fixing the mismatch needs ~10-15 x the switches' gate area (sigma from
1.7 to 0.45 deg, sigma^2 x WL fixed), which gives the capacitance back and more.

### Attempt 2: today's sizes, with the allowance (the reference)

`cells/core2/attempts/a2-today.spice`: cells/core/core.spice's devices, written by variant.tcl
(identical FET lines).

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| R1 f at maximum tuning (MHz) | 822 | 521 | 1299 | 840 | 798 | >= 400 |
| R4 current at 433 MHz (uA, core + bias branches + 10 reserve) | **222.3** (miss) | **210.5** (miss) | **239.6** (miss) | **215.6** (miss) | **228.5** (miss) | <= 200 |
| core current alone at 433 MHz (uA) | 205.6 | 189.1 | 223.6 | 199.2 | 211.4 | |
| C1 systematic DNL, falling (deg) | 0.0 | 0.0 | 0.001 | 0.0 | 0.0 | <= 0.3 |
| R5 start-up, worst state (periods) | 2.95 | 3.28 | 3.26 | - | - | <= 20 |

R5's states run: tt 24, ss 6, ff 6. Seeds mc1-5 (CI's form): R2 1.145 deg, R3 1.232 deg.

| over 50 seeds at tt's bias (3.494 uA) | falling | rising | limit (falling) |
|---|---|---|---|
| DNL, worst gap (deg) | 1.627 (seed 23) | 2.972 (seed 23) | <= 1.8 |
| DNL, worst gap (deg): sigma over gaps x seeds | 0.436 | 0.889 | |
| quadrature error, worst pair (deg) | -1.867 (seed 10) | 3.354 (seed 30) | <= 2 |
| quadrature error, worst pair (deg): sigma over gaps x seeds | 0.576 | 0.934 | |

Run: commit 1e6e82f36f67ee0f4207a2babcbc23718d2541f2 (tracked files changed), `tclsh cells/core2/bench/attempt.tcl cells/core2/attempts/a2-today.spice /tmp/lead/att/run_a2 -md /tmp/lead/att/a2.md (6 workers)`, 2026-12-17 11:04:49 UTC; netlist a2-today.spice (sha1 a676fac46311a35045be31d22b980a7d356ef90c), allowance wiring.spice (sha1 316c9d1eb63a3de760d736f26e3b588e71ad1e09); 7.0 min.

What today's core would draw with a layout inside the 4 fF allowance: 210-240 uA, R4 missed at
every corner. With the allowance the falling sigma is lower than without it (0.436 deg against
0.476, cells/core/mc-report.md): more capacitance on the phase net, less DNL - the trade of section 3
read the other way. Over these 50 seeds R2 (1.627) and R3 (1.867) meet the limits. Kept as the
reference: the figure the layout issue would face with today's sizes.

### Attempt 3: the capacitance cut to meet R4

`cells/core2/attempts/a3-lowc.spice`: MPS 6/1, MNS 3/1 (headroom for R1 at ss), MPI 1.2/0.15,
MNI 1/0.25 (better matched), couplers 0.6/0.35; single-finger shapes.

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| R1 f at maximum tuning (MHz) | 919 | 606 | 1353 | 910 | 915 | >= 400 |
| R4 current at 433 MHz (uA, core + bias branches + 10 reserve) | 187.5 | 176.3 | **201.1** (miss) | 184.0 | 191.5 | <= 200 |
| core current alone at 433 MHz (uA) | 173.7 | 161.1 | 187.7 | 170.1 | 177.7 | |
| C1 systematic DNL, falling (deg) | 0.0 | 0.0 | 0.0 | 0.001 | 0.0 | <= 0.3 |
| R5 start-up, worst state (periods) | 2.96 | 3.99 | 2.88 | - | - | <= 20 |

R5's states run: tt 24, ss 6, ff 6. Seeds mc1-5 (CI's form): R2 1.218 deg, R3 1.479 deg.

| over 50 seeds at tt's bias (1.924 uA) | falling | rising | limit (falling) |
|---|---|---|---|
| DNL, worst gap (deg) | 1.815 (seed 23) (miss) | -3.962 (seed 11) | <= 1.8 |
| DNL, worst gap (deg): sigma over gaps x seeds | 0.486 | 1.092 | |
| quadrature error, worst pair (deg) | -2.294 (seed 10) (miss) | 4.135 (seed 10) | <= 2 |
| quadrature error, worst pair (deg): sigma over gaps x seeds | 0.613 | 1.108 | |

Run: commit 3b45e4e2e711706c0b247db48b6f62204462f981 (tracked files changed), `tclsh cells/core2/bench/attempt.tcl cells/core2/attempts/a3-lowc.spice /tmp/lead/att/run_a3 -md /tmp/lead/att/a3.md (6 workers)`, 2026-12-17 11:11:47 UTC; netlist a3-lowc.spice (sha1 28ddb8b5179c214954b48df078cd4a67a14c1e84), allowance wiring.spice (sha1 316c9d1eb63a3de760d736f26e3b588e71ad1e09); 7.0 min.

R4 comes to 201 uA at ff (176-192 elsewhere), 1 uA over the limit, and the falling sigma rises to
0.486 / 0.613 deg: R2 (1.815) and R3 (2.294) miss over 50 seeds. Dropped: it buys the current
with the mismatch budget.

### Attempt 4: the capacitance cut, the matching kept

`cells/core2/attempts/a4-mpi15.spice` (run as `cells/core2/core2.spice` of commit ef04d77; same
device lines): MPS 6/1, MNS 3/1, MPI 1.5/0.15 and MNI 1/0.25 each as two fingers sharing the phase
net's drain (ad = W x 0.145), couplers 0.7/0.35 in strips as today.

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| R1 f at maximum tuning (MHz) | 940 | 619 | 1399 | 937 | 932 | >= 400 |
| R4 current at 433 MHz (uA, core + bias branches + 10 reserve) | 196.8 | 184.5 | **212.0** (miss) | 193.1 | **201.3** (miss) | <= 200 |
| core current alone at 433 MHz (uA) | 182.9 | 169.4 | 198.5 | 179.1 | 187.4 | |
| C1 systematic DNL, falling (deg) | 0.0 | 0.0 | 0.001 | 0.001 | 0.0 | <= 0.3 |
| R5 start-up, worst state (periods) | 3.56 | 4.37 | 3.26 | - | - | <= 20 |

R5's states run: tt 24, ss 6, ff 6. Seeds mc1-5 (CI's form): R2 1.088 deg, R3 1.329 deg.

| over 50 seeds at tt's bias (1.963 uA) | falling | rising | limit (falling) |
|---|---|---|---|
| DNL, worst gap (deg) | 1.641 (seed 23) | -3.519 (seed 11) | <= 1.8 |
| DNL, worst gap (deg): sigma over gaps x seeds | 0.435 | 0.99 | |
| quadrature error, worst pair (deg) | -2.084 (seed 10) (miss) | 3.697 (seed 10) | <= 2 |
| quadrature error, worst pair (deg): sigma over gaps x seeds | 0.562 | 1.01 | |

Run: commit 1e6e82f36f67ee0f4207a2babcbc23718d2541f2 (tracked files changed), `tclsh cells/core2/bench/attempt.tcl cells/core2/core2.spice /tmp/lead/att/run_a4 -md /tmp/lead/att/a4.md (6 workers)`, 2026-12-17 10:58:05 UTC; netlist core2.spice (sha1 f07750770065662c0c6f285e7742c3cdac86d6a5), allowance wiring.spice (sha1 316c9d1eb63a3de760d736f26e3b588e71ad1e09); 6.7 min.



R4 is 197 / 185 / 212 uA at tt / ss / ff (misses at ff and fs), and the falling sigmas are lower than
today's (0.435 / 0.562). But the quadrature error over 50 seeds is 2.084 deg at seed 10 (the same
seed as today's worst, 2.134 without the allowance): R3 misses by 0.08 deg. Dropped: at a
quadrature sigma of 0.56, 2 deg is 3.6 sigma, and one pair in 1000 passes it about one time in
three.

### Attempt 5: attempt 4 with MPI 1.8/0.15 (chosen)

`cells/core2/core2.spice`: attempt 4 with MPI 1.8/0.15, still as two fingers (ad = W x 0.145). The
quadrature's largest single contributor is MPI (section 3). Other ways to cut the quadrature sigma
were tried over the same 10 seeds, with the allowance. The variants files are
`cells/core2/bench/variants-quad.tcl` (q0-q5) and `variants-quad50.tcl` (r1, r2); they are kept as
run, with no header, so that their sha1 is the one the stamps print.

| change to attempt 4 | R4 at ff | quadrature sigma | worst of 10 seeds |
|---|---|---|---|
| none | 214.3 | 0.588 | 2.067 |
| MPI 1.8/0.15 | 223.5 | 0.558 | 1.929 |
| MNI 1/0.3 | 222.3 | 0.556 | 1.984 |
| couplers 0.8/0.35 | 222.4 | 0.571 | 2.003 |
| gate p_(k+5) | 217.4 | 0.558 | 1.954 |
| MNS 4/1.33 | 203.9 | 0.681 | 2.135 |

The table above is from this run:

Run: commit c174da0, `tclsh cells/core2/bench/explore.tcl /tmp/lead/vq.tcl /tmp/lead/exq -seeds 10 -par 1` (2 workers), 2026-12-17 11:26 UTC, 13.0 min; variants file sha1 c2cee9b026632439cd9078b237cb64ed4bdd4621, allowance wiring.spice sha1 316c9d1eb63a3de760d736f26e3b588e71ad1e09.

MPI 1.8 was then run over 50 seeds (variant r1) and reached 1.929 deg, and with MNI 1/0.3 as well
(r2) 1.851 deg at +8 uA:

| variant | what | R4 tt (uA) | R4 ff (uA) | fmax ss (MHz) | seeds | sigma DNL fall | sigma IQ fall | worst DNL fall | worst IQ fall | sigma DNL rise | sigma IQ rise |
|---|---|---|---|---|---|---|---|---|---|---|---|
| r1 | a4-like, MPI 1.8/0.15 | 207.2 | 223.5 | 614 | 50 | 0.413 | 0.53 | 1.59 | 1.929 | 0.899 | 0.921 |
| r2 | a4-like, MPI 1.8/0.15, MNI 1/0.3 | 213.4 | 231.3 | 582 | 50 | 0.395 | 0.503 | 1.499 | 1.851 | 0.885 | 0.9 |

Run: commit c174da0, `tclsh cells/core2/bench/explore.tcl /tmp/lead/vq2.tcl /tmp/lead/exq2 -seeds 50 -par 2` (2 workers), 2026-12-17 11:39 UTC, 13.3 min; variants file sha1 231c8395df0b79c44a8b35d87f1a3dcf443f6ff5, allowance wiring.spice sha1 316c9d1eb63a3de760d736f26e3b588e71ad1e09.

MPI 1.8 was chosen over the gate p_(k+5), because p_(k+5) sits in another column of the floor
plan. It was chosen over r2 for r2's current.

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| R1 f at maximum tuning (MHz) | 949 | 623 | 1426 | 950 | 937 | >= 400 |
| R4 current at 433 MHz (uA, core + bias branches + 10 reserve) | **205.5** (miss) | 191.2 | **220.9** (miss) | **200.7** (miss) | **209.7** (miss) | <= 200 |
| core current alone at 433 MHz (uA) | 191.4 | 176.0 | 207.3 | 186.6 | 195.6 | |
| C1 systematic DNL, falling (deg) | 0.001 | 0.001 | 0.0 | 0.0 | 0.0 | <= 0.3 |
| R5 start-up, worst state (periods) | 3.66 | 3.92 | 3.57 | - | - | <= 20 |

R5's states run: tt 24, ss 6, ff 6. Seeds mc1-5 (CI's form): R2 1.038 deg, R3 1.24 deg.

| over 50 seeds at tt's bias (2.046 uA) | falling | rising | limit (falling) |
|---|---|---|---|
| DNL, worst gap (deg) | 1.6 (seed 23) | 3.129 (seed 23) | <= 1.8 |
| DNL, worst gap (deg): sigma over gaps x seeds | 0.416 | 0.903 | |
| quadrature error, worst pair (deg) | -1.946 (seed 10) | 3.374 (seed 30) | <= 2 |
| quadrature error, worst pair (deg): sigma over gaps x seeds | 0.534 | 0.926 | |

Run: commit f3ec4159223ddc07233505c5153724d77604e979, `tclsh cells/core2/bench/attempt.tcl cells/core2/core2.spice /tmp/lead/att/run_a5 -md /tmp/lead/att/a5.md (2 workers)`, 2026-12-17 11:53:08 UTC; netlist core2.spice (sha1 5ebeb50b8edb2c4855094dec961b9d57e2246d8f), allowance wiring.spice (sha1 316c9d1eb63a3de760d736f26e3b588e71ad1e09); 14.4 min.
Rerun on a clean tree with 4 seeds: commit f2c13c1, `env UDON_JOBS=2 tclsh cells/core2/bench/attempt.tcl cells/core2/core2.spice build/att5 -seeds 4 -md build/att5.md`, 2026-12-17 16:16 UTC, 10.4 min, the same netlist sha1 (allowance ecfcc40..., comments only): the corner table and mc1-5's R2 1.038 / R3 1.240 deg the same, figure for figure, in the fixed formatting; the 50-seed table was not rerun.

## 6. The chosen design and what stays unmet

The chosen design is attempt 5, `cells/core2/core2.spice`. It is today's topology, pins and phase
map with these sizes:
- MPS 6/1 and MNS 3/1;
- MPI 1.8/0.15 and MNI 1/0.25, each as two fingers sharing the phase net's drain;
- couplers 0.7/0.35.

With the 4 fF wiring allowance on every phase net:

- **Met:**
  - R2: 1.600 deg over 50 seeds;
  - R3: 1.946 deg over 50 seeds;
  - R1 at ss: 623 MHz at maximum tuning;
  - R5: 10.37 / 13.58 / 11.53 periods worst at tt / ss / ff, over 30 / 12 / 12 states (22 at tt
    today: random states 9-16 are no longer run), the six wrong inter-ring mode states among them (mode108_o45, mode288_o90, mode108_o90). These are from
    the core2 run of 173eb8c: `env UDON_JOBS=2 tclsh lib/datasheet.tcl build/core2ds --only core2`,
    2 workers, 2026-12-18 03:20-03:34 UTC. Over the 24 / 6 / 6 states before issue 22 the figures
    were 3.7 / 3.9 / 3.6;
  - C1: 0.001 deg.

  Rising edges (printed, not judged): DNL 3.13 and quadrature 3.37 deg over 50 seeds.
- **Missed: R4.** It is 205.5 / 191.2 / 220.9 / 200.7 / 209.7 uA at tt / ss / ff / sf / fs. That
  is below today's sizes with the same allowance (attempt 2: 222 / 211 / 240 / 216 / 229 uA), at
  lower falling sigmas (0.416 / 0.534 against 0.436 / 0.576).

**Why R4 stays on the unmet list.** The attempts lie on one front of R4 at ff against R3 over
50 seeds:

| attempt | R4 at ff | R3 over 50 seeds |
|---|---|---|
| 3 | 201.1 uA | 2.294 deg |
| 4 | 212.0 uA | 2.084 deg |
| 5 | 220.9 uA | 1.946 deg |
| 2 | 239.6 uA | 1.867 deg |

Each row is copied from its attempt's tables in section 5, whose run lines name the runs in full,
all `tclsh cells/core2/bench/attempt.tcl <netlist> <run> -md <file>` with run folders under /tmp:
attempt 3 at commit 3b45e4e (11:11 UTC), attempt 4 at 1e6e82f (10:58 UTC), attempt 2 at 1e6e82f
(11:04 UTC), each with tracked files changed, and attempt 5 at f3ec415 (11:53 UTC), all on
2026-12-17.

Along it, the quadrature sigma squared times the capacitance switched a phase stays roughly
constant (sections 2 and 3): 4.1, 3.6, 3.4 and 4.4 deg^2 fF for attempts 3, 4, 5 and 2. Here C is
(R4 at ff - 15 uA) / 17.1 uA/fF. R3 within 2 deg over 50 seeds needs a quadrature sigma of ~0.53-0.55 deg.
R4 <= 200 uA at ff needs ~11 fF switched a phase, wiring included, which is attempt 3's devices.
At full swing no per-stage sizing found here gives both.

The topologies that break the trade (attempt 1, and e02-e05 in section 4) buy the current with
3-6 x the DNL.

The best figure with R2 and R3 met is 220.9 uA at ff (attempt 5). The best figure at all is
126-137 uA (attempt 1), with R2 and R3 missed by 3-4 x.

**What would close R4.** Less wiring. Attempt 5 misses by 20.9 uA at ff. At 17.1 uA/fF and ~0.75
of the allowance effective, the layout would have to stay within ~2.4 fF a phase instead of 4. The
layout issue's aim is <= 4 fF; it measures the real figure. R4 also misses, by less, at fs (209.7),
tt (205.5) and sf (200.7).

**The unmet list.** It names what core v2 lacks, in the entry core-v2 of spec/unmet.txt:
- its layout, with R6, C5, C6 and the extracted keys;
- "v2 misses: R4".

The core2 datasheet part fails CI when that list and core v2's figures disagree. The spec's rows
are still judged on today's signed-off core.

**Its 50-seed report and CI.** `make mc-core2` writes `cells/core2/mc-report.md`, the 50 seeds
with a stamp. Core2's datasheet runs the same command again (all 50 seeds; CI's datasheet test and
`make core2` alike), takes core v2's mc50 figures from that run and fails unless the committed
report is what it writes (issue 21). CI also runs the 5-seed form.


## 7. Numerical settings

The core benches, `cells/core/bench/core.tcl`, run as follows:
- transient step 5 ps, with ngspice's default tolerances (reltol 1e-3);
- the bias pins held at the mirror's operating point for the first 5 ns, then released;
- a final run of 12 periods from 10 ns.

An independent check on today's core saw bias-node drift and +2 % in frequency with steps <= 2 ps at
reltol 1e-3, which went away at reltol 1e-4. For the chosen design,
`tclsh cells/core2/bench/numerics.tcl` runs the same fixed-bias deck two ways: as the benches run
it, and at reltol 1e-4 with a 2 ps step.

| run | step, reltol | f (MHz) | I core (uA) | worst DNL fall (deg) | worst IQ fall (deg) |
|---|---|---|---|---|---|
| no mismatch | 5 ps, 1e-3 (the benches) | 432.65 | 190.41 | -0.0 | 0.0 |
| no mismatch | 2 ps, 1e-4 | 432.65 | 190.4 | -0.0 | 0.0 |
| seed 10 | 5 ps, 1e-3 (the benches) | 430.66 | 189.55 | -0.987 | -1.947 |
| seed 10 | 2 ps, 1e-4 | 430.65 | 189.54 | -0.988 | -1.947 |
| difference (nom) | | -0.00% | -0.00% | +0.000 | +0.000 |
| difference (seed) | | -0.00% | -0.00% | -0.001 | -0.000 |

Run: commit 2d35c9f (tracked files changed), `tclsh cells/core2/bench/numerics.tcl cells/core2/core2.spice /tmp/lead/num` (2 workers), 2026-12-17 12:01 UTC; netlist core2.spice sha1 5ebeb50b8edb2c4855094dec961b9d57e2246d8f; tt bias 2.0303e-06 A; 1.6 min.
Rerun on a clean tree: commit c2a22d4, `env UDON_JOBS=2 tclsh cells/core2/bench/numerics.tcl cells/core2/core2.spice build/num`, 2026-12-17 16:04 UTC, 1.4 min, the same netlist sha1 and bias: every figure the same, in the fixed formatting (-0.000, 190.40).

The two settings agree to 0.01 % in f and current and 0.001 deg in DNL, without mismatch and at seed
10. The benches' settings stand. This design's bias nodes are held and released as today's.

## 8. Lab 1's ring and the core v2 stage

Lab 1's reference ring (`cells/ring5/ring5.spice`) keeps today's stage: MPS 4/1, MPI 2/0.15,
MNI 1/0.15, MNS 2/1. Core v2's stage (`core2_stage`) has the same four FETs in the same places, at
different sizes: MPS 6/1, MPI 1.8/0.15, MNI 1/0.25, MNS 3/1. Lab 1's handout says so
(labs/lab1-ring/README.md, "The ring and the core").
