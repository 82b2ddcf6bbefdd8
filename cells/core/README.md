# core — the 4 x 5 TGPC multi-phase oscillator (schematic and layout)

The project's central block: m = 4 rings of n = 5 current-starved stages, coupled by 40 nMOS
transfer-gate phase couplers (TGPC) as in the transfer-gate coupler paper ("A Low-Power Multi-Phase Oscillator with Transfer Gate Phase Coupler Enabling Even-Numbered Phase Output", Sect. 2.3,
Fig. 4 and 6), giving
20 phases 18 degrees apart, I/Q included. Netlist `core.spice` (sky130_fd_pr__nfet_01v8 /
pfet_01v8 only, ad/as/pd/ps on every FET, no ideal element); layout generator `layout.tcl`
(Magic Tcl, below: "Layout"); benches `bench/`. Every row is judged on the schematic and on the
layout's R+C extracted netlist.
Hand analysis and the decisions on the brief's rows: `docs/milestone-1.md`.

## Pins

| pin | what |
|---|---|
| p0 ... p19 | the 20 phases in order: p_k lags p0 by 18k degrees on the falling edge (the edge the couplers lock) |
| vbn | nfet starving gate bias (VDD = maximum tuning) |
| vbp | pfet starving gate bias (0 V = maximum tuning) |
| vdd, vss | 1.8 V supply, ground (coupler bulks on vss) |

The core has no bias generator of its own: the benches feed vbn/vbp from a mirror (below); its
two branches are counted in R4, with 10 uA reserved for the on-chip reference (spec row R4,
field `reserve`).

## Devices

- 4 x `ring5` (from `cells/ring5/ring5.spice`: the project's one `stage` cell, five a ring):
  per stage MPS pfet 4/1 (gate vbp), MPI pfet 2/0.15, MNI nfet 1/0.15, MNS nfet 2/1 (gate vbn).
- 40 couplers, nfet W = 0.84 um, L = 0.35 um: for every phase k one between p_k and p_(k+1)
  (XCU k) and one between p_k and p_(k-1) (XCD k), both gated by p_(k+4) (72 degrees later,
  high around p_k's falling edge). Each pair p_k, p_(k+1) thus has two couplers, gated by
  p_(k+4) and p_(k+5). Source/drain as half of a diffusion shared with the neighbouring coupler
  of the same strip (ad/as = 0.145 W, pd/ps = W + 0.29): the layout must draw them so.
- 120 FETs. Why these sizes (the contradiction of DNL and current): `docs/milestone-1.md` and
  the design notes below.

## Phase map

Phase k sits on ring k mod 4 at ring node 2 (k div 4) mod 5; node j of a ring drives node j+1,
12 phases (216 degrees) later. Read from the netlist by `corebench::phase_map_md` (a test checks
this table against `core.spice`):

| phase | ring | node | driven by | couplers on it (drain-source, gate) |
|---|---|---|---|---|
| p0 | XR0 | 0 | XR0.XS4 | XCU0 (p0-p1, gate p4); XCD0 (p0-p19, gate p4); XCD1 (p1-p0, gate p5); XCU19 (p19-p0, gate p3) |
| p1 | XR1 | 0 | XR1.XS4 | XCU0 (p0-p1, gate p4); XCU1 (p1-p2, gate p5); XCD1 (p1-p0, gate p5); XCD2 (p2-p1, gate p6) |
| p2 | XR2 | 0 | XR2.XS4 | XCU1 (p1-p2, gate p5); XCU2 (p2-p3, gate p6); XCD2 (p2-p1, gate p6); XCD3 (p3-p2, gate p7) |
| p3 | XR3 | 0 | XR3.XS4 | XCU2 (p2-p3, gate p6); XCU3 (p3-p4, gate p7); XCD3 (p3-p2, gate p7); XCD4 (p4-p3, gate p8) |
| p4 | XR0 | 2 | XR0.XS1 | XCU3 (p3-p4, gate p7); XCU4 (p4-p5, gate p8); XCD4 (p4-p3, gate p8); XCD5 (p5-p4, gate p9) |
| p5 | XR1 | 2 | XR1.XS1 | XCU4 (p4-p5, gate p8); XCU5 (p5-p6, gate p9); XCD5 (p5-p4, gate p9); XCD6 (p6-p5, gate p10) |
| p6 | XR2 | 2 | XR2.XS1 | XCU5 (p5-p6, gate p9); XCU6 (p6-p7, gate p10); XCD6 (p6-p5, gate p10); XCD7 (p7-p6, gate p11) |
| p7 | XR3 | 2 | XR3.XS1 | XCU6 (p6-p7, gate p10); XCU7 (p7-p8, gate p11); XCD7 (p7-p6, gate p11); XCD8 (p8-p7, gate p12) |
| p8 | XR0 | 4 | XR0.XS3 | XCU7 (p7-p8, gate p11); XCU8 (p8-p9, gate p12); XCD8 (p8-p7, gate p12); XCD9 (p9-p8, gate p13) |
| p9 | XR1 | 4 | XR1.XS3 | XCU8 (p8-p9, gate p12); XCU9 (p9-p10, gate p13); XCD9 (p9-p8, gate p13); XCD10 (p10-p9, gate p14) |
| p10 | XR2 | 4 | XR2.XS3 | XCU9 (p9-p10, gate p13); XCU10 (p10-p11, gate p14); XCD10 (p10-p9, gate p14); XCD11 (p11-p10, gate p15) |
| p11 | XR3 | 4 | XR3.XS3 | XCU10 (p10-p11, gate p14); XCU11 (p11-p12, gate p15); XCD11 (p11-p10, gate p15); XCD12 (p12-p11, gate p16) |
| p12 | XR0 | 1 | XR0.XS0 | XCU11 (p11-p12, gate p15); XCU12 (p12-p13, gate p16); XCD12 (p12-p11, gate p16); XCD13 (p13-p12, gate p17) |
| p13 | XR1 | 1 | XR1.XS0 | XCU12 (p12-p13, gate p16); XCU13 (p13-p14, gate p17); XCD13 (p13-p12, gate p17); XCD14 (p14-p13, gate p18) |
| p14 | XR2 | 1 | XR2.XS0 | XCU13 (p13-p14, gate p17); XCU14 (p14-p15, gate p18); XCD14 (p14-p13, gate p18); XCD15 (p15-p14, gate p19) |
| p15 | XR3 | 1 | XR3.XS0 | XCU14 (p14-p15, gate p18); XCU15 (p15-p16, gate p19); XCD15 (p15-p14, gate p19); XCD16 (p16-p15, gate p0) |
| p16 | XR0 | 3 | XR0.XS2 | XCU15 (p15-p16, gate p19); XCU16 (p16-p17, gate p0); XCD16 (p16-p15, gate p0); XCD17 (p17-p16, gate p1) |
| p17 | XR1 | 3 | XR1.XS2 | XCU16 (p16-p17, gate p0); XCU17 (p17-p18, gate p1); XCD17 (p17-p16, gate p1); XCD18 (p18-p17, gate p2) |
| p18 | XR2 | 3 | XR2.XS2 | XCU17 (p17-p18, gate p1); XCU18 (p18-p19, gate p2); XCD18 (p18-p17, gate p2); XCD19 (p19-p18, gate p3) |
| p19 | XR3 | 3 | XR3.XS2 | XCD0 (p0-p19, gate p4); XCU18 (p18-p19, gate p2); XCU19 (p19-p0, gate p3); XCD19 (p19-p18, gate p3) |

## Specification rows (spec/spec.tcl) and measured figures

Measured by `make datasheet` / `make core` (CI's datasheet test), 2026-12-17: the schematic and
the extracted layout (keys pex-tt/ss/ff, pex-mc; the same limits; C1 there is the layout's
systematic DNL; C5/C6/R6 on the layout); R2/R3's full form mc50 (spec condition of kind report:
the 50 seeds of `make mc`, schematic) read by the datasheet from the committed `mc-report.md`,
whose stamp it checks against the inputs (a stale, garbled or missing report fails CI; CI never
runs the 50 seeds). The limits are the specification's: the brief's figures, as written (the
milestone's proposed revisions of R2, R3, R4 were withdrawn: `docs/milestone-1.md`). R5's start-up
figures are those of `make core` at commit 20f2ff7 (a clean clone, `taskset -c 0-3 env UDON_JOBS=4
make core`, 10.2 min, 2026-12-17), with R2's limit of 1.8 deg as the lock criterion (tt's all-high
state: 4.03 periods; 3.03 at the withdrawn 2.2 deg). A row on `spec/unmet.txt` is listed for the
conditions its reason names; its other
keys still gate (`corebench::listed_misses`). Falling edges bind R2/R3 (the nMOS couplers conduct
only around a node's falling edge: rising edges are each an unlocked pull-up delay after their
input's locked falling edge); rising figures are printed beside them.

| row | what | brief | limit | worst measured (condition) |
|---|---|---|---|---|
| R1 | f at maximum tuning | >= 400 MHz at typical | >= 400 MHz | schematic 673 MHz (ss), tt 1073; extracted tt 572, ff 878, **ss 371: misses** (unmet list) |
| R2 | worst 20-phase DNL, falling, over Monte Carlo | <= 1.8 deg | <= 1.8 deg | 1.21 deg (mc1-5); extracted 1.29 (pex-mc1-5); **mc50 (50 seeds, `make mc`, schematic): 1.823: misses** (unmet list) |
| R3 | worst quadrature error (pairs k, k+5), falling | <= 2 deg | <= 2 deg | 1.41 deg (mc1-5); extracted 1.52 (pex-mc1-5); **mc50: 2.134: misses** (unmet list) |
| R4 | supply current at 433 MHz (core + bias branches + 10 uA reserve) | <= 200 uA | <= 200 uA | schematic 189.0 uA (ff), tt 175.9; **extracted tt 298, ff 320, ss no 433 MHz: misses** (unmet list) |
| R5 | periods from t=0 to lock | start within 20 cycles | <= 20 cycles | schematic 4.13 (ss, all-high), tt 4.03 (22 states; all-high), ff 3.66; extracted tt 4.19 (all-low, 4 states), ff 3.05; **pex-ss: no 433 MHz bias, no run** (unmet list) |
| R6 | layout area (bounding box) | <= 3000 um^2 | <= 3000 um^2 | 1546 um^2 (35.86 x 43.10 um) |
| C1 | systematic DNL, falling, no mismatch | (derived from R2) | <= 0.3 deg | schematic 0.0006 deg (ff); extracted 0.182 (tt), 0.217 (ff); pex-ss: no 433 MHz (unmet list) |
| C2 | XSPICE counter vs meas, f at max tuning | (lab tooling) | <= 0.5 % | 0.055 % (sf); extracted 0.016 % (pex-ss) |
| C3 | DNL/IQ by meas crossings vs Tcl on the waveform, both edges | (lab tooling) | <= 0.05 deg | 0.0006 deg (mc2, pex-ff, pex-mc3); pex-ss: no 433 MHz run (unmet list) |
| C4 | core current, meas avg vs charge integral (Tcl) | (lab tooling) | <= 1 % | 0.0007 % (mc3); extracted 0.0006 % (pex-mc5); pex-ss: no 433 MHz run (unmet list) |
| C5 | core DRC error count (Magic drc(full); KLayout sky130A_mr.drc) | (sign-off) | <= 0 errors | 0; 0 |
| C6 | core LVS: 0 = unique match, no property errors, pins equal (Netgen) | (sign-off) | <= 0 errors | 0 (24 pins) |

### Per corner (schematic; f433: the bench's bias search for 433 MHz within 0.5 %)

| cond | f max (MHz): meas / counter / Tcl | Ibias for 433 MHz (uA) | f (MHz) | I core (uA) | I bias branches (uA) | R4 (uA) | worst DNL fall / rise (deg) | worst IQ fall / rise (deg) |
|---|---|---|---|---|---|---|---|---|
| tt 1.80 V 27 C | 1073 / 1073 / 1073 | 2.372 | 434.9 | 161.2 | 4.69 | 175.9 | 0.000 / 0.000 | -0.001 / -0.001 |
| ss 1.62 V 100 C | 673.0 / 672.8 / 673.0 | 3.247 | 433.2 | 149.8 | 5.74 | 165.5 | 0.000 / 0.000 | 0.001 / 0.001 |
| ff 1.98 V -40 C | 1707 / 1706 / 1707 | 2.150 | 433.7 | 174.7 | 4.28 | 189.0 | -0.001 / -0.001 | 0.003 / 0.003 |
| sf 1.80 V 27 C | 1110 / 1110 / 1110 | 2.320 | 432.5 | 155.8 | 4.58 | 170.4 | -0.001 / 0.000 | -0.001 / -0.001 |
| fs 1.80 V 27 C | 1029 / 1030 / 1029 | 2.460 | 432.9 | 166.3 | 4.88 | 181.2 | 0.000 / 0.000 | -0.001 / 0.000 |

Tuning curve f(Ibias), schematic (which bias reaches 433 MHz: the table above; the search
starts inside the curve's bracket at tt and ss):

| Ibias (uA) | 0.8 | 1.2 | 1.6 | 2.2 | 3.0 | 4.0 |
|---|---|---|---|---|---|---|
| tt (MHz) | 172.2 | 246.4 | 316.0 | 410.5 | 514.9 | 614.1 |
| ss (MHz) | 167.9 | 232.5 | 289.0 | 356.2 | 418.4 | 468.8 |

![tuning curves](plots/tuning.svg)

### Local mismatch (tt_mm, bias of tt/f433, worst signed error in deg, meas crossings)

| seed | f (MHz) | I core (uA) | DNL fall | DNL rise | IQ fall | IQ rise |
|---|---|---|---|---|---|---|
| mc1 | 429.8 | 159.6 | -0.822 | -2.488 | -1.308 | -1.750 |
| mc2 | 429.7 | 159.4 | -0.743 | +2.027 | +1.241 | -2.012 |
| mc3 | 429.7 | 159.1 | +0.937 | +2.626 | +0.837 | +1.692 |
| mc4 | 432.8 | 160.3 | +1.177 | -2.416 | -1.408 | -3.598 |
| mc5 | 438.6 | 162.6 | -1.212 | -2.589 | -1.385 | -2.772 |
| worst / mean / sigma of abs | | | 1.212 / 0.978 / 0.210 | 2.626 / 2.429 / 0.240 | 1.408 / 1.236 / 0.232 | 3.598 / 2.365 / 0.812 |

Beside CI's 5 seeds, the full Monte Carlo (spec key mc50; `mc-report.md`, run at commit 2b6d25e
by `taskset -c 0-3 env UDON_JOBS=4 make mc`, 4 workers, 4.5 min, 2026-12-17 07:35 UTC):

| over | DNL fall worst / mean / sigma of abs | IQ fall worst / mean / sigma of abs | R2 (<= 1.8 deg) | R3 (<= 2 deg) |
|---|---|---|---|---|
| CI: mc1-5 | 1.212 / 0.978 / 0.210 | 1.408 / 1.236 / 0.232 | met | met |
| `make mc`: seeds 1-50 (mc50) | 1.823 (seed 23) / 1.015 / 0.241 | 2.134 (seed 10) / 1.286 / 0.272 | **misses** (unmet list) | **misses** (unmet list) |

Sigma of all 1000 falling gaps 0.476 deg (the hand analysis: 0.44-0.48), of all pairs 0.631
(hand: 0.61); rising DNL worst 3.666.

![worst falling DNL over 50 seeds](plots/dnl_mc50_hist.svg)

### Start-up (R5)

From t = 0 with the bias valid (tt, bias of tt/f433), periods of p0 until every falling gap is
within R2's limit and in order, to the end of the run (24 periods): 16 random states over all 60
nodes (20 phases, each stage's sp and sn; a 31-bit LCG from seed 1), all-low, all-high, and the
wrong-order states reverse (p_k leading by 18k), 54 and 90 degrees a phase, the four rings in
phase. All lock: 1.42 (rings in phase) to 4.03 periods (all-high); random states 1.64-2.92. The
same figure from ngspice's crossings and from Tcl's agrees within 1e-5 periods.

At ss and ff (each at its own bias for 433 MHz) four states run (`corebench::su_states`: all-low,
all-high, reverse, 90-degree steps - the four farthest from the mode; a start-up deck costs
~25-40 s, 22 states at every corner would add ~15 min to CI on 2 cores). Random states 1-2 ran
there too in a development run (2026-12-17, rows in brackets below): never a corner's worst, they
were dropped to keep CI within 60 minutes:

(Since the issue "Core v2 design" every R5 condition also runs two alternating-index states,
alt-even and alt-odd: p_k high for even / odd k, the internal nodes at rest. tt now runs 24 states,
and ss, ff and the extracted corners run 6. The figures in this section come from the earlier run
with 22 and 4 states. The datasheet prints the present set's.)

| state | tt | ss | ff | pex-tt | pex-ff |
|---|---|---|---|---|---|
| random1 | 2.37 | (2.36) | (2.35) | (2.35) | (2.34) |
| random2 | 2.92 | (2.93) | (2.84) | (1.97) | (1.96) |
| all-low | 2.84 | 3.34 | 3.66 | 4.19 | 3.05 |
| all-high | 4.03 | 4.13 | 3.56 | 3.11 | 3.02 |
| reverse | 1.55 | 1.56 | 1.54 | 1.57 | 1.57 |
| step90 | 2.82 | 3.14 | 3.02 | 2.20 | 2.17 |

(periods; pex-ss has no bias for 433 MHz, so no start-up run: R5 is listed there.)

### Plots

The 20 phases over two periods (tt, 433 MHz) and the DNL per gap (tt, no mismatch):

![phases](plots/phases_tt.svg)

![DNL per gap](plots/dnl_tt.svg)

## Layout (`layout.tcl`, Magic Tcl; `tclsh lib/signoff.tcl core <dir>` signs it off)

![the core's layout](plots/layout.png)

### Floor plan, and why

The transfer-gate coupler paper (Sect. 3, Fig. 8-9) compares a coupler-centred plan (Method 1: couplers in the
middle, inverters outside beside the output buffers) with an inverter-centred one (Method 2) and
finds the DNL decided by how equal the phases' loads are. This core has no output buffers, so
the plan is chosen for one thing: **every phase net gets the same wire**. It is coupler-centred:

- **Two rows of ten `stage` cells** (ring5's stage cell, `cells/ring5/layout.tcl`, tiled at its
  1.85 um pitch), the bottom row the top row turned 180 degrees about the core's centre. Column c
  of the top row holds the stage that drives p_c (XR(c mod 4).XS((j-1) mod 5), j = 2 (c div 4)
  mod 5: the netlist's phase map), so the 20 columns form one loop in phase order: p9 -> p10 at
  the right end, p19 -> p0 at the left.
- **A coupler pair cell under each column**: XCU_c (p_c - p_(c+1), gate p_(c+4)) and XCD_(c+1)
  (p_(c+1) - p_c, gate p_(c+5)) on one diffusion strip p_c | g | p_(c+1) | g | p_c, the middle
  diffusion shared (the netlist's ad/as), both ends joined on metal1.
- **A rotating phase bus**: eleven metal2 tracks under each row (0.4 um pitch). In column c track
  t carries p_(c+t); at each column boundary every net steps one track (a staircase, jogs 0.28 um
  apart). So every column is the same copy: its stage output and coupler ends land on track 0,
  the coupler middle on track 1, the gates on tracks 4 and 5, the stage input (p_(c+8), metal4
  from the stage's channel) on track 8 - all on the loop column's own segment, so no tap depends
  on where the column sits.
- **Two U-turns** join the halves. A net rides the bus for eleven columns and the turns are ten
  columns apart, so every net passes exactly one U-turn; path t of a U-turn lands on track t-1 of
  the other half, its metal1 vertical at x0 + t x 0.4 um, which makes every path the same length
  (the vertical loses 2 pitches per track as the two horizontals gain one each).
- Rails, bias buses and substrate/well taps are the stage cells'; each row's rails and buses run
  on to straps beside the U-turns (vss m1, vbn m2, vbp m2, vdd m1: nothing crosses on one layer).
  Ports: p0..p19 on the output taps (metal3), vbn, vbp, vdd, vss on the straps, in the schematic's
  order. Each stage's internal nodes are labelled in the extracted netlist (`xr<r>_xs<s>_sp/sn`,
  `corelay::pex_labels`), so the start-up states set `.ic` on all 60 nodes there too.

What symmetry cannot give is fixed by measurement: the U-turns' edge paths miss a neighbour, and
the bus's skewed ends (the staircase starts and stops diagonally) leave some wire without the
column around it. Three steps, each measured by the extracted DNL at pex-tt (worst falling gap):

| step | extracted C per phase, min-max (fF) | worst falling DNL, pex-tt |
|---|---|---|
| first symmetric layout (inputs on metal3) | 11.93-13.05 | 0.92 deg (p9, p19 light) |
| inputs on metal4 (less coupling to the anti-phase neighbours' taps), trim bases | 11.98-13.17 | 1.05 deg |
| track 0 run on as a dangling U-turn path 0 (p9/p19): p10/p0's outer path gets its neighbour | 12.77-14.01 | 0.59 deg |
| metal4 trim stubs on the outputs (lengths `CORE_TRIM`, below) | 13.14-14.30 | **0.18 deg** (ss 0.20, ff 0.22) |

Vss guards in place of the missing neighbours made it worse (1.49 deg): a neighbour of the next
phase loads a node less than a static one. The trims come from a linear model of the DNL's
response to +1 fF on one phase, measured on the extracted core at pex-tt (+1 fF on p7; the
response of phase k is p7's turned by the ring's rotation): the least-squares non-negative
capacitance per phase that cancels the measured DNL, half of it applied (the model is not exact),
each stub's length found by extraction so that its phase's extracted capacitance hits the target
(within 0.003 fF). The generator's header records the procedure; `CORE_TRIM` holds the lengths.

### Sign-off (2026-12-17, `make core` / the datasheet)

| check | result |
|---|---|
| bounding box (R6) | 35.860 x 43.100 um = 1546 um^2 (the trim stubs stand 3.7 um beyond each row) |
| Magic `drc(full)`, whole hierarchy (C5) | 0 |
| KLayout `sky130A_mr.drc` (C5, second opinion, gating) | 0 items |
| Netgen LVS against `core.spice` (C6) | unique match, no property errors, 24 pins equal |
| R+C extraction (`core_pex.spice`, flat, R from `extresist`, C from the C-only pass) | 120 FETs, 1088 R, 760 C |
| time | 20 s |

Extracted capacitance of each phase net (fF; C-only extraction, every capacitor on the net; the
bottom half is the top half turned, so p_(k+10) = p_k):

| p0 | p1 | p2 | p3 | p4 | p5 | p6 | p7 | p8 | p9 |
|---|---|---|---|---|---|---|---|---|---|
| 13.14 | 14.09 | 14.08 | 13.63 | 13.56 | 13.40 | 14.10 | 14.30 | 13.46 | 13.64 |

The spread (0.9 fF) is the trims': they equalise the phases' *loads*, and a phase's load is not its
total capacitance (coupling to the neighbouring phase costs less than to a static node).

### Schematic beside extracted (f433: each netlist biased for 433 MHz by the bench search)

| corner | figure | schematic | extracted | change |
|---|---|---|---|---|
| tt | f max: meas / counter / Tcl (MHz) | 1073 / 1073 / 1073 | 571.7 / 571.6 / 571.7 | -46.7 % |
| tt | Ibias for 433 MHz (uA) | 2.372 | 8.053 | +239 % |
| tt | I core / R4 (uA) | 161.2 / 175.9 | 275.3 / 298.0 | +69 % |
| tt | worst DNL fall / rise (deg) | 0.000 / 0.000 | -0.182 / -1.325 | |
| tt | worst IQ fall / rise (deg) | -0.001 / -0.001 | +0.141 / +0.939 | |
| ss | f max (MHz) | 673.0 | 371.0 | -44.9 % |
| ss | Ibias for 433 MHz, I core, R4, DNL | 3.247 uA, 149.8 uA, 165.5 uA, 0.000 | - (no bias reaches 433 MHz) | |
| ff | f max (MHz) | 1707 | 877.7 | -48.6 % |
| ff | Ibias for 433 MHz (uA) | 2.150 | 4.613 | +115 % |
| ff | I core / R4 (uA) | 174.7 / 189.0 | 300.8 / 319.9 | +69 % |
| ff | worst DNL fall / rise (deg) | -0.001 / -0.001 | +0.217 / -1.274 | |
| ff | worst IQ fall / rise (deg) | +0.003 / +0.003 | +0.209 / +0.998 | |

![DNL per gap, extracted, tt](plots/dnl_pex-tt.svg)

Local mismatch on the extracted netlist (pex-mc1-5 = tt_mm seeds 1-5 at the pex-tt bias; the
extracted netlist lists its devices in another order than the schematic, so a seed draws other
samples there): falling DNL worst 1.288 deg (mean of the per-seed worst 1.196), rising 3.100;
falling IQ worst 1.515, rising 2.600. Schematic mc1-5: 1.212 / 2.626 / 1.408 / 3.598.

![worst falling DNL per seed, extracted](plots/dnl_pex-mc_hist.svg)

Start-up on the extracted netlist (pex-tt and pex-ff, each at its bias; the four states of ss
and ff - all-low, all-high, reverse, 90-degree steps - where the schematic's tt runs 22: an
extracted start-up deck costs ~56-70 s, a schematic one ~25-40 s, one thread): pex-tt 1.57
(reverse) to 4.19 periods (all-low), pex-ff 1.57 to 3.05; the schematic's worst is 4.13 (ss).
pex-ss has no bias for 433 MHz (maximum tuning 371 MHz): R5 is listed there (unmet list).

### What the wiring costs (why R1 at pex-ss and R4 miss)

A typical phase (p4) carries 13.6 fF of wiring: 8.1 fF to its two neighbouring phases (the bus
tracks beside it for eleven columns and the U-turn, 0.26 um apart; 60 %), 1.3 fF to vss, 0.3-0.5
fF each to the phases 7, 8, 12 and 13 away (the stage taps), 0.5 fF to the stage's own sp/sn, the
rest spread. The schematic node switches ~10.3 fF of devices, so at 433 MHz the extracted core
draws 1.7x the schematic's core current (275 against 161 uA at tt, from 3.4x its bias current) and
at maximum tuning it reaches 0.53x the frequency: R4 = 298 uA at pex-tt (200 allowed) and R1 =
371 MHz at pex-ss (400 needed). The milestone's R4 budget
assumed 3 fF a node for the layout. A plan with less wire was looked for and measured against
this one: a wider bus pitch (0.56 um) saved only 0.15-0.2 fF (the U-turn grows with the band),
and a loop of 20 phases cannot close without a turn or a seam; the stage cell's channel (in/out)
sits 4.6 um inside the cell, so every phase also pays two ~5-9 um taps. What would meet R1/R4
after extraction is a change of cells, not of wiring: a stage cell with its input and output at
the cell's edge (the bus beside the channel, short taps, a short U-turn), or smaller couplers
(their gate and diffusion are ~45 % of the schematic's node). Both are new issues; until then R1
(pex-ss) and R4 (pex-*) stand on the unmet list, with C1, C3, C4 at pex-ss (no 433 MHz run there).

### Layout faults (tests/test_layout_faults.tcl, tests/test_core_faults.tcl)

Every planted layout fault is a patch the TEST applies to a COPY (tests/faultcase.tcl): the
generators and schematics of cells/ are copied into the case's run folder, the case's text
patches applied to the copy, the copy built, then the case's Magic edit run on the built cells
there. `cells/core/layout.tcl` has no fault switch: it draws the netlist's core and nothing else.

| planted fault (tests/cases/fault_core_*_layout_*.tcl) | caught by |
|---|---|
| a: coupler XCU0 drawn at minimum size 0.42/0.15 (an edit: column 0 of half_t gets its own copy of the coupler pair cell, device 1 reshaped) | LVS property error (netgen's last line still says "match uniquely"); and the extracted DNL: C1 fails at pex-tt, the fault's share (DNL(k) - DNL(k+10): the fault is in one half) peaks at gap p3-p4 as in the schematic fault |
| b: one coupler's gate poly cut (XCD15) | LVS (25 vs 24 nets) |
| c: a metal2 tab 0.135 um from the next bus track | Magic DRC met2.2 |
| d: a metal2 bridge between two bus tracks (p10-p11) | LVS (23 vs 24 nets) |
| e: a bus track cut between two taps of p9 | LVS (25 vs 24 nets) |
| f: the tab of c, 0.135 um from the track | KLayout's `sky130A_mr.drc` run alone: 1 item, m2.2 |
| g: the tab of c, 0.14 um from the track (the rule itself; not a bug) | must pass: Magic drc(full) 0 and KLayout 0 (both pass) |

Cases a and b give the same cells (.mag files, timestamps aside) and the same LVS netlist as the
generator's former fault switch did (compared 2026-12-17 against commit 6784763's run).

LVS damages (tests/cases/lvs_core.tcl, on copies of the clean reference's LVS netlists; netgen's
tolerance 0.01 for W and L read from the kit's netgen setup file): XCU0's W 0.84 -> 0.84882 (just
past) and L 0.35 -> 0.353675 fail - netgen reports them NOT as property errors but as "Top level
cell failed pin matching" (8 bad nets: it resolves the core's symmetry by property value and
pairs the odd coupler elsewhere); 0.84798 and 0.353325 (just inside) pass; the ports p0/p1
swapped in the schematic's `.subckt core` line fail by the port order alone (netgen pairs pins
by name and matches); the port labels p0/p1 swapped in the layout fail (port order, and netgen:
"Netlists do not match").

## Every figure by two methods

| figure | method 1 | method 2 | worst disagreement |
|---|---|---|---|
| f at maximum tuning | meas (8 rising periods of p0) | XSPICE edge counter (hdl/edgecount.v via d_cosim) | 0.055 % (C2, limit 0.5 %) |
| f at maximum tuning, f at 433 MHz | meas | Tcl crossings of wave files | 0.0003 % |
| DNL, IQ (20 values each, both edges) | meas `when` crossings (printed at 13 digits) | Tcl crossings of the waveforms (lib/wave.tcl) | 0.0006 deg (C3, limit 0.05 deg) |
| core and bias currents | meas avg over 12 whole periods | charge integral in Tcl over the same periods | 0.003 % (C4, limit 1 %) |
| start-up periods | meas crossings | Tcl crossings | 1e-5 periods (limit 0.01) |

## Benches (`bench/core.tcl`, deck template `bench/core_bench.spice.in`)

- **Bias:** a bench mirror, 1:10 copies of the stage's starving devices (nfet diode 1/5 for vbn,
  a copy 1/5 into a pfet diode 2/5 for vbp), fed by an ideal current. The bias nodes are held at
  the mirror's operating point (an `op` before each run) through bench switches for the first
  5 ns, then released: without the hold the `.ic` start kicks the high-impedance bias nodes and
  f drifts 2.7 % over ~100 ns; with it, f is settled to 0.01 % from 15 ns.
- **Per corner, two decks:** `<c>-max` (one analysis at vbn = VDD, vbp = 0, with the XSPICE
  counter: a d_cosim model runs once a session, and a transient after an `op` has hung in
  Icarus) and `<c>`: the tuning curve (tt, ss), the bias search for 433 MHz (secant steps, then
  Illinois regula falsi inside a bracket; within 0.5 %, at most 8 runs; 1-3 runs measured), the
  final run at the bias found (12 periods after 10 ns).
- **Mismatch:** one session, a pass per seed (`setseed N` + `mc_source`, the same draw as
  `.option seed=N`), models loaded once.
- **Start-up:** one deck per state, 24 periods.
- Every analysis is bounded by `stop after 40000` time points; 5 ps step; one thread a run.
- **Extracted netlist:** `corebench::measure {schematic F1 extracted F2}` runs, per netlist kind,
  exactly the keys the core rows list for it (`corebench::plan`: corners, the seeds of mc /
  pex-mc at the bias of tt / pex-tt, R5's states at tt ss ff / pex-tt pex-ss pex-ff), in three steps: schematic
  corners with the extracted maximum-tuning decks; the extracted bias searches (no tuning curve,
  each from the bias its schematic twin found) with the schematic seeds and states; the extracted
  seeds and states. The extracted netlist is the sign-off's `core_pex.spice`: one flat subckt
  `core`, the schematic's ports, R and C; the stages' internal nodes carry the layout's labels
  `xr<r>_xs<s>_sp/sn`, which the start states' `.ic` name (`corebench::inode`, the one map;
  `tests/test_conditions.tcl` reads the nodes back from the netlist). Extracted decks use
  ngspice's KLU solver (2.3-2.6 x faster than Sparse 1.3 there; the schematic keeps the default).
  The datasheet gets the netlist from its sign-off hook (`core_sheet::signoff`: `lib/signoff.tcl
  core`); when the sign-off writes none, the schematic alone (the extracted keys then fail).
- **Cost of the extracted runs** (one thread a deck, KLU): the final layout's `core_pex.spice`
  (120 FETs, 1088 R, 760 C): a maximum-tuning deck ~40 s, a bias search + final run 4-6 min
  (4-6 search runs from the schematic twin's bias), the 5-seed pex-mc session ~3.5 min, a
  start-up deck ~1.5 min. An extracted corner whose maximum tuning stays below 433 MHz (pex-ss,
  371 MHz) gets no search: no bias reaches the target, and R4, C1, C3, C4 say so at that key.
  The whole core part (sign-off, schematic and extracted): 10.1 min on 6 workers, 37 CPU-min.
- CI runs all of it (`make core` alone: sign-off, five schematic corners, seeds 1-5, start states
  at tt ss ff; pex-tt pex-ss pex-ff, pex-mc1-5, start states at pex-tt pex-ff): 25.4 min of the
  datasheet test on 2 cores (`taskset -c 2,3`, clean clone, 2026-12-17, a machine ~1.6-2x slower
  than on 2026-12-16, when the schematic part alone took 5.2-5.9 min), the planted faults
  3.2 min more (the extracted layout fault's search starts at 8 uA: 1 run); `make mc` runs the
  50 seeds (2.6-2.8 min on 6 workers, 2026-12-16; 4.5 min on 4, 2026-12-17) - not CI: the
  datasheet reads its committed report (`mc_report.tcl`: the block, the stamp's sha1 of
  `core.spice`, `ring5.spice`, `bench/core.tcl`, `bench/core_bench.spice.in`, `bench/mc.tcl`,
  `lib/sim.tcl` and spec/'s conditions tt, mc1, mc50 and R4's target and tolerance).

## Faults the benches catch (tests/test_core_faults.tcl)

| planted fault | worst falling DNL at tt, 433 MHz | caught by |
|---|---|---|
| none (reference) | 0.0008 deg | - |
| coupler XCU7 at minimum width 0.42/0.15 | 1.19 deg | C1 (0.3 deg) |
| XCU7 gated by p10 (k+3) instead of p11 | 1.78 deg | C1; and the phase-map check of the netlist |
| ring XR2 stage XS2 with MNS 1/1 instead of 2/1 | 4.67 deg | C1 |

## Design notes

- The nodes are small: a bare ring node switches 5.9 fF (stage devices), the couplers add
  3.5-6 fF. At 1.8 V and 433 MHz each fF a node costs 15.6 uA over the 20 nodes. Sized for the
  falling-gap sigma R2 needs, the core switches 10.3 fF a node (160 uA at tt): the couplers' L
  (0.35) buys matching (10.8 mV sigma(Vt) against 23 mV at L = 0.15) more cheaply than width.
  Pre-study of coupler sizes (8 seeds each, falling-gap sigma / core current at 433 MHz):
  1.2/0.25 0.49 deg / 187 uA; 0.84/0.25 0.54 / 158; 0.84/0.35 0.47 / 172 (160 on shared
  diffusion); 1.2/0.35 0.43 / 204; 0.6/0.35 0.56 / 150; 0.84/0.15 0.80 / 131.
- The largest mismatch term is the stage's switch MNI (1/0.15); a longer one would cut the
  falling sigma to ~0.38 deg but slow ring5 (lab 1's ring, same stage cell).
- Extraction is not in these figures: on ring5 it cost 17-26 % of f and added ~23 % to the
  current at 433 MHz. R4 keeps 24 % margin at ff on the schematic for it.
